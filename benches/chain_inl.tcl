# Photodiode-to-output linearity bench
source [file join [file dirname [file normalize [info script]]] .. tcl production.tcl]

# Read a dark level and five lit ones in a shuffled order after the primer
set lights {1.8 0.45 2.25 0.9 1.35}
set level_reads {0 1 2 3 4 5}

# Take the photodiode at the settled instants of each measured read, which follows the primer
set dir $env(SIGNOFF_DIR)
set base [file join $dir chain_inl]
set post {}
foreach index $level_reads {
    set start [column::read_start [expr {$index + 1}]]
    lappend post \
        [format "meas tran pdsig_%d find v(pd) at=%.6gn" $index \
            [expr {($start + $column::sig_settled * $column::clock - 1e-9) * 1e9}]] \
        [format "meas tran pdrst_%d find v(pd) at=%.6gn" $index \
            [expr {($start + $column::rst_settled * $column::clock - 1e-9) * 1e9}]]
}
if {[catch {
    set reads [column::deck $base.sp -header $env(SIGNOFF_HEADER) -netlist $env(SIGNOFF_NETLIST) \
        -code 8 -levels $lights -save {v(pd)} -post $post -extra {".option reltol=1e-3 xtrtol=7"}]
    set seconds [column::simulate $base.sp $base.log]
    set run [column::samples $base.log $reads]
    set names {}
    foreach index $level_reads { lappend names pdsig_$index pdrst_$index }
    set photodiode [measure::read_log $base.log $names]
} message]} {
    puts stderr "chain_inl: $message"
    exit 1
}
puts [format "chain_inl: %d reads with the primer in %.1f s" $reads $seconds]

# Transfer from the photodiode voltage drop to Vod
set inputs {}
set outputs {}
foreach index $level_reads {
    set drop [expr {[dict get $photodiode pdrst_$index] - [dict get $photodiode pdsig_$index]}]
    lappend inputs $drop
    lappend outputs [dict get [lindex [dict get $run reads] $index] vod]
    puts [format "chain_inl: read %d  photodiode %.4f V  Vod %.4f V" $index $drop [lindex $outputs end]]
}
puts [format "pd_swing_v = %.4f" [expr {[tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]}]]
puts [format "inl_pct_fs = %.4f" [measure::inl_pct_fs $inputs $outputs]]
