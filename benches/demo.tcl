# Whole-column read at tt on the extracted core
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl production.tcl]
source [file join $here .. tcl plot.tcl]
source [file join $here .. tcl steps.tcl]

set root [file dirname $here]
set dir [file join $root build demo]
file mkdir $dir
cd $root
set started [clock milliseconds]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "demo: PDK_ROOT is not set"
    exit 1
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Load the kit's compact models the way its own spiceinit does
set channel [open [file join $dir .spiceinit] w]
puts $channel "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $channel "osdi [file join $models osdi $model.osdi]"
}
close $channel
set env(SPICE_USERINIT_DIR) $dir

# Write the tt header
set header [file join $dir header.spice]
set channel [open $header w]
foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
        cornerCAP.lib cap_typ cornerDIO.lib dio_tt} {
    puts $channel ".lib [file join $models models $library] $section"
}
puts $channel ".option method=gear reltol=1e-4"
puts $channel ".temp 27"
puts $channel ".param vdd=3.3"
puts $channel ".param vddd=1.2"
puts $channel ".include [file join $root pdm ota_sizes.spice]"
close $channel

# Extract the drawn core with signoff, as every whole-column bench simulates it
set core [file join $root build extracted cds_core.spice]
set extract_log [file join $dir extract.log]
puts "demo: signoff extract signoff/cds_core.toml cds_core (log in $extract_log)"
flush stdout
file delete $core
if {[catch {exec signoff extract signoff/cds_core.toml cds_core >& $extract_log} message]
        || ![file isfile $core]} {
    puts stderr "demo: signoff extract failed, see $extract_log"
    exit 1
}

# Take the trim bench's cells from the sign-off configuration, the core from the extraction
set config_channel [open [file join $root signoff column.toml]]
set configuration [read $config_channel]
close $config_channel
if {![regexp {name = "trim"\n[^\[]*\ncell = \[([^]]*)\]} $configuration -> cell_list]} {
    puts stderr "demo: no cell list of the trim bench in signoff/column.toml"
    exit 1
}
set cells [string map {\" "" , " "} $cell_list]
if {"cds_core" ni $cells} {
    puts stderr "demo: the trim bench of signoff/column.toml lists no cds_core"
    exit 1
}
set netlist [file join $dir cells.spice]
set channel [open $netlist w]
puts $channel "* cds_core extracted by signoff, the other cells from their schematics"
puts $channel [measure::read_file $core "extracted core"]
puts $channel ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]"
foreach cell $cells {
    if {$cell ne "cds_core"} {
        puts $channel ".include [file join $root cells $cell.spice]"
    }
}
close $channel
puts "demo: core netlist [file join build extracted cds_core.spice], other cells from cells/"

# Trim the column as in production at 3.3 V and 27 C
puts "demo: production trim at tt (tcl/production.tcl, as the trim bench)"
flush stdout
set context [dict create dir $dir header $header netlist $netlist tag trim]
if {[catch {production::trim $context} trimmed]} {
    puts stderr "demo: production trim failed: $trimmed"
    exit 1
}
set code [dict get $trimmed code]
puts [format "demo: trim found code %d (trim_range %d) with gain %.5f (%+.3f %%) after %d codes" $code \
    [dict get $trimmed range] [dict get $trimmed gain] [dict get $trimmed error_pct] \
    [llength [dict get $trimmed codes]]]

# Read a primer, then a dark and a bright read at that code
set base [file join $dir read]
set phases {v(xcol.sel) v(xcol.shs) v(xcol.rst_pix) v(xcol.shr) v(xcol.amp)}
puts "demo: simulating two reads at tt, code $code"
flush stdout
set reads [column::deck $base.sp -header $header -netlist $netlist -code $code -levels {2.0} \
    -save $phases -wrdata $base.txt]
if {[catch {
    column::simulate $base.sp $base.log
    set run [column::samples $base.log $reads]
} message]} {
    puts stderr "demo: $message"
    exit 1
}
if {[dict get $run code] != $code} {
    puts stderr "demo: the read held code [dict get $run code], not code $code"
    exit 1
}
set samples [dict get $run reads]
foreach index {0 1} {
    set read [lindex $samples $index]
    puts [format "read %d: vsig = %.4f V  vrst = %.4f V  vod = %.4f V" $index \
        [dict get $read vsig] [dict get $read vrst] [dict get $read vod]]
}
set gain [column::gain_of {*}$samples]
puts [format "gain = %.5f at code %d (%+.3f %%)" $gain $code [measure::gain_error_pct $gain]]

# Plot the column line, the phases and Vod
set waves [measure::read_table $base.txt {col outp outn sel shs rst_pix shr amp}]
set series {}
foreach name {col sel shs rst_pix shr amp} {
    set points {}
    foreach time [dict get $waves x] value [dict get $waves $name] {
        lappend points $time $value
    }
    dict set series $name $points
}
set points {}
foreach time [dict get $waves x] outp [dict get $waves outp] outn [dict get $waves outn] {
    lappend points $time [expr {$outp - $outn}]
}
dict set series vod $points
set png [file join $root doc column_read.png]
plot::waves $png "Two reads at tt, code $code (extracted core)" $series
puts "demo: wrote $png"
puts [format "demo: %.0f s of wall time, %.0f s of CPU" [expr {([clock milliseconds] - $started) / 1000.0}] \
    [cpu_seconds]]
