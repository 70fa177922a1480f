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

test ns-1 {times are written exactly in nanoseconds} -body {
    list [column::ns 1.000005e-5] [column::ns 90e-9] [column::ns 0] [column::ns 2.5e-3]
} -result {10000.05n 90n 0n 2500000n}

test light-pwl-1 {a light pulse after 10 us keeps its exact edges and its exposure} -body {
    # read 5 starts at 100.5 ns + 5 x 52 x 40 ns = 10500.5 ns; the light runs from clock 39
    # to the end of clock 50, 12 clocks lit 15/12 as hard for an exposure of 15 clocks
    column::light_pwl {0 0 0 0 0 1.2}
} -result {vlight light 0 pwl(0 0 12060.5n 0 12062.5n 1.5 12538.5n 1.5 12540.5n 0)}

# Return a read whose column tails decay with tau towards levels sig and rst
proc tail_read {tau sig rst step} {
    set early [expr {$column::tail_early * $column::clock}]
    set first [expr {$column::tail_first * $column::clock}]
    set second [expr {$column::tail_second * $column::clock}]
    dict create vsig $sig vrst $rst \
        sig_tail0 [expr {$sig + $step * exp(-$early / $tau)}] \
        rst_tail0 [expr {$rst - $step * exp(-$early / $tau)}] \
        sig_tail1 [expr {$sig + $step * exp(-$first / $tau)}] \
        sig_tail2 [expr {$sig + $step * exp(-$second / $tau)}] \
        rst_tail1 [expr {$rst - $step * exp(-$first / $tau)}] \
        rst_tail2 [expr {$rst - $step * exp(-$second / $tau)}]
}

test tail-tau-1 {a decaying tail gives its time constant, a small, growing or crossing one none} -body {
    set dt 160e-9
    list [format %.4g [column::tail_tau [expr {1e-1 * exp(-3.2)}] [expr {1e-1 * exp(-4.8)}] $dt]] \
        [format %.4g [column::tail_tau [expr {-1e-2 * exp(-1.6)}] [expr {-1e-2 * exp(-2.4)}] $dt]] \
        [column::tail_tau 1e-3 1e-4 $dt] [column::tail_tau 1e-3 2e-3 $dt] [column::tail_tau 1e-3 -5e-4 $dt]
} -result {1e-07 2e-07 {} {} {}}

test line-settling-1 {the longest time constant of the reads is taken, in either order} -body {
    set fast [tail_read 100e-9 1.5 1.8 0.3]
    set slow [tail_read 125e-9 0.7 1.8 -0.5]
    set one [column::line_settling [list $fast $slow]]
    set two [column::line_settling [list $slow $fast]]
    # the signal level is taken 15.975 clocks after shs closed, the reset level 16.975 after shr
    list [format %.4g [dict get $one tau]] [format %.4g [dict get $two tau]] \
        [format %.4f [dict get $one taus]] [dict get $one tails] \
        [format %.4g [dict get $one sig_instant]] [format %.4g [dict get $one rst_instant]]
} -result {1.25e-07 1.25e-07 5.1120 4 7.19e-07 1.559e-06}

test line-settling-3 {a line that has settled by the later points is read from the earlier ones} -body {
    # 30 ns from a 0.3 V step is 1.5 uV at 320 ns, under the least tail, and 1.44 mV at 160 ns
    set fast [tail_read 30e-9 1.5 1.8 0.3]
    format %.4g [dict get [column::line_settling [list $fast]] tau]
} -result {3e-08}

test line-settling-2 {reads with no tail to show a time constant fail} -body {
    set flat [dict create vsig 1.5 vrst 1.8 sig_tail0 1.5 sig_tail1 1.5 sig_tail2 1.5 \
        rst_tail0 1.8 rst_tail1 1.8 rst_tail2 1.8]
    catch {column::line_settling [list $flat]} message
    set message
} -result {column: no read shows a tail of the column line to take its time constant from}

test report-line-1 {settled levels under five time constants after the switch fail} -body {
    set settling [column::line_settling [list [tail_read 140e-9 1.5 1.8 0.3]]]
    list [catch {column::report_line $settling test} message] $message
} -match glob -output {*line_tau_ns = 140.00*settled_taus = 4.56*} -result {1 {the settled levels lie 4.56 time constants after the switch, under 5.0}}

test start-pwl-1 {start stays high from reset, or pauses over the edge that ends a read} -body {
    set back_to_back [column::start_pwl]
    set column::pause_after 2
    set column::pause_clocks 100
    # read 2 ends on the edge at 100.5 ns + 3 x 2080 ns = 6340.5 ns and read 3 starts
    # 100 clocks later, at 10340.5 ns
    set paused [column::start_pwl]
    set start [column::read_start 3]
    set column::pause_after -1
    set column::pause_clocks 0
    list $back_to_back $paused [column::ns $start]
} -result {{vstart start_src 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd})} {vstart start_src 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd} 6320.5n {vddd} 6321.5n 0 10320.5n 0 10321.5n {vddd})} 10340.5n}

file delete -force $column_work
cleanupTests
