# Model record known answers
package require tcltest
namespace import ::tcltest::*

set records_test_dir [file dirname [file normalize [info script]]]
source [file join $records_test_dir .. tcl records.tcl]
source [file join $records_test_dir .. tcl corners.tcl]
set records_work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] records_test_[pid]]
file mkdir $records_work

# Compare within a tolerance, and show both values when they differ
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# Write a text file in the work folder
proc work_file {name text} {
    set file [file join $::records_work $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

puts "records.test: spreads, INL and dynamic range"

test records-stats-1 {mean, sample sigma and ends of 1 to 4} -body {
    set spread [records::stats {4 1 3 2} test]
    list [near [dict get $spread mean] 2.5 1e-12] [near [dict get $spread sigma] 1.2909944 1e-6] \
        [dict get $spread min] [dict get $spread max] [dict get $spread count]
} -result {ok ok 1.0 4.0 4}

test records-stats-2 {one value has no spread} -body {
    records::stats {1.0} test
} -returnCodes error -result {test: 1 values, at least 2 are needed for a spread}

test records-stats-3 {a garbled value fails} -body {
    records::stats {1.0 2.0x} test
} -returnCodes error -result {test: "2.0x" is not a finite number}

test records-rms-1 {rms about the mean of a square wave on an offset} -body {
    near [records::rms_about_mean {3 1 3 1 3 1} test] 1.0 1e-12
} -result ok

test records-dr-1 {1 V over 301 uV is 70.43 dB} -body {
    near [records::dynamic_range_db 1.0 301e-6] 70.428 0.01
} -result ok

test records-dr-2 {no noise has no dynamic range} -body {
    records::dynamic_range_db 1.0 0
} -returnCodes error -result {dynamic_range_db: full scale 1.0 V and noise 0.0 V must be positive}

test records-histogram-1 {values fall in their bins} -body {
    records::histogram {0.05 0.15 0.19 0.25} 0.0 0.1 3
} -result {0.05 1 0.15000000000000002 2 0.25 1}

test records-histogram-2 {a value outside the bins fails} -body {
    records::histogram {0.05 0.35} 0.0 0.1 3
} -returnCodes error -match glob -result {histogram: 0.35 lies outside 0.0 to 0.3*}

puts "records.test: parameter files"

set records_base [dict create vdd 3.3 temp 27 cs 2e-12 cf0 0.96e-12 dc1 5.6e-15 dc2 11.2e-15 \
    dc4 22.4e-15 dc8 44.8e-15 cp 0.1e-12 a0 1e4 slew 20e6 tau 30e-9 vpre 1.0 a_sf 0.8 v_sf 0.7 \
    vpd_reset 3.3 a_sh 1.0 vos 1e-3 vod_min -2.0 vod_max 2.0 seed 1 noise 1]

test records-parameters-1 {a written file reads back} -body {
    set file [model::write_parameters [file join $records_work base.par] $records_base]
    set read [records::read_parameters $file]
    list [near [dict get $read cf0] 0.96e-12 1e-24] [near [dict get $read vos] 1e-3 1e-15] [dict size $read]
} -result {ok ok 22}

test records-parameters-2 {a file without a0 fails} -body {
    set text [measure::read_file [file join $records_work base.par] par]
    records::read_parameters [work_file short.par [regsub -line {^a0 .*$} $text ""]]
} -returnCodes error -match glob -result {*short.par: parameter a0 is missing}

test records-parameters-3 {a name given twice fails} -body {
    set text [measure::read_file [file join $records_work base.par] par]
    records::read_parameters [work_file twice.par "$text\ncs 2e-12\n"]
} -returnCodes error -match glob -result {*twice.par line 24: cs is given twice}

test records-parameters-4 {a garbled value fails} -body {
    records::read_parameters [work_file garbled.par "cs 2.0 pF\n"]
} -returnCodes error -match glob -result {*garbled.par line 1: "cs 2.0 pF" is not "name value"}

puts "records.test: capacitor mismatch"

test records-cap-1 {a 12.6 um square is 240.16 fF with a sigma of 0.0794 %} -body {
    list [near [records::instance_capacitance 12.6 12.6] 240.156e-15 1e-18] \
        [near [records::instance_sigma 12.6 12.6] 7.937e-4 1e-7]
} -result {ok ok}

test records-cap-2 {the drawn sizes of the stage and the trim array} -body {
    set sizes [records::drawn_capacitors]
    list [dict get $sizes cs] [llength [dict get $sizes cf0]] [lindex [dict get $sizes cf0] 0] \
        [llength [dict get $sizes bit0]] [llength [dict get $sizes bit3]] [lindex [dict get $sizes bit3] 7]
} -result {{{36.46 36.46}} 4 {12.60 12.57} 1 8 {1.88 1.88}}

test records-cap-3 {a layout that draws another Cf0 piece fails} -body {
    set text [measure::read_file [file join $records::root layout cds_core.tcl] layout]
    regsub -line {^(\s*set cf0_side\s+)[0-9.]+} $text {\112.0} text
    records::drawn_capacitors cells/cf_trim.spice cells/cds_stage.spice [work_file layout.tcl $text]
} -returnCodes error -result {records: a Cf0 piece is 12.60 12.57 um in the schematic and 12.0 x 12.57 um in the layout}

test records-cap-3b {a layout that draws the Cf0 piece at another length fails} -body {
    set text [measure::read_file [file join $records::root layout cds_core.tcl] layout]
    regsub -line {^(\s*set cf0_length\s+)[0-9.]+} $text {\112.6} text
    records::drawn_capacitors cells/cf_trim.spice cells/cds_stage.spice [work_file layout.tcl $text]
} -returnCodes error -result {records: a Cf0 piece is 12.60 12.57 um in the schematic and 12.6 x 12.6 um in the layout}

test records-cap-3c {a layout that sets no Cf0 length fails} -body {
    set text [measure::read_file [file join $records::root layout cds_core.tcl] layout]
    regsub -line {^\s*set cf0_length\s+[0-9.]+\n} $text {} text
    records::drawn_capacitors cells/cf_trim.spice cells/cds_stage.spice [work_file layout.tcl $text]
} -returnCodes error -match glob -result {records: * sets no cf0_length}

test records-cap-4 {a trim array without its bit 3 units fails} -body {
    set text [measure::read_file [file join $records::root cells cf_trim.spice] netlist]
    regsub -all -line {^xcu3_.*$} $text "" text
    records::drawn_capacitors [work_file cf_trim.spice $text]
} -returnCodes error -result {records: found 0 cap_cmim instances for bit3, not 8}

test records-draw-1 {the drawn changes have the sigma of their instances over 4000 columns} -body {
    expr {srand(11)}
    set sizes [records::drawn_capacitors]
    foreach name {cs_scale cf0 dc8 z_offset} { set drawn($name) {} }
    for {set column 0} {$column < 4000} {incr column} {
        set draw [records::column_draw $sizes]
        foreach name {cs_scale cf0 dc8 z_offset} { lappend drawn($name) [dict get $draw $name] }
    }
    # Cs: two 36.46 um squares act as their harmonic mean; Cf0: eight 240.16 fF pieces halved;
    # dc8: sixteen 5.602 fF units halved
    list [near [dict get [records::stats $drawn(cs_scale) cs] sigma] [expr {0.01 / 36.46 / sqrt(2)}] 2e-5] \
        [near [dict get [records::stats $drawn(cs_scale) cs] mean] 1.0 2e-5] \
        [near [dict get [records::stats $drawn(cf0) cf0] sigma] [expr {240.156e-15 * 0.01 / 12.6 * sqrt(8) / 2}] 2.7e-17] \
        [near [dict get [records::stats $drawn(dc8) dc8] sigma] [expr {5.6024e-15 * 0.01 / 1.88 * 2}] 6e-18] \
        [near [dict get [records::stats $drawn(z_offset) z] sigma] 1.0 0.05]
} -result {ok ok ok ok ok}

test records-seed-1 {spread seeds are distinct, positive and far apart} -body {
    set seeds {}
    for {set count 0} {$count < 2000} {incr count} { lappend seeds [records::spread_seed $count] }
    set least 2147483647
    foreach seed $seeds { set least [expr {min($least, $seed)}] }
    list [llength [lsort -unique $seeds]] [expr {$least >= 1}] \
        [expr {[tcl::mathfunc::max {*}$seeds] <= 2147483647}] \
        [expr {abs([records::spread_seed 8] - [records::spread_seed 7]) > 1000000}] [records::spread_seed 1.0]
} -result {2000 1 1 1 1103527591}

test records-seed-2 {a seed count must be a whole number} -body {
    records::spread_seed 1.5
} -returnCodes error -result {spread_seed: 1.5 is not a count}

test records-draw-2 {a drawn column takes the changes and the offset} -body {
    set draw [dict create cs_scale 1.001 cf0 1e-15 dc1 1e-17 dc2 2e-17 dc4 0 dc8 -1e-17 z_offset -2.0]
    set column [records::column_parameters $records_base $draw 5e-3]
    list [near [dict get $column cs] 2.002e-12 1e-20] [near [dict get $column cf0] 0.961e-12 1e-20] \
        [near [dict get $column dc8] 44.79e-15 1e-22] [near [dict get $column vos] -9e-3 1e-12] \
        [dict get $column a0]
} -result {ok ok ok ok 1e4}

test records-gain-1 {both sides drawn apart: the gain takes both outputs' steps} -body {
    list [near [records::two_side_gain 2.0 2.0 1.0 1.0] 2.0 1e-12] \
        [near [records::two_side_gain 2.0 2.0 1.0 0.9] 2.1111111 1e-6] \
        [near [records::two_side_gain 2.0 2.2 1.0 1.0] 2.0952381 1e-6]
} -result {ok ok ok}

test records-gain-2 {the averaged Cf of a drawn column gives the two-side gain within 1e-6} -body {
    set cf_a [expr {0.9610e-12}]
    set cf_b [expr {0.9625e-12}]
    near [expr {2e-12 / (($cf_a + $cf_b) / 2.0)}] [records::two_side_gain 2e-12 2e-12 $cf_a $cf_b] 2e-6
} -result ok

puts "records.test: Monte Carlo table"

set records_table {# column code range G(nominal) G(0) G trimmed G held offset (mV)
1 7 0 2.002 2.080 2.002 2.004 10.0
2 7 0 1.998 2.076 1.998 1.994 -30.0
3 6 1 2.004 2.082 2.004 2.012 20.0
}

test records-mc-1 {spreads, worst with its sign, codes, range share and columns beyond 0.5 %} -body {
    set figures [records::mc_figures [work_file mc.dat $records_table]]
    list [dict get $figures columns] [dict get $figures before_mean_pct] [dict get $figures before_worst_pct] \
        [dict get $figures held_worst_pct] [dict get $figures held_over_limit_columns] \
        [dict get $figures out_of_range_pct] [dict get $figures code_7_columns] \
        [dict get $figures code_6_columns] [dict get $figures offset_worst_mv] [dict get $figures offset_sigma_mv]
} -result {3 0.0667 0.2000 0.6000 1 33.333 2 1 -30.0000 26.4575}

test records-mc-2 {the worst does not follow the order of the columns} -body {
    set lines [lreverse [lrange [split [string trim $records_table] \n] 1 end]]
    set figures [records::mc_figures [work_file reversed.dat [join $lines \n]]]
    list [dict get $figures before_worst_pct] [dict get $figures held_worst_pct] [dict get $figures offset_worst_mv]
} -result {0.2000 0.6000 -30.0000}

test records-mc-3 {a row with a missing field fails} -body {
    records::mc_figures [work_file short.dat "1 7 0 2.002 2.080 2.002 2.004\n2 7 0 1.998 2.076 1.998 1.994 -30.0\n"]
} -returnCodes error -match glob -result {*short.dat: "1 7 0 2.002 2.080 2.002 2.004" does not hold 8 fields}

puts "records.test: corner headers"

set records_header {* tt
.lib /opt/nokit/models/cornerMOSlv.lib mos_tt
.lib /opt/nokit/models/cornerMOShv.lib mos_tt
.lib /opt/nokit/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param vddd=1.2
}

test records-header-1 {the conditions of a header} -body {
    corners::conditions [work_file tt.spice $records_header]
} -result {supply 3.3 logic 1.2 temp 27.0}

test records-header-2 {a header without a temperature fails} -body {
    corners::conditions [work_file notemp.spice [regsub -line {^\.temp.*$} $records_header ""]]
} -returnCodes error -match glob -result {corners: *notemp.spice sets temp 0 times, not once}

test records-header-3 {the mismatch copy takes the mismatch libraries and the seed} -body {
    set file [records::mismatch_header [file join $records_work tt.spice] 17 [file join $records_work mm.spice]]
    set text [measure::read_file $file header]
    list [regexp -all -line {mos_tt_mismatch$} $text] [regexp -line {^\.option seed=17 method=gear} $text] \
        [regexp -line {cap_typ$} $text]
} -result {2 1 1}

test records-header-4 {a header without MOS corner libraries fails} -body {
    set file [work_file nomos.spice [regsub -all -line {^\.lib .*cornerMOS.*$} $records_header ""]]
    records::mismatch_header $file 3 [file join $records_work out.spice]
} -returnCodes error -match glob -result {records: *nomos.spice names 0 MOS corner libraries, not the hv and lv ones}

file delete -force $records_work
cleanupTests
