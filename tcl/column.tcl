# Whole-column reads in ngspice

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval column {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # read timing of the logic: 40 ns clocks, 52 a read
    variable clock 40e-9
    variable read_clocks 52
    # rst_n rises at t_reset, so the first read starts on the clock edge at 100.5 ns
    variable t_reset 90e-9
    variable t_first 100.5e-9

    # sampling instants within a read, in clocks from its start
    variable shs_open 16
    variable shr_open 35
    variable amp_rise 38
    variable amp_valid 500e-9
    variable light_first 36
    variable light_last 50

    # Settled column levels, taken as a tester's DC measurement would, just before
    # the next event that moves the column line (rst_n falling, then the light).
    # shs opening kicks the line by about 2 mV, which the follower takes back in
    # about 25 ns, so the signal level is taken two clocks after it.
    variable sig_settled 18

    # a run whose CPU time stands still for this many polls has stalled
    variable stall_polls 20
    variable poll_ms 1000
    variable rst_settled 36

    # light control in volts for 10 nA per volt of photocurrent
    variable light_full 3.0
}

# Return the start time of read number index
proc column::read_start {index} {
    variable t_first
    variable clock
    variable read_clocks
    return [expr {$t_first + $index * $read_clocks * $clock}]
}

# Build the light control: each level lights the read after the one it is given for
proc column::light_pwl {levels} {
    variable clock
    variable light_first
    variable light_last
    set points {0 0}
    set index 0
    foreach level $levels {
        if {$level != 0} {
            set on [expr {[read_start $index] + $light_first * $clock}]
            set off [expr {[read_start $index] + ($light_last + 1) * $clock}]
            lappend points [format %.4gn [expr {$on * 1e9}]] 0 \
                [format %.4gn [expr {$on * 1e9 + 2}]] $level \
                [format %.4gn [expr {$off * 1e9 - 2}]] $level \
                [format %.4gn [expr {$off * 1e9}]] 0
        }
        incr index
    }
    return "vlight light 0 pwl([join $points " "])"
}

# Write a deck of reads: levels holds the light that sets up each next read, and
# the return value counts the reads with the primer
proc column::deck {file args} {
    variable root
    variable clock
    variable t_reset
    variable shs_open
    variable shr_open
    variable amp_rise
    variable amp_valid
    variable sig_settled
    variable rst_settled
    array set option {
        -header "" -netlist "" -code 8 -levels {0} -supply "" -logic "" -temp ""
        -save {} -wrdata "" -extra {} -post {}
    }
    array set option $args

    # Start with a primer read that no figure uses, because the first read after
    # reset starts from a discharged column line
    set option(-levels) [linsert $option(-levels) 0 0]
    set reads [expr {[llength $option(-levels)] + 1}]
    set code $option(-code)

    set lines [list "* whole-column reads" \
        ".include $option(-header)" ".include $option(-netlist)"]
    foreach cell {cells/cds_stage.spice cells/column.spice \
            benches/photodiode.spice} {
        lappend lines ".include [file join $root $cell]"
    }

    # Name the compiled logic relative to the project's root, where every bench runs,
    # because ngspice lower-cases the model's path and a clone's folder may not be
    set logic build/rtl/column_ctrl_cosim.vvp
    if {[file normalize [pwd]] ne $root} {
        set logic [file join $root $logic]
    }
    if {$logic ne [string tolower $logic]} {
        error "column: ngspice would lower-case the path of the compiled logic, $logic; run from the project root"
    }
    lappend lines ".model column_ctrl_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]"

    # Override the corner's supplies where a run asks for its own
    if {$option(-supply) ne ""} { lappend lines ".param vdd=$option(-supply)" }
    if {$option(-logic) ne ""} { lappend lines ".param vddd=$option(-logic)" }
    lappend lines [format ".param t_reset=%.4gn" [expr {$t_reset * 1e9}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines ".param code_bit$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines ".include [file join $root benches/column_fixture.spice]"
    lappend lines [light_pwl $option(-levels)]
    lappend lines {*}$option(-extra)

    # Start the photodiode at its reset level, so the first read is a dark read
    lappend lines ".ic v(pd)={vdd}"

    # Give the floating switched-capacitor nodes a DC path for the operating point
    # A 1 Tohm shunt moves a 2 pF plate by under 1 uV over a read.
    lappend lines ".option rshunt=1e12"


    set stop [expr {[read_start $reads] - 10e-9}]
    lappend lines ".control" "set num_threads=1"
    if {$option(-temp) ne ""} { lappend lines "option temp=$option(-temp)" }
    lappend lines "save v(col) v(outp) v(outn) v(xcol.vhi) v(xcol.vlo) v(xcol.sel) v(vdd) v(xcol.code0) v(xcol.code1)\
        v(xcol.code2) v(xcol.code3) [join $option(-save) " "]"
    lappend lines [format "tran 1n %.6gn" [expr {$stop * 1e9}]]
    for {set index 0} {$index < $reads} {incr index} {
        set start [read_start $index]
        set at_shs [expr {$start + $shs_open * $clock - 1e-9}]
        set at_shr [expr {$start + $shr_open * $clock - 1e-9}]
        set at_vod [expr {$start + $amp_rise * $clock + $amp_valid}]
        set at_sig_settled [expr {$start + $sig_settled * $clock - 1e-9}]
        set at_rst_settled [expr {$start + $rst_settled * $clock - 1e-9}]
        lappend lines \
            [format "meas tran vsig_%d find v(col) at=%.6gn" $index [expr {$at_shs * 1e9}]] \
            [format "meas tran vrst_%d find v(col) at=%.6gn" $index [expr {$at_shr * 1e9}]] \
            [format "meas tran vsigset_%d find v(col) at=%.6gn" $index [expr {$at_sig_settled * 1e9}]] \
            [format "meas tran vrstset_%d find v(col) at=%.6gn" $index [expr {$at_rst_settled * 1e9}]] \
            [format "meas tran outp_%d find v(outp) at=%.6gn" $index [expr {$at_vod * 1e9}]] \
            [format "meas tran outn_%d find v(outn) at=%.6gn" $index [expr {$at_vod * 1e9}]]
    }

    # Read back the preset difference vhi - vlo during the first measured read
    set at_vpre [expr {[read_start 1] + $amp_rise * $clock + $amp_valid}]
    lappend lines [format "meas tran vhi_1 find v(xcol.vhi) at=%.6gn" [expr {$at_vpre * 1e9}]] \
        [format "meas tran vlo_1 find v(xcol.vlo) at=%.6gn" [expr {$at_vpre * 1e9}]] \
        "let vpre_1 = vhi_1 - vlo_1" "print vpre_1"

    # Fail the run when the logic never started a read, as a cosimulation that did not load
    lappend lines "meas tran sel_rise when v(xcol.sel)=1.5 rise=1"

    # Read back the supply and the code that the trim array holds
    set at_code [expr {[read_start 0] + $shs_open * $clock}]
    lappend lines [format "meas tran supply find v(vdd) at=%.6gn" [expr {$at_code * 1e9}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [format "meas tran held_bit%d find v(xcol.code%d) at=%.6gn" \
            $bit $bit [expr {$at_code * 1e9}]]
    }
    lappend lines {*}$option(-post)
    if {$option(-wrdata) ne ""} {
        lappend lines "wrdata $option(-wrdata) v(col) v(outp) v(outn) [join $option(-save) " "]"
    }
    lappend lines ".endc" ".end"

    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $reads
}

# Run ngspice once, and return "stalled" when it stops using the CPU
# A cosimulation whose compiled logic cannot be loaded can leave ngspice waiting for
# ever, so a run whose CPU time does not move over stall_polls polls is stopped.
proc column::run_once {deck log} {
    variable stall_polls
    variable poll_ms
    set pid [exec ngspice -b $deck >& $log &]
    set stat /proc/$pid/stat
    set last -1
    set idle 0
    while {1} {
        after $poll_ms
        if {[catch {open $stat} channel]} { return done }
        set fields [split [read $channel]]
        close $channel
        if {[lindex $fields 2] eq "Z"} { return done }
        set used [expr {[lindex $fields 13] + [lindex $fields 14]}]
        if {$used == $last} {
            if {[incr idle] >= $stall_polls} {
                catch {exec kill -9 $pid}
                return stalled
            }
        } else {
            set idle 0
        }
        set last $used
    }
}

# Run ngspice on a deck; a failed run is an error
proc column::simulate {deck log} {
    set started [clock milliseconds]
    if {[run_once $deck $log] eq "stalled"} {
        error "column: ngspice stopped using the CPU on $deck and was stopped (see $log)"
    }
    if {![file exists $log] || [catch {exec grep -q "Simulation executed\\|Note: Simulation executed" $log}]} {
        error "column: ngspice failed on $deck (see $log)"
    }
    foreach pattern {"Timestep too small" "simulation(s) aborted" "doAnalyses:" "Error:" "mismatched XSPICE"} {
        if {![catch {exec grep -F -q $pattern $log}]} {
            error "column: ngspice reported '$pattern' on $deck (see $log)"
        }
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Read a run from its log: supply, held code, and the levels and vod of each read
# after the primer. vsig and vrst are the settled column levels, and vsig_sampled
# and vrst_sampled the levels at the sampling instants.
proc column::samples {log reads} {
    set names {sel_rise supply held_bit0 held_bit1 held_bit2 held_bit3}
    for {set index 0} {$index < $reads} {incr index} {
        lappend names vsig_$index vrst_$index vsigset_$index vrstset_$index outp_$index outn_$index
    }
    set values [measure::read_log $log $names]
    variable t_first
    if {abs([dict get $values sel_rise] - $t_first) > 5e-9} {
        error "column: the first read started at [dict get $values sel_rise] s, not at $t_first s ($log)"
    }
    set result [dict create supply [dict get $values supply]]
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[dict get $values held_bit$bit] > [dict get $values supply] / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    dict set result code $code
    set reads_list {}
    for {set index 1} {$index < $reads} {incr index} {
        lappend reads_list [dict create \
            vsig [dict get $values vsigset_$index] \
            vrst [dict get $values vrstset_$index] \
            vsig_sampled [dict get $values vsig_$index] \
            vrst_sampled [dict get $values vrst_$index] \
            vod [expr {[dict get $values outp_$index] - [dict get $values outn_$index]}]]
    }
    dict set result reads $reads_list
    return $result
}

# Gain from a dark read and the bright read after it
proc column::gain_of {dark bright} {
    return [measure::gain \
        [dict get $dark vsig] [dict get $dark vrst] [dict get $dark vod] \
        [dict get $bright vsig] [dict get $bright vrst] [dict get $bright vod]]
}
