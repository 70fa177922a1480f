# Flow report readers
package require tcltest
namespace import ::tcltest::*

set flow_test_dir [file dirname [file normalize [info script]]]
set flow_script [file join $flow_test_dir .. flow column_ctrl.tcl]
source $flow_script

set flow_work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flow_test_[pid]]

proc flow_case {name} {
    return [file join $::flow_test_dir cases $name]
}

puts "flow.test: metric"

test metric-good-1 {a routing count of the metrics file} -body {
    flow::metric [flow_case flow_route.json] detailedroute__route__drc_errors
} -result 3

test metric-last-1 {a key written twice gives its last value, falling} -body {
    flow::metric [flow_case flow_route.json] detailedroute__antenna__violating__nets
} -result 0

test metric-last-2 {a key written twice gives its last value, rising} -body {
    flow::metric [flow_case flow_route_rising.json] detailedroute__antenna__violating__nets
} -result 2

test value-good-1 {a length of the metrics file, as written} -body {
    flow::value [flow_case flow_route.json] detailedroute__route__wirelength
} -result 6762

test metric-missing-1 {only the counts of each iteration} -body {
    flow::metric [flow_case flow_route_missing.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*flow_route_missing.json: detailedroute__route__drc_errors is missing}

test metric-garbled-1 {a fraction} -body {
    flow::metric [flow_case flow_route_garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors: "1.5" is not a count}

test metric-garbled-2 {a negative count} -body {
    flow::metric [flow_case flow_route_garbled.json] detailedroute__antenna__violating__nets
} -returnCodes error -match glob -result {*detailedroute__antenna__violating__nets: "-1" is not a count}

test metric-absent-1 {no metrics file} -body {
    flow::metric [flow_case flow_route_none.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*no such file*}

puts "flow.test: figures"

test figures-good-1 {the figure lines of a timing session} -body {
    flow::figures [flow_case flow_timing.log] {registers setup_slack_ns hold_slack_ns power_w}
} -result {registers 38.0 setup_slack_ns 30.0758289008603 hold_slack_ns -0.28273884034315216 power_w 5.930064071435481e-5}

test figures-missing-1 {a session that stopped early} -body {
    flow::figures [flow_case flow_timing_missing.log] {registers setup_slack_ns hold_slack_ns}
} -returnCodes error -match glob -result {*flow_timing_missing.log: hold_slack_ns is missing}

test figures-garbled-1 {a garbled slack} -body {
    flow::figures [flow_case flow_timing_garbled.log] {setup_slack_ns}
} -returnCodes error -match glob -result {*setup_slack_ns: "30.07.58" is not a finite number}

test figures-twice-1 {a figure printed twice} -body {
    flow::figures [flow_case flow_timing_twice.log] {hold_slack_ns}
} -returnCodes error -match glob -result {*flow_timing_twice.log: hold_slack_ns is printed twice}

puts "flow.test: lines"

set flow_sessions {
    slow {setup_slack_ns 30.0758 hold_slack_ns 0.2827}
    fast {setup_slack_ns 31.2109 hold_slack_ns -0.1168}
    typ {setup_slack_ns 30.78 hold_slack_ns 0.176 power_w 7.385e-5}
}

test lines-good-1 {each corner's slack under its name, power in uW} -body {
    join [flow::lines $flow_sessions 2] \n
} -result {setup_slack_slow_ns = 30.076
hold_slack_slow_ns = 0.283
setup_slack_fast_ns = 31.211
hold_slack_fast_ns = -0.117
route_violations = 2
power_uw = 73.85}

test lines-untimed-1 {a slack of no timed path} -body {
    flow::lines [dict set flow_sessions fast hold_slack_ns 1e30] 0
} -returnCodes error -result {fast hold: slack 1e30 ns is no timed path}

test lines-untimed-2 {a slack beyond one period below zero} -body {
    flow::lines [dict set flow_sessions slow setup_slack_ns -40.5] 0
} -returnCodes error -result {slow setup: slack -40.5 ns is no timed path}

puts "flow.test: main"

test main-fails-1 {a flow that cannot run exits with an error} -setup {
    set saved [array get ::env]
    file mkdir [file join $flow_work home] [file join $flow_work run]
    set ::env(FLOW_HOME) [file join $flow_work home]
    set ::env(SIGNOFF_DIR) [file join $flow_work run]
} -body {
    set code [catch {exec [info nameofexecutable] $flow_script 2>@1} output]
    return "$code $output"
} -cleanup {
    array unset ::env
    array set ::env $saved
    file delete -force $flow_work
} -match glob -result {1 flow: stock flow in */run/orfs
*No rule to make target*
flow: make failed, see */run/orfs/flow.log
child process exited abnormally}

cleanupTests
