# Model agreement bench
set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir .. tcl production.tcl]
source [file join $bench_dir .. tcl blocks.tcl]

set dir $env(SIGNOFF_DIR)
set common [dict create dir $dir header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST)]
set trim_conditions [dict create supply 3.3 logic 1.2 temp 27]
set corner_conditions [dict create supply $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)]
set at_trim [expr {abs($env(SIGNOFF_VDD) - 3.3) < 1e-9 && abs($env(SIGNOFF_TEMP) - 27) < 1e-9}]

# The model draws its kT/C noise from the die's seed, or from 1 without mismatch
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]

# Run a step of the bench and keep its seconds
set seconds [dict create]
proc timed {name script} {
    set started [clock milliseconds]
    set result [uplevel 1 $script]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set ::seconds $name $elapsed
    puts [format "model: %s in %.1f s" $name $elapsed]
    flush stdout
    return $result
}

# Derive the model's parameters from the block benches under some conditions and write them
# The model's kT/C draw is switched off, because the transistors' transient runs are noiseless.
proc derive {step conditions tag file title} {
    global common seed
    set parameters [timed $step {
        blocks::parameters [dict merge $common $conditions [dict create tag $tag]] $seed \
            $production::light_bright
    }]
    dict set parameters noise 0
    model::write_parameters $file $parameters $title
    return $parameters
}

if {[catch {
    # Derive the parameters at 3.3 V and 27 C, and at the corner where it differs
    set trim_file [file join $dir model_trim.par]
    set trim_parameters [derive blocks_trim $trim_conditions blocks_trim $trim_file \
        "column model at $env(SIGNOFF_CORNER) process, 3.3 V and 27 C, from the block benches"]
    if {$at_trim} {
        set hold_file $trim_file
        set hold_parameters $trim_parameters
    } else {
        set hold_file [file join $dir model_hold.par]
        set hold_parameters [derive blocks_corner $corner_conditions blocks_hold $hold_file \
            "column model at $env(SIGNOFF_CORNER), from the block benches"]
    }

    # Trim the model at 3.3 V and 27 C and hold its code at the corner
    set model_trimmed [timed model_trim {
        production::trim [dict create target model dir $dir tag model_trim parameters $trim_file]
    }]
    set model_code [dict get $model_trimmed code]
    set model_held [production::gain_at \
        [dict create target model dir $dir tag model_hold parameters $hold_file] $model_code]

    # Trim the transistors the same way, on the same die
    set trim_context [dict merge $common $trim_conditions [dict create tag trim]]
    set trimmed [timed transistors_trim {production::trim $trim_context}]
    set code [dict get $trimmed code]

    # Hold the code at the corner; at 3.3 V and 27 C that read is the trim's own read at the code
    if {$at_trim} {
        set held [dict get $trimmed gain]
    } else {
        set hold_context [dict merge $common $corner_conditions [dict create tag hold]]
        set held [timed transistors_hold {production::gain_at $hold_context $code}]
        set trim_drawn [production::drawn_values [dict get $production::last trim,$code log] trim]
        set hold_drawn [production::drawn_values [dict get $production::last hold,$code log] hold]
        foreach {name expression} $production::drawn {
            set in_trim [dict get $trim_drawn drawn_${name}_trim]
            set in_hold [dict get $hold_drawn drawn_${name}_hold]
            puts [format "drawn_%s_trim = %.9g" $name $in_trim]
            puts [format "drawn_%s_hold = %.9g" $name $in_hold]
            if {$in_trim != $in_hold} {
                error "the trim and hold runs drew different dies ($name)"
            }
        }
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Print the agreement
set diff_pct [expr {100.0 * ($model_held / $held - 1.0)}]
puts "model_code = $model_code"
puts "model_range = [dict get $model_trimmed range]"
puts [format "model_trim_gain = %.6f" [dict get $model_trimmed gain]]
puts [format "model_held_gain = %.6f" $model_held]
puts "trim_code = $code"
puts "trim_range = [dict get $trimmed range]"
puts [format "trim_gain = %.6f" [dict get $trimmed gain]]
puts [format "held_gain = %.6f" $held]
puts [format "gain_diff_signed_pct = %.4f" $diff_pct]
puts [format "gain_diff_pct = %.4f" [expr {abs($diff_pct)}]]

# Print the corner's parameters
foreach {figure name scale format} {
    cs_pf cs 1e12 %.5f    cf0_pf cf0 1e12 %.5f    dc1_ff dc1 1e15 %.4f    dc2_ff dc2 1e15 %.4f
    dc4_ff dc4 1e15 %.4f  dc8_ff dc8 1e15 %.4f    cp_pf cp 1e12 %.4f      slew_v_per_us slew 1e-6 %.2f
    tau_ns tau 1e9 %.3f   vpre_v vpre 1 %.5f      a_sf a_sf 1 %.5f        v_sf_v v_sf 1 %.5f
    a_sh a_sh 1 %.6f      vos_mv vos 1e3 %.4f     vod_min_v vod_min 1 %.4f vod_max_v vod_max 1 %.4f
} {
    puts [format "$figure = $format" [expr {$scale * [dict get $hold_parameters $name]}]]
}
puts [format "a0_db = %.2f" [expr {20.0 * log10([dict get $hold_parameters a0])}]]

# Print the seconds of each step
dict for {name value} $seconds {
    puts [format "seconds_%s = %.1f" $name $value]
}
