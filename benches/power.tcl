# Supply power bench
source [file join [file dirname [file normalize [info script]]] .. tcl production.tcl]

# Average both supplies over a lit read that follows the primer and a dark read
set start [column::read_start 2]
set stop [column::read_start 3]
set post [list \
    [format "meas tran idd_avg avg i(vdd) from=%.6gn to=%.6gn" [expr {$start * 1e9}] [expr {$stop * 1e9}]] \
    [format "meas tran iddd_avg avg i(vddd) from=%.6gn to=%.6gn" [expr {$start * 1e9}] [expr {$stop * 1e9}]]]

# Split the analog supply by block over the same read. The pixel's current is the column
# sink's, vref's is its divider's, and ref_buffer's is its two PMOS sources'. The drawn core
# is flat in the extracted netlist, so the core and the drivers take what is left.
set blocks {
    sink {@n.xcol.xsink.xm1.nsg13_hv_nmos[ids]}
    vref {@n.xcol.xvref.xr1.nr1[ibody]}
    buffer_source {@n.xcol.xstage.xref.xmsrc.nsg13_hv_pmos[ids]}
    buffer_reference {@n.xcol.xstage.xref.xmref.nsg13_hv_pmos[ids]}
}
set saves {i(vdd) i(vddd)}
foreach {name vector} $blocks {
    lappend saves $vector
    lappend post [format "meas tran i_%s_avg avg %s from=%.6gn to=%.6gn" \
        $name $vector [expr {$start * 1e9}] [expr {$stop * 1e9}]]
}

set dir $env(SIGNOFF_DIR)
set base [file join $dir power]
if {[catch {
    set reads [column::deck $base.sp -header $env(SIGNOFF_HEADER) -netlist $env(SIGNOFF_NETLIST) \
        -code 8 -levels {1.35 1.35} -save $saves -post $post]
    set seconds [column::simulate $base.sp $base.log]
    column::samples $base.log $reads
    set currents [measure::read_log $base.log {idd_avg iddd_avg i_sink_avg i_vref_avg \
        i_buffer_source_avg i_buffer_reference_avg}]
} message]} {
    puts stderr "power: $message"
    exit 1
}
puts [format "power: %d reads with the primer in %.1f s" $reads $seconds]

# Source currents are negative when the supply delivers power
set analog_mw [expr {-[dict get $currents idd_avg] * $env(SIGNOFF_VDD) * 1e3}]
set logic_mw [expr {-[dict get $currents iddd_avg] * $env(SIGNOFF_VDDD) * 1e3}]
puts [format "analog_mw = %.4f" $analog_mw]
puts [format "level_shift_mw = %.4f" $logic_mw]
puts [format "power_mw = %.4f" [expr {$analog_mw + $logic_mw}]]

# Print the analog supply's share of each block, in uW
set vdd $env(SIGNOFF_VDD)
set pixel_uw [expr {1e6 * $vdd * abs([dict get $currents i_sink_avg])}]
set vref_uw [expr {1e6 * $vdd * abs([dict get $currents i_vref_avg])}]
set buffer_uw [expr {1e6 * $vdd * (abs([dict get $currents i_buffer_source_avg]) \
    + abs([dict get $currents i_buffer_reference_avg]))}]
puts [format "pixel_and_sink_uw = %.1f" $pixel_uw]
puts [format "vref_uw = %.1f" $vref_uw]
puts [format "ref_buffer_uw = %.1f" $buffer_uw]
puts [format "core_and_drivers_uw = %.1f" [expr {1e3 * $analog_mw - $pixel_uw - $vref_uw - $buffer_uw}]]
