# Datasheet plots from a sign-off run

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here column.tcl]
source [file join $here plot.tcl]

set root [file dirname $here]
set out [file join $root build plots]
file mkdir $out
set doc [file join $root doc]
set corners {tt ss_3v0_m20c ss_3v0_85c ff_3v6_m20c}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh tcl/datasheet_plots.tcl SPEC_FOLDER \[MODEL_FOLDER\]\n(SPEC_FOLDER as build/signoff/column/spec after a signoff run of signoff/column.toml)"
    exit 1
}
set spec [file normalize [lindex $argv 0]]
set model_dir [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : ""}]

# Read a whole file
proc slurp {file} {
    if {![file exists $file]} { error "datasheet_plots: $file is missing" }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Find the run folder of a bench at a corner, the nominal run where samples exist
proc run_folder {spec bench corner} {
    set folder [file join $spec $bench $corner]
    if {[file isdirectory $folder]} { return $folder }
    set found [lsort [glob -nocomplain -types d [file join $spec $bench ${corner}*]]]
    if {$found eq ""} { error "datasheet_plots: no run of $bench at $corner under $spec" }
    return [lindex $found 0]
}

# Run gnuplot on a script
proc gnuplot {name lines} {
    global out
    set script [file join $out $name.gp]
    set channel [open $script w]
    puts $channel [join $lines "\n"]
    close $channel
    plot::gnuplot $script
}

# Vod against the column difference, with the end-point INL
set data [file join $out inl.dat]
set channel [open $data w]
foreach corner $corners {
    set text [slurp [file join [run_folder $spec inl $corner] command.log]]
    set columns {}
    set vods {}
    foreach {- column vod} [regexp -all -inline -line {^inl: read \d+\s+column (\S+) V\s+Vod (\S+) V} $text] {
        lappend columns $column
        lappend vods $vod
    }
    if {[llength $columns] < 3} { error "datasheet_plots: inl at $corner printed [llength $columns] reads" }
    set curve [measure::inl_curve $columns $vods 2.0 datasheet_plots]
    puts $channel "# $corner"
    foreach pair [lsort -real -index 0 [lmap column $columns vod $vods {list $column $vod}]] point $curve {
        lassign $pair column vod
        puts $channel [format "%.5f %.5f %.5f" $column $vod $point]
    }
    puts $channel "\n"
}
close $channel
set plot {}
set inl_plot {}
set index 0
foreach corner $corners {
    lappend plot "'$data' index $index using 1:2 with linespoints title '$corner'"
    lappend inl_plot "'$data' index $index using 1:3 with linespoints title '$corner'"
    incr index
}
gnuplot inl [list \
    "set terminal pngcairo size 640,640 font ',9' noenhanced" \
    "set output '[file join $doc vod_vs_column.png]'" \
    "set multiplot layout 2,1 title 'Vod against the settled column difference (inl bench, extracted core)'" \
    "set grid" "set key top left" \
    "set ylabel 'Vod (V)'" \
    "plot [join $plot ,]" \
    "set xlabel 'Vrst - Vsig (V)'" "set ylabel 'INL (% of 2 V)'" "set key bottom left" \
    "plot [join $inl_plot ,]" \
    "unset multiplot"]
puts "datasheet_plots: wrote doc/vod_vs_column.png"

# Full-scale settling step at each corner
set plot {}
foreach corner $corners {
    set folder [run_folder $spec settle $corner]
    set waves [measure::read_table [file join $folder settle.txt] {col outp outn}]
    set start [expr {[column::read_start 2] + $column::amp_rise * $column::clock}]
    set data [file join $out settle_$corner.dat]
    set channel [open $data w]
    foreach time [dict get $waves x] outp [dict get $waves outp] outn [dict get $waves outn] {
        if {$time >= $start - 20e-9 && $time <= $start + 600e-9} {
            puts $channel [format "%.3f %.6f" [expr {($time - $start) * 1e9}] [expr {$outp - $outn}]]
        }
    }
    close $channel
    lappend plot "'$data' using 1:2 with lines title '$corner'"
}
gnuplot settle [list \
    "set terminal pngcairo size 640,420 font ',9' noenhanced" \
    "set output '[file join $doc settle_step.png]'" \
    "set title 'Bright read, Vod from the start of amp (settle bench, extracted core)'" \
    "set xlabel 'time after amp rises (ns)'" "set ylabel 'Vod (V)'" \
    "set grid" "set key bottom right" \
    "plot [join $plot ,]"]
puts "datasheet_plots: wrote doc/settle_step.png"

# Noise terms at tt
set text [slurp [file join [run_folder $spec noise tt] run.log]]
set data [file join $out noise.dat]
set channel [open $data w]
foreach {name label} {noise_ktc_signal_uv "kT/C shs" noise_ktc_reset_uv "kT/C shr"
                      noise_ktc_cf_uv "kT/C Cf" noise_pixel_follower_uv "follower"
                      noise_sink_devices_uv "sink devices" noise_sink_bias_uv "sink bias"
                      noise_ref_buffer_uv "ref buffer" noise_vref_uv "vref"
                      noise_switches_other_uv "other switches" noise_core_cf_uv "core at az"
                      noise_ota_amp_uv "OTA in amp" noise_amp_network_uv "amp network"
                      read_noise_uv "total"} {
    if {![regexp -line "^$name = (\\S+)" $text -> value]} {
        error "datasheet_plots: the noise run printed no $name"
    }
    puts $channel [format "\"%s\" %s" $label [measure::to_number $value $name]]
}
close $channel
gnuplot noise [list \
    "set terminal pngcairo size 900,360 font ',9' noenhanced" \
    "set output '[file join $doc noise_terms.png]'" \
    "set title 'Input-referred read noise terms at tt, estimate (noise bench, extracted core)'" \
    "set ylabel 'uV rms'" "set style fill solid 0.6" "set boxwidth 0.6" "set grid ytics" \
    "set yrange \[0:*\]" "unset key" \
    "plot '$data' using 0:2:xtic(1) with boxes"]
puts "datasheet_plots: wrote doc/noise_terms.png"
