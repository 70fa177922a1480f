# CDS core layout

# Feedback-capacitor trim array, both sides in one common-centroid cell
proc cf_array_draw {} {
    set previous [cellname list self]

    # Start an empty cell
    load cf_array -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Array pitches and heights
    set unit_pitch 3.56
    set row_pitch 3.58
    set cf0_side 12.6
    set cf0_length 12.57
    set cf0_pitch 14.4
    set unit_edge [expr {3.5 * $unit_pitch + 1.54}]
    set cf0_inner [expr {$unit_edge + 0.6 + 6.9}]
    set dummy_x [expr {$cf0_inner + 3 * $cf0_pitch + 6.9 + 0.6 + 1.54}]
    set x0 [expr {round(($dummy_x + 1.54 + 0.4) * 10) / 10.0}]
    set array_centre 30.4
    set sum_bus_y [dict create a $array_centre b [expr {$array_centre + 4.4}]]
    set nmos_y 3.2
    set pmos_y 16.3
    set pad_low 2.5
    set pad_high [expr {$pmos_y + 0.7}]
    set line_y0 5.2
    set line_pitch 0.7
    set bus_y0 21.0
    set bus_pitch 0.9
    set slice_x0 5.0
    set slice_pitch 2.4

    # Paint helpers, x from the mirror axis
    set rect {{layer x1 y1 x2 y2} {
        upvar 1 x0 x0
        box values [format %.3fum [expr {$x0 + min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
            [format %.3fum [expr {$x0 + max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
        paint $layer
    }}
    set square {{layer x y size} {
        upvar 1 x0 x0 rect rect
        set half [expr {$size / 2.0}]
        apply $rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }}
    set place {{def x y} {
        upvar 1 x0 x0
        box values [format %.3fum [expr {$x0 + $x}]] [format %.3fum $y] \
            [format %.3fum [expr {$x0 + $x}]] [format %.3fum $y]
        getcell $def child 0 0
    }}
    set generate {{device args} {
        set before [cellname list children cf_array]
        box values 0 0 0 0
        magic::gencell sg13g2::$device cf_array_scratch {*}$args
        set def ""
        foreach child [cellname list children cf_array] {
            if {[lsearch -exact $before $child] < 0} {set def $child}
        }
        select cell cf_array_scratch
        delete
        select clear
        return $def
    }}

    # Generate one cell per device size
    set unit_cell [apply $generate cap_cmim w 1.88 l 1.88 wmin 1.14 lmin 1.14 doports 0]
    set cf0_cell [apply $generate cap_cmim w $cf0_side l $cf0_length doports 0]
    set end_cell [apply $generate cap_cmim w $cf0_side l 1.88 wmin 1.14 lmin 1.14 doports 0]
    set nmos_cell [apply $generate sg13_hv_nmos w 2 l 0.45 nf 1 botc 0 doports 0]
    set pmos_cell [apply $generate sg13_hv_pmos w 2 l 0.4 nf 1 topc 0 doports 0]
    set pull_cell [apply $generate sg13_hv_nmos w 0.5 l 0.45 nf 1 botc 0 doports 0]

    # Column order, mirrored with the sides swapped
    set columns {}
    lappend columns [list dummy [expr {-$dummy_x}] b]
    foreach j {3 2 1 0} side {b a a b} {
        lappend columns [list cf0 [expr {-($cf0_inner + $j * $cf0_pitch)}] $side]
    }
    foreach k {0 1 2 3 4 5 6 7} side {b a a b a b b a} {
        lappend columns [list unit [expr {($k - 3.5) * $unit_pitch}] $side $k]
    }
    foreach j {0 1 2 3} side {a b b a} {
        lappend columns [list cf0 [expr {$cf0_inner + $j * $cf0_pitch}] $side]
    }
    lappend columns [list dummy $dummy_x a]

    # Unit rows of side a, bottom first
    set unit_rows {
        1 {u3 u2 u1 u3}
        2 {u3 u2 dummy u3}
        4 {u3 u0 u2 u3}
        7 {u3 u1 u2 u3}
    }
    dict for {k rows} $unit_rows {dict set unit_rows [expr {7 - $k}] $rows}

    # Far-plate buses under the array, bottom first
    set bus_nets {u0_a u1_a u2_a u3_a fp_a fp_b u3_b u2_b u1_b u0_b}
    set bus_y {}
    foreach net $bus_nets {
        dict set bus_y $net [expr {$bus_y0 + [llength [dict keys $bus_y]] * $bus_pitch}]
    }
    set bus_taps {}
    set top_vias {}
    set cut_vias {}

    # Place capacitors with their plate contacts
    set top_dummy [expr {$array_centre + 2.5 * $row_pitch}]
    set bottom_dummy [expr {$array_centre - 2.5 * $row_pitch}]
    set dummies {}
    foreach column $columns {
        lassign $column kind x side k
        switch $kind {
            dummy {
                apply $rect m6 [expr {$x - 0.82}] $bottom_dummy [expr {$x + 0.82}] $top_dummy
                for {set j 0} {$j < 6} {incr j} {
                    set y [expr {$array_centre + ($j - 2.5) * $row_pitch}]
                    apply $place $unit_cell $x $y
                    lappend dummies [list $x $y [expr {$j == 0 ? -1 : 1}]]
                }
            }
            cf0 {
                # Keep 0.6 um of Metal5 between the wide plates (M5.f)
                set top_end [expr {$top_dummy + 0.1}]
                set bottom_end [expr {$bottom_dummy - 0.1}]
                apply $place $cf0_cell $x $array_centre
                apply $place $end_cell $x $top_end
                apply $place $end_cell $x $bottom_end
                lappend dummies [list $x $top_end 1] [list $x $bottom_end -1]
                lappend top_vias [list $x [dict get $sum_bus_y $side]]
                foreach dx {-3.0 3.0} {
                    set y [expr {$array_centre - 6.6}]
                    lappend cut_vias [list via4 [expr {$x + $dx}] $y]
                    lappend bus_taps [list fp_$side m4 [expr {$x + $dx}] $y]
                }
            }
            unit {
                apply $place $unit_cell $x $top_dummy
                apply $place $unit_cell $x $bottom_dummy
                lappend dummies [list $x $top_dummy 1] [list $x $bottom_dummy -1]
                apply $rect m6 [expr {$x - 0.82}] [expr {$array_centre - 1.5 * $row_pitch - 0.82}] \
                    [expr {$x + 0.82}] [expr {$array_centre + 1.5 * $row_pitch + 0.82}]
                lappend top_vias [list $x [dict get $sum_bus_y $side]]
                set rows [dict get $unit_rows $k]
                for {set r 0} {$r < 4} {incr r} {
                    set y [expr {$array_centre + ($r - 1.5) * $row_pitch}]
                    apply $place $unit_cell $x $y
                    set net [lindex $rows $r]
                    if {$net eq "dummy"} {
                        lappend dummies [list $x $y 1]
                        continue
                    }
                    set track [expr {$x + ($r - 1.5) * 0.6}]
                    lappend cut_vias [list via4 $track [expr {$y - 1.24}]]
                    lappend bus_taps [list ${net}_$side m4 $track [expr {$y - 1.24}]]
                }
            }
        }
    }

    # Short every dummy through its outer plate margin
    foreach dummy $dummies {
        lassign $dummy x y outward
        set near [expr {$y + $outward * 0.96}]
        set far [expr {$y + $outward * 1.58}]
        apply $rect via5 [expr {$x - 0.31}] $near [expr {$x + 0.31}] $far
    }

    # Tie the dummy ring to vss on TopMetal1 and down both ends on Metal4
    set ring_x [expr {$dummy_x + 0.82}]
    apply $rect m6 -$ring_x [expr {$top_dummy - 0.82}] $ring_x [expr {$top_dummy + 2.0}]
    apply $rect m6 -$ring_x [expr {$bottom_dummy - 2.0}] $ring_x [expr {$bottom_dummy + 0.82}]
    foreach sign {-1 1} {
        set x [expr {$sign * ($dummy_x - 1.0)}]
        set y [expr {$bottom_dummy - 1.24}]
        apply $rect m4 [expr {$x - 0.15}] 0.8 [expr {$x + 0.15}] [expr {$y + 0.2}]
        apply $square m3 $x 1.0 0.4
        apply $square m2 $x 1.0 0.4
        lappend cut_vias [list via4 $x $y] [list via3 $x 1.0] [list via2 $x 1.0] [list via1 $x 1.0]
    }

    # Join the top plates of each side on TopMetal2
    foreach side {a b} {
        set xs {}
        foreach via $top_vias {
            lassign $via x y
            if {$y == [dict get $sum_bus_y $side]} {lappend xs $x}
        }
        set y [dict get $sum_bus_y $side]
        apply $rect m7 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$y - 1.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$y + 1.0}]
    }

    # Bring the summing nodes down on TopMetal2
    # inn passes under the inp bus on its central strip and rises again over the bottom row, where the
    # TopVia2 pad lies within a unit's MIM (MIM.e).
    set strip_x [expr {0.5 * $unit_pitch}]
    set under_y [expr {$array_centre - 1.5 * $row_pitch}]
    apply $rect m7 1.5 0 3.5 [dict get $sum_bus_y a]
    apply $rect m7 -3.5 0 -1.5 $under_y
    apply $rect m7 -3.5 [expr {$under_y - 1.0}] [expr {-$strip_x + 1.0}] [expr {$under_y + 1.0}]
    lappend top_vias [list -$strip_x $under_y]
    dict set pins inp [list m7 2.5 0.5]
    dict set pins inn [list m7 -2.5 0.5]

    # Switch slices of side a from the axis outward
    set slices {
        {gate clr clr_b fp out}
        {gate clr clr_b fp out}
        {gate amp amp_b fp out}
        {gate pre pre_b fp vpre}
        {gate code3 code3_b u3 fp}
        {pull code3_b u3}
        {gate code2 code2_b u2 fp}
        {pull code2_b u2}
        {gate code1 code1_b u1 fp}
        {pull code1_b u1}
        {gate code0 code0_b u0 fp}
        {pull code0_b u0}
    }
    set lines {clr amp pre code0 code1 code2 code3 clr_b amp_b pre_b code0_b code1_b code2_b code3_b}
    set line_y {}
    foreach line $lines {
        dict set line_y $line [expr {$line_y0 + [llength [dict keys $line_y]] * $line_pitch}]
    }
    set down_tracks {}

    foreach side {a b} sign {-1 1} {
        set i 0
        foreach slice $slices {
            set x [expr {$sign * ($slice_x0 + $i * $slice_pitch)}]
            incr i
            set kind [lindex $slice 0]

            # Put terminal a on the side away from the axis
            set outer $sign
            if {$kind eq "gate"} {
                lassign $slice kind enable enable_b net_a net_b
                apply $place $nmos_cell $x $nmos_y
                apply $place $pmos_cell $x $pmos_y

                # Widen the gate pads to the Metal2 minimum area
                apply $rect m2 [expr {$x - 0.115}] [expr {$nmos_y + 0.98}] [expr {$x + 0.115}] [expr {$nmos_y + 1.61}]
                apply $rect m2 [expr {$x - 0.13}] [expr {$pmos_y - 1.54}] [expr {$x + 0.13}] [expr {$pmos_y - 0.98}]

                # Gate stubs to the control lines
                set y [dict get $line_y $enable]
                apply $rect m3 [expr {$x - 0.1}] [expr {$nmos_y + 0.98}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                lappend cut_vias [list via2 $x [expr {$nmos_y + 1.125}]] [list via2 $x $y]
                set y [dict get $line_y $enable_b]
                apply $rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$pmos_y - 0.98}]
                lappend cut_vias [list via2 $x [expr {$pmos_y - 1.125}]] [list via2 $x $y]

                # Join the NMOS and PMOS terminals on Metal4
                foreach net [list $net_a $net_b] toward [list $outer [expr {-$outer}]] {
                    set x_nmos [expr {$x + $toward * 0.415}]
                    set x_pmos [expr {$x + $toward * 0.39}]
                    set x_track [expr {$x + $toward * 0.4025}]
                    apply $square m3 $x_nmos $pad_low 0.4
                    apply $square m3 $x_pmos $pad_high 0.4
                    lappend cut_vias [list via2 $x_nmos $pad_low] [list via3 $x_nmos $pad_low]
                    lappend cut_vias [list via2 $x_pmos $pad_high] [list via3 $x_pmos $pad_high]
                    if {$net in {out vpre}} {
                        apply $rect m4 [expr {$x_track - 0.1575}] 0 [expr {$x_track + 0.1575}] [expr {$pad_high + 0.2}]
                        lappend down_tracks [list ${net}_$side $x_track]
                    } else {
                        apply $rect m4 [expr {$x_track - 0.1575}] [expr {$pad_low - 0.2}] [expr {$x_track + 0.1575}] [expr {$pad_high + 0.2}]
                        lappend bus_taps [list ${net}_$side m2 $x_pmos $pad_high]
                    }
                }
            } else {
                lassign $slice kind enable_b net
                apply $place $pull_cell $x $nmos_y

                # Widen the gate and diffusion pads to the Metal2 minimum area
                apply $rect m2 [expr {$x - 0.115}] [expr {$nmos_y + 0.23}] [expr {$x + 0.115}] [expr {$nmos_y + 0.86}]
                foreach toward {-1 1} {
                    apply $rect m2 [expr {$x + $toward * 0.315}] [expr {$nmos_y - 0.6}] [expr {$x + $toward * 0.515}] [expr {$nmos_y + 0.125}]
                }

                # Gate stub up to the complement line
                set y [dict get $line_y $enable_b]
                apply $rect m3 [expr {$x - 0.1}] [expr {$nmos_y + 0.23}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                lappend cut_vias [list via2 $x [expr {$nmos_y + 0.375}]] [list via2 $x $y]

                # Drain up to the PMOS row, source down to the substrate tie
                set x_nmos [expr {$x + $outer * 0.415}]
                set x_pmos [expr {$x + $outer * 0.39}]
                set x_track [expr {$x + $outer * 0.4025}]
                set y_drain [expr {$nmos_y - 0.095}]
                apply $rect m3 [expr {$x_nmos - 0.1}] [expr {$y_drain - 0.65}] [expr {$x_nmos + 0.1}] [expr {$y_drain + 0.145}]
                apply $square m3 $x_pmos $pad_high 0.4
                apply $rect m2 [expr {$x_pmos - 0.1}] [expr {$pad_high - 0.2}] [expr {$x_pmos + 0.1}] [expr {$pad_high + 0.2}]
                lappend cut_vias [list via2 $x_nmos $y_drain] [list via3 $x_nmos $y_drain]
                lappend cut_vias [list via2 $x_pmos $pad_high] [list via3 $x_pmos $pad_high]
                apply $rect m4 [expr {$x_track - 0.1575}] [expr {$y_drain - 0.2}] [expr {$x_track + 0.1575}] [expr {$pad_high + 0.2}]
                lappend bus_taps [list ${net}_$side m2 $x_pmos $pad_high]
                set x_source [expr {$x - $outer * 0.415}]
                apply $rect m1 [expr {$x_source - 0.15}] 1.0 [expr {$x_source + 0.15}] $nmos_y
            }
        }
    }

    # Far-plate buses on Metal3 with their drops and risers
    foreach net $bus_nets {
        set y [dict get $bus_y $net]
        set xs {}
        foreach tap $bus_taps {
            lassign $tap tap_net layer x y_from
            if {$tap_net ne $net} continue
            lappend xs $x
            if {$layer eq "m4"} {
                apply $rect m4 [expr {$x - 0.15}] [expr {min($y, $y_from) - 0.25}] [expr {$x + 0.15}] [expr {max($y, $y_from) + 0.25}]
                lappend cut_vias [list via3 $x $y]
            } else {
                apply $rect m2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$y + 0.2}]
                lappend cut_vias [list via2 $x $y]
            }
        }
        apply $rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    }

    # Control lines on Metal2, enables dropped at the left end and complements at the right
    foreach line $lines {
        set y [dict get $line_y $line]
        apply $rect m2 -38.4 [expr {$y - 0.15}] 38.4 [expr {$y + 0.15}]
        set j [lsearch -exact $lines $line]
        if {$j < 7} {
            set x [expr {-(34.5 + 0.6 * $j)}]
        } else {
            set x [expr {34.5 + 0.6 * ($j - 7)}]
        }
        apply $rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$y + 0.15}]
        lappend cut_vias [list via2 $x $y]
        dict set pins $line [list m3 $x 0.2]
    }

    # Join the output switches and bring the outputs and presets down on Metal4
    foreach side {a b} out {cf_outn cf_outp} vpre {vhi vlo} {
        set xs {}
        foreach track $down_tracks {
            lassign $track net x
            if {$net eq "out_$side"} {lappend xs $x}
            if {$net eq "vpre_$side"} {dict set pins $vpre [list m4 $x 0.2]}
        }
        set xs [lsort -real -increasing $xs]
        apply $rect m4 [expr {[lindex $xs 0] - 0.1575}] 0.2 [expr {[lindex $xs end] + 0.1575}] 0.6
        set inner [expr {$side eq "a" ? [lindex $xs end] : [lindex $xs 0]}]
        dict set pins $out [list m4 $inner 0.2]
    }

    # Substrate and well ties
    box values [format %.3fum [expr {$x0 - 33.0}]] 0.92um [format %.3fum [expr {$x0 + 33.0}]] 1.08um
    sg13g2::hvsubconn_draw
    apply $rect m1 [expr {-$dummy_x - 1.5}] 0.75 [expr {$dummy_x + 1.5}] 1.25
    apply $rect m1 -39.6 0 -39.0 1.25
    dict set pins vss [list m1 -39.3 0.2]
    apply $rect nwell -34.0 [expr {$pmos_y - 1.7}] 34.0 [expr {$pmos_y + 3.0}]
    box values [format %.3fum [expr {$x0 - 33.0}]] [format %.3fum [expr {$pmos_y + 1.92}]] \
        [format %.3fum [expr {$x0 + 33.0}]] [format %.3fum [expr {$pmos_y + 2.08}]]
    paint hvnsc
    apply $rect hvnsd -33.07 [expr {$pmos_y + 1.85}] 33.07 [expr {$pmos_y + 2.15}]
    apply $rect m1 -33.5 [expr {$pmos_y + 1.75}] 39.6 [expr {$pmos_y + 2.25}]
    apply $square m2 39.3 [expr {$pmos_y + 2.0}] 0.4
    apply $rect m3 39.2 0 39.4 [expr {$pmos_y + 2.15}]
    lappend cut_vias [list via1 39.3 [expr {$pmos_y + 2.0}]] [list via2 39.3 [expr {$pmos_y + 2.0}]]
    dict set pins vdd [list m3 39.3 0.2]

    # Paint the cuts last so that no wire paints over them
    foreach via $cut_vias {
        lassign $via type x y
        apply $square $type $x $y 0.2
    }
    foreach via $top_vias {
        lassign $via x y
        apply $square via6 $x $y 1.9
    }

    # Label the ports at the bottom edge
    set result {}
    foreach name {inp inn cf_outn cf_outp vhi vlo clr clr_b pre pre_b amp amp_b
                  code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss} {
        lassign [dict get $pins $name] layer x y
        set xa [expr {$x0 + $x}]
        box values [format %.3fum [expr {$xa - 0.05}]] [format %.3fum [expr {$y - 0.05}]] \
            [format %.3fum [expr {$xa + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
        label $name c $layer
        select area label
        port make
        select clear
        dict set result $name [list $layer [format %.3f $xa] [format %.3f $y]]
    }

    # Report the size in the cell's own coordinates
    set height [expr {$top_dummy + 2.0 + 0.3}]
    set width [expr {2.0 * $x0}]
    if {$previous ne "" && $previous ne "(UNNAMED)" && $previous ne "cf_array"} {load $previous}
    return [dict create width $width height [format %.3f $height] pins $result]
}


set root [file dirname [file dirname [file normalize [info script]]]]
set gds_out [file join $root build gds cds_core.gds]

# Read the sizes
set sizes_file [open [file join $root pdm ota_sizes.spice]]
foreach line [split [read $sizes_file] \n] {
    if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)u\s*$} $line -> name value]} {
        set ::$name $value
    }
}
close $sizes_file

# Input pair length, kept in one place because it follows the noise budget
set l_input 2

# Devices: name, model, drain gate source, width, L, fingers, direction of the drain, gate and source wires
# The input pair, the mirror pairs and the CMFB tails are split into halves for common-centroid placement.
set devices {
    mb0   n {iref iref vss}                {$bias_w_mb0}     4  4 {u u d}
    mn1   n {vbp iref vss}                 {$bias_w_mn1}     4  2 {u u d}
    mn2   n {vbpc iref vss}                {$bias_w_mn2}     4  1 {u u d}
    mtail n {vtail vtail vss}              {$bias_w_mtail}   2  1 {u u d}
    mcmt  n {vcmfb_tail vcmfb_tail vss}    {$bias_w_mcmt}    2  1 {u u d}
    mbn   n {bns vbn vss}                  {$bias_w_mbn}     2  1 {d d d}
    mbnt  n {ncs vbnc vss}                 {$bias_w_mbnt}    8  1 {d d d}
    mcolt n {ccs vbnc_col vss}             {$bias_w_mcolt}   4  1 {d d d}
    mcolb n {cbs vbn_col vss}              {$bias_w_mcolb}   2  3 {d d d}
    mbnc  n {vbnc vbnc ncs}                {$bias_w_mbnc}    1  1 {d d d}
    mbnx  n {vbn vbnc bns}                 {$bias_w_mbnx}    1  1 {d d d}
    mcolc n {vbnc_col vbnc_col ccs}        {$bias_w_mcolc}   1  1 {d d d}
    mcolx n {vbn_col vbnc_col cbs}         {$bias_w_mcolx}   1  2 {d d d}
    mbpc  p {vbpc vbpc pcs}                {$bias_w_mbpc}    1  1 {u u u}
    mp0   p {vbp vbp vdd}                  {$bias_w_mp0}     4  2 {d d u}
    mp1   p {vbnc vbp vdd}                 {$bias_w_mp1}     4  2 {u u d}
    mp2   p {vbn vbp vdd}                  {$bias_w_mp2}     4  2 {d d u}
    mp3   p {vtail vbp vdd}                {$bias_w_mp3}     4  2 {u u d}
    mp4   p {vcmfb_tail vbp vdd}           {$bias_w_mp4}     4  1 {d d u}
    mp5   p {vbn_col vbp vdd}              {$bias_w_mp5}     4  4 {d d u}
    mp6   p {vbnc_col vbp vdd}             {$bias_w_mp6}     4  1 {u u d}
    mbpt  p {pcs vbpc vdd}                 {$bias_w_mbpt}    4  1 {u u d}

    m1a   n {an inp tail}                  {$ota_w_m1/2}     $l_input 1 {u u u}
    m2a   n {ap inn tail}                  {$ota_w_m1/2}     $l_input 1 {u u u}
    m2b   n {ap inn tail}                  {$ota_w_m1/2}     $l_input 1 {u u d}
    m1b   n {an inp tail}                  {$ota_w_m1/2}     $l_input 1 {u u d}
    dm1   n {vss vss vss}                  {$ota_w_m1/2}     $l_input 1 {d d d}
    dm2   n {vss vss vss}                  {$ota_w_m1/2}     $l_input 1 {d d d}
    dm3   n {vss vss vss}                  {$ota_w_m1/2}     $l_input 1 {d d d}
    dm4   n {vss vss vss}                  {$ota_w_m1/2}     $l_input 1 {d d d}
    m3a   n {tail vtail vss}               {$ota_w_m3/2}     2  2 {u u d}
    m3b   n {tail vtail vss}               {$ota_w_m3/2}     2  2 {u u d}
    m4a   p {an vcmfb vdd}                 {$ota_w_m4/2}     1  4 {d d u}
    m5a   p {ap vcmfb vdd}                 {$ota_w_m4/2}     1  4 {d d u}
    m5b   p {ap vcmfb vdd}                 {$ota_w_m4/2}     1  4 {d d u}
    m4b   p {an vcmfb vdd}                 {$ota_w_m4/2}     1  4 {d d u}
    m6a   p {outn vbpc an}                 {$ota_w_m6/2}     1  3 {d u u}
    m7a   p {outp vbpc ap}                 {$ota_w_m6/2}     1  3 {d u u}
    m7b   p {outp vbpc ap}                 {$ota_w_m6/2}     1  3 {d u u}
    m6b   p {outn vbpc an}                 {$ota_w_m6/2}     1  3 {d u u}
    m8a   n {outn vbnc bn}                 {$ota_w_m8/2}     1  1 {u d d}
    m9a   n {outp vbnc bp}                 {$ota_w_m8/2}     1  1 {u d d}
    m9b   n {outp vbnc bp}                 {$ota_w_m8/2}     1  1 {u d d}
    m8b   n {outn vbnc bn}                 {$ota_w_m8/2}     1  1 {u d d}
    m10a  n {bn vbn vss}                   {$ota_w_m10/2}    2  2 {u u d}
    m11a  n {bp vbn vss}                   {$ota_w_m10/2}    2  2 {u u d}
    m11b  n {bp vbn vss}                   {$ota_w_m10/2}    2  2 {u u d}
    m10b  n {bn vbn vss}                   {$ota_w_m10/2}    2  2 {u u d}

    m12a  p {cmfb_out cmfb_out vdd}              {$cmfb_w_m12/2}   1  2 {d d u}
    m13a  p {sum sum vdd}                  {$cmfb_w_m12/2}   1  2 {d d u}
    m13b  p {sum sum vdd}                  {$cmfb_w_m12/2}   1  2 {d d u}
    m12b  p {cmfb_out cmfb_out vdd}              {$cmfb_w_m12/2}   1  2 {d d u}
    m14   n {sum lsp sa}                   {$cmfb_w_m14}     0.5 2 {u u d}
    m15   n {cmfb_out lsr sb}                 {$cmfb_w_m14}     0.5 2 {u u d}
    m17   n {cmfb_out lsr sd}                 {$cmfb_w_m14}     0.5 2 {u u d}
    m16   n {sum lsn sc}                   {$cmfb_w_m14}     0.5 2 {u u d}
    m18a  n {sa vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    m19a  n {sb vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    m20a  n {sc vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    m21a  n {sd vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    m21b  n {sd vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    m20b  n {sc vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    m19b  n {sb vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    m18b  n {sa vcmfb_tail vss}            {$cmfb_w_m18/2}   2  2 {u u d}
    mlsk  n {vocm vcmfb_tail vss}          {$bias_w_mcmt/2}  2  1 {d d d}
    mlsp  p {lsp vbp vdd}                  {$bias_w_mp0/4}   4  1 {u u d}
    mlsn  p {lsn vbp vdd}                  {$bias_w_mp0/4}   4  1 {u u d}
    mlsr  p {lsr vbp vdd}                  {$bias_w_mp0/4}   4  1 {u u d}
}

# Resistors: name, left and right nets, length; both ends wired upwards
set resistors {
    rlsp {outp lsp} {$cmfb_l_rshift}
    rlsn {outn lsn} {$cmfb_l_rshift}
    rlsr {vocm lsr} {$cmfb_l_rshift}
    r1   {sa sb}    {$cmfb_l_rdeg}
    r2   {sc sd}    {$cmfb_l_rdeg}
}

# Floorplan from the bottom: channels list their tracks bottom first, rows list devices by column
# A track named net:rail is a substrate or well tie on metal1 that also carries the net.
set floorplan {
    row  r  {res {rlsp}}
    row  r  {res {rlsn}}
    row  r  {res {rlsr r1 r2}}
    chan {lsp lsn lsr outp outn vocm sa sb sc sd vss:rail}
    row  n  {bias {mb0 mn1 mn2 mtail mcmt} ota {m3a m10a m11a m11b m10b m3b}
             cmfb {m18a m19a m20a m21a m21b m20b m19b m18b}}
    chan {vss:rail iref vbp vbpc vtail vcmfb_tail bns vbn ncs vbnc ccs vbnc_col cbs vbn_col bn bp tail sa sb sc sd vocm
          vss:rail}
    row  n  {bias {mbnc mbnx mbn mbnt mcolt mcolc mcolx mcolb} ota {m8a m9a dm1 m1a m2a dm2 m9b m8b} cmfb {m14 m15 m17 m16 mlsk}}
    chan {outn outp an ap inp inn tail sum cmfb_out lsp lsr lsn vss:rail}
    row  n  {ota {dm3 m2b m1b dm4}}
    chan {an ap inp inn outn outp vdd:rail}
    row  p  {bias {mbpc mp1 mp3 mp6 mbpt} ota {m6a m7a m7b m6b} cmfb {mlsp mlsn mlsr}}
    chan {an ap vbpc pcs vcmfb cmfb_out sum vbp lsp lsn lsr vbnc vbn vtail vcmfb_tail vbn_col vbnc_col}
    row  p  {bias {mp0 mp2 mp4 mp5} ota {m4a m5a m5b m4b} cmfb {m12a m13a m13b m12b}}
    chan {vdd:rail}
}

# Vertical connections on metal4: net, column, offset from the column's centre
# The lsr spine keeps clear of lsn, whose coupling would carry outn into the reference shifter.
set spines {
    vbnc bias -8.0  vbn bias -7.2  vtail bias -6.4  vcmfb_tail bias -5.6
    vbn_col bias -4.8  vbnc_col bias -4.0  vbpc bias -3.2  vbp bias -2.4
    ncs bias -1.6  bns bias -0.8  ccs bias 0.0  cbs bias 0.8  pcs bias 1.6
    bn ota -3.3  bp ota 3.3  tail ota 0.0  an ota -0.8  ap ota 0.8  outn ota -1.6  outp ota 1.6  inn ota -2.5  inp ota 2.5
    cmfb_out cmfb -4.0  sum cmfb -3.2  lsp cmfb -2.4  lsn cmfb -1.6
    sa cmfb 0.0  sb cmfb 0.8  sc cmfb 1.6  sd cmfb 2.4  vocm cmfb 3.2
    vbp cmfb 4.0  lsr cmfb 4.8
}

# Nets of the OTA drawn as mirror images about its centre
set pairs {an ap bn bp outn outp inn inp}

# Geometry rules, um
set device_gap 0.8
set column_gap 0.8
set track_pitch 0.8
set row_margin 0.7
set supply_margin 1.5

# Snap to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Record every metal piece for the overlap check
set pieces {}
proc piece {layer net x1 y1 x2 y2} {
    lappend ::pieces [list $layer $net $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

proc via {layer net x y} {
    set lower [dict get {v1 metal1 v2 metal2 v3 metal3 v4 metal4} $layer]
    set upper [dict get {v1 metal2 v2 metal3 v3 metal4 v4 metal5} $layer]
    piece $lower $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    piece $upper $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Evaluate the device table
foreach {name model nets width length fingers dirs} $devices {
    set total [uplevel #0 [list expr $width]]
    set length [uplevel #0 [list expr $length]]
    set finger [expr {round($total / $fingers * 100.0) / 100.0}]
    dict set dev $name [dict create model $model nets $nets w $finger l $length nf $fingers dirs $dirs \
        pitch [expr {$length + 0.38}]]
    dict set dev $name width [expr {0.8 + $fingers * ($length + 0.38) + 0.22}]
    dict set dev $name height [expr {$finger + 0.74}]
}
foreach {name nets length} $resistors {
    set length [uplevel #0 [list expr $length]]
    dict set dev $name [dict create model r nets $nets l $length width [expr {$length + 0.86}] height 0.5]
}

# Size the columns
set columns {bias ota cmfb res}
foreach column $columns { set column_width($column) 0.0 }
set stack {}
for {set i 0} {$i < [llength $floorplan]} {} {
    set kind [lindex $floorplan $i]
    if {$kind eq "row"} {
        lappend stack [list row [lindex $floorplan [expr {$i + 1}]] [lindex $floorplan [expr {$i + 2}]]]
        incr i 3
    } else {
        lappend stack [list chan [lindex $floorplan [expr {$i + 1}]]]
        incr i 2
    }
}
foreach item $stack {
    if {[lindex $item 0] ne "row"} continue
    foreach {column names} [lindex $item 2] {
        set width 0.0
        foreach name $names { set width [expr {$width + [dict get $dev $name width] + $::device_gap}] }
        set column_width($column) [expr {max($column_width($column), $width)}]
    }
}

# The resistor band ends at the right edge under the CMFB, so that the level-shift nodes stay short
set x 0.0
foreach column {bias ota cmfb} {
    set column_x($column) $x
    set x [expr {$x + $column_width($column) + $column_gap}]
}
set block_right [expr {$x - $column_gap}]
set column_x(res) [expr {$block_right - $column_width(res) - 3.6}]
foreach column $columns {
    set column_centre($column) [expr {$column_x($column) + $column_width($column) / 2.0}]
}

# Place the devices of every row along x
set resistor_row 0
set position 0
foreach item $stack {
    if {[lindex $item 0] eq "row"} {
        lassign $item - type segments
        foreach {column names} $segments {
            set width 0.0
            foreach name $names { set width [expr {$width + [dict get $dev $name width] + $device_gap}] }
            set x [expr {$column_x($column) + ($column_width($column) - $width + $device_gap) / 2.0}]

            # Stagger the resistor rows so that their end wires pass each other
            if {$type eq "r"} {
                set x [expr {$x + 1.2 * $resistor_row}]
                incr resistor_row
            }

            # Devices right of the column's centre bring their gate out on the right, as a mirror image
            foreach name $names {
                set device_width [dict get $dev $name width]
                set mirrored [expr {$x + $device_width / 2.0 > $column_centre($column) + 0.01}]
                dict set dev $name x $x
                dict set dev $name first [expr {$x + ($mirrored ? 0.22 : 0.8)}]
                dict set dev $name gate_x [expr {$mirrored ? $x + $device_width - 0.15 : $x + 0.15}]
                dict set dev $name mirrored $mirrored
                dict set dev $name position $position
                set x [expr {$x + $device_width + $device_gap}]
            }
        }
    }
    incr position
}

# List the terminals of a device as net, direction and x of the wire
proc terminals {name} {
    set info [dict get $::dev $name]
    dict with info {
        if {$model eq "r"} {
            set half [expr {$l / 2.0 + 0.28}]
            set centre_x [expr {$x + $width / 2.0}]
            return [list [list [lindex $nets 0] u [expr {$centre_x - $half}] contact] \
                [list [lindex $nets 1] u [expr {$centre_x + $half}] contact]]
        }
        set result {}
        for {set i 0} {$i <= $nf} {incr i} {
            set k [expr {($mirrored ? $nf - $i : $i) % 2 == 0 ? 0 : 2}]
            lappend result [list [lindex $nets $k] [lindex $dirs $k] [expr {$first + $i * $pitch}] contact]
        }
        lappend result [list [lindex $nets 1] [lindex $dirs 1] $gate_x gate]
        return $result
    }
}

# Find the channel that a terminal wires to
proc channel_for {position net direction} {
    set step [expr {$direction eq "u" ? 1 : -1}]
    for {set i [expr {$position + $step}]} {$i >= 0 && $i < [llength $::stack]} {incr i $step} {
        set item [lindex $::stack $i]
        if {[lindex $item 0] ne "chan"} continue
        foreach entry [lindex $item 1] {
            if {[lindex [split $entry :] 0] eq $net} { return $i }
        }
    }
    puts stderr "layout: no channel of $net [expr {$direction eq "u" ? "above" : "below"}] item $position"
    exit 1
}

# Spines: metal4 verticals joining every track of their net, supplies at both sides of the block
set spine_list {}
foreach {net column offset} $spines {
    lappend spine_list [list $net [expr {$column_centre($column) + $offset}]]
}
set supply_left [expr {-$supply_margin}]
set supply_right [expr {$block_right + $supply_margin}]
foreach net {vss vdd} {
    lappend spine_list [list $net [expr {$supply_left - ($net eq "vdd" ? 1.0 : 0.0)}]]
    lappend spine_list [list $net [expr {$supply_right + ($net eq "vdd" ? 1.0 : 0.0)}]]
}

# Collect the x of every wire that reaches a channel, by the side it comes from
# A net reached from both sides gets a track for each side, so that wires never cross.
dict for {name info} $dev {
    set position [dict get $info position]
    foreach terminal [terminals $name] {
        lassign $terminal net direction x
        set side [expr {$direction eq "u" ? "below" : "above"}]
        lappend reached([channel_for $position $net $direction],$net,$side) $x
    }
}

# Return the indices and extents of both nets of a mirror pair among a side's candidate
# tracks, as the list {a x1 x2 b x1 x2}, or nothing when either net has no track there
proc pair_of {candidates left right} {
    set a [lsearch -index 0 $candidates $left]
    set b [lsearch -index 0 $candidates $right]
    if {$a < 0 || $b < 0} { return {} }
    return [list $a {*}[lrange [lindex $candidates $a] 1 2] $b {*}[lrange [lindex $candidates $b] 1 2]]
}

# Give each rail of a channel's list a slot of its own, from slot_count up: at the
# bottom the rails before the list's first plain net, on top those after it
proc rail_slots {entries where placed_name count_name} {
    upvar 1 $placed_name placed $count_name slot_count
    set before_nets 1
    foreach entry $entries {
        lassign [split $entry :] net rail
        if {$rail eq ""} { set before_nets 0; continue }
        if {$before_nets == ($where eq "bottom")} {
            lappend placed [list $net $slot_count 1 {}]
            incr slot_count
        }
    }
}

# Pack the tracks of each side of a channel into as few heights as their extents allow
set track_gap 0.6
set position -1
foreach item $stack {
    incr position
    if {[lindex $item 0] ne "chan"} continue
    set slot_count 0
    set placed {}

    # Rails listed first go at the bottom, the others on top next to the row that they tie
    rail_slots [lindex $item 1] bottom placed slot_count
    foreach side {below above} {
        set candidates {}
        foreach entry [lindex $item 1] {
            lassign [split $entry :] net rail
            if {$rail ne "" || ![info exists reached($position,$net,$side)]} continue
            set xs $reached($position,$net,$side)
            foreach spine $spine_list {
                if {[lindex $spine 0] eq $net} { lappend xs [lindex $spine 1] }
            }
            set xs [lsort -real $xs]
            lappend candidates [list $net [lindex $xs 0] [expr {max([lindex $xs end], [lindex $xs 0] + 0.3)}]]
        }

        # Mirror pairs span the same extent about the OTA's centre, so that their loads match
        set axis2 [expr {2.0 * $column_centre(ota)}]
        foreach {left right} $pairs {
            set pair [pair_of $candidates $left $right]
            if {$pair eq ""} continue
            lassign $pair a ax1 ax2 b bx1 bx2
            set x1 [expr {min($ax1, $axis2 - $bx2)}]
            set x2 [expr {max($ax2, $axis2 - $bx1)}]
            lset candidates $a [list $left $x1 $x2]
            lset candidates $b [list $right [expr {$axis2 - $x2}] [expr {$axis2 - $x1}]]
        }

        foreach candidate $candidates { set extent([lindex $candidate 0]) [lrange $candidate 1 2] }

        # Mirror pairs that do not overlap share one height, then the rest fill the lowest free height
        foreach {left right} $pairs {
            set pair [pair_of $candidates $left $right]
            if {$pair eq ""} continue
            lassign $pair a ax1 ax2 b bx1 bx2
            if {$ax2 + $track_gap >= $bx1} continue
            set candidates [lreplace $candidates $b $b]
            set a [lsearch -index 0 $candidates $left]
            lset candidates $a [list [list $left $right] $ax1 $bx2]
        }
        set slot_ends {}
        foreach candidate [lsort -real -index 1 $candidates] {
            lassign $candidate net x1 x2
            set slot -1
            for {set k 0} {$k < [llength $slot_ends]} {incr k} {
                if {[lindex $slot_ends $k] + $track_gap < $x1} { set slot $k; break }
            }
            if {$slot < 0} {
                set slot [llength $slot_ends]
                lappend slot_ends $x2
            } else {
                lset slot_ends $slot $x2
            }
            foreach member $net {
                lappend placed [list $member [expr {$slot_count + $slot}] 0 $extent($member)]
            }
        }
        set slot_count [expr {$slot_count + [llength $slot_ends]}]
    }

    rail_slots [lindex $item 1] top placed slot_count
    set channel_tracks($position) $placed
    set channel_slots($position) $slot_count
}

# Place rows and channels from the bottom
load cds_core -silent
box 0 0 0 0
set y 0.0
set tracks {}
set row_index 0
set position -1
foreach item $stack {
    incr position
    if {[lindex $item 0] eq "chan"} {
        set y [expr {$y + $row_margin}]
        for {set slot 0} {$slot < $channel_slots($position)} {incr slot} {
            set members [lsearch -all -inline -index 1 -integer $channel_tracks($position) $slot]
            set rail [lindex $members 0 2]
            set y [expr {$y + ($rail ? 0.3 : 0.0)}]
            foreach track $members {
                lappend tracks [list [lindex $track 0] $y $rail]
                set track_extent([lindex $track 0],$y) [lindex $track 3]
            }
            set y [expr {$y + $track_pitch + ($rail ? 0.3 : 0.0)}]
        }
        continue
    }
    lassign $item - type segments
    set height 0.0
    foreach {column names} $segments {
        foreach name $names { set height [expr {max($height, [dict get $dev $name height])}] }
    }
    set centre [expr {$y + $row_margin + $height / 2.0}]
    set row_bottom($row_index) [expr {$centre - $height / 2.0}]
    set row_top($row_index) [expr {$centre + $height / 2.0}]
    set row_type($row_index) $type
    foreach {column names} $segments {
        foreach name $names { dict set dev $name y $centre }
    }
    set y [expr {$centre + $height / 2.0 + $row_margin}]
    incr row_index
}
set block_top $y
puts "layout: columns [join [lmap column $columns {format "%s %.1f" $column $column_width($column)}] {, }] um"
puts "layout: $row_index rows, [llength $tracks] tracks, block [format %.2f $block_right] x [format %.2f $block_top] um"

# Draw the devices from the kit's generators
dict for {name info} $dev {
    dict with info {
        box 0 0 0 0
        if {$model eq "r"} {
            magic::gencell sg13g2::rhigh $name w 0.5 l $l bar 0 guard 0 doports 0
            select cell $name
            rotate 90
            select cell $name
            move to [snap $x]um [snap [expr {$y - 0.25}]]um
            continue
        }
        set generator [dict get {n sg13g2::sg13_hv_nmos p sg13g2::sg13_hv_pmos} $model]
        magic::gencell $generator $name w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 \
            topc 1 botc 1 doports 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set centre_x [expr {$first + $nf * $pitch / 2.0}]
        move to [snap [expr {$centre_x - ($bx2 - $bx1) / 2.0}]]um [snap [expr {$y - ($by2 - $by1) / 2.0}]]um
    }
}

# Cover the resistors with EXTBlock and nSD through a read-only GDS cell
# Magic leaves both layers out of the rhigh it writes, and keeps the layers of a cell read with readonly.
proc gds_record {type payload} {
    return [binary format SS [expr {[string length $payload] + 4}] $type]$payload
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

proc write_marks {file boxes} {
    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 $date]
    append data [gds_record 0x0206 [gds_string marks]]
    append data [gds_record 0x0305 [binary decode hex 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [gds_record 0x0502 $date]
    append data [gds_record 0x0606 [gds_string rhigh_marks]]
    foreach item $boxes {
        lassign $item layer datatype x1 y1 x2 y2
        set xy [lmap v [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($v * 1000)}}]
        append data [gds_record 0x0800 ""]
        append data [gds_record 0x0D02 [binary format S $layer]]
        append data [gds_record 0x0E02 [binary format S $datatype]]
        append data [gds_record 0x1003 [binary format I* $xy]]
        append data [gds_record 0x1100 ""]
    }
    append data [gds_record 0x0700 ""]
    append data [gds_record 0x0400 ""]
    set out [open $file wb]
    puts -nonewline $out $data
    close $out
}

set marks {}
dict for {name info} $dev {
    if {[dict get $info model] ne "r"} continue
    set x1 [snap [expr {[dict get $info x] - 0.18}]]
    set x2 [snap [expr {[dict get $info x] + [dict get $info width] + 0.18}]]
    set y1 [snap [expr {[dict get $info y] - 0.25 - 0.18}]]
    set y2 [snap [expr {[dict get $info y] + 0.25 + 0.18}]]
    lappend marks [list 111 0 $x1 $y1 $x2 $y2] [list 7 0 $x1 $y1 $x2 $y2]
}
set marks_file [file join $root build gds cds_core_marks.gds]
file mkdir [file dirname $marks_file]
write_marks $marks_file $marks
gds readonly true
gds read $marks_file
gds readonly false
load cds_core
box 0 0 0 0
getcell rhigh_marks child 0 0 parent 0 0

# Find the first track of a net above or below a height
proc track_for {net y direction} {
    set best {}
    foreach track $::tracks {
        lassign $track track_net track_y
        if {$track_net ne $net} continue
        if {$direction eq "u" && $track_y > $y && ($best eq "" || $track_y < [lindex $best 1])} { set best $track }
        if {$direction eq "d" && $track_y < $y && ($best eq "" || $track_y > [lindex $best 1])} { set best $track }
    }
    if {$best eq ""} {
        puts stderr "layout: no track of $net [expr {$direction eq "u" ? "above" : "below"}] y = $y"
        exit 1
    }
    return $best
}

# Wire a terminal down or up to its track, remembering the via's x on the track
proc drop {net x y direction width} {
    lassign [track_for $net $y $direction] - track_y rail
    set half [expr {$width / 2.0}]
    piece metal2 $net [expr {$x - $half}] [expr {min($y, $track_y) - 0.15}] [expr {$x + $half}] \
        [expr {max($y, $track_y) + 0.15}]
    via [expr {$rail ? "v1" : "v2"}] $net $x $track_y
    lappend ::track_x($net,$track_y) $x
}

# Wire every device terminal
dict for {name info} $dev {
    set y [dict get $info y]
    foreach terminal [terminals $name] {
        lassign $terminal net direction wire_x kind
        if {$kind eq "contact"} {
            drop $net $wire_x $y $direction 0.2
            continue
        }

        # Join the gate contacts and bring them out at the side
        dict with info {
            set gate_y [expr {$y + $w / 2.0 + 0.22}]
            set first_gate [expr {$first + 0.5 * $pitch}]
            set last_gate [expr {$first + ($nf - 0.5) * $pitch}]
            rect metal1 [expr {min($gate_x, $first_gate) - 0.15}] [expr {$gate_y - 0.1}] \
                [expr {max($gate_x, $last_gate) + 0.15}] [expr {$gate_y + 0.1}]
        }
        via v1 $net $wire_x $gate_y
        drop $net $wire_x $gate_y $direction 0.3
    }
}

# Join the tracks of each net by its spines
foreach track $tracks {
    set net [lindex $track 0]
    incr track_count($net)
}
foreach spine $spine_list { set has_spine([lindex $spine 0]) 1 }
foreach net [array names track_count] {
    if {$track_count($net) > 1 && ![info exists has_spine($net)]} {
        puts stderr "layout: $net has $track_count($net) tracks and no spine"
        exit 1
    }
}
foreach spine $spine_list {
    lassign $spine net x
    set low {}
    set high {}
    if {![info exists track_count($net)]} {
        puts stderr "layout: spine of $net meets no track"
        exit 1
    }

    # A net with one track needs no spine
    if {$track_count($net) == 1} continue
    foreach track $tracks {
        lassign $track track_net track_y rail
        if {$track_net ne $net} continue
        lappend track_x($net,$track_y) $x
        if {$rail} {
            via v1 $net $x $track_y
            via v2 $net $x $track_y
            # Widen the stacked pads to the minimum metal area
            piece metal2 $net [expr {$x - 0.3}] [expr {$track_y - 0.15}] [expr {$x + 0.3}] [expr {$track_y + 0.15}]
            piece metal3 $net [expr {$x - 0.3}] [expr {$track_y - 0.15}] [expr {$x + 0.3}] [expr {$track_y + 0.15}]
        }
        via v3 $net $x $track_y
        if {$low eq "" || $track_y < $low} { set low $track_y }
        if {$high eq "" || $track_y > $high} { set high $track_y }
    }
    piece metal4 $net [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

# Tracks on metal3, rails on metal1 over their ties
foreach track $tracks {
    lassign $track net track_y rail
    if {![info exists track_x($net,$track_y)]} {
        puts stderr "layout: track $net at $track_y is not used"
        continue
    }
    set xs [lsort -real [concat $track_x($net,$track_y) $track_extent($net,$track_y)]]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.6)}]
    if {!$rail} {
        piece metal3 $net $x1 [expr {$track_y - 0.15}] $x2 [expr {$track_y + 0.15}]
        continue
    }
    set x1 [expr {$supply_left - 1.5}]
    set x2 [expr {$supply_right + 1.5}]
    piece metal1 $net $x1 [expr {$track_y - 0.15}] $x2 [expr {$track_y + 0.15}]
    if {$net eq "vss"} {
        rect hvpsd $x1 [expr {$track_y - 0.25}] $x2 [expr {$track_y + 0.25}]
        rect hvpsc [expr {$x1 + 0.1}] [expr {$track_y - 0.1}] [expr {$x2 - 0.1}] [expr {$track_y + 0.1}]
    } else {
        rect hvnsd $x1 [expr {$track_y - 0.25}] $x2 [expr {$track_y + 0.25}]
        rect hvnsc [expr {$x1 + 0.1}] [expr {$track_y - 0.1}] [expr {$x2 - 0.1}] [expr {$track_y + 0.1}]
    }
}

# Well over the PMOS rows and their ties
set well_low {}
set well_high {}
foreach index [array names row_type] {
    if {$row_type($index) ne "p"} continue
    if {$well_low eq "" || $row_bottom($index) < $well_low} { set well_low $row_bottom($index) }
    if {$well_high eq "" || $row_top($index) > $well_high} { set well_high $row_top($index) }
}
foreach track $tracks {
    lassign $track net track_y rail
    if {$rail && $net eq "vdd"} {
        set well_low [expr {min($well_low, $track_y - 1.0)}]
        set well_high [expr {max($well_high, $track_y + 1.0)}]
    }
}
rect nwell [expr {$supply_left - 2.5}] $well_low [expr {$supply_right + 2.5}] $well_high

# Place the feedback-capacitor array above, its mirror axis on the OTA's
set cf_pins {}
set array_gap 4.0
if {[catch {cf_array_draw} cf_info]} {
    puts stderr "Error: layout: cf_array_draw failed: $cf_info"
    exit 1
} else {
    load cds_core
    set array_x [snap [expr {$column_centre(ota) - [dict get $cf_info width] / 2.0}]]
    set array_y [snap [expr {$block_top + $array_gap}]]
    box values ${array_x}um ${array_y}um ${array_x}um ${array_y}um
    getcell cf_array child 0 0
    dict for {pin where} [dict get $cf_info pins] {
        lassign $where layer x y
        dict set cf_pins $pin [list $layer [expr {$array_x + $x}] [expr {$array_y + $y}]]
    }
    puts "layout: cf_array [dict get $cf_info width] x [dict get $cf_info height] um at $array_x, $array_y"

    # Summing nodes: the inp and inn spines rise to the TopMetal2 pins through a stack under the array
    set stack_y [expr {$array_y - 2.0}]
    foreach net {inp inn} {
        lassign [dict get $cf_pins $net] layer pin_x pin_y
        set top {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net && ($top eq "" || [lindex $track 1] > $top)} { set top [lindex $track 1] }
        }
        set spine_x [lindex [lsearch -inline -index 0 $spine_list $net] 1]
        if {abs($spine_x - $pin_x) > 0.01} {
            puts stderr "layout: the $net spine at $spine_x misses its pin at $pin_x"
            exit 1
        }
        piece metal4 $net [expr {$pin_x - 0.15}] $top [expr {$pin_x + 0.15}] [expr {$stack_y + 0.15}]
        via v4 $net $pin_x $stack_y
        piece metal5 $net [expr {$pin_x - 0.45}] [expr {$stack_y - 0.45}] [expr {$pin_x + 0.45}] [expr {$stack_y + 0.45}]
        rect via5 [expr {$pin_x - 0.45}] [expr {$stack_y - 0.45}] [expr {$pin_x + 0.45}] [expr {$stack_y + 0.45}]
        rect metal6 [expr {$pin_x - 1.0}] [expr {$stack_y - 1.0}] [expr {$pin_x + 1.0}] [expr {$stack_y + 1.0}]
        rect metal7 [expr {$pin_x - 1.0}] [expr {$stack_y - 1.0}] [expr {$pin_x + 1.0}] [expr {$pin_y + 0.5}]
        rect via6 [expr {$pin_x - 0.95}] [expr {$stack_y - 0.95}] [expr {$pin_x + 0.95}] [expr {$stack_y + 0.95}]
    }

    # Supplies: the array's ties reach the side spines on metal3 under the array
    foreach net {vss vdd} jog_y [list [expr {$array_y - 1.0}] [expr {$array_y - 3.2}]] {
        lassign [dict get $cf_pins $net] layer pin_x pin_y
        set side_x [expr {$net eq "vss" ? $supply_left : $supply_right + 1.0}]
        if {$layer in {m1 metal1}} {
            piece metal1 $net [expr {$pin_x - 0.2}] [expr {$jog_y - 0.15}] [expr {$pin_x + 0.2}] $pin_y
            via v1 $net $pin_x $jog_y
            via v2 $net $pin_x $jog_y
            piece metal2 $net [expr {$pin_x - 0.3}] [expr {$jog_y - 0.15}] [expr {$pin_x + 0.3}] [expr {$jog_y + 0.15}]
        } else {
            piece metal3 $net [expr {$pin_x - 0.1}] $jog_y [expr {$pin_x + 0.1}] $pin_y
        }
        piece metal3 $net [expr {min($pin_x, $side_x) - 0.15}] [expr {$jog_y - 0.15}] \
            [expr {max($pin_x, $side_x) + 0.15}] [expr {$jog_y + 0.15}]
        via v3 $net $side_x $jog_y
        set top {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net && ($top eq "" || [lindex $track 1] > $top)} { set top [lindex $track 1] }
        }
        piece metal4 $net [expr {$side_x - 0.15}] $top [expr {$side_x + 0.15}] $jog_y
    }
}

# Bypass the level shifters with one cap_cmim each, top plate on the shifted node
# The lsp and lsn capacitors lie over the empty part of the input pair's row, the lsr one over the
# CMFB tails next to the vocm spine; all three hang their bottom plate on the low-impedance side.
set bypass_w 22.0
set bypass_l 6.05
set ota_row_y [dict get $dev dm3 y]
set tail_row_y [dict get $dev m18b y]
set bypass_left [expr {$column_centre(ota) + 6.8}]
set lsr_left [expr {$column_centre(cmfb) + 6.6}]
set bypasses [list \
    lsp outp $bypass_left [expr {$ota_row_y - 4.0}] \
    lsn outn $bypass_left [expr {$ota_row_y + 4.0}] \
    lsr vocm $lsr_left $tail_row_y]
foreach {top bottom mim_left centre_y} $bypasses {
    set mim_left [snap $mim_left]
    set centre_y [snap $centre_y]
    set mim_right [expr {$mim_left + $bypass_w}]
    set plate_left [expr {$mim_left - 0.6}]
    set plate_right [expr {$mim_right + 0.6}]
    if {$plate_right > $supply_right + 1.5} {
        puts stderr "Error: layout: the $top bypass capacitor reaches past the block"
        exit 1
    }

    # Place the capacitor by its bottom plate
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim cb_$top w $bypass_w l $bypass_l doports 0
    select cell cb_$top
    move to [snap $plate_left]um [snap [expr {$centre_y - $bypass_l / 2.0 - 0.6}]]um
    lappend pieces [list metal5 $bottom $plate_left [expr {$centre_y - $bypass_l / 2.0 - 0.6}] \
        $plate_right [expr {$centre_y + $bypass_l / 2.0 + 0.6}]]

    # Bottom plate to its spine on Metal5, just below the capacitor's centre
    set spine_x [lindex [lsearch -inline -index 0 $spine_list $bottom] 1]
    set wire_y [expr {$centre_y - 1.6}]
    piece metal5 $bottom [expr {min($spine_x, $plate_left) - 0.15}] [expr {$wire_y - 0.2}] \
        [expr {max($spine_x, $plate_left) + 0.15}] [expr {$wire_y + 0.2}]
    via v4 $bottom $spine_x $wire_y

    # Top plate out over the capacitor's edge on TopMetal1, then down to its spine, above the centre
    set spine_x [lindex [lsearch -inline -index 0 $spine_list $top] 1]
    set wire_y [expr {$centre_y + 1.6}]
    if {$spine_x > $mim_right} {
        rect metal6 [expr {$mim_right - 2.0}] [expr {$wire_y - 1.0}] [expr {$spine_x + 1.0}] [expr {$wire_y + 1.0}]
    } else {
        rect metal6 [expr {$spine_x - 1.0}] [expr {$wire_y - 1.0}] [expr {$mim_left + 2.0}] [expr {$wire_y + 1.0}]
    }
    rect via5 [expr {$spine_x - 0.45}] [expr {$wire_y - 0.45}] [expr {$spine_x + 0.45}] [expr {$wire_y + 0.45}]
    piece metal5 $top [expr {$spine_x - 0.45}] [expr {$wire_y - 0.45}] [expr {$spine_x + 0.45}] [expr {$wire_y + 0.45}]
    via v4 $top $spine_x $wire_y
}

# Check that no two nets touch on one metal
set spacing 0.21
set count [llength $pieces]
set clashes 0
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $pieces $i] layer net ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $pieces $j] other_layer other_net bx1 by1 bx2 by2
        if {$other_layer ne $layer || $other_net eq $net} continue
        if {$bx1 < $ax2 + $spacing && $ax1 < $bx2 + $spacing && $by1 < $ay2 + $spacing && $ay1 < $by2 + $spacing} {
            puts stderr "layout: $layer of $net and $other_net too close near [format %.2f,%.2f $ax1 $ay1]"
            incr clashes
        }
    }
}

# Label the ports in the .subckt order
set ports {inp inn outp outn cf_outp cf_outn vcmfb cmfb_out vocm vhi vlo iref vbn_col vbnc_col clr clr_b pre pre_b amp amp_b
    code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss}
set index 1
foreach port $ports {
    set placed 0
    foreach track $tracks {
        lassign $track net track_y rail
        if {$net ne $port || ![info exists track_x($net,$track_y)]} continue
        set x [lindex [lsort -real $track_x($net,$track_y)] 0]
        set layer [expr {$rail ? "metal1" : "metal3"}]
        box [snap [expr {$x - 0.1}]]um [snap [expr {$track_y - 0.1}]]um [snap [expr {$x + 0.1}]]um \
            [snap [expr {$track_y + 0.1}]]um
        label $port c $layer
        port make $index
        set placed 1
        break
    }
    if {!$placed && [dict exists $cf_pins $port]} {
        lassign [dict get $cf_pins $port] layer x y
        set layer [string map {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5 m6 metal6 m7 metal7} $layer]
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $port c $layer
        port make $index
        set placed 1
    }
    if {!$placed} { puts stderr "layout: port $port has no metal yet" }
    incr index
}

# Write the GDS
file mkdir [file dirname $gds_out]
select top cell
lassign [box values] x1 y1 x2 y2
puts "layout: cds_core [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um, $clashes clashes"
if {$clashes} { exit 1 }
gds write $gds_out
puts "layout: wrote $gds_out"
quit -noprompt
