# Whole-column run control
package require tcltest
namespace import ::tcltest::*

set column_test_dir [file dirname [file normalize [info script]]]
source [file join $column_test_dir .. tcl column.tcl]
set column_work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] column_test_[pid]]
file mkdir $column_work

# Poll fast, so that a stall is seen within a second
set column::stall_polls 3
set column::poll_ms 100

test simulate-finished-1 {a run that finishes is read and timed} -body {
    set log [file join $column_work divider.log]
    set seconds [column::simulate [file join $column_test_dir cases column_divider.sp] $log]
    list [expr {$seconds >= 0}] [measure::read_log $log {v(b)}]
} -result {1 {v(b) 0.5}}

test simulate-stalled-1 {a run that stops using the CPU is stopped and fails} -body {
    set log [file join $column_work stall.log]
    catch {column::simulate [file join $column_test_dir cases column_stall.sp] $log} message
    set message
} -match glob -result {column: ngspice stopped using the CPU on *column_stall.sp and was stopped*}

test load-pwl-1 {a deck without a session loads the code once, over the edge after reset} -body {
    column::load_pwl {}
} -result {vload load_src 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd} {t_reset + 41n} {vddd} {t_reset + 42n} 0)}

test load-pwl-2 {a session loads again over the clock edge that starts the read} -body {
    # read 4 starts at 100.5 ns + 4 x 52 x 40 ns = 8420.5 ns, on the edge at 8420 ns
    set text [column::load_pwl {4}]
    string range $text [string first 8410n $text] end
} -result {8410n 0 8411n {vddd} 8440n {vddd} 8441n 0)}

test session-plan-1 {a session lights the read after each dark read and loads before each spacer} -body {
    set handle [column::session_open [file join $column_work plan] -level 2.5]
    set state $column::sessions($handle)
    unset column::sessions($handle)
    set levels [dict get $state options -levels]
    list [lrange $levels 0 7] [lrange [dict get $state loads] 0 2] [dict get $state reads] \
        [column::session_dark 0] [column::session_dark 1] [column::session_dark 2]
} -result {{0 2.5 0 0 2.5 0 0 2.5} {3 6 9} 48 1 4 7}

# Start ngspice in pipe mode on a small deck as a session's run
proc start_session {deck} {
    set handle [incr column::sessions(count)]
    set log [file join $::column_work session$handle.log]
    close [open $log w]
    set channel [open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $channel -blocking 0 -buffering line
    set column::sessions($handle) [dict create channel $channel log $log options {-post {}}]
    return $handle
}

test session-send-1 {a session pauses at its stop, says so in the log, and resumes} -body {
    set handle [start_session [file join $column_test_dir cases session_rc.sp]]
    set first [column::session_check $handle \
        [column::session_send $handle {"stop when time > 1u" "tran 1n 5u"}]]
    set second [column::session_check $handle \
        [column::session_send $handle [list "delete $first" "stop when time > 3u" resume]]]
    column::session_send $handle {"meas tran late find v(out) at=2.9u"}
    set log [dict get $column::sessions($handle) log]
    column::session_close $handle
    set channel [open $log]
    set text [read $channel]
    close $channel
    list [expr {$second > $first}] [regexp -all {column: the run paused at its stop} $text] \
        [regexp -line -all {^\s*doAnalyses:} $text] \
        [expr {abs([dict get [measure::read_log $log {late}] late] - (1 - exp(-2.9))) < 1e-3}]
} -result {1 2 0 1}

test session-send-2 {a run that ends without meeting its stop fails} -body {
    set handle [start_session [file join $column_test_dir cases session_rc.sp]]
    catch {column::session_check $handle [column::session_send $handle {"tran 1n 2u"}]} message
    column::session_close $handle 0
    set message
} -match glob -result {column: a session's run ended before its stop*}

test session-send-3 {a session whose ngspice stops using the CPU is stopped and fails} -body {
    set handle [start_session [file join $column_test_dir cases session_rc.sp]]
    catch {column::session_send $handle {"shell sleep 3"}} message
    column::session_close $handle 0
    set message
} -match glob -result {column: ngspice stopped using the CPU in a session and was stopped*}

file delete -force $column_work
cleanupTests
