# Trim search and read sequencer known answers
package require tcltest
namespace import ::tcltest::*

set trim_test_dir [file dirname [file normalize [info script]]]
set trim_root [file dirname $trim_test_dir]
source [file join $trim_root tcl trim_stepper.tcl]
set trim_vvp [file join $trim_root build rtl trim_stepper.vvp]

# Step of the synthetic trim, about dC / Cf0 of the plan
set trim_k 0.005

# Gain of a die whose target 2.000 lies at fractional code x
proc trim_synthetic {x code} {
    return [expr {2.0 * (1.0 + $::trim_k * $x) / (1.0 + $::trim_k * $code)}]
}

# Gain from a table of 16 values, counting calls per code
proc trim_table {table code} {
    dict incr ::trim_calls $code
    return [lindex $table $code]
}

# Table with given gains at chosen codes and a steady fall in between
proc trim_table_from {first step overrides} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {$first - $step * $code}]
    }
    foreach {code gain} $overrides {
        lset table $code $gain
    }
    return $table
}

# Run a search and keep code, range and the codes measured
proc trim_run {gain_cmd} {
    set ::trim_calls [dict create]
    set result [trim::search $gain_cmd -vvp $::trim_vvp]
    return [list [dict get $result code] [dict get $result range] [dict get $result codes]]
}

# Check that every code was measured once
proc trim_calls_once {} {
    dict for {code count} $::trim_calls {
        if {$count != 1} {
            return "code $code measured $count times"
        }
    }
    return ok
}

puts "trim_search.test: compiled search"

test trim-build-1 {the compiled search exists (make logic builds it)} -body {
    if {![file isfile $trim_vvp]} {
        error "$trim_vvp not found, run make logic first"
    }
    return ok
} -result ok

puts "trim_search.test: synthetic gain"

test trim-mid-1 {target at 30 % of the step from 7 to 8 picks 7} -body {
    trim_run {trim_synthetic 7.3}
} -result {7 0 {8 4 6 7}}

test trim-mid-2 {target at 70 % of the step from 7 to 8 picks 8} -body {
    trim_run {trim_synthetic 7.7}
} -result {8 0 {8 4 6 7}}

test trim-mid-3 {target at 30 % of the step from 5 to 6 picks 5} -body {
    trim_run {trim_synthetic 5.3}
} -result {5 0 {8 4 6 5}}

test trim-mid-4 {target at 70 % of the step from 5 to 6 picks 6} -body {
    trim_run {trim_synthetic 5.7}
} -result {6 0 {8 4 6 5}}

test trim-low-1 {target at 30 % of the step from 0 to 1 picks 0} -body {
    trim_run {trim_synthetic 0.3}
} -result {0 0 {8 4 2 1 0}}

test trim-low-2 {target at 70 % of the step from 0 to 1 picks 1} -body {
    trim_run {trim_synthetic 0.7}
} -result {1 0 {8 4 2 1 0}}

test trim-high-1 {target at 30 % of the step from 14 to 15 picks 14} -body {
    trim_run {trim_synthetic 14.3}
} -result {14 0 {8 12 14 15}}

test trim-high-2 {target at 70 % of the step from 14 to 15 picks 15} -body {
    trim_run {trim_synthetic 14.7}
} -result {15 0 {8 12 14 15}}

test trim-range-1 {target below code 0 raises trim_range at 0} -body {
    trim_run {trim_synthetic -0.5}
} -result {0 1 {8 4 2 1 0}}

test trim-range-2 {target above code 15 raises trim_range at 15} -body {
    trim_run {trim_synthetic 15.5}
} -result {15 1 {8 12 14 15}}

puts "trim_search.test: gain tables"

test trim-table-1 {G(0) = 2.002 and G(1) = 1.992 give code 0 in range} -body {
    set table [trim_table_from 2.0016 0.0096 {0 2.002 1 1.992}]
    trim_run [list trim_table $table]
} -result {0 0 {8 4 2 1 0}}

test trim-table-2 {G(0) = 1.960 gives code 0 out of range} -body {
    set table [trim_table_from 1.960 0.0096 {}]
    trim_run [list trim_table $table]
} -result {0 1 {8 4 2 1 0}}

test trim-table-3 {G(15) = 2.01 gives code 15 out of range} -body {
    set table [trim_table_from 2.154 0.0096 {15 2.01}]
    trim_run [list trim_table $table]
} -result {15 1 {8 12 14 15}}

test trim-table-4 {a gain of exactly 2.000 is not high, so the search goes down} -body {
    set table [trim_table_from 2.0384 0.0048 {8 2.000}]
    trim_run [list trim_table $table]
} -result {8 0 {8 4 6 7}}

test trim-table-5 {a sum of exactly 4.000 keeps the lower code} -body {
    set table [trim_table_from 2.0384 0.0048 {7 2.00390625 8 1.99609375}]
    trim_run [list trim_table $table]
} -result {7 0 {8 4 6 7}}

test trim-cache-1 {each code is measured once, the sum reuses both gains} -body {
    set table [trim_table_from 2.0016 0.0096 {0 2.002 1 1.992}]
    trim_run [list trim_table $table]
    trim_calls_once
} -result ok

test trim-gains-1 {the result lists the gain of each measured code} -body {
    set table [trim_table_from 2.0384 0.0048 {}]
    set result [trim::search [list trim_table $table] -vvp $trim_vvp]
    set mismatches {}
    foreach code [dict get $result codes] gain [dict get $result gains] {
        if {$gain != [lindex $table $code]} {
            lappend mismatches $code
        }
    }
    return $mismatches
} -result {}

puts "trim_search.test: failures"

test trim-fail-1 {a gain command that fails stops the search} -body {
    trim::search {apply {{code} {error "bench did not converge"}}} -vvp $trim_vvp
} -returnCodes error -match glob -result {*failed at code 8: bench did not converge*}

test trim-fail-2 {a gain command that returns text stops the search} -body {
    trim::search {apply {{code} {return "gain = n/a"}}} -vvp $trim_vvp
} -returnCodes error -match glob -result {*returned "gain = n/a" at code 8, not a number*}

test trim-fail-3 {a gain command that returns nothing stops the search} -body {
    trim::search {apply {{code} {return ""}}} -vvp $trim_vvp
} -returnCodes error -match glob -result {*at code 8, not a number*}

test trim-fail-4 {a gain command that fails later stops the search} -body {
    trim::search {apply {{code} {
        if {$code == 6} {error "no figure"}
        trim_synthetic 7.3 $code
    }}} -vvp $trim_vvp
} -returnCodes error -match glob -result {*failed at code 6: no figure*}

test trim-fail-5 {a missing compiled search is an error} -body {
    trim::search {trim_synthetic 7.3} -vvp [file join $trim_root build rtl missing.vvp]
} -returnCodes error -match glob -result {*missing.vvp not found*}

test trim-fail-6 {a model that exits without a result is an error} -body {
    trim::search {trim_synthetic 7.3} -vvp [file join $trim_root build rtl column_ctrl_cosim.vvp]
} -returnCodes error -match glob -result {*ended without a result*}

puts "trim_search.test: read sequencer"

# Compile and run the edge listing of column_seq
proc trim_sequencer_edges {} {
    set iverilog [auto_execok iverilog]
    set vvp [auto_execok vvp]
    if {$iverilog eq "" || $vvp eq ""} {
        error "iverilog or vvp is not on the path"
    }
    set build [file join $::trim_root build tests]
    file mkdir $build
    set compiled [file join $build column_seq_tb.vvp]
    exec {*}$iverilog -g2012 -Wall -s column_seq_tb -o $compiled \
        [file join $::trim_root rtl column_seq.sv] [file join $::trim_root rtl column_seq_tb.sv] 2>@1
    return [split [string trim [exec {*}$vvp -n $compiled 2>@1]] \n]
}

# Parse the listing into edges per phase, and the status lines
proc trim_parse_edges {lines} {
    set edges [dict create]
    set status {}
    foreach line $lines {
        if {[regexp {^(rise|fall) (\w+) ([0-9]+)$} $line -> direction name clock]} {
            dict lappend edges $name $direction $clock
        } elseif {[regexp {^(reset|idle|running) ([01]{9})$} $line -> kind bits]} {
            lappend status $kind $bits
        } else {
            error "unexpected line from the sequencer bench: \"$line\""
        }
    }
    return [list $edges $status]
}

# Expected edges of two back-to-back reads from the read timing table
proc trim_expected_edges {} {
    set table {sel {0 50} az {0 35} clr {0 0} pre {2 36} shs {2 15}
        rst_pix {18 20} shr {22 34} amp {38 50}}
    set edges [dict create]
    foreach {name span} $table {
        lassign $span first last
        foreach read {0 52} {
            dict lappend edges $name rise [expr {$read + $first}] fall [expr {$read + $last + 1}]
        }
    }
    dict set edges busy {rise 0 fall 104}
    return $edges
}

# Clocks with both phases low between the fall of one and the rise of the next
proc trim_dead_clocks {edges earlier later offset} {
    set falls {}
    foreach {direction clock} [dict get $edges $earlier] {
        if {$direction eq "fall"} {lappend falls $clock}
    }
    set rises {}
    foreach {direction clock} [dict get $edges $later] {
        if {$direction eq "rise"} {lappend rises $clock}
    }
    return [expr {[lindex $rises $offset] - [lindex $falls 0]}]
}

test sequencer-edges-1 {phase edges of two back-to-back reads match the read timing} -body {
    lassign [trim_parse_edges [trim_sequencer_edges]] edges status
    set expected [trim_expected_edges]
    set wrong {}
    foreach name [lsort [dict keys $expected]] {
        if {![dict exists $edges $name] || [dict get $edges $name] ne [dict get $expected $name]} {
            set got [expr {[dict exists $edges $name] ? [dict get $edges $name] : "none"}]
            lappend wrong "$name: $got, expected [dict get $expected $name]"
        }
    }
    foreach name [dict keys $edges] {
        if {![dict exists $expected $name]} {
            lappend wrong "$name: unexpected edges [dict get $edges $name]"
        }
    }
    join $wrong "; "
} -result {}

test sequencer-dead-1 {a dead clock separates each listed pair of phases} -body {
    lassign [trim_parse_edges [trim_sequencer_edges]] edges status
    set gaps {}
    foreach {earlier later offset} {clr pre 0 shs rst_pix 0 rst_pix shr 0 pre amp 0 az amp 0 amp clr 1} {
        lappend gaps "$earlier/$later [trim_dead_clocks $edges $earlier $later $offset]"
    }
    return $gaps
} -result {{clr/pre 1} {shs/rst_pix 2} {rst_pix/shr 1} {pre/amp 1} {az/amp 2} {amp/clr 1}}

test sequencer-az-order-1 {az opens one clock before pre, in every read} -body {
    lassign [trim_parse_edges [trim_sequencer_edges]] edges status
    set order {}
    foreach name {az pre} {
        set falls {}
        foreach {direction clock} [dict get $edges $name] {
            if {$direction eq "fall"} {lappend falls $clock}
        }
        dict set order $name $falls
    }
    set leads {}
    foreach az [dict get $order az] pre [dict get $order pre] {
        lappend leads [expr {$pre - $az}]
    }
    return $leads
} -result {1 1}

test sequencer-reset-1 {rst_n holds every phase low and stops a read at once} -body {
    lassign [trim_parse_edges [trim_sequencer_edges]] edges status
    return $status
} -result {reset 000000000 idle 000000000 idle 000000000 running 110101001 reset 000000000}

cleanupTests
