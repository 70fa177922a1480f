# Datasheet characterisation of the column
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl production.tcl]
source [file join $root tcl corners.tcl]
source [file join $root tcl steps.tcl]

cd $root
set out [file join $root build characterise]
file mkdir $out

# The read's own integration is 47 clocks, from the end of the pixel reset (clock 21) to
# the signal sample of the next read (clock 16); the long one is ten times that.
set integration_clocks 47
set integration_factor 10

# power-up ramp of vdd and the reference current, and the release of the logic's reset
set powerup_ramp 1e-6
set powerup_reset 2e-6

# supply step, and the light of a full-scale read (the inl bench's brightest, at least 1.0 V
# of column swing at every corner) and of an overloaded read, twice as bright
set supply_step 0.02
set light_full_scale 2.7
set light_overload [expr {2.0 * $light_full_scale}]

# Write a step's figures and show them
proc write_step {file figures} {
    write_figures $file $figures
    dict for {name value} $figures { say "characterise: $name = $value" }
}

# Set up a step's folder and the corner's netlists, and return the bench context
proc prepare {name corner} {
    global out
    set dir [file join $out $name]
    file mkdir $dir
    # Take the corner's netlists as make prepared them, because two steps that prepare
    # one corner at once would run signoff into the same folder
    if {![corners::current $corner]} {
        error "the netlists of $corner are missing or older than the cells; make prepares them"
    }
    set context [corners::context $corner]
    corners::use $corner
    return [dict merge $context [dict create dir $dir]]
}

# Write a deck of reads for a context, run it and return its reads
proc reads_of {context base args} {
    set file [file join [dict get $context dir] $base]
    set reads [column::deck $file.sp -header [dict get $context header] \
        -netlist [dict get $context netlist] {*}$args]
    set seconds [column::simulate $file.sp $file.log]
    say [format "characterise: %s, %d reads with the primer in %.1f s" $base $reads $seconds]
    return [column::samples $file.log $reads]
}

# Return the dark difference of the column and the dark Vod + Vpre of a read, in mV
proc dark_of {run index} {
    set read [lindex [dict get $run reads] $index]
    return [list [expr {1e3 * ([dict get $read vrst] - [dict get $read vsig])}] \
        [expr {1e3 * ([dict get $read vod] + [dict get $run vpre])}]]
}

# Run a sign-off bench script on a prepared corner with deck options of its own, and
# return the figures that it printed
proc bench_script {context script name options} {
    set dir [file join [dict get $context dir] $name]
    file mkdir $dir
    set log [file join $dir bench.log]
    set program [list source [file join $::root tcl column.tcl]]
    append program "\nset column::defaults [list $options]\nsource [list [file join $::root $script]]\n"
    set environment [list SIGNOFF_DIR $dir SIGNOFF_HEADER [dict get $context header] \
        SIGNOFF_NETLIST [dict get $context netlist] SIGNOFF_VDD [dict get $context supply] \
        SIGNOFF_VDDD [dict get $context logic] SIGNOFF_TEMP [dict get $context temp]]
    foreach {key value} $environment { set ::env($key) $value }
    if {[catch {exec tclsh << $program > $log 2>@1} message]} {
        error "$script with $options failed ($message; see $log)"
    }
    set figures {}
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set figures $figure $value }
    }
    close $channel
    return $figures
}

# Dark level after the read's own integration and after ten times as long. Read 2 integrates
# for the read's own time, read 3 after a pause, and read 4 again for the read's own time.
proc step_dark {corner} {
    global integration_clocks integration_factor
    set context [prepare dark_$corner $corner]
    set column::pause_after 2
    set column::pause_clocks [expr {($integration_factor - 1) * $integration_clocks}]
    set saves [list "v(pd)"]
    set run [reads_of $context dark -code 7 -levels {0 0 0 0} -step 2e-9 -save $saves \
        -extra {".option reltol=1e-3 xtrtol=7"} -post [list \
        [format "meas tran pd_reset find v(pd) at=%s" [column::ns [expr {[column::read_start 2] + 22 * $column::clock}]]] \
        "let pd_above_mv = 1e3 * (pd_reset - [dict get $context supply])" "print pd_above_mv"]]
    set log [file join [dict get $context dir] dark.log]
    set pd [measure::read_log $log {pd_above_mv}]
    set figures [dict create integration_us [format %.2f [expr {$integration_clocks * $column::clock * 1e6}]] \
        long_integration_us [format %.2f [expr {$integration_factor * $integration_clocks * $column::clock * 1e6}]] \
        pd_above_vdd_mv [format %.2f [dict get $pd pd_above_mv]]]
    foreach {name index} {own 1 long 2 own_after 3} {
        lassign [dark_of $run $index] column vod
        dict set figures dark_column_${name}_mv [format %.3f $column]
        dict set figures dark_vod_${name}_mv [format %.3f $vod]
    }
    set column::pause_after -1
    write_step [file join $::out dark_$corner.txt] $figures
}

# Gain, settling, power and the pin voltage at tt with the reference current scaled, 10 %
# low or high
proc step_iref {scale} {
    set context [prepare iref_$scale tt]
    set options [list -iref [expr {10e-6 * $scale}]]
    set settle [bench_script $context benches/settle.tcl settle $options]
    set power [bench_script $context benches/power.tcl power $options]

    # Read the pin voltage in amp of a dark read, where the core draws the most
    set at [column::ns [expr {[column::read_start 1] + $column::amp_rise * $column::clock}]]
    reads_of $context pin {*}$options -levels {0} -save {v(iref)} \
        -extra {".option reltol=1e-3 xtrtol=7"} -post [list "meas tran iref_pin_v find v(iref) at=$at"]
    set pin [measure::read_log [file join [dict get $context dir] pin.log] {iref_pin_v}]
    write_step [file join $::out iref_$scale.txt] [dict create iref_ua [expr {10.0 * $scale}] \
        iref_pin_v [format %.4f [dict get $pin iref_pin_v]] gain_code8 [dict get $settle gain_code8] \
        settle_ns [dict get $settle time_ns] power_mw [dict get $power power_mw]]
}

# A supply step while the pixel is in reset: read 2 holds its signal level from before the
# step and samples its reset level after it, and read 3 has both after it
proc step_supply {} {
    global supply_step
    set context [prepare supply tt]
    set at [expr {[column::read_start 2] + 19 * $column::clock}]
    set run [reads_of $context supply -code 7 -levels {0 0 0} -supply_step [list $at $supply_step] \
        -extra {".option reltol=1e-3 xtrtol=7"}]
    set reads [dict get $run reads]
    set before [dict get [lindex $reads 0] vod]
    set figures [dict create step_mv [expr {1e3 * $supply_step}]]
    foreach {name index} {in_reset 1 after 2} {
        set change [expr {[dict get [lindex $reads $index] vod] - $before}]
        dict set figures vod_change_${name}_mv [format %.3f [expr {1e3 * $change}]]
        dict set figures vod_per_supply_${name} [format %.3f [expr {$change / $supply_step}]]
    }
    write_step [file join $::out supply.txt] $figures
}

# Lag of a dark read after a full-scale read and after an overloaded one, against a dark
# read after a dark read
proc step_lag {corner} {
    global light_full_scale light_overload
    set context [prepare lag_$corner $corner]
    set run [reads_of $context lag -code 7 -levels [list 0 $light_full_scale 0 $light_overload 0] \
        -extra {".option reltol=1e-3 xtrtol=7"}]
    set reads [dict get $run reads]
    set reference [dict get [lindex $reads 1] vod]
    set figures [dict create \
        vod_full_v [format %.4f [dict get [lindex $reads 2] vod]] \
        vod_overload_v [format %.4f [dict get [lindex $reads 4] vod]] \
        column_overload_v [format %.4f [dict get [lindex $reads 4] vsig]]]
    foreach {name index} {full 3 overload 5} {
        dict set figures lag_after_${name}_pct_fs [format %.4f \
            [measure::lag_pct_fs [dict get [lindex $reads $index] vod] $reference]]
    }
    write_step [file join $::out lag_$corner.txt] $figures
}

# Power at the corners other than tt, from the sign-off bench, which the sign-off run
# holds at tt alone
proc step_power {} {
    global out
    set corners {ss_3v0_m20c ss_3v0_85c ff_3v6_m20c}
    set sim [file join $out power_sim]
    set log [file join $out power_signoff.log]
    say "characterise: signoff sim signoff/column.toml power --corner [join $corners ,] (log in $log)"
    if {[catch {exec signoff sim signoff/column.toml power --corner [join $corners ,] -j 1 \
            --out $sim >& $log} message]} {
        error "signoff sim of power failed ($message; see $log)"
    }
    set figures {}
    foreach corner $corners {
        set values [measure::read_log [file join $sim spec power $corner command.log] \
            {power_mw analog_mw level_shift_mw}]
        dict for {name value} $values { dict set figures ${name}_$corner $value }
    }
    write_step [file join $out power.txt] $figures
}

# Power-up: vdd and the reference current ramp from zero while the logic is held in reset,
# then a primer and four dark reads. The first read after the primer must lie within
# 0.05 % of full scale of the fourth.
proc step_powerup {} {
    global powerup_ramp powerup_reset
    set context [prepare powerup tt]
    set clocks [expr {round(($powerup_reset - $column::t_reset) / $column::clock)}]
    set column::t_reset [expr {$column::t_reset + $clocks * $column::clock}]
    set column::t_first [expr {$column::t_first + $clocks * $column::clock}]
    set run [reads_of $context powerup -code 7 -levels {0 0 0 0} -powerup $powerup_ramp]
    set reads [dict get $run reads]
    set first [dict get [lindex $reads 0] vod]
    set fourth [dict get [lindex $reads 3] vod]
    set difference [measure::lag_pct_fs $first $fourth]
    write_step [file join $::out powerup.txt] [dict create \
        ramp_us [format %.2f [expr {$powerup_ramp * 1e6}]] \
        reset_released_us [format %.3f [expr {$column::t_reset * 1e6}]] \
        vod_first_v [format %.5f $first] vod_fourth_v [format %.5f $fourth] \
        first_less_fourth_pct_fs [format %.4f $difference]]
    if {$difference > 0.05} {
        error [format "the first read after the primer lies %.4f %% FS from the fourth, over 0.05" $difference]
    }
}

# Run one step
set step [lindex $argv 0]
set arguments [lrange $argv 1 end]
if {[info procs step_$step] eq ""} {
    puts stderr "usage: tclsh benches/characterise.tcl dark|iref|supply|lag|powerup|power ARGUMENTS"
    exit 2
}
if {[catch {step_$step {*}$arguments} message options]} {
    puts stderr "characterise: [string trim "$step $arguments"] failed: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
say "characterise: [string trim "$step $arguments"] done"
