# Full-scale settling bench
source [file join [file dirname [file normalize [info script]]] .. tcl production.tcl]

# After the primer, a dark read steps Vod down to -Vpre and the brightest read,
# which the dark read's light sets up, steps it to the top of the range
set dir $env(SIGNOFF_DIR)
set base [file join $dir settle]
if {[catch {
    set reads [column::deck $base.sp -header $env(SIGNOFF_HEADER) -netlist $env(SIGNOFF_NETLIST) \
        -code 8 -levels {2.5} -wrdata $base.txt]
    set seconds [column::simulate $base.sp $base.log]
    set run [column::samples $base.log $reads]
    set waves [measure::read_table $base.txt {col outp outn}]
} message]} {
    puts stderr "settle: $message"
    exit 1
}
puts [format "settle: %d reads with the primer in %.1f s" $reads $seconds]

# Settle each amplify phase to 0.1 % of its step, against the value at the end of the phase
set slowest 0.0
foreach name {dark bright} read {1 2} {
    set amp_start [expr {[column::read_start $read] + $column::amp_rise * $column::clock}]
    set amp_end [expr {[column::read_start $read] + ($column::light_last + 1) * $column::clock - 2e-9}]
    set times {}
    set values {}
    foreach time [dict get $waves x] outp [dict get $waves outp] outn [dict get $waves outn] {
        if {$time >= $amp_start - 5e-9 && $time <= $amp_end} {
            lappend times $time
            lappend values [expr {$outp - $outn}]
        }
    }
    if {[llength $times] < 10} {
        puts stderr "settle: only [llength $times] samples in the $name amplify phase"
        exit 1
    }
    set final [lindex $values end]
    if {[catch {measure::settle_time $times $values $final 0.001 $amp_start} settle]} {
        puts stderr "settle: $name read: $settle"
        exit 1
    }
    set index [expr {[lsearch -real -bisect $times $amp_start]}]
    puts [format "step_%s_v = %.4f" $name [expr {$final - [lindex $values $index]}]]
    puts [format "vod_%s_v = %.4f" $name $final]
    puts [format "time_%s_ns = %.2f" $name [expr {$settle * 1e9}]]
    set slowest [expr {max($slowest, $settle)}]
}
puts [format "time_ns = %.2f" [expr {$slowest * 1e9}]]
lassign [dict get $run reads] dark bright
puts [format "gain_code8 = %.6f" [column::gain_of $dark $bright]]
