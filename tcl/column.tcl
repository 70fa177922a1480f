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
    variable shs_close 2
    variable shs_open 16
    variable shr_close 22
    variable shr_open 35
    variable amp_rise 38
    variable amp_valid 500e-9

    # Settled column levels, taken as a tester's DC measurement would, just before
    # the next event that moves the column line (rst_n falling, then the light), and
    # at least settled_taus time constants of the line after the switch that last
    # loaded it closed. shs opening kicks the line by about 2 mV, which the follower
    # takes back in about 25 ns, so the signal level is taken two clocks after it.
    variable sig_settled 18
    variable rst_settled 39
    variable settled_taus 5.0

    # The line's time constant is read from its tail against the settled level, this
    # many clocks after the sampling switch closed. A tail under tail_least at the later
    # point is not read, because the photodiode's droop moves the line by a tenth of a
    # millivolt over the window, which made the small tails of dark reads look up to half
    # as slow again as the bright reads' large ones. A line that settles fast (ff) is read
    # earlier, from tail_early to tail_first.
    variable tail_early 2
    variable tail_first 4
    variable tail_second 8
    variable tail_least 0.5e-3

    # The light for the next read falls after the settled reset level. A level is an
    # exposure: light_full volts of control give 10 nA per volt over light_exposure
    # clocks, and the shorter window is lit harder by the same factor.
    variable light_first 39
    variable light_last 50
    variable light_exposure 15
    variable light_full 3.0

    # start falls after read pause_after and the sequencer idles for pause_clocks before
    # the next read, which lengthens that read's integration; -1 reads back to back
    variable pause_after -1
    variable pause_clocks 0

    # options that every deck of this process starts from (column::options); a caller may
    # set them before a bench sources this file again
    variable defaults
    if {![info exists defaults]} { set defaults {} }

    # a run whose CPU time stands still for this many polls has stalled
    variable stall_polls 20
    variable poll_ms 1000

    # A session holds up to 16 codes
    variable session_pairs 16
    variable sessions
    array set sessions {count 0 markers 0}
}

# Write a time in seconds as ngspice nanoseconds, exactly to 1 fs, so that an edge late
# in a long run is not rounded to a few significant figures
proc column::ns {seconds} {
    set text [format %.6f [expr {$seconds * 1e9}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} { set text 0 }
    return ${text}n
}

# Return the start time of read number index
proc column::read_start {index} {
    variable t_first
    variable clock
    variable read_clocks
    variable pause_after
    variable pause_clocks
    set start [expr {$t_first + $index * $read_clocks * $clock}]
    if {$pause_after >= 0 && $index > $pause_after} {
        set start [expr {$start + $pause_clocks * $clock}]
    }
    return $start
}

# Return the start control: high from reset, and with a pause low over the clock edge that
# ends read pause_after until half a clock before the edge that starts the next read
proc column::start_pwl {} {
    variable pause_after
    variable t_first
    variable read_clocks
    variable clock
    set points [list 0 0 "{t_reset}" 0 "{t_reset + 1n}" "{vddd}"]
    if {$pause_after >= 0} {
        set low [expr {$t_first + ($pause_after + 1) * $read_clocks * $clock - $clock / 2}]
        set high [expr {[read_start [expr {$pause_after + 1}]] - $clock / 2}]
        lappend points [ns $low] "{vddd}" [ns [expr {$low + 1e-9}]] 0 \
            [ns $high] 0 [ns [expr {$high + 1e-9}]] "{vddd}"
    }
    return "vstart start_src 0 pwl([join $points " "])"
}

# Build the light control: each level lights the read after the one it is given for
proc column::light_pwl {levels} {
    variable clock
    variable light_first
    variable light_last
    variable light_exposure
    set scale [expr {double($light_exposure) / ($light_last - $light_first + 1)}]
    set points {0 0}
    set index 0
    foreach level $levels {
        if {$level != 0} {
            set level [expr {$level * $scale}]
            set on [expr {[read_start $index] + $light_first * $clock}]
            set off [expr {[read_start $index] + ($light_last + 1) * $clock}]
            lappend points [ns $on] 0 [ns [expr {$on + 2e-9}]] $level \
                [ns [expr {$off - 2e-9}]] $level [ns $off] 0
        }
        incr index
    }
    return "vlight light 0 pwl([join $points " "])"
}

# Build the code load: a pulse over the first clock edge after reset, which starts the
# primer read, and one over the clock edge that starts each read in loads, where a
# session loads its next code
proc column::load_pwl {loads} {
    set points [list 0 0 "{t_reset}" 0 "{t_reset + 1n}" "{vddd}" "{t_reset + 41n}" "{vddd}" \
        "{t_reset + 42n}" 0]
    foreach read $loads {
        set edge [expr {[read_start $read] - 0.5e-9}]
        set on [expr {$edge - 10e-9}]
        set off [expr {$edge + 20e-9}]
        lappend points [ns $on] 0 [ns [expr {$on + 1e-9}]] "{vddd}" \
            [ns $off] "{vddd}" [ns [expr {$off + 1e-9}]] 0
    }
    return "vload load_src 0 pwl([join $points " "])"
}

# Return the circuit of a deck of reads: the models, the cells, the logic, the fixture,
# the code load before each read in loads and the light of each level
proc column::circuit {options loads} {
    variable root
    variable t_reset
    set code [dict get $options -code]
    set lines [list "* whole-column reads" \
        ".include [dict get $options -header]" ".include [dict get $options -netlist]"]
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
    if {[dict get $options -supply] ne ""} { lappend lines ".param vdd=[dict get $options -supply]" }
    if {[dict get $options -logic] ne ""} { lappend lines ".param vddd=[dict get $options -logic]" }
    lappend lines ".param t_reset=[ns $t_reset]" ".param iref_bench=[dict get $options -iref]"

    # Ramp the supply and the reference current up from zero over -powerup seconds, or
    # start them at their values
    if {[dict get $options -powerup] ne ""} {
        lappend lines ".param vdd_from=0 vdd_ramp=[ns [dict get $options -powerup]]"
    } else {
        lappend lines ".param vdd_from={vdd} vdd_ramp=1n"
    }

    # Step the supply by a height at an instant, or hold it
    set step [dict get $options -supply_step]
    if {[llength $step] == 2} {
        lassign $step instant height
        lappend lines ".param vdd_step_at=[ns $instant] vdd_step=$height"
    } elseif {[llength $step] == 0} {
        lappend lines ".param vdd_step_at=1 vdd_step=0"
    } else {
        error "column: -supply_step takes an instant and a height, not \"$step\""
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines ".param code_bit$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines ".include [file join $root benches/column_fixture.spice]"
    lappend lines [start_pwl] [load_pwl $loads]
    lappend lines [light_pwl [dict get $options -levels]]
    lappend lines {*}[dict get $options -extra]

    # Start the photodiode at its reset level, so the first read is a dark read
    lappend lines ".ic v(pd)={vdd_from}"

    # Give the floating switched-capacitor nodes a DC path for the operating point
    # A 1 Tohm shunt moves a 2 pF plate by under 1 uV over a read.
    lappend lines ".option rshunt=1e12"

    # KLU factors and solves the matrix in about 60 % of Sparse's time; on an ss die at
    # 3.3 V and 27 C it gave the same gain to seven digits and the same column levels
    # to 1 uV
    lappend lines ".option klu"
    return $lines
}

# Return the nodes that every run saves, and a run's own
proc column::saved {options} {
    return "save v(col) v(outp) v(outn) v(xcol.vhi) v(xcol.vlo) v(xcol.sel) v(vdd)\
        v(xcol.code0) v(xcol.code1) v(xcol.code2) v(xcol.code3) [join [dict get $options -save] " "]"
}

# Return the measures of read number index: the column at both sampling instants and
# where it has settled, and both outputs where the amplify phase has settled
proc column::read_measures {index} {
    variable clock
    variable shs_close
    variable shs_open
    variable shr_close
    variable shr_open
    variable amp_rise
    variable amp_valid
    variable sig_settled
    variable rst_settled
    variable tail_early
    variable tail_first
    variable tail_second
    set start [read_start $index]
    set at_shs [expr {$start + $shs_open * $clock - 1e-9}]
    set at_shr [expr {$start + $shr_open * $clock - 1e-9}]
    set at_vod [expr {$start + $amp_rise * $clock + $amp_valid}]
    set at_sig_settled [expr {$start + $sig_settled * $clock - 1e-9}]
    set at_rst_settled [expr {$start + $rst_settled * $clock - 1e-9}]
    set lines [list \
        [format "meas tran vsig_%d find v(col) at=%s" $index [ns $at_shs]] \
        [format "meas tran vrst_%d find v(col) at=%s" $index [ns $at_shr]] \
        [format "meas tran vsigset_%d find v(col) at=%s" $index [ns $at_sig_settled]] \
        [format "meas tran vrstset_%d find v(col) at=%s" $index [ns $at_rst_settled]] \
        [format "meas tran outp_%d find v(outp) at=%s" $index [ns $at_vod]] \
        [format "meas tran outn_%d find v(outn) at=%s" $index [ns $at_vod]]]

    # Read the tail of the line after each sampling switch closed
    foreach {name close} [list sig $shs_close rst $shr_close] {
        foreach {point after} [list 0 $tail_early 1 $tail_first 2 $tail_second] {
            lappend lines [format "meas tran v%stail%d_%d find v(col) at=%s" $name $point $index \
                [ns [expr {$start + ($close + $after) * $clock}]]]
        }
    }
    return $lines
}

# Return the time constant of an exponential tail from its distance to the settled level
# at two instants dt apart, or "" where the tail is too small or does not decay to show one
proc column::tail_tau {first second dt} {
    variable tail_least
    if {abs($second) < $tail_least || $first * $second <= 0 || abs($first) <= abs($second)} {
        return ""
    }
    return [expr {$dt / log($first / $second)}]
}

# Return the settling of the column line over reads: the longest time constant that a
# tail shows, how many of them the settled instants lie after the switches closed, the
# instants, and the number of tails read
proc column::line_settling {reads} {
    variable clock
    variable shs_close
    variable shr_close
    variable sig_settled
    variable rst_settled
    variable tail_early
    variable tail_first
    variable tail_second
    set late [expr {($tail_second - $tail_first) * $clock}]
    set early [expr {($tail_first - $tail_early) * $clock}]
    set tau 0.0
    set tails 0
    foreach read $reads {
        foreach name {sig rst} {
            set settled [dict get $read v$name]
            set distances {}
            foreach point {0 1 2} {
                lappend distances [expr {[dict get $read ${name}_tail$point] - $settled}]
            }
            set value [tail_tau [lindex $distances 1] [lindex $distances 2] $late]
            if {$value eq ""} {
                set value [tail_tau [lindex $distances 0] [lindex $distances 1] $early]
            }
            if {$value ne ""} {
                set tau [expr {max($tau, $value)}]
                incr tails
            }
        }
    }
    if {$tails == 0} {
        error "column: no read shows a tail of the column line to take its time constant from"
    }
    set sig_after [expr {($sig_settled - $shs_close) * $clock - 1e-9}]
    set rst_after [expr {($rst_settled - $shr_close) * $clock - 1e-9}]
    return [dict create tau $tau taus [expr {min($sig_after, $rst_after) / $tau}] tails $tails \
        sig_instant [expr {$sig_settled * $clock - 1e-9}] rst_instant [expr {$rst_settled * $clock - 1e-9}]]
}

# Print the settling of the column line as figures, and fail where the settled levels
# lie fewer time constants after the switches than settled_taus
proc column::report_line {settling prefix} {
    variable settled_taus
    puts [format "%s: column line time constant from %d tails, settled instants at %.1f ns (signal)\
        and %.1f ns (reset) of the read" $prefix [dict get $settling tails] \
        [expr {1e9 * [dict get $settling sig_instant]}] [expr {1e9 * [dict get $settling rst_instant]}]]
    puts [format "line_tau_ns = %.2f" [expr {1e9 * [dict get $settling tau]}]]
    puts [format "settled_taus = %.2f" [dict get $settling taus]]
    if {[dict get $settling taus] < $settled_taus} {
        error [format "the settled levels lie %.2f time constants after the switch, under %.1f" \
            [dict get $settling taus] $settled_taus]
    }
}

# Return the measures of the preset difference vhi - vlo in read number index, and of
# the supplies and the code that the trim array holds when it samples
proc column::state_measures {index} {
    variable clock
    variable shs_open
    variable amp_rise
    variable amp_valid
    set at_vpre [expr {[read_start $index] + $amp_rise * $clock + $amp_valid}]
    set lines [list \
        [format "meas tran vhi_%d find v(xcol.vhi) at=%s" $index [ns $at_vpre]] \
        [format "meas tran vlo_%d find v(xcol.vlo) at=%s" $index [ns $at_vpre]] \
        "let vpre_$index = vhi_$index - vlo_$index" "print vpre_$index"]
    set at_code [expr {[read_start $index] + $shs_open * $clock}]
    lappend lines [format "meas tran supply_%d find v(vdd) at=%s" $index [ns $at_code]]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [format "meas tran held_bit%d_%d find v(xcol.code%d) at=%s" \
            $bit $index $bit [ns $at_code]]
    }
    return $lines
}

# Fill in the options of a deck of reads, from the defaults that a caller may set first
proc column::options {arguments} {
    variable defaults
    set options [dict merge [dict create \
        -header "" -netlist "" -code 8 -levels {0} -supply "" -logic "" -temp "" \
        -save {} -wrdata "" -extra {} -post {} -step 1e-9 -iref 10e-6 -supply_step {} -powerup ""] $defaults]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "column: unknown option $name"
        }
        dict set options $name $value
    }
    return $options
}

# Write a deck of reads: levels holds the light that sets up each next read, and
# the return value counts the reads with the primer
proc column::deck {file args} {
    set options [options $args]

    # Start with a primer read that no figure uses, because the first read after
    # reset starts from a discharged column line
    dict set options -levels [linsert [dict get $options -levels] 0 0]
    set reads [expr {[llength [dict get $options -levels]] + 1}]

    set lines [circuit $options {}]
    set stop [expr {[read_start $reads] - 10e-9}]
    lappend lines ".control" "set num_threads=1"
    if {[dict get $options -temp] ne ""} { lappend lines "option temp=[dict get $options -temp]" }
    lappend lines [saved $options]
    lappend lines "tran [ns [dict get $options -step]] [ns $stop]"
    for {set index 0} {$index < $reads} {incr index} {
        lappend lines {*}[read_measures $index]
    }

    # Read back the preset difference and the code during the first measured read
    lappend lines {*}[state_measures 1]

    # Fail the run when the logic never started a read, as a cosimulation that did not load
    lappend lines "meas tran sel_rise when v(xcol.sel)=1.5 rise=1"
    lappend lines {*}[dict get $options -post]
    if {[dict get $options -wrdata] ne ""} {
        lappend lines "wrdata [dict get $options -wrdata] v(col) v(outp) v(outn)\
            [join [dict get $options -save] " "]"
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

# Read reads first to last of a run from its log: supply, preset difference and held code at
# the first of them, and the levels and vod of each. vsig and vrst are the settled
# column levels, and vsig_sampled and vrst_sampled the levels at the sampling instants.
proc column::read_run {log first last} {
    set names [list supply_$first vpre_$first]
    for {set bit 0} {$bit < 4} {incr bit} { lappend names held_bit${bit}_$first }
    for {set index $first} {$index <= $last} {incr index} {
        lappend names vsig_$index vrst_$index vsigset_$index vrstset_$index outp_$index outn_$index \
            vsigtail0_$index vsigtail1_$index vsigtail2_$index vrsttail0_$index vrsttail1_$index \
            vrsttail2_$index
    }
    set values [measure::read_log $log $names]
    set supply [dict get $values supply_$first]
    set result [dict create supply $supply vpre [dict get $values vpre_$first]]
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[dict get $values held_bit${bit}_$first] > $supply / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    dict set result code $code
    set reads_list {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend reads_list [dict create \
            vsig [dict get $values vsigset_$index] \
            vrst [dict get $values vrstset_$index] \
            vsig_sampled [dict get $values vsig_$index] \
            vrst_sampled [dict get $values vrst_$index] \
            sig_tail0 [dict get $values vsigtail0_$index] sig_tail1 [dict get $values vsigtail1_$index] \
            sig_tail2 [dict get $values vsigtail2_$index] rst_tail0 [dict get $values vrsttail0_$index] \
            rst_tail1 [dict get $values vrsttail1_$index] rst_tail2 [dict get $values vrsttail2_$index] \
            outp [dict get $values outp_$index] outn [dict get $values outn_$index] \
            vod [expr {[dict get $values outp_$index] - [dict get $values outn_$index]}]]
    }
    dict set result reads $reads_list
    return $result
}

# Check that the logic started the first read on time
proc column::check_started {log} {
    variable t_first
    set started [dict get [measure::read_log $log {sel_rise}] sel_rise]
    if {abs($started - $t_first) > 5e-9} {
        error "column: the first read started at $started s, not at $t_first s ($log)"
    }
}

# Read a run of a deck from its log: every read after the primer
proc column::samples {log reads} {
    check_started $log
    return [read_run $log 1 [expr {$reads - 1}]]
}

# Gain from a dark read and the bright read after it
proc column::gain_of {dark bright} {
    return [measure::gain \
        [dict get $dark vsig] [dict get $dark vrst] [dict get $dark vod] \
        [dict get $bright vsig] [dict get $bright vrst] [dict get $bright vod]]
}

# A session: one ngspice run that reads a die at several codes. It starts with a primer
# read and the first code's dark and bright reads; each later code is loaded in the idle
# clock before a spacer read that no figure uses, then read dark and bright. A tester
# would discard that read: the first read after a code load lies about 0.2 mV off at the
# output, and a dark read after a bright one carries the column's lag. ngspice runs in
# pipe mode and pauses after each bright read, where it takes the next code.

# Return the index of the dark read of a session's pair; its bright read follows it
proc column::session_dark {pair} {
    return [expr {1 + 3 * $pair}]
}

# Open a session; it starts with its first pair. Options as for column::deck, with
# -level for the bright reads in place of -levels.
proc column::session_open {base args} {
    variable sessions
    variable session_pairs
    set level 0
    set rest {}
    foreach {name value} $args {
        if {$name eq "-level"} { set level $value } else { lappend rest $name $value }
    }
    set options [options $rest]

    # Light the read after each dark read, and load the code before each spacer
    set reads [expr {[session_dark $session_pairs] - 1}]
    set levels [lrepeat $reads 0]
    set loads {}
    for {set pair 0} {$pair < $session_pairs} {incr pair} {
        lset levels [session_dark $pair] $level
        if {$pair > 0} { lappend loads [expr {[session_dark $pair] - 1}] }
    }
    dict set options -levels $levels
    set handle [incr sessions(count)]
    set sessions($handle) [dict create base $base options $options loads $loads \
        reads $reads pairs 0 channel "" log $base.log]
    return $handle
}

# Send commands to the session's ngspice, copy what it prints to the log, and return it
# once it has done them all. A session whose ngspice stops using the CPU before that
# is stopped, as column::run_once stops a run.
proc column::session_send {handle commands} {
    variable sessions
    variable stall_polls
    variable poll_ms
    set channel [dict get $sessions($handle) channel]
    set marker "column_session_done_[incr sessions(markers)]"
    foreach command $commands { puts $channel $command }
    puts $channel "echo $marker"
    flush $channel

    set log [open [dict get $sessions($handle) log] a]
    set printed {}
    set pid [lindex [pid $channel] 0]
    set last -1
    set idle 0
    set waited 0
    set before ""
    try {
        while {1} {
            while {[gets $channel line] >= 0} {
                # ngspice reports the pause at a stop that it met as doAnalyses and the
                # stored message, which on the first pause is the operating point's
                # iteration limit from before its gmin stepping; say that it is the pause
                if {[regexp {^\s*doAnalyses:} $line] && [regexp {condition met: stop} $before]} {
                    set line "column: the run paused at its stop (ngspice: [string trim $line])"
                }
                puts $log $line
                if {[string trim $line] eq $marker} { return $printed }
                lappend printed $line
                if {[string trim $line] ne ""} { set before $line }
            }
            if {[eof $channel]} {
                error "column: ngspice ended during a session (see [dict get $sessions($handle) log])"
            }
            after 20
            if {[incr waited 20] < $poll_ms} { continue }
            set waited 0
            if {[catch {open /proc/$pid/stat} stat]} {
                error "column: ngspice ended during a session (see [dict get $sessions($handle) log])"
            }
            set fields [split [read $stat]]
            close $stat
            set used [expr {[lindex $fields 13] + [lindex $fields 14]}]
            if {$used == $last} {
                if {[incr idle] >= $stall_polls} {
                    catch {exec kill -9 $pid}
                    error "column: ngspice stopped using the CPU in a session and was stopped (see [dict get $sessions($handle) log])"
                }
            } else {
                set idle 0
            }
            set last $used
        }
    } finally {
        close $log
    }
}

# Fail on what voids a part of a session, and return the number of the stop it met
proc column::session_check {handle printed} {
    variable sessions
    set log [dict get $sessions($handle) log]
    foreach line $printed {
        foreach pattern {"Timestep too small" "simulation(s) aborted" "Error:" "mismatched XSPICE"} {
            if {[string first $pattern $line] >= 0} {
                error "column: ngspice reported '$pattern' in a session (see $log)"
            }
        }
        if {[regexp {^\s*doAnalyses:} $line]} {
            error "column: ngspice reported '[string trim $line]' in a session (see $log)"
        }
    }
    foreach line $printed {
        if {[regexp {^\s*(\d+)\s*:\s*condition met: stop} $line -> number]} {
            return $number
        }
    }
    error "column: a session's run ended before its stop (see $log)"
}

# Read the die at a code: a dark and a bright read, after the primer in the first pair.
# Returns what column::samples returns for the pair, with the log.
proc column::session_pair {handle code} {
    variable sessions
    variable session_pairs
    variable clock
    variable amp_rise
    variable amp_valid
    set state $sessions($handle)
    set options [dict get $state options]
    set pair [dict get $state pairs]
    if {$pair >= $session_pairs} {
        error "column: a session holds at most $session_pairs codes"
    }
    set dark [session_dark $pair]
    set bright [expr {$dark + 1}]
    set stop [expr {[read_start $bright] + ($amp_rise * $clock + $amp_valid) + 5e-9}]
    set log [dict get $state log]

    set commands {}
    if {$pair == 0} {
        # Write the circuit with this code and every later code load, and start ngspice
        dict set options -code $code
        set file [dict get $state base].sp
        set channel [open $file w]
        puts $channel [join [concat [circuit $options [dict get $state loads]] [list ".end"]] \n]
        close $channel
        close [open $log w]
        set channel [open [list | ngspice -p $file 2>@1] r+]
        fconfigure $channel -blocking 0 -buffering line
        dict set state channel $channel
        set sessions($handle) $state
        set last [read_start [dict get $state reads]]
        if {[dict get $options -temp] ne ""} { lappend commands "option temp=[dict get $options -temp]" }
        lappend commands [saved $options] "stop when time > [ns $stop]" \
            "tran [ns [dict get $options -step]] [ns [expr {$last - 10e-9}]]"
    } else {
        # Set the next code's bits while paused; the load pulse before the pair's first
        # read takes them into the trim register
        lappend commands "delete [dict get $state stop]"
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend commands "alter ec$bit gain=[expr {($code >> $bit) & 1}]"
        }
        lappend commands "stop when time > [ns $stop]" "resume"
    }
    set started [clock milliseconds]
    set number [session_check $handle [session_send $handle $commands]]
    dict set state stop $number

    # Measure the pair
    set measures {}
    if {$pair == 0} {
        lappend measures {*}[read_measures 0] "meas tran sel_rise when v(xcol.sel)=1.5 rise=1"
    }
    lappend measures {*}[read_measures $dark] {*}[read_measures $bright] {*}[state_measures $dark]
    session_send $handle $measures
    if {$pair == 0} { check_started $log }
    set run [read_run $log $dark $bright]
    dict set state pairs [expr {$pair + 1}]
    set sessions($handle) $state
    dict set run log $log
    dict set run seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $run
}

# Close a session: print what -post asks for, unless it closes on an error, and end ngspice
proc column::session_close {handle {post 1}} {
    variable sessions
    set channel [dict get $sessions($handle) channel]
    try {
        set lines [dict get $sessions($handle) options -post]
        if {$post && $channel ne "" && [llength $lines] > 0} {
            session_send $handle $lines
        }
    } finally {
        if {$channel ne ""} {
            set pid [lindex [pid $channel] 0]
            catch {puts $channel quit; flush $channel}
            # Wait up to ten seconds for ngspice to end, then stop it
            for {set wait 0} {$wait < 500 && ![eof $channel]} {incr wait} {
                catch {read $channel}
                after 20
            }
            if {![eof $channel]} { catch {exec kill -9 $pid} }
            catch {close $channel}
        }
        unset sessions($handle)
    }
}
