# OTA sizing by the potential distribution method
package require Tcl 8.6

namespace eval pdm {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable work [expr {[info exists ::env(PDM_WORK)] ? $::env(PDM_WORK) : [file join $root build pdm]}]

    # Sizing conditions
    variable vdd 3.3
    variable temp 27
    variable overdrive [expr {0.05 * 3.3}]
    variable vdsMin [expr {0.10 * 3.3}]

    # Output extremes at the lowest supply
    variable vddLow 3.0
    variable outLow 1.0
    variable outHigh 2.0

    # The CMFB pairs and their tails run below the usual overdrive to leave
    # headroom for the tails when an output sits 0.6 V under vocm at 3.0 V.
    variable cmfbOverdrive 0.06
    variable cmfbTailOverdrive 0.08
    # Both CMFB inputs are shifted up by 1 uA through rhigh, so that the pair
    # sources, and with them the tails, sit higher at the bottom of the swing.
    variable cmfbShift 0.2
    variable cmfbShiftCurrent 1e-6

    # Column sink: its cascode source held at 0.2 V, both devices at low
    # overdrive, so the column can fall to 0.45 V.
    variable colMid 0.2
    variable colOverdrive 0.10
    variable colDrain 1.0
    variable colCurrent 24e-6

    # Input pair length: 2 um gives eight times the gate area of 0.5 um at the same
    # overdrive, for the column offset that the sampling no longer stores
    variable pairLength 2u

    # Width range of every sweep
    variable wMin 0.5e-6
    variable wMax 200e-6
    variable points 61

    # Reference current and the bias branch currents
    variable iref 10e-6
    variable branch [dict create pref 4e-6 vbpc 3e-6 vbnc 3e-6 vbn 4e-6 vtail 3e-6 vcmfb_tail 2e-6 vbn_col 8e-6 vbnc_col 1.5e-6]

    variable sizes [dict create]
    variable order {}
}

# Format a length in microns for SPICE
proc pdm::um {value} {
    return [format %.2fu [expr {$value * 1e6}]]
}

# Format a current in microamperes for messages
proc pdm::ua {value} {
    return [format "%.6g uA" [expr {$value * 1e6}]]
}

# Allot the output branch nodes A and B for a supply
proc pdm::allot {vdd} {
    variable vddLow
    variable outLow
    variable outHigh
    variable vdsMin
    set b [expr {$outLow / 2.0}]
    set a [expr {$vdd - ($vddLow - $outHigh) / 2.0}]
    set vocm [expr {$vdd / 2.0}]
    if {$b < $vdsMin || $vdd - $a < $vdsMin || $a - $vocm < $vdsMin || $vocm - $b < $vdsMin} {
        error "pdm: node allotment at vdd = $vdd V leaves less than [format %.3f $vdsMin] V across a device of the output branch"
    }
    return [dict create A $a B $b vocm $vocm]
}

# Return the kit header of a tt deck
proc pdm::header {title} {
    variable pdk
    variable temp
    set lib [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    return [join [list "* $title" \
        ".lib [file join $lib cornerMOShv.lib] mos_tt" \
        ".lib [file join $lib cornerRES.lib] res_typ" \
        ".option method=gear reltol=1e-4" \
        ".temp $temp" ""] \n]
}

# Write the ngspice init file that loads the kit's OSDI models
proc pdm::spiceinit {} {
    variable pdk
    variable work
    set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open [file join $work .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ngbehavior=hsa"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $fh "osdi '[file join $osdi $model.osdi]'"
    }
    close $fh
}

# Run one deck in the work folder and return the lines it printed
proc pdm::simulate {name deck} {
    variable work
    file mkdir $work
    if {![file exists [file join $work .spiceinit]]} {
        spiceinit
    }
    if {[auto_execok ngspice] eq ""} {
        error "pdm: ngspice not found"
    }
    set path [file join $work $name.sp]
    set fh [open $path w]
    puts -nonewline $fh $deck
    close $fh
    set here [pwd]
    cd $work
    set status [catch {exec nice -n 5 timeout 120 ngspice -b $path 2>@1} output]
    cd $here
    set fh [open [file join $work $name.log] w]
    puts $fh $output
    close $fh
    if {$status} {
        error "pdm: ngspice failed on $name, see [file join $work $name.log]"
    }
    foreach line [split $output \n] {
        if {[regexp {^Error|[Ff]ailed|singular} $line]} {
            error "pdm: $name: $line"
        }
    }
    return [split $output \n]
}

# Instance line of one MOS device
proc pdm::device {name type d g s w l ng} {
    set bulk [expr {$type eq "n" ? 0 : "vdd"}]
    return "x$name $d $g $s $bulk sg13_hv_${type}mos w=$w l=$l ng=$ng"
}

# Read the threshold of each device at its terminal voltages
# Each item is {name type l d s}; the bulk is vss for NMOS and vdd for PMOS.
proc pdm::thresholds {items} {
    variable vdd
    set deck [header "pdm thresholds"]
    append deck "vdd vdd 0 $vdd\n"
    set prints {}
    foreach item $items {
        lassign $item name type l d s
        set g [expr {$type eq "n" ? $s + 0.8 : $s - 0.8}]
        append deck "vd_$name d_$name 0 $d\nvs_$name s_$name 0 $s\nvg_$name g_$name 0 $g\n"
        append deck [device $name $type d_$name g_$name s_$name 10u $l 1] \n
        lappend prints "echo pdm_vth $name \$&@n.x$name.nsg13_hv_${type}mos\[vth\]"
    }
    append deck ".control\nop\n[join $prints \n]\n.endc\n.end\n"
    set result [dict create]
    foreach line [simulate thresholds $deck] {
        if {[regexp {^pdm_vth (\S+) (\S+)$} $line -> name value]} {
            dict set result $name [expr {abs($value)}]
        }
    }
    foreach item $items {
        if {![dict exists $result [lindex $item 0]]} {
            error "pdm: no threshold read for [lindex $item 0]"
        }
    }
    return $result
}

# Find the width that sets a current at fixed terminal voltages
# The stack lists the sized devices between the rail and the swept one,
# each as {type l w ng gate}, in the manner of the method's Fig. 1(c).
proc pdm::size {label type l ng current rail gate end {stack {}} {tap 0} {bulk ""}} {
    variable vdd
    variable wMin
    variable wMax
    variable points
    if {$bulk eq ""} {
        set bulk [expr {$type eq "n" ? 0 : "vdd"}]
    }

    # one copy of the stack for every width
    set widths {}
    set ratio [expr {pow($wMax / $wMin, 1.0 / ($points - 1))}]
    for {set k 0} {$k < $points} {incr k} {
        lappend widths [expr {$wMin * pow($ratio, $k)}]
    }
    set deck [header "pdm sweep $label"]
    append deck "vdd vdd 0 $vdd\nvrail rail 0 $rail\nvend end 0 $end\nvgate gate 0 $gate\n"
    set gates {}
    foreach part $stack {
        lassign $part ptype pl pw png pgate
        if {$pgate ni $gates} {
            lappend gates $pgate
            append deck "vg[llength $gates] g[llength $gates] 0 $pgate\n"
        }
    }
    set prints {}
    set k 0
    foreach w $widths {
        set node rail
        set index 0
        foreach part $stack {
            lassign $part ptype pl pw png pgate
            set next n${k}_$index
            set gnode g[expr {[lsearch $gates $pgate] + 1}]
            append deck [device s${k}_$index $ptype $next $gnode $node $pw $pl $png] \n
            set node $next
            incr index
        }
        if {$tap != 0} {
            # current drawn from the top node of the stack, the input pair's share at node A
            set direction [expr {$type eq "p" ? "$node 0" : "vdd $node"}]
            append deck "itap$k $direction [expr {abs($tap)}]\n"
        }
        set line "xw$k m$k gate $node $bulk sg13_hv_${type}mos w=[format %.4e $w] l=$l ng=$ng"
        append deck $line \n "vm$k end m$k 0\n"
        lappend prints "echo pdm_point [format %.4e $w] \$&i(vm$k)"
        incr k
    }
    append deck ".control\nop\n[join $prints \n]\n.endc\n.end\n"

    # read the sweep
    set sweep {}
    foreach line [simulate [string map {/ _} $label] $deck] {
        if {[regexp {^pdm_point (\S+) (\S+)$} $line -> w i]} {
            lappend sweep [list $w [expr {abs($i)}]]
        }
    }
    if {[llength $sweep] != $points} {
        error "pdm: $label sweep returned [llength $sweep] of $points points"
    }

    # interpolate log current against log width
    set lowest [lindex $sweep 0 1]
    set highest [lindex $sweep end 1]
    if {$current < $lowest || $current > $highest} {
        set where "D=[format %.3f $end] V G=[format %.3f $gate] V S=[format %.3f $rail] V"
        error "pdm: $label cannot carry [ua $current] at $where for any width in [um $wMin]..[um $wMax]"
    }
    for {set k 1} {$k < $points} {incr k} {
        lassign [lindex $sweep [expr {$k - 1}]] w0 i0
        lassign [lindex $sweep $k] w1 i1
        if {$current >= $i0 && $current <= $i1} {
            set f [expr {(log($current) - log($i0)) / (log($i1) - log($i0))}]
            set w [expr {exp(log($w0) + $f * (log($w1) - log($w0)))}]
            return [expr {round($w * 1e8) / 1e8}]
        }
    }
    error "pdm: $label current is not monotonic in width"
}

# Find the resistor length that gives a resistance
proc pdm::rhigh_length {label resistance} {
    set deck [header "pdm rhigh $label"]
    append deck "va a 0 1\nxra a 0 0 rhigh w=0.5u l=10u\nvb b 0 1\nxrb b 0 0 rhigh w=0.5u l=50u\n"
    append deck ".control\nop\necho pdm_r \$&i(va) \$&i(vb)\n.endc\n.end\n"
    foreach line [simulate rhigh_$label $deck] {
        if {[regexp {^pdm_r (\S+) (\S+)$} $line -> ia ib]} {
            set ra [expr {1.0 / abs($ia)}]
            set rb [expr {1.0 / abs($ib)}]
            set slope [expr {($rb - $ra) / 40e-6}]
            set length [expr {10e-6 + ($resistance - $ra) / $slope}]
            if {$length < 1e-6} {
                error "pdm: $label needs [format %.0f $resistance] ohm, below the shortest rhigh"
            }
            return [expr {round($length * 1e8) / 1e8}]
        }
    }
    error "pdm: no resistance read for $label"
}

# Record one parameter
proc pdm::keep {name value {note ""}} {
    variable sizes
    variable order
    dict set sizes $name $value
    if {$name ni $order} {
        lappend order $name
    }
    puts [format "pdm: %-16s %10s  %s" $name [um $value] $note]
}

# Find the highest tail node that keeps a pair at its overdrive
proc pdm::tail_node {label l drain vocm overdrive} {
    set node 0.7
    for {set pass 0} {$pass < 8} {incr pass} {
        set vth [dict get [thresholds [list [list $label n $l $drain $node]]] $label]
        set next [expr {$vocm - $vth - $overdrive}]
        if {abs($next - $node) < 0.001} {
            return $next
        }
        set node $next
    }
    error "pdm: tail node of $label did not settle"
}

# Size the OTA, the CMFB, the bias generator and the column sink
proc pdm::run {} {
    variable vdd
    variable overdrive
    variable vdsMin
    variable cmfbOverdrive
    variable cmfbTailOverdrive
    variable cmfbShift
    variable cmfbShiftCurrent
    variable pairLength
    variable colMid
    variable colOverdrive
    variable colDrain
    variable colCurrent
    variable iref
    variable branch
    variable sizes
    variable order
    set sizes [dict create]
    set order {}
    set ov $overdrive

    # node voltages of the output branch
    set nodes [allot $vdd]
    set a [dict get $nodes A]
    set b [dict get $nodes B]
    set vocm [dict get $nodes vocm]
    puts "pdm: A = $a V, B = $b V, vocm = $vocm V at vdd = $vdd V"

    # tail node C under the input pair's body bias
    set c [tail_node M1 $pairLength $a $vocm $ov]
    if {$c < $vdsMin} {
        error "pdm: tail node C = [format %.3f $c] V leaves M3 below [format %.3f $vdsMin] V"
    }
    puts "pdm: C = [format %.3f $c] V"

    # gate biases from the thresholds at the allotted nodes
    set vth [thresholds [list \
        [list m10 n 2u $b 0] [list m8 n 1u $vocm $b] [list m4 p 1u $a $vdd] \
        [list m6 p 1u $vocm $a] [list m3 n 2u $c 0]]]
    set vbn [expr {[dict get $vth m10] + $ov}]
    set vbnc [expr {$b + [dict get $vth m8] + $ov}]
    set vcmfb [expr {$vdd - [dict get $vth m4] - $ov}]
    set vbpc [expr {$a - [dict get $vth m6] - $ov}]
    set vtail [expr {[dict get $vth m3] + $ov}]
    puts [format "pdm: vbn %.3f, vbnc %.3f, vcmfb %.3f, vbpc %.3f, vtail %.3f V" $vbn $vbnc $vcmfb $vbpc $vtail]

    # output branch, rail devices first
    set w10 [size M10 n 2u 4 30e-6 0 $vbn $b]
    keep ota_w_m10 $w10 "M10/M11 30 uA at B"
    set w8 [size M8 n 1u 2 30e-6 0 $vbnc $vocm [list [list n 2u $w10 4 $vbn]]]
    keep ota_w_m8 $w8 "M8/M9 over M10, output at vocm"
    set w4 [size M4 p 1u 8 45e-6 $vdd $vcmfb $a]
    keep ota_w_m4 $w4 "M4/M5 45 uA at A"
    set w6 [size M6 p 1u 6 30e-6 $vdd $vbpc $vocm [list [list p 1u $w4 8 $vcmfb]] 15e-6]
    keep ota_w_m6 $w6 "M6/M7 under M4, 15 uA to the pair at A"

    # input branch
    set w3 [size M3 n 2u 4 30e-6 0 $vtail $c]
    keep ota_w_m3 $w3 "M3 30 uA at C"
    set w1 [size M1 n $pairLength 1 15e-6 $c $vocm $a]
    keep ota_w_m1 $w1 "M1/M2 15 uA, gate at vocm, source at C"

    # CMFB: diode loads at vcmfb, pairs at a lower overdrive, tails at node E
    set w12 [size M12 p 1u 4 22.5e-6 $vdd $vcmfb $vcmfb]
    keep cmfb_w_m12 $w12 "M12/M13 diodes, 22.5 uA at vcmfb"
    set vsense [expr {$vocm + $cmfbShift}]
    set e [tail_node M14 0.5u $vcmfb $vsense $cmfbOverdrive]
    puts "pdm: E = [format %.3f $e] V"
    set vth [thresholds [list [list m18 n 2u $e 0]]]
    set vcmfbTail [expr {[dict get $vth m18] + $cmfbTailOverdrive}]
    set w18 [size M18 n 2u 4 11.25e-6 0 $vcmfbTail $e]
    keep cmfb_w_m18 $w18 "M18-M21 split tails, 11.25 uA at E"
    set w14 [size M14 n 0.5u 2 11.25e-6 $e $vsense $vcmfb]
    keep cmfb_w_m14 $w14 "M14-M17 pairs, 11.25 uA, source at E"
    keep cmfb_l_rshift [rhigh_length rshift [expr {$cmfbShift / $cmfbShiftCurrent}]] "rhigh of the input level shift"

    # degeneration: the pair steers fully at 1.5 times the 0.6 V it must follow
    set rdeg [expr {2.0 * 1.5 * 0.6 / 22.5e-6}]
    keep cmfb_l_rdeg [rhigh_length rdeg $rdeg] "rhigh [format %.0f [expr {$rdeg / 1e3}]] kohm"

    # bias generator: reference diode and PMOS reference at 5 % overdrive
    set vth [thresholds [list [list mb0 n 4u 0.8 0] [list mp0 p 4u [expr {$vdd - 0.9}] $vdd]]]
    set vgs0 [expr {[dict get $vth mb0] + $ov}]
    keep bias_w_mb0 [size MB0 n 4u 4 $iref 0 $vgs0 $vgs0] "iref diode"
    set vsg0 [expr {$vdd - [dict get $vth mp0] - $ov}]
    keep bias_w_mp0 [size MP0 p 4u 2 [dict get $branch pref] $vdd $vsg0 $vsg0] "PMOS reference diode"

    # Each copy is sized at its own drain voltage, so that the mirrors hold
    # their ratios at 3.3 V in spite of channel-length modulation.
    keep bias_w_mn1 [size MN1 n 4u 2 [dict get $branch pref] 0 $vgs0 $vsg0] "copy to the PMOS reference"
    keep bias_w_mn2 [size MN2 n 4u 1 [dict get $branch vbpc] 0 $vgs0 $vbpc] "copy to the vbpc branch"
    set copies [list mp1 vbnc $vbnc 2 mp2 vbn $vbn 2 mp3 vtail $vtail 2 mp4 vcmfb_tail $vcmfbTail 1]

    set vth [thresholds [list [list ms1 n 2u $colMid 0] [list ms2 n 1u $colDrain $colMid]]]
    set vbnCol [expr {[dict get $vth ms1] + $colOverdrive}]
    set vbncCol [expr {$colMid + [dict get $vth ms2] + $colOverdrive}]
    lappend copies mp5 vbn_col $vbnCol 1 mp6 vbnc_col $vbncCol 1
    foreach {device output drain ng} $copies {
        set label [string toupper $device]
        keep bias_w_$device [size $label p 4u $ng [dict get $branch $output] $vdd $vsg0 $drain] "copy to $output"
    }

    # replicas of M6 and M8 on triode devices that share their gates, so that the
    # sources sit at A and B by MOS ratios rather than by a resistor that drifts
    keep bias_w_mbpc [size MBPC p 1u 1 [dict get $branch vbpc] $a $vbpc $vbpc {} 0 vdd] "M6 replica diode"
    keep bias_w_mbpt [size MBPT p 4u 1 [dict get $branch vbpc] $vdd $vbpc $a] "triode, vdd to A"
    keep bias_w_mbnc [size MBNC n 1u 1 [dict get $branch vbnc] $b $vbnc $vbnc] "M8 replica diode"
    keep bias_w_mbnt [size MBNT n 8u 1 [dict get $branch vbnc] 0 $vbnc $b] "triode, B to vss"

    # high-swing replica of M10 and M8 for vbn, diodes for vtail and vcmfb_tail
    set wbn [size MBN n 2u 1 [dict get $branch vbn] 0 $vbn $b]
    keep bias_w_mbn $wbn "M10 replica"
    keep bias_w_mbnx [size MBNX n 1u 1 [dict get $branch vbn] 0 $vbnc $vbn [list [list n 2u $wbn 1 $vbn]]] "M8 replica over it"
    keep bias_w_mtail [size MTAIL n 2u 1 [dict get $branch vtail] 0 $vtail $vtail] "M3 replica diode"
    keep bias_w_mcmt [size MCMT n 2u 1 [dict get $branch vcmfb_tail] 0 $vcmfbTail $vcmfbTail] "CMFB tail replica diode"

    # column sink on its own low-voltage bias
    puts [format "pdm: vbn_col %.3f, vbnc_col %.3f V" $vbnCol $vbncCol]
    # 24 uA: the follower must settle the column line to 0.4 mV of its sampled
    # difference within the sampling window, after the cleared Cs plate pulls it down
    set ws1 [size MS1 n 2u 2 $colCurrent 0 $vbnCol $colMid]
    keep col_w_m1 $ws1 "column sink [ua $colCurrent]"
    set ws2 [size MS2 n 1u 2 $colCurrent 0 $vbncCol $colDrain [list [list n 2u $ws1 2 $vbnCol]]]
    keep col_w_m2 $ws2 "column cascode over it"

    # high-swing replica of the sink and its cascode for vbn_col, scaled to its branch
    set scale [expr {[dict get $branch vbn_col] / $colCurrent}]
    keep bias_w_mcolx [expr {round($ws2 * $scale * 1e8) / 1e8}] "column cascode replica"
    keep bias_w_mcolb [expr {round($ws1 * $scale * 1e8) / 1e8}] "column sink replica"
    keep bias_w_mcolc [size MCOLC n 1u 1 [dict get $branch vbnc_col] $colMid $vbncCol $vbncCol] "column cascode replica diode"
    keep bias_w_mcolt [size MCOLT n 4u 1 [dict get $branch vbnc_col] 0 $vbncCol $colMid] "triode, column cascode source"

    return $sizes
}

# Write the parameter file the cells read
proc pdm::write {path} {
    variable sizes
    variable order
    set fh [open $path w]
    puts $fh "* Generated by pdm/pdm.tcl (make pdm); do not edit"
    foreach name $order {
        puts $fh ".param $name=[um [dict get $sizes $name]]"
    }
    close $fh
}

proc pdm::main {{path ""}} {
    variable root
    set start [clock seconds]
    run
    if {$path eq ""} {
        set path [file join $root pdm ota_sizes.spice]
    }
    write $path
    puts "pdm: wrote $path in [expr {[clock seconds] - $start}] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pdm::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
