# Block benches for the column model

source [file join [file dirname [file normalize [info script]]] column.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The capacitances are read at 100 kHz, where the 1.6 kohm of a switch in series with
    # 1 pF turns the admittance by 1e-3 rad and moves its imaginary part by under 1e-6.
    variable frequency 100e3

    # photodiode swing of the bright read, and the column plate step of the settling bench
    variable pd_swing 1.1
    variable plate_step 0.9

    # the transfer sweep's span around the zero crossing and its step
    variable transfer_span 2e-3
    variable transfer_step 5e-6
}

# Return the instance line of a cell or fixture file, with its continuation lines
proc blocks::line_of {file instance} {
    variable root
    set path [file join $root $file]
    set text [measure::read_file $path "netlist"]
    set found ""
    set taking 0
    foreach line [split $text \n] {
        if {$taking && [string match "+*" $line]} {
            append found "\n$line"
            continue
        }
        set taking 0
        if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] eq [string tolower $instance]} {
            if {$found ne ""} {
                error "blocks: $file holds $instance twice"
            }
            set found $line
            set taking 1
        }
    }
    if {$found eq ""} {
        error "blocks: $file holds no instance $instance"
    }
    return $found
}

# Lines that every block deck starts with: kit, cells, supplies, reference current, references
proc blocks::head {context title} {
    set lines [list "* $title" \
        ".include [dict get $context header]" ".include [dict get $context netlist]"]
    if {[dict exists $context supply]} { lappend lines ".param vdd=[dict get $context supply]" }
    if {[dict exists $context logic]} { lappend lines ".param vddd=[dict get $context logic]" }
    lappend lines "vdd vdd 0 {vdd}" "vddd vddd 0 {vddd}" ".param iref_bench=10u vdd_from={vdd} vdd_ramp=1n"
    foreach instance {iref rref rrefs} {
        lappend lines [line_of benches/column_fixture.spice $instance]
    }
    lappend lines "xvref vocm vlo vhi vdd 0 vref"
    return $lines
}

# Gate levels of the amplify phase, with the code from the code sources
proc blocks::amplify_gates {code} {
    set lines [list "vclr clr 0 0" "vclrb clr_b 0 {vdd}" "vpre pre 0 0" "vpreb pre_b 0 {vdd}" \
        "vamp amp 0 {vdd}" "vampb amp_b 0 0"]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend lines "vc$bit code$bit 0 {vdd}" "vc${bit}b code${bit}_b 0 0"
        } else {
            lappend lines "vc$bit code$bit 0 0" "vc${bit}b code${bit}_b 0 {vdd}"
        }
    }
    return $lines
}

# The drawn core joined as the stage joins it, and the stage's sampling capacitors
proc blocks::core {} {
    return [list \
        "xcore inp inn outp outn outp outn vcmfb vcmfb vocm vhi vlo iref vbn_col vbnc_col clr clr_b pre pre_b amp amp_b" \
        "+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd 0 cds_core" \
        [line_of cells/cds_stage.spice xcs_sig] [line_of cells/cds_stage.spice xcs_rst]]
}

# Open the control block at the context's temperature
proc blocks::control_head {context} {
    set lines [list ".control" "set num_threads=1"]
    if {[dict exists $context temp]} { lappend lines "option temp=[dict get $context temp]" }
    return $lines
}

# Write a deck, run it, check its conditions and read the named values
proc blocks::run {context name lines names} {
    set base [file join [dict get $context dir] "[dict get $context tag]_$name"]
    set channel [open $base.sp w]
    puts $channel [join $lines \n]
    close $channel
    set seconds [column::simulate $base.sp $base.log]
    set values [measure::read_log $base.log [concat $names supply]]

    # Require the supply and temperature that the context asks for
    if {[dict exists $context supply]
            && abs([dict get $values supply] - [dict get $context supply]) > 1e-6} {
        error "blocks: $name ran at [dict get $values supply] V, not [dict get $context supply] V ($base.log)"
    }
    set text [measure::read_file $base.log log]
    if {![regexp {Doing analysis at TEMP = ([-0-9.]+)} $text -> temp]} {
        error "blocks: no analysis temperature in $base.log"
    }
    if {[dict exists $context temp] && abs($temp - [dict get $context temp]) > 1e-6} {
        error "blocks: $name ran at $temp C, not [dict get $context temp] C ($base.log)"
    }
    dict unset values supply
    puts [format "blocks: %s %s in %.1f s" [dict get $context tag] $name $seconds]
    flush stdout
    return $values
}

# Sampling and feedback capacitances of the amplify phase
# The capacitances are read as admittances, with every other node of the phase held, so that
# the switches, the OTA input and the extracted wiring count as they load the summing nodes,
# which the drawn sizes in the netlist would miss.
proc blocks::capacitances {context} {
    variable frequency
    set lines [head $context "model parameters: capacitances of the amplify phase"]
    lappend lines "xref vlo vsample vdd 0 ref_buffer"
    lappend lines {*}[amplify_gates 0] {*}[core]

    # summing nodes, outputs and column plates, each pair driven in antiphase
    lappend lines "vsump inp 0 dc 0 ac 0" "vsumn inn 0 dc 0 ac 0 180" \
        "voutp outp 0 dc 0 ac 0" "voutn outn 0 dc 0 ac 0 180" \
        "vplatep sig 0 dc 0 ac 0" "vplaten rst 0 dc 0 ac 0 180"

    set admittance "imag(i(vsumn) - i(vsump)) / (2 * pi * $frequency)"
    set analysis "ac lin 1 $frequency $frequency"
    lappend lines {*}[control_head $context]

    # Hold the summing nodes at the sampling reference, the outputs at vocm and the plates
    # at the column's reset level, as in amp
    lappend lines "op" "set plot_op = \$curplot" "setplot const" \
        "let supply = {\$plot_op}.v(vdd)" "let summing = {\$plot_op}.v(vsample)" \
        "let common = {\$plot_op}.v(vocm)" "let plates = 0.55 * supply" \
        "alter vsump dc = \$&summing" "alter vsumn dc = \$&summing" \
        "alter voutp dc = \$&common" "alter voutn dc = \$&common" \
        "alter vplatep dc = \$&plates" "alter vplaten dc = \$&plates"

    # Drive the column plates for Cs
    lappend lines "alter vplatep acmag = 0.5" "alter vplaten acmag = 0.5" $analysis \
        "let cs_read = -$admittance" "set plot_cs = \$curplot" \
        "alter vplatep acmag = 0" "alter vplaten acmag = 0"

    # Drive the outputs for Cf at code 0 and at each bit alone
    lappend lines "alter voutp acmag = 0.5" "alter voutn acmag = 0.5"
    foreach code {0 1 2 4 8} {
        for {set bit 0} {$bit < 4} {incr bit} {
            if {($code >> $bit) & 1} {
                lappend lines "alter vc$bit dc = \$&supply" "alter vc${bit}b dc = 0"
            } else {
                lappend lines "alter vc$bit dc = 0" "alter vc${bit}b dc = \$&supply"
            }
        }
        lappend lines $analysis "let cf_read = $admittance" "set plot_cf$code = \$curplot"
    }
    lappend lines "alter voutp acmag = 0" "alter voutn acmag = 0"

    # Drive the summing nodes for the whole capacitance there, at code 8
    lappend lines "alter vsump acmag = 0.5" "alter vsumn acmag = 0.5" $analysis \
        "let total_read = $admittance" "set plot_total = \$curplot"

    lappend lines "setplot const" \
        "let cs = {\$plot_cs}.cs_read" \
        "let cf0 = {\$plot_cf0}.cf_read" \
        "let dc1 = {\$plot_cf1}.cf_read - cf0" \
        "let dc2 = {\$plot_cf2}.cf_read - cf0" \
        "let dc4 = {\$plot_cf4}.cf_read - cf0" \
        "let dc8 = {\$plot_cf8}.cf_read - cf0" \
        "let cp = {\$plot_total}.total_read - cs - {\$plot_cf8}.cf_read" \
        "print supply cs cf0 dc1 dc2 dc4 dc8 cp" ".endc" ".end"
    return [run $context capacitances $lines {cs cf0 dc1 dc2 dc4 dc8 cp}]
}

# OTA transfer, preset references and pixel follower at DC
proc blocks::transfer {context} {
    variable pd_swing
    variable transfer_span
    variable transfer_step
    set lines [head $context "model parameters: OTA transfer, references and pixel follower"]
    lappend lines "xref vlo vsample vdd 0 ref_buffer"
    lappend lines {*}[amplify_gates 8] {*}[core]

    # summing nodes from one level, inp offset by vdiff; column plates at the reset level
    lappend lines "vsum sum 0 dc 0" "vdiff inp sum dc 0" "vsumn inn sum dc 0" \
        "vplatep sig 0 dc {0.55 * vdd}" "vplaten rst 0 dc {0.55 * vdd}" \
        [line_of benches/column_fixture.spice xcadcp] [line_of benches/column_fixture.spice xcadcn]

    # pixel out of reset and selected, on the column sink that the core biases
    lappend lines "vpd pd 0 dc {vdd}" "vrow rst_row 0 {vdd}" "vsel sel 0 {vdd}" \
        "xpix pd rst_row sel col vdd 0 pixel_3t" "xsink col vbn_col vbnc_col vlo vdd 0 col_sink"

    lappend lines {*}[control_head $context]
    lappend lines "op" "set plot_op = \$curplot" "setplot const" \
        "let supply = {\$plot_op}.v(vdd)" "let summing = {\$plot_op}.v(vsample)" \
        "let vpre = {\$plot_op}.v(vhi) - {\$plot_op}.v(vlo)" \
        "let pd_low = supply - $pd_swing" "let vod_low = -vpre" "let vod_high = 2 - vpre" \
        "alter vsum dc = \$&summing"

    # Take the follower's chord over the bright read's photodiode swing
    lappend lines "alter vpd dc = \$&supply" "op" "set plot_high = \$curplot" \
        "alter vpd dc = \$&pd_low" "op" "set plot_low = \$curplot" "setplot const" \
        "let a_sf = ({\$plot_high}.v(col) - {\$plot_low}.v(col)) / $pd_swing" \
        "let v_sf = a_sf * supply - {\$plot_high}.v(col)"

    # Find the zero crossing coarsely, then sweep finely across the output range
    lappend lines "dc vdiff -50m 50m 0.5m" "let vod = v(outp) - v(outn)" \
        "meas dc coarse_zero when vod=0" "set plot_coarse = \$curplot" "setplot const" \
        "let sweep_low = {\$plot_coarse}.coarse_zero - $transfer_span" \
        "let sweep_high = {\$plot_coarse}.coarse_zero + $transfer_span" \
        "dc vdiff \$&sweep_low \$&sweep_high $transfer_step" \
        "let vod = v(outp) - v(outn)" "let slope = deriv(vod)" \
        "meas dc input_zero when vod=0" "meas dc input_low when vod=vod_low" \
        "meas dc input_high when vod=vod_high" "set plot_fine = \$curplot" "setplot const"

    # A0 is the chord from -Vpre to 2 V - Vpre, and the output range ends where the
    # incremental gain falls to a tenth of it
    lappend lines \
        "let a0 = (vod_high - vod_low) / ({\$plot_fine}.input_high - {\$plot_fine}.input_low)" \
        "let slope_edge = a0 / 10" "setplot \$plot_fine" \
        "meas dc edge_low find vod when slope=slope_edge cross=1" \
        "meas dc edge_high find vod when slope=slope_edge cross=last" \
        "setplot const" \
        "let vos = -{\$plot_fine}.input_zero" \
        "let vod_min = {\$plot_fine}.edge_low" "let vod_max = {\$plot_fine}.edge_high" \
        "print supply vpre a_sf v_sf a0 vos vod_min vod_max" ".endc" ".end"
    return [run $context transfer $lines {vpre a_sf v_sf a0 vos vod_min vod_max}]
}

# Slew rate and time constant of an amplify-phase step
proc blocks::settling {context} {
    variable plate_step
    set lines [head $context "model parameters: amplify-phase step"]
    lappend lines {*}[amplify_gates 8] {*}[core] \
        [line_of benches/column_fixture.spice xcadcp] [line_of benches/column_fixture.spice xcadcn]

    # Step the column plates apart with 1 ns edges, as the charge of a bright read
    set half [expr {$plate_step / 2}]
    lappend lines "vplatep sig 0 pwl(0 {0.55 * vdd} 20n {0.55 * vdd} 21n {0.55 * vdd + $half})" \
        "vplaten rst 0 pwl(0 {0.55 * vdd} 20n {0.55 * vdd} 21n {0.55 * vdd - $half})"

    # 1 Gohm feedback through a differential offset sets the starting Vod at -Vpre
    # Its time constant is milliseconds, so it does not move the step.
    lappend lines "voffa outn offa dc 0" "voffb outp offb dc 0" \
        "rdca offa inp 1e9" "rdcb offb inn 1e9"

    lappend lines {*}[control_head $context]
    lappend lines "op" "set plot_op = \$curplot" "setplot const" \
        "let supply = {\$plot_op}.v(vdd)" \
        "let vpre_half = ({\$plot_op}.v(vhi) - {\$plot_op}.v(vlo)) / 2" \
        "let vpre_half_neg = -vpre_half" \
        "alter voffa dc = \$&vpre_half" "alter voffb dc = \$&vpre_half_neg"

    # The linear part is timed from 10 % to 1 % of the step, clear of the slewing and of the
    # last few tenths of a millivolt, which the final value at 600 ns still carries.
    lappend lines "tran 1n 600n" "let vod = v(outp) - v(outn)" \
        "meas tran vod_start find vod at=19n" "meas tran vod_end find vod at=600n" \
        "let error = (vod_end - vod) / (vod_end - vod_start)" \
        "meas tran time_10 when error=0.1 cross=last" \
        "meas tran time_1 when error=0.01 cross=last" \
        "let rate = deriv(vod) * (vod_end - vod_start) / abs(vod_end - vod_start)" \
        "meas tran slew_max max rate from=20n to=300n" \
        "set plot_tran = \$curplot" "setplot const" \
        "let slew = {\$plot_tran}.slew_max" \
        "let tau = ({\$plot_tran}.time_1 - {\$plot_tran}.time_10) / ln(10)" \
        "let vod_step = {\$plot_tran}.vod_end - {\$plot_tran}.vod_start" \
        "print supply slew tau vod_step" ".endc" ".end"
    set values [run $context settling $lines {slew tau vod_step}]
    if {[dict get $values vod_step] < 1.0} {
        error "blocks: the settling step moved Vod by only [dict get $values vod_step] V"
    }
    dict unset values vod_step
    return $values
}

# Read the clocks of each phase from the sequencer: name, first clock, last clock
proc blocks::phase_spans {{file rtl/column_seq.sv}} {
    variable root
    set text [measure::read_file [file join $root $file] "sequencer"]
    set spans [regexp -all -inline {(\w+)\s*<=\s*busy_next\s*&&\s*active\(count_next,\s*6'd(\d+),\s*6'd(\d+)\)} $text]
    set result {}
    foreach {match name first last} $spans {
        lappend result $name $first $last
    }
    foreach name {sel az clr pre shs rst_pix shr amp} {
        if {$name ni $result} {
            error "blocks: the sequencer gives no clocks for $name"
        }
    }
    return $result
}

# Sampling gain of the column line onto Cs
# The charge that Cs_sig and Cs_rst hold when az opens is not exactly the settled column levels
# that a tester reads: the switches inject a charge that depends on the column level, the column
# line is still settling, and the sampling reference has not quite recovered from the kick of
# the plate, each a little differently for a dark and a bright photodiode. The stage runs a
# primer, a dark and a bright read with the sequencer's phases, the drivers, the row line and
# the photodiode of the column, and the held difference's change over the settled column
# difference's change gives the gain of the sample.
proc blocks::sampling {context light} {
    variable root
    set lines [head $context "model parameters: sampling of the column line"]
    lappend lines ".include [file join $root cells/cds_stage.spice]" \
        ".include [file join $root benches/photodiode.spice]" "vground vss 0 0"

    # Drive each phase of three reads at 1.2 V with 0.2 ns edges, as the logic does
    set clock_ns [expr {$column::clock * 1e9}]
    foreach {name first last} [phase_spans] {
        set points [list 0 0]
        for {set read 0} {$read < 3} {incr read} {
            set start [expr {[column::read_start $read] * 1e9}]
            set rise [expr {$start + $first * $clock_ns}]
            set fall [expr {$start + ($last + 1) * $clock_ns}]
            lappend points [format %.6gn $rise] 0 [format %.6gn [expr {$rise + 0.2}]] "{vddd}" \
                [format %.6gn $fall] "{vddd}" [format %.6gn [expr {$fall + 0.2}]] 0
        }
        lappend lines "v$name ${name}_l 0 pwl([join $points " "])"
    }
    lappend lines [column::light_pwl [list 0 $light]] "vlow low_l 0 0" "vhigh high_l 0 {vddd}"
    foreach {driver input outputs} {
        xdsel sel_l {sel sel_b} xdrst rst_pix_l {rst_pix rst_pix_b} xdclr clr_l {clr clr_b}
        xdaz az_l {az az_b} xdpre pre_l {pre pre_b}
        xdshs shs_l {shs shs_b} xdshr shr_l {shr shr_b} xdamp amp_l {amp amp_b}
        xdc0 low_l {code0 code0_b} xdc1 low_l {code1 code1_b} xdc2 low_l {code2 code2_b}
        xdc3 high_l {code3 code3_b}
    } {
        lappend lines "$driver $input $outputs vddd vdd 0 phase_driver"
    }
    lappend lines \
        "xstage col outp outn shs shs_b shr shr_b clr clr_b az az_b pre pre_b amp amp_b" \
        "+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b vocm vhi vlo iref vbn_col vbnc_col vdd 0 cds_stage" \
        [line_of benches/column_fixture.spice xcadcp] [line_of benches/column_fixture.spice xcadcn]

    # pixel on its photodiode and row line, into the column sink and the array
    lappend lines "xpix pd rst_row sel col vdd 0 pixel_3t" \
        [line_of cells/column.spice xrrow] [line_of cells/column.spice xcrow] \
        [line_of benches/column_fixture.spice xpd] "xsink col vbn_col vbnc_col vlo vdd 0 col_sink" \
        [line_of benches/column_fixture.spice xcarray] ".ic v(pd)={vdd}" ".option rshunt=1e12"

    # Take the settled column where the tester does and the held difference as az opens,
    # in the dark read and the bright read after the primer
    lappend lines {*}[control_head $context]
    lappend lines [format "tran 1n %.6gn 0 4n" [expr {[column::read_start 2] * 1e9 + ($column::rst_settled + 1) * $clock_ns}]] \
        "let held = (v(xstage.rst) - v(xstage.inn)) - (v(xstage.sig) - v(xstage.inp))"
    foreach {tag read} {dark 1 bright 2} {
        set start [expr {[column::read_start $read] * 1e9}]
        lappend lines \
            [format "meas tran vsig_%s find v(col) at=%.6gn" $tag [expr {$start + $column::sig_settled * $clock_ns - 1}]] \
            [format "meas tran vrst_%s find v(col) at=%.6gn" $tag [expr {$start + $column::rst_settled * $clock_ns - 1}]] \
            [format "meas tran held_%s find held at=%.6gn" $tag [expr {$start + 36 * $clock_ns - 1}]] \
            [format "meas tran vsample_%s find v(xstage.vsample) at=%.6gn" $tag [expr {$start + 36 * $clock_ns - 1}]]
    }
    lappend lines "meas tran supply_read find v(vdd) at=100n" \
        "set plot_tran = \$curplot" "setplot const" \
        "let supply = {\$plot_tran}.supply_read" \
        "let column_dark = {\$plot_tran}.vrst_dark - {\$plot_tran}.vsig_dark" \
        "let column_bright = {\$plot_tran}.vrst_bright - {\$plot_tran}.vsig_bright" \
        "let column_swing = column_bright - column_dark" \
        "let vsample_moved = {\$plot_tran}.vsample_bright - {\$plot_tran}.vsample_dark" \
        "let a_sh = ({\$plot_tran}.held_bright - {\$plot_tran}.held_dark) / column_swing" \
        "print supply a_sh column_swing vsample_moved" ".endc" ".end"
    set values [run $context sampling $lines {a_sh column_swing vsample_moved}]

    # Require a bright read, and a sampling reference that kept its level from read to read
    # Both summing nodes sit on it as az opens, so a small move drops out of the held difference.
    if {[dict get $values column_swing] < 0.5} {
        error "blocks: the bright pixel moved the column by only [dict get $values column_swing] V"
    }
    if {abs([dict get $values vsample_moved]) > 5e-3} {
        error "blocks: the sampling reference moved [dict get $values vsample_moved] V between the reads"
    }
    return [dict create a_sh [dict get $values a_sh]]
}

# Every parameter of the model at the context's supply and temperature
proc blocks::parameters {context seed light} {
    foreach key {dir tag header netlist supply temp} {
        if {![dict exists $context $key]} {
            error "blocks: the context gives no $key"
        }
    }
    set parameters [dict merge [capacitances $context] [transfer $context] [settling $context] \
        [sampling $context $light]]

    # The reset PMOS pulls the photodiode to vdd, so its reset level carries no threshold drop
    dict set parameters vdd [dict get $context supply]
    dict set parameters temp [dict get $context temp]
    dict set parameters vpd_reset [dict get $context supply]
    dict set parameters seed $seed
    dict set parameters noise 1
    return $parameters
}
