# Logic bench figure parsing
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl logic.tcl]

puts "logic.test: figure"

test logic-figure-1 {a count among other lines} -body {
    logic::figure "die 3: test code 8, gain 1.948485, high 0\nfailures = 12\n- Verilator: \$finish" failures
} -result 12

test logic-figure-2 {two counts with unequal values, in both orders} -body {
    list [logic::figure "failures = 0\nreset_unknowns = 7\n" failures] \
        [logic::figure "failures = 0\nreset_unknowns = 7\n" reset_unknowns] \
        [logic::figure "reset_unknowns = 7\nfailures = 0\n" failures] \
        [logic::figure "reset_unknowns = 7\nfailures = 0\n" reset_unknowns]
} -result {0 7 0 7}

test logic-figure-3 {a count inside another line is not the figure} -body {
    logic::figure "  failures = 3\nold_failures = 4\nfailures = 5" failures
} -result 5

test logic-figure-missing {no figure line fails} -body {
    logic::figure "logic: trim search\nFAIL die 3: found code 0\n" failures
} -returnCodes error -match glob -result {*no "failures = N" line*}

test logic-figure-empty {an empty output fails} -body {
    logic::figure "" reset_unknowns
} -returnCodes error -match glob -result {*no "reset_unknowns = N" line*}

test logic-figure-twice {a repeated figure fails} -body {
    logic::figure "failures = 0\nfailures = 0\n" failures
} -returnCodes error -match glob -result {*2 lines of failures*}

test logic-figure-garbled {a count that is not a whole number fails} -body {
    list [catch {logic::figure "failures = 1x\n" failures}] \
        [catch {logic::figure "failures = -1\n" failures}] \
        [catch {logic::figure "failures = \n" failures}] \
        [catch {logic::figure "failures = 0.5\n" failures}]
} -result {1 1 1 1}

puts "logic.test: run"

test logic-run-1 {a run returns its whole output and holds back the figure lines} -body {
    set text [logic::run "a short shell" {failures} sh -c "echo step; echo failures = 2"]
    list [logic::figure $text failures] [string first step $text]
} -output "logic: running a short shell\n  step\n" -result {2 0}

test logic-run-status {a run that exits non-zero fails} -body {
    logic::run "a failing shell" {failures} sh -c "echo failures = 0; exit 3"
} -returnCodes error -match glob -result {*a failing shell stopped with an error*}

test logic-run-missing {a missing program fails} -body {
    logic::run "a missing program" {failures} [file join [temporaryDirectory] missing_logic_tb]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
