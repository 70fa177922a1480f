# Production trim of the column

set production_dir [file dirname [file normalize [info script]]]
source [file join $production_dir column.tcl]
source [file join $production_dir trim_stepper.tcl]
source [file join $production_dir model.tcl]

namespace eval production {
    # light for the bright read, about 0.9 V of column swing at tt
    variable light_bright 2.0

    # photodiode drop of the model's bright read, the same column swing
    variable exposure_bright 1.1

    # offset and column settling of each run, by tag and code
    variable last [dict create]

    # drawn mismatch printed from every run of a die, none of it temperature dependent
    variable drawn {}
}

# Choose the drawn values to print: two in the stage and two in the core. The
# extracted core is flat and renumbered, so its devices are found in the netlist,
# and the schematic core's by their names.
proc production::choose_drawn {netlist} {
    variable drawn
    set drawn [list \
        cs_sig_scale {@c.xcol.xstage.xcs_sig.c1[scale]} \
        sf_delvto {@n.xcol.xpix.xsf.nsg13_hv_nmos[delvto]}]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    # A netlist that only includes the cells, as the demo's does, holds the schematic core
    set start [string first "\n.subckt cds_core " "\n$text"]
    set core ""
    if {$start >= 0} {
        set core [string range $text $start [string first "\n.ends" $text $start]]
    }

    # Take the first capacitor and the first NMOS that is not a shorted dummy
    set cap ""
    set nmos ""
    foreach line [split $core "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {$cap eq "" && [lindex $words 3] eq "cap_cmim"} { set cap $name }
        if {$nmos eq "" && [lindex $words 5] eq "sg13_hv_nmos" && [lindex $words 1] ne [lindex $words 3]} {
            set nmos $name
        }
    }
    if {$cap ne "" && $nmos ne ""} {
        lappend drawn core_cap_scale "@c.xcol.xstage.xcore.$cap.c1\[scale\]" \
            core_nmos_delvto "@n.xcol.xstage.xcore.$nmos.nsg13_hv_nmos\[delvto\]"
    } else {
        lappend drawn cf0_a_scale {@c.xcol.xstage.xcore.xcfa.xcf0_0.c1[scale]} \
            m1_delvto {@n.xcol.xstage.xcore.xota.xm1.nsg13_hv_nmos[delvto]}
    }
}

# Print the drawn values of a die after the run, as name = value lines
proc production::drawn_lines {tag} {
    variable drawn
    set lines {}
    foreach {name expression} $drawn {
        lappend lines "let drawn_${name}_$tag = $expression" "print drawn_${name}_$tag"
    }
    return $lines
}

# Return the target of a context: the transistors unless it names the model
proc production::target {context} {
    set target transistors
    if {[dict exists $context target]} {
        set target [dict get $context target]
    }
    if {$target ni {transistors model}} {
        error "production: target \"$target\" is neither transistors nor model"
    }
    return $target
}

# Open a session of reads of the die for a context (see column::session_open)
proc production::session {context base} {
    variable light_bright
    variable drawn
    if {$drawn eq ""} { choose_drawn [dict get $context netlist] }
    set options [list -header [dict get $context header] -netlist [dict get $context netlist] \
        -level $light_bright]
    foreach key {supply logic temp} {
        if {[dict exists $context $key]} { lappend options -$key [dict get $context $key] }
    }
    lappend options -extra [list \
        "* reltol 1e-3 moved the gain by 0.001 % against 1e-4 at tt and runs in two thirds of the time." \
        "* XSPICE cuts trtol to 1, and xtrtol 7 puts it back: the gain moved by 0.002 % at ss_3v0_85c" \
        "* and the run took a fifth less time." \
        ".option reltol=1e-3 xtrtol=7"] -post [drawn_lines [dict get $context tag]]

    # A 2 ns time step moved the gain by 0.0005 to 0.006 % against 1 ns and the sampled
    # less settled column difference by under 4 uV on an ss die at 3.3 V, 27 C and at
    # 3.0 V, 85 C, and on an ff die at 3.6 V, -20 C, and runs in four fifths of the time.
    # It moves every column level alike by about 2 mV, through the pixel's reset kick,
    # which no figure taken from these reads uses.
    lappend options -step 2e-9
    return [column::session_open [file join [dict get $context dir] $base] {*}$options]
}

# Run a script in the caller's frame with a session open, and close the session after it
proc production::within {handle script} {
    try {
        set result [uplevel 1 $script]
    } on error {message options} {
        column::session_close $handle 0
        return -options $options $message
    }
    column::session_close $handle
    return $result
}

# Measure the column gain at one code: a dark read, then a bright read
#   context  dict: dir, tag, and for the transistors header, netlist and optional supply,
#            logic and temp, and session to read on in an open session; for the model
#            target model and parameters (a parameter file)
proc production::gain_at {context code} {
    if {[target $context] eq "model"} {
        return [model_gain_at $context $code]
    }
    if {[dict exists $context session]} {
        return [session_gain $context [dict get $context session] $code]
    }
    set handle [session $context "[dict get $context tag]_code$code"]
    set gain [within $handle {session_gain $context $handle $code}]
    return $gain
}

# Measure the gains at several codes of the die in one session, in order
proc production::gains_at {context codes} {
    if {[target $context] eq "model"} {
        return [lmap code $codes { model_gain_at $context $code }]
    }
    set handle [session $context "[dict get $context tag]_codes"]
    return [within $handle {lmap code $codes { session_gain $context $handle $code }}]
}

# Read the die at a code in a session and return the gain
proc production::session_gain {context handle code} {
    set run [column::session_pair $handle $code]
    set log [dict get $run log]
    check_run $log $run $code $context
    lassign [dict get $run reads] dark bright
    set gain [column::gain_of $dark $bright]

    # Keep what the gain bench prints besides the gain: the dark-level offset and
    # how far the sampled column difference lies from the settled one
    variable last
    set settle_mv 0.0
    foreach read [list $dark $bright] {
        set settled [expr {[dict get $read vrst] - [dict get $read vsig]}]
        set sampled [expr {[dict get $read vrst_sampled] - [dict get $read vsig_sampled]}]
        set settle_mv [expr {max($settle_mv, 1e3 * abs($sampled - $settled))}]
    }
    set line [column::line_settling [list $dark $bright]]
    set tag [dict get $context tag]
    dict set last $tag,$code [dict create log $log \
        offset_mv [expr {1e3 * ([dict get $dark vod] + [dict get $run vpre])}] settle_mv $settle_mv \
        line $line]
    puts [format "production: %s code %d  G = %.6f  sampled-settled %.3f mV  line tau %.1f ns  (%.1f s)" \
        $tag $code $gain $settle_mv [expr {1e9 * [dict get $line tau]}] [dict get $run seconds]]
    flush stdout
    return $gain
}

# Measure the gain of the column model at one code
# The model's column line starts charged, so it needs no primer read.
proc production::model_gain_at {context code} {
    variable exposure_bright
    foreach key {dir tag parameters} {
        if {![dict exists $context $key]} {
            error "production: the model's context gives no $key"
        }
    }
    set tag [dict get $context tag]
    set log [file join [dict get $context dir] "${tag}_code$code.log"]
    set run [model::run [dict get $context parameters] $code [list 0.0 $exposure_bright] $log]
    if {[dict get $run code] != $code} {
        error "production: code $code was asked for, the model held [dict get $run code] ($log)"
    }
    lassign [dict get $run reads] dark bright
    set gain [column::gain_of $dark $bright]
    puts [format "production: %s code %d  G = %.6f  (model)" $tag $code $gain]
    return $gain
}

# Check that a run held the code and ran at the supply and temperature asked for
proc production::check_run {log run code context} {
    if {[dict get $run code] != $code} {
        error "production: code $code was asked for, the array held [dict get $run code] ($log)"
    }
    if {[dict exists $context supply]
        && abs([dict get $run supply] - [dict get $context supply]) > 1e-6} {
        error "production: the supply was [dict get $run supply] V, not [dict get $context supply] V ($log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp {Doing analysis at TEMP = ([-0-9.]+)} $text -> temp]} {
        error "production: no analysis temperature in $log"
    }
    if {[dict exists $context temp] && abs($temp - [dict get $context temp]) > 1e-6} {
        error "production: the run was at $temp C, not [dict get $context temp] C ($log)"
    }
}

# Read the drawn values that a run printed
proc production::drawn_values {log tag} {
    variable drawn
    set names {}
    foreach {name expression} $drawn { lappend names drawn_${name}_$tag }
    return [measure::read_log $log $names]
}

# Return the column settling over every run kept: the largest sampled less settled
# difference in mV, and the line settling of the run with the longest time constant
proc production::settling {} {
    variable last
    set settle_mv 0.0
    set line ""
    dict for {key run} $last {
        set settle_mv [expr {max($settle_mv, [dict get $run settle_mv])}]
        if {$line eq "" || [dict get $run line tau] > [dict get $line tau]} {
            set line [dict get $run line]
        }
    }
    return [list $settle_mv $line]
}

# Find the trim code of a die with the compiled trim search. On the transistors, one
# session reads the die at every code that the search asks for.
proc production::trim {context} {
    if {[target $context] eq "model"} {
        set result [trim::search [list production::gain_at $context]]
    } else {
        set handle [session $context "[dict get $context tag]_search"]
        set result [within $handle {trim::search \
            [list production::gain_at [dict merge $context [dict create session $handle]]]}]
    }
    set code [dict get $result code]
    set gain [lindex [dict get $result gains] [lsearch -exact [dict get $result codes] $code]]
    dict set result gain $gain
    dict set result error_pct [measure::gain_error_pct $gain]
    return $result
}
