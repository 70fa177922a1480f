# Column model known answers
package require tcltest
namespace import ::tcltest::*

set model_test_dir [file dirname [file normalize [info script]]]
source [file join $model_test_dir .. tcl production.tcl]
source [file join $model_test_dir .. tcl blocks.tcl]
set model_work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $model_work

# A column whose gain reaches 2.000 at code 7.3: G(code) = 2.00176 pF / (0.96 pF + code x 5.6 fF),
# with an OTA gain high enough to leave no trace, no noise and no settling left at 500 ns
set model_base [dict create vdd 3.3 temp 27 cs 2.00176e-12 cf0 0.96e-12 dc1 5.6e-15 dc2 11.2e-15 \
    dc4 22.4e-15 dc8 44.8e-15 cp 0.1e-12 a0 1e12 slew 1e12 tau 1e-9 vpre 1.0 a_sf 0.8 v_sf 0.7 \
    vpd_reset 3.3 a_sh 1.0 vos 0.0 vod_min -2.0 vod_max 2.0 seed 1 noise 0]

# Write a parameter file from the base column with some values changed
proc model_file {name args} {
    set file [file join $::model_work $name.par]
    model::write_parameters $file [dict merge $::model_base $args] "test column $name"
    return $file
}

proc model_context {file} {
    return [dict create target model dir $::model_work tag test parameters $file]
}

# Compare within a tolerance, and show both values when they differ
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

puts "model.test: compiled model"

test model-build-1 {the compiled model exists (make model builds it)} -body {
    if {![file executable $model::binary]} {
        error "$model::binary not found, run make model first"
    }
    return ok
} -result ok

puts "model.test: column levels and output of one read"

test model-read-1 {the column follows a_sf Vpd - v_sf, and the dark read starts at -Vpre} -body {
    set run [model::run [model_file read] 7 {0.0 1.1} [file join $model_work read.log]]
    lassign [dict get $run reads] dark bright
    list [dict get $run code] [near [dict get $dark vsig] 1.94 1e-9] \
        [near [dict get $bright vsig] 1.06 1e-9] [near [dict get $bright vrst] 1.94 1e-9] \
        [near [dict get $dark vod] -1.0 1e-6] [near [dict get $bright vod] 0.7629592 1e-6]
} -result {7 ok ok ok ok ok}

test model-read-2 {one pole of 200 ns leaves exp(-2.5) of the step at 500 ns} -body {
    set run [model::run [model_file pole tau 200e-9] 7 {1.1} [file join $model_work pole.log]]
    near [dict get [lindex [dict get $run reads] 0] vod] 0.6182467 1e-6
} -result ok

test model-read-3 {a slew of 1 V/us has moved Vod by 0.5 V at 500 ns} -body {
    set run [model::run [model_file slew slew 1e6] 7 {1.1} [file join $model_work slew.log]]
    near [dict get [lindex [dict get $run reads] 0] vod] -0.5 1e-6
} -result ok

test model-read-4 {Vod stops at vod_max} -body {
    set run [model::run [model_file clip vod_max 0.5] 7 {1.1} [file join $model_work clip.log]]
    near [dict get [lindex [dict get $run reads] 0] vod] 0.5 1e-9
} -result ok

test model-read-5 {an OTA offset of 1 mV moves the dark read by (1 + Cs/Cf) Vos} -body {
    set run [model::run [model_file offset vos 1e-3] 7 {0.0} [file join $model_work offset.log]]
    near [dict get [lindex [dict get $run reads] 0] vod] -0.9969966 1e-6
} -result ok

test model-noise-1 {kT/C noise of 2 pF at 27 C gives G x 64 uV rms on a dark Vod, repeatable by seed} -body {
    set dark [lrepeat 60 0.0]
    set file [model_file noise noise 1 seed 5]
    set first [model::run $file 7 $dark [file join $model_work noise1.log]]
    set second [model::run $file 7 $dark [file join $model_work noise2.log]]
    set other [model::run [model_file noise_other noise 1 seed 6] 7 $dark [file join $model_work noise3.log]]
    set sum 0.0
    foreach read [dict get $first reads] {
        set sum [expr {$sum + ([dict get $read vod] + 1.0) ** 2}]
    }
    set rms [expr {sqrt($sum / 60)}]
    list [near $rms 128.9e-6 40e-6] [expr {$first eq $second}] [expr {$first ne $other}]
} -result {ok 1 1}

puts "model.test: gain through the production procedure"

test model-gain-1 {G(7) of the column is Cs / Cf(7)} -body {
    near [production::gain_at [model_context [model_file gain]] 7] 2.0033627 1e-6
} -result ok

test model-gain-2 {an OTA gain of 500 lowers G(7) by 1 + 1 / (A0 beta)} -body {
    near [production::gain_at [model_context [model_file finite a0 500]] 7] 1.9910048 1e-6
} -result ok

test model-gain-3 {a sampling gain of 1.01 raises G(7) by 1 %} -body {
    near [production::gain_at [model_context [model_file sampling a_sh 1.01]] 7] 2.0233963 1e-6
} -result ok

test model-gain-4 {only bit 3 of the code adds dc8} -body {
    set file [model_file bits dc8 89.6e-15]
    list [near [production::gain_at [model_context $file] 7] 2.0033627 1e-6] \
        [near [production::gain_at [model_context $file] 8] 1.9071646 1e-6]
} -result {ok ok}

puts "model.test: trim search against the model"

test model-trim-1 {the trim finds code 7 and its gain} -body {
    set result [production::trim [model_context [model_file trim]]]
    list [dict get $result code] [dict get $result range] [dict get $result codes] \
        [near [dict get $result gain] 2.0033627 1e-6]
} -result {7 0 {8 4 6 7} ok}

test model-trim-2 {a column above 2.000 at code 15 raises trim_range at code 15} -body {
    set result [production::trim [model_context [model_file high cs 2.2e-12]]]
    list [dict get $result code] [dict get $result range] [near [dict get $result gain] 2.1072797 1e-6]
} -result {15 1 ok}

test model-trim-3 {a column below 2.000 at code 0 raises trim_range at code 0} -body {
    set result [production::trim [model_context [model_file low cs 1.9e-12]]]
    list [dict get $result code] [dict get $result range] [near [dict get $result gain] 1.9791667 1e-6]
} -result {0 1 ok}

puts "model.test: parameter files that must fail"

test model-file-1 {a missing parameter file fails} -body {
    production::gain_at [model_context [file join $model_work none.par]] 7
} -returnCodes error -match glob -result {model: parameter file * not found}

test model-file-2 {a value that is not a number fails} -body {
    set file [file join $model_work garbled.par]
    set channel [open $file w]
    puts $channel "cs 2.0 pF"
    close $channel
    production::gain_at [model_context $file] 7
} -returnCodes error -match glob -result {model: column_run failed on *garbled.par*is not "name value"*}

test model-file-3 {a number with a trailing letter fails} -body {
    set file [file join $model_work suffix.par]
    set channel [open $file w]
    puts $channel "cs 2e-12x"
    close $channel
    production::gain_at [model_context $file] 7
} -returnCodes error -match glob -result {model: column_run failed on *suffix.par*is not "name value"*}

test model-file-4 {an unknown name fails} -body {
    set file [file join $model_work unknown.par]
    set channel [open $file w]
    puts $channel "cs 2e-12\ncsx 2e-12"
    close $channel
    production::gain_at [model_context $file] 7
} -returnCodes error -match glob -result {model: column_run failed*unknown parameter csx*}

test model-file-5 {a file of comments alone fails} -body {
    set file [file join $model_work empty.par]
    set channel [open $file w]
    puts $channel "# nothing"
    close $channel
    production::gain_at [model_context $file] 7
} -returnCodes error -match glob -result {model: column_run failed*holds no parameter*}

test model-file-6 {a parameter set without a0 is not written} -body {
    model::write_parameters [file join $model_work short.par] [dict remove $model_base a0]
} -returnCodes error -result {model: parameter a0 is missing}

test model-file-7 {a target other than model or transistors fails} -body {
    production::gain_at [dict create target nokit dir $model_work tag test] 7
} -returnCodes error -result {production: target "nokit" is neither transistors nor model}

puts "model.test: block bench lines"

test model-line-1 {the sampling capacitor's line is taken from the stage} -body {
    blocks::line_of cells/cds_stage.spice xcs_sig
} -result {xcs_sig inp sig cap_cmim w=36.46u l=36.46u}

test model-line-2 {an instance that the file lacks fails} -body {
    blocks::line_of cells/cds_stage.spice xcs_none
} -returnCodes error -result {blocks: cells/cds_stage.spice holds no instance xcs_none}

test model-phases-1 {the phase clocks are read from the sequencer} -body {
    set spans [blocks::phase_spans]
    list [lrange $spans [lsearch -exact $spans shs] [lsearch -exact $spans shs]+2] \
        [lrange $spans [lsearch -exact $spans rst_pix] [lsearch -exact $spans rst_pix]+2] \
        [expr {[llength $spans] / 3}]
} -result {{shs 2 15} {rst_pix 18 20} 8}

test model-phases-2 {a sequencer without an amp phase fails} -body {
    set file [file join $model_work column_seq.sv]
    set channel [open $file w]
    foreach line [split [measure::read_file [file join $blocks::root rtl column_seq.sv] rtl] \n] {
        if {![string match "*amp *<=*" $line]} { puts $channel $line }
    }
    close $channel
    blocks::phase_spans $file
} -returnCodes error -result {blocks: the sequencer gives no clocks for amp}

file delete -force $model_work
cleanupTests
