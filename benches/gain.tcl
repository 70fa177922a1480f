# Held gain bench
source [file join [file dirname [file normalize [info script]]] .. tcl production.tcl]

# Trim the die at 3.3 V and 27 C, with the corner's process and this sample's seed
set common [dict create dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) \
    netlist $env(SIGNOFF_NETLIST)]
set trim_context [dict merge $common [dict create tag trim supply 3.3 logic 1.2 temp 27]]
set hold_context [dict merge $common [dict create tag hold \
    supply $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)]]

set at_trim [expr {abs($env(SIGNOFF_VDD) - 3.3) < 1e-9 && abs($env(SIGNOFF_TEMP) - 27) < 1e-9}]

if {[catch {
    set trimmed [production::trim $trim_context]
    set code [dict get $trimmed code]

    # Hold the code at the corner's supply and temperature, on the same die. At 3.3 V and
    # 27 C that read is the trim's own read at the code, so it is not repeated.
    if {$at_trim} {
        set gain [dict get $trimmed gain]
        dict set production::last hold,$code [dict get $production::last trim,$code]
    } else {
        set gain [production::gain_at $hold_context $code]
    }
    set trim_drawn [production::drawn_values \
        [dict get $production::last trim,$code log] trim]
    set hold_drawn [production::drawn_values [dict get $production::last hold,$code log] \
        [expr {$at_trim ? "trim" : "hold"}]]
} message]} {
    puts stderr "gain: $message"
    exit 1
}

# Print the drawn values of both runs, which must be the same die
set same 1
foreach {name expression} $production::drawn {
    set in_trim [dict get $trim_drawn drawn_${name}_trim]
    set in_hold [dict get $hold_drawn drawn_${name}_[expr {$at_trim ? "trim" : "hold"}]]
    puts [format "drawn_%s_trim = %.9g" $name $in_trim]
    puts [format "drawn_%s_hold = %.9g" $name $in_hold]
    if {$in_trim != $in_hold} { set same 0 }
}
if {!$same} {
    puts stderr "gain: the trim and hold runs drew different dies"
    exit 1
}

# Print the dark-level offset of the die and the column settling of its runs
set hold [dict get $production::last hold,$code]
lassign [production::settling] settle_mv line
puts [format "offset_mv = %.3f" [dict get $hold offset_mv]]
puts [format "settle_diff_mv = %.4f" $settle_mv]
if {[catch {column::report_line $line gain} message]} {
    puts stderr "gain: $message"
    exit 1
}

puts "trim_code = $code"
puts "held_code = $code"
puts "trim_range = [dict get $trimmed range]"
puts [format "trim_gain = %.6f" [dict get $trimmed gain]]
puts [format "trim_abs_error_pct = %.4f" [measure::gain_error_abs_pct [dict get $trimmed gain]]]
puts [format "held_gain = %.6f" $gain]
puts [format "error_pct = %.4f" [measure::gain_error_pct $gain]]
puts [format "abs_error_pct = %.4f" [measure::gain_error_abs_pct $gain]]
