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

file delete -force $column_work
cleanupTests
