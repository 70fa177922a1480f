# Column linearity and lag bench
source [file join [file dirname [file normalize [info script]]] .. tcl production.tcl]

# Read six levels in a shuffled order after the primer, with a dark read after the
# brightest one for the lag. Each light sets up the read that follows it, and the
# brightest (2.7) gives at least 1.0 V of column swing at every corner.
set lights {1.6 0.55 2.7 0 1.1 2.15}
set level_reads {0 1 2 3 5 6}
set dark_after_dark 0
set dark_after_bright 4
set swing_least 1.0

set dir $env(SIGNOFF_DIR)
set base [file join $dir inl]
if {[catch {
    set reads [column::deck $base.sp -header $env(SIGNOFF_HEADER) -netlist $env(SIGNOFF_NETLIST) \
        -code 8 -levels $lights -extra {".option reltol=1e-3 xtrtol=7"}]
    set seconds [column::simulate $base.sp $base.log]
    set run [column::samples $base.log $reads]
} message]} {
    puts stderr "inl: $message"
    exit 1
}
set samples [dict get $run reads]
puts [format "inl: %d reads with the primer in %.1f s" $reads $seconds]

# Transfer from the settled column difference to Vod
set inputs {}
set outputs {}
foreach index $level_reads {
    set read [lindex $samples $index]
    set input [expr {[dict get $read vrst] - [dict get $read vsig]}]
    lappend inputs $input
    lappend outputs [dict get $read vod]
    puts [format "inl: read %d  column %.4f V  Vod %.4f V" $index $input [dict get $read vod]]
}
if {[catch {column::report_line [column::line_settling $samples] inl} message]} {
    puts stderr "inl: $message"
    exit 1
}
set swing [expr {[tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]}]
puts [format "swing_v = %.4f" $swing]
if {$swing < $swing_least} {
    puts stderr [format "inl: the column swing is %.4f V, under the %.1f V that the row names" \
        $swing $swing_least]
    exit 1
}

puts [format "inl_pct_fs = %.4f" [measure::inl_pct_fs $inputs $outputs]]

# Print the output range that the levels reach, for the ADC's input range
set singles {}
set modes {}
foreach index $level_reads {
    set read [lindex $samples $index]
    lappend singles [dict get $read outp] [dict get $read outn]
    lappend modes [expr {([dict get $read outp] + [dict get $read outn]) / 2.0}]
}
puts [format "vod_min_v = %.4f" [tcl::mathfunc::min {*}$outputs]]
puts [format "vod_max_v = %.4f" [tcl::mathfunc::max {*}$outputs]]
puts [format "output_min_v = %.4f" [tcl::mathfunc::min {*}$singles]]
puts [format "output_max_v = %.4f" [tcl::mathfunc::max {*}$singles]]
puts [format "output_cm_min_v = %.4f" [tcl::mathfunc::min {*}$modes]]
puts [format "output_cm_max_v = %.4f" [tcl::mathfunc::max {*}$modes]]
puts [format "lag_pct_fs = %.4f" [measure::lag_pct_fs \
    [dict get [lindex $samples $dark_after_bright] vod] \
    [dict get [lindex $samples $dark_after_dark] vod]]]
