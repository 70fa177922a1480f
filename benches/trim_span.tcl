# Trim span bench
source [file join [file dirname [file normalize [info script]]] .. tcl production.tcl]

# Measure the gain at both ends of the trim code, in one session of reads
set context [dict create dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) \
    netlist $env(SIGNOFF_NETLIST) tag span supply $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)]
if {[catch {
    lassign [production::gains_at $context {0 15}] gain_low_cf gain_high_cf
} message]} {
    puts stderr "trim_span: $message"
    exit 1
}

# Print the column settling of both codes' reads
lassign [production::settling] settle_mv line
puts [format "settle_diff_mv = %.4f" $settle_mv]
if {[catch {column::report_line $line trim_span} message]} {
    puts stderr "trim_span: $message"
    exit 1
}

puts [format "gain_code0 = %.6f" $gain_low_cf]
puts [format "gain_code15 = %.6f" $gain_high_cf]
puts [format "up_pct = %.4f" [measure::gain_error_pct $gain_low_cf]]
puts [format "down_pct = %.4f" [expr {-[measure::gain_error_pct $gain_high_cf]}]]
