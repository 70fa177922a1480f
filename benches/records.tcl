# Long records on the column model
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl production.tcl]
source [file join $root tcl blocks.tcl]
source [file join $root tcl corners.tcl]
source [file join $root tcl records.tcl]
source [file join $root tcl steps.tcl]

cd $root
set out [file join $root build records]
file mkdir $out

# columns of the Monte Carlo, seeds of the offset run and levels of a ramp
set columns 1024
set offset_seeds 32
set ramp_levels 256
set noise_reads 1024
set column_swing 1.0
set fullscale 2.0
set draw_seed 20231
set trim_conditions [dict create supply 3.3 logic 1.2 temp 27.0]

# Parameter file of a corner at the trim condition or at the corner
proc parameter_file {corner condition} {
    return [file join $::out parameters ${corner}_$condition.par]
}

# Require a file that an earlier step writes
proc needed {file} {
    if {![file isfile $file]} {
        error "[file tail $file] is missing, the step that writes it has not run or failed"
    }
    return $file
}

# Take a corner's header and cell netlist from signoff
proc step_corner {corner} {
    corners::prepare $corner
    return [dict create]
}

# Read the tt read noise estimate from the noise bench
proc step_noise {} {
    global out root
    set sim [file join $out noise_sim]
    set log [file join $out noise_signoff.log]
    say "records: signoff sim signoff/column.toml noise --corner tt (log in $log)"
    if {[catch {exec signoff sim signoff/column.toml noise --corner tt -j 1 --out $sim >& $log} message]} {
        error "signoff sim of noise at tt failed ($message; see $log)"
    }
    set printed [measure::read_log [needed [file join $sim spec noise tt run.log]] \
        {read_noise_uv noise_ktc_signal_uv noise_ktc_reset_uv}]

    # The bench gives the kT/Cs of each sample, and the model draws both
    set values [dict create read_noise_uv [dict get $printed read_noise_uv] \
        noise_ktc_cs_uv [format %.3f [expr {hypot([dict get $printed noise_ktc_signal_uv], \
            [dict get $printed noise_ktc_reset_uv])}]]]
    write_figures [file join $out noise.txt] $values
    dict for {name value} $values { say "records: $name = $value" }
    return $values
}

# Derive the model's parameters at the trim condition or at the corner
proc step_parameters {corner condition} {
    global out trim_conditions
    set context [corners::context $corner]
    corners::use $corner
    if {$condition eq "trim"} {
        set conditions $trim_conditions
    } elseif {$condition eq "hold"} {
        set conditions [dict filter $context key supply temp]
    } else {
        error "condition $condition is neither trim nor hold"
    }
    set file [parameter_file $corner $condition]
    set title "column model at $corner process, [dict get $conditions supply] V and\
        [dict get $conditions temp] C, from the block benches on the extracted core"

    # A corner at 3.3 V and 27 C holds at its trim condition
    if {$condition eq "hold"
            && abs([dict get $conditions supply] - [dict get $trim_conditions supply]) < 1e-9
            && abs([dict get $conditions temp] - [dict get $trim_conditions temp]) < 1e-9} {
        file copy -force [needed [parameter_file $corner trim]] $file
        exec touch $file
        say "records: $corner holds at its trim condition, $file copied"
        return [dict create]
    }

    set dir [file join $out parameters ${corner}_$condition]
    file mkdir $dir
    set parameters [blocks::parameters [dict merge \
        [dict create dir $dir tag blocks header [dict get $context header] netlist [dict get $context netlist]] \
        $conditions] 1 $production::light_bright]
    model::write_parameters $file $parameters $title
    say "records: wrote $file"
    return [dict create]
}

# Offset of the core over mismatch seeds at tt, with a repeat of the first seed
proc step_offset {} {
    global out offset_seeds
    set context [corners::context tt]
    corners::use tt
    set dir [file join $out offset]
    file mkdir $dir
    set rows {}
    set offsets {}
    for {set seed 1} {$seed <= $offset_seeds + 1} {incr seed} {
        set drawn [expr {$seed > $offset_seeds ? 1 : $seed}]
        set header [records::mismatch_header [dict get $context header] $drawn \
            [file join $dir header_$seed.spice]]
        set values [blocks::transfer [dict merge \
            [dict create dir $dir tag seed$seed header $header netlist [dict get $context netlist]] \
            [dict filter $context key supply temp]]]
        set vos [dict get $values vos]
        say [format "records: seed %d  Vos %.4f mV  A0 %.2f dB" $drawn [expr {1e3 * $vos}] \
            [expr {20.0 * log10([dict get $values a0])}]]
        if {$seed > $offset_seeds} {
            if {$vos != [lindex $offsets 0]} {
                error "seed 1 drew Vos [lindex $offsets 0] V and then $vos V, so the draw does not repeat"
            }
            break
        }
        lappend offsets $vos
        lappend rows [format "%d %.6e %.4f" $seed $vos [expr {20.0 * log10([dict get $values a0])}]]
    }
    set spread [records::stats $offsets "offset seeds"]
    if {[dict get $spread sigma] == 0.0} {
        error "every seed drew the same offset, so the mismatch models did not act"
    }
    set channel [open [file join $out offset.dat] w]
    puts $channel "# seed  Vos (V)  A0 (dB), extracted core at tt with mos_tt_mismatch"
    puts $channel [join $rows \n]
    close $channel
    set figures [dict create offset_seeds $offset_seeds \
        vos_mean_mv [format %.4f [expr {1e3 * [dict get $spread mean]}]] \
        vos_sigma_mv [format %.4f [expr {1e3 * [dict get $spread sigma]}]] \
        vos_min_mv [format %.4f [expr {1e3 * [dict get $spread min]}]] \
        vos_max_mv [format %.4f [expr {1e3 * [dict get $spread max]}]]]
    write_figures [file join $out offset.txt] $figures
    return $figures
}

# Trim a column's parameter file without noise, and return the code and its range
proc trim_nominal {file dir tag} {
    set parameters [records::read_parameters $file]
    dict set parameters noise 0
    set quiet [file join $dir ${tag}_quiet.par]
    model::write_parameters $quiet $parameters "$tag without kT/C noise"
    return [production::trim [dict create target model dir $dir tag $tag parameters $quiet]]
}

# Write a parameter file without noise and return it
proc quiet_file {parameters dir name} {
    dict set parameters noise 0
    return [model::write_parameters [file join $dir $name.par] $parameters $name]
}

# Run a list of exposures at a code in chunks that the model's top takes, each chunk
# with its own kT/C seed
proc run_reads {parameters code exposures dir tag} {
    set reads {}
    set chunk 0
    set base [dict get $parameters seed]
    for {set first 0} {$first < [llength $exposures]} {incr first 64} {
        dict set parameters seed [records::spread_seed [expr {$base + $chunk}]]
        set file [model::write_parameters [file join $dir ${tag}_$chunk.par] $parameters "$tag, chunk $chunk"]
        set run [model::run $file $code [lrange $exposures $first [expr {$first + 63}]] \
            [file join $dir ${tag}_$chunk.log]]
        if {[dict get $run code] != $code} {
            error "code $code was asked for, the model held [dict get $run code]"
        }
        lappend reads {*}[dict get $run reads]
        incr chunk
    }
    return $reads
}

# 256-level ramp at a corner's trimmed code, held at the corner
proc step_ramp {corner} {
    global out ramp_levels column_swing fullscale
    set dir [file join $out ramp_$corner]
    file mkdir $dir
    set trimmed [trim_nominal [needed [parameter_file $corner trim]] $dir trim]
    set code [dict get $trimmed code]
    set hold [records::read_parameters [needed [parameter_file $corner hold]]]
    dict set hold noise 0
    set hold_file [quiet_file $hold $dir hold]
    set gain [production::gain_at [dict create target model dir $dir tag hold parameters $hold_file] $code]

    # Cover the 1.0 V column swing and the 2 V output full scale at the held gain
    set swing [expr {max($column_swing, $fullscale / $gain)}]
    set exposures {}
    for {set level 0} {$level < $ramp_levels} {incr level} {
        lappend exposures [expr {$swing * $level / ($ramp_levels - 1.0) / [dict get $hold a_sf]}]
    }
    set reads [run_reads $hold $code $exposures $dir ramp]
    set inputs {}
    set outputs {}
    foreach read $reads {
        lappend inputs [expr {[dict get $read vrst] - [dict get $read vsig]}]
        lappend outputs [dict get $read vod]
    }
    set curve [measure::inl_curve $inputs $outputs $fullscale]
    set input_span [expr {[lindex $inputs end] - [lindex $inputs 0]}]
    set output_span [expr {[lindex $outputs end] - [lindex $outputs 0]}]
    if {$input_span < $column_swing - 1e-6 || $output_span < $fullscale - 1e-6} {
        error [format "the ramp covered %.4f V of column and %.4f V of output" $input_span $output_span]
    }

    set channel [open [file join $out ramp_$corner.dat] w]
    puts $channel "# level  exposure (V)  Vrst - Vsig (V)  Vod (V)  INL (% of $fullscale V), model at $corner, code $code"
    set level 0
    foreach exposure $exposures input $inputs output $outputs inl $curve {
        puts $channel [format "%d %.6f %.9f %.9f %.4e" $level $exposure $input $output $inl]
        incr level
    }
    close $channel
    set worst [measure::worst $curve absmax]
    set figures [dict create code $code held_gain [format %.6f $gain] \
        column_swing_v [format %.4f $input_span] vod_low_v [format %.4f [lindex $outputs 0]] \
        vod_high_v [format %.4f [lindex $outputs end]] \
        inl_pct_fs [format %.6f [measure::inl_pct_fs $inputs $outputs $fullscale]] \
        inl_worst_signed_pct_fs [format %.6f $worst] \
        vod_min_v [format %.4f [dict get $hold vod_min]] vod_max_v [format %.4f [dict get $hold vod_max]]]
    write_figures [file join $out ramp_$corner.txt] $figures
    dict for {name value} $figures { say "records: $corner $name = $value" }
    return $figures
}

# kT/C noise of the model's own draw on dark reads at tt, against the noise bench's term
proc step_ktc {} {
    global out noise_reads column_swing
    set dir [file join $out ktc]
    file mkdir $dir
    set trimmed [trim_nominal [needed [parameter_file tt trim]] $dir trim]
    set code [dict get $trimmed code]
    set hold [records::read_parameters [needed [parameter_file tt hold]]]
    set gain [production::gain_at \
        [dict create target model dir $dir tag gain parameters [quiet_file $hold $dir hold]] $code]
    dict set hold noise 1
    dict set hold seed 1
    set reads [run_reads $hold $code [lrepeat $noise_reads 0.0] $dir dark]
    set outputs {}
    foreach read $reads { lappend outputs [dict get $read vod] }
    set model_uv [expr {1e6 * [records::rms_about_mean $outputs "dark reads"] / $gain}]
    set expected_uv [expr {1e6 * sqrt(2.0 * 1.380649e-23 * ([dict get $hold temp] + 273.15) / [dict get $hold cs])}]
    set bench [measure::read_log [needed [file join $out noise.txt]] {read_noise_uv noise_ktc_cs_uv}]
    set figures [dict create reads $noise_reads code $code \
        ktc_model_uv [format %.2f $model_uv] ktc_expected_uv [format %.2f $expected_uv] \
        ktc_bench_uv [format %.2f [dict get $bench noise_ktc_cs_uv]] \
        ktc_model_over_bench [format %.4f [expr {$model_uv / [dict get $bench noise_ktc_cs_uv]}]] \
        ktc_uncertainty [format %.4f [expr {1.0 / sqrt(2.0 * $noise_reads)}]] \
        read_noise_uv [format %.2f [dict get $bench read_noise_uv]] \
        dr_db [format %.2f [records::dynamic_range_db $column_swing [expr {1e-6 * [dict get $bench read_noise_uv]}]]] \
        dr_ktc_only_db [format %.2f [records::dynamic_range_db $column_swing [expr {1e-6 * $model_uv}]]]]
    write_figures [file join $out ktc.txt] $figures
    dict for {name value} $figures { say "records: $name = $value" }
    return $figures
}

# Monte Carlo of the trim over the columns of one corner
proc step_mc {corner} {
    global out columns draw_seed
    set dir [file join $out mc_$corner]
    file mkdir $dir
    set trim_nominal_parameters [records::read_parameters [needed [parameter_file $corner trim]]]
    set hold_nominal [records::read_parameters [needed [parameter_file $corner hold]]]
    set offset [measure::read_log [needed [file join $out offset.txt]] {vos_sigma_mv offset_seeds}]
    set offset_sigma [expr {1e-3 * [dict get $offset vos_sigma_mv]}]
    set sizes [records::drawn_capacitors]

    # Take the code of the column without mismatch as the one before trim
    set nominal_code [dict get [trim_nominal [parameter_file $corner trim] $dir nominal] code]
    say "records: $corner nominal column trims to code $nominal_code"

    expr {srand($draw_seed)}
    set channel [open [file join $out mc_$corner.dat] w]
    puts $channel "# column  code  trim_range  G(nominal code $nominal_code)  G(0)  G trimmed (3.3 V, 27 C)  G held ($corner)  offset at the output held (mV)"
    for {set column 1} {$column <= $columns} {incr column} {
        set draw [records::column_draw $sizes]
        set trim_parameters [records::column_parameters $trim_nominal_parameters $draw $offset_sigma]
        set hold_parameters [records::column_parameters $hold_nominal $draw $offset_sigma]
        set trim_file [quiet_file $trim_parameters $dir column_trim]
        set hold_file [quiet_file $hold_parameters $dir column_hold]
        set trim_context [dict create target model dir $dir tag column parameters $trim_file]
        set before [production::gain_at $trim_context $nominal_code]
        set code_zero [production::gain_at $trim_context 0]

        # Trim on reads with kT/C noise, a fresh draw for each code as on a tester
        set noisy_parameters $trim_parameters
        dict set noisy_parameters noise 1
        set trimmed [trim::search [list measured_gain $noisy_parameters $dir [expr {$column * 64}]]]
        set code [dict get $trimmed code]
        set trimmed_gain [production::gain_at $trim_context $code]
        set hold_context [dict create target model dir $dir tag column_hold parameters $hold_file]
        set held [production::gain_at $hold_context $code]

        # Offset at the output from a dark read held at the corner
        set dark [lindex [dict get [model::run $hold_file $code {0.0} [file join $dir dark.log]] reads] 0]
        set offset_mv [expr {1e3 * ([dict get $dark vod] + [dict get $hold_parameters vpre])}]
        puts $channel [format "%d %d %d %.6f %.6f %.6f %.6f %.4f" $column $code [dict get $trimmed range] \
            $before $code_zero $trimmed_gain $held $offset_mv]
        if {$column % 128 == 0} {
            say "records: $corner column $column of $columns"
        }
    }
    close $channel
    set figures [records::mc_figures [file join $out mc_$corner.dat]]
    dict set figures nominal_code $nominal_code
    dict set figures offset_seeds [expr {int([dict get $offset offset_seeds])}]
    write_figures [file join $out mc_$corner.txt] $figures
    dict for {name value} $figures { say "records: $corner $name = $value" }
    return $figures
}

# Measure a gain with noise, each call with its own seed
proc measured_gain {parameters dir base code} {
    global measured
    dict set parameters seed [records::spread_seed [expr {$base + [incr measured($base)]}]]
    set file [model::write_parameters [file join $dir column_noisy.par] $parameters "measured with kT/C noise"]
    return [production::gain_at [dict create target model dir $dir tag column_noisy parameters $file] $code]
}

# Read a step's figures, or note why they are missing
proc figures_of {file names problems_name} {
    upvar 1 $problems_name problems
    if {![file isfile $file]} {
        lappend problems "[file tail $file] is missing"
        return {}
    }
    if {[catch {measure::read_log $file $names} values]} {
        lappend problems $values
        return {}
    }

    # Show each figure as the step wrote it
    set text [measure::read_file $file figures]
    foreach name $names {
        regexp -line "^$name = (\\S+)\$" $text -> value
        dict set values $name $value
    }
    return $values
}

# Show a figure as written, or say that its step did not run
proc shown {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return "not run"
}

# Format one table row
proc row {cells} {
    return "| [join $cells { | }] |"
}

# Write the summary of every record, with the command of each and every failure
proc step_summary {} {
    global out root columns ramp_levels fullscale column_swing
    set corners $corners::names
    set problems {}
    set lines [list "# Column model records" "" \
        "The ramps, the kT/C draw and the Monte Carlo of trim come from the column model (model/column_model.sv in Verilator). Its parameters, the offset seeds and the read noise estimate come from ngspice runs on the extracted core at each corner. `make records` made them all, and each section names the step that made its figures." ""]

    # Parameters of each corner
    lappend lines "## Model parameters" "" \
        "Step: `tclsh benches/records.tcl parameters CORNER trim|hold` (blocks::parameters on the extracted core). The trim condition is the corner's process at 3.3 V and 27 C, and the hold condition is the corner's own supply and temperature." ""
    set header {Parameter}
    set divider {---}
    set sets {}
    foreach corner $corners {
        foreach condition {trim hold} {
            lappend header "$corner $condition"
            lappend divider ---
            set file [parameter_file $corner $condition]
            if {[catch {records::read_parameters $file} parameters]} {
                lappend problems $parameters
                set parameters {}
            }
            lappend sets $parameters
        }
    }
    lappend lines [row $header] [row $divider]
    foreach {name label scale format} {
        vdd "vdd (V)" 1 %.2f temp "temp (C)" 1 %.0f cs "Cs (pF)" 1e12 %.5f cf0 "Cf0 (pF)" 1e12 %.5f
        dc1 "dc1 (fF)" 1e15 %.3f dc2 "dc2 (fF)" 1e15 %.3f dc4 "dc4 (fF)" 1e15 %.3f dc8 "dc8 (fF)" 1e15 %.3f
        cp "Cp (pF)" 1e12 %.4f a0 "A0 (dB)" db %.2f slew "slew (V/us)" 1e-6 %.2f tau "tau (ns)" 1e9 %.2f
        vpre "Vpre (V)" 1 %.5f a_sf "a_sf" 1 %.5f v_sf "v_sf (V)" 1 %.5f a_sh "a_sh" 1 %.6f
        vos "Vos (mV)" 1e3 %.4f vod_min "vod_min (V)" 1 %.4f vod_max "vod_max (V)" 1 %.4f
    } {
        set cells [list $label]
        foreach parameters $sets {
            if {![dict exists $parameters $name]} {
                lappend cells "not run"
            } elseif {$scale eq "db"} {
                lappend cells [format $format [expr {20.0 * log10([dict get $parameters $name])}]]
            } else {
                lappend cells [regsub {^-(0\.0*)$} [format $format [expr {$scale * [dict get $parameters $name]}]] {\1}]
            }
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    # Ramps
    lappend lines "## 256-level ramps" "" \
        "Step: `tclsh benches/records.tcl ramp CORNER`. The column without mismatch is trimmed at 3.3 V and 27 C, held at the corner and read at $ramp_levels equal steps of the photodiode drop, from dark to a column swing of at least $column_swing V and an output span of at least $fullscale V, without kT/C noise. INL is the largest deviation from the line through the end points, in % of the $fullscale V full scale." ""
    set ramp_names {code held_gain column_swing_v vod_low_v vod_high_v inl_pct_fs vod_min_v vod_max_v}
    lappend lines [row [concat Figure $corners]] [row [lrepeat [expr {[llength $corners] + 1}] ---]]
    set ramps {}
    foreach corner $corners {
        lappend ramps [figures_of [file join $out ramp_$corner.txt] $ramp_names problems]
    }
    foreach name $ramp_names {
        set cells [list $name]
        foreach figures $ramps {
            lappend cells [shown $figures $name]
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    # Noise and dynamic range
    set noise_names {reads ktc_model_uv ktc_expected_uv ktc_bench_uv ktc_model_over_bench ktc_uncertainty read_noise_uv dr_db dr_ktc_only_db}
    set noise [figures_of [file join $out ktc.txt] $noise_names problems]
    lappend lines "## Dynamic range at tt" "" \
        "Steps: `tclsh benches/records.tcl noise` (`signoff sim signoff/column.toml noise --corner tt`, the read noise estimate from .noise plus sampled kT/C on the extracted core) and `tclsh benches/records.tcl ktc` (the model's own kT/C draw on dark reads, input-referred by the held gain). DR is 20 log10 of the $column_swing V input full scale over the input-referred rms read noise." "" \
        [row {Figure Value}] [row {--- ---}]
    foreach {name label} {
        read_noise_uv "read noise, noise bench estimate (uV rms)"
        dr_db "dynamic range from the read noise (dB)"
        ktc_bench_uv "kT/Cs of both samples, noise bench (uV rms)"
        ktc_expected_uv "sqrt(2 kT / Cs) with the model's Cs (uV rms)"
        ktc_model_uv "model's kT/C draw (uV rms)"
        ktc_model_over_bench "model's draw over the bench's term"
        ktc_uncertainty "1-sigma statistical uncertainty of that ratio"
        reads "dark reads of the model"
        dr_ktc_only_db "dynamic range of kT/C alone (dB)"
    } {
        lappend lines [row [list $label [shown $noise $name]]]
    }
    lappend lines ""

    # Offset seeds
    set offset [figures_of [file join $out offset.txt] {offset_seeds vos_mean_mv vos_sigma_mv vos_min_mv vos_max_mv} problems]
    lappend lines "## Offset of the core" "" \
        "Step: `tclsh benches/records.tcl offset`. The DC transfer of the extracted core in the amplify-phase network (blocks::transfer) at tt with mos_tt_mismatch, one seed a run, and seed 1 run twice to show that the draw repeats. Vos is the input difference at which Vod is zero." "" \
        [row {Figure Value}] [row {--- ---}]
    foreach name {offset_seeds vos_mean_mv vos_sigma_mv vos_min_mv vos_max_mv} {
        lappend lines [row [list $name [shown $offset $name]]]
    }
    lappend lines ""

    # Monte Carlo of trim
    lappend lines "## Monte Carlo of trim over $columns columns" "" \
        "Step: `tclsh benches/records.tcl mc CORNER`. Each column draws its own cap_cmim mismatch (1 % over the square root of the area in um2, for Cs_sig, Cs_rst, the four Cf0 pieces and every code unit of both sides, at the sizes drawn in the schematic and the layout) and an offset from the sigma of the offset seeds. It is trimmed at 3.3 V and 27 C with the production procedure's compiled search on reads with kT/C noise, then held at the corner. The gain errors are against 2.000 and are taken without noise. The code before trim is the one that the column without mismatch trims to. Worst is the value of largest magnitude, with its sign." ""
    set mc_names {nominal_code before_mean_pct before_sigma_pct before_worst_pct zero_mean_pct zero_sigma_pct zero_worst_pct
        trimmed_mean_pct trimmed_sigma_pct trimmed_worst_pct held_mean_pct held_sigma_pct held_worst_pct
        held_over_limit_columns out_of_range_pct offset_mean_mv offset_sigma_mv offset_worst_mv}
    set labels {
        nominal_code "code before trim"
        before_mean_pct "gain error at that code, mean (%)" before_sigma_pct "sigma (%)" before_worst_pct "worst (%)"
        zero_mean_pct "gain error at code 0, mean (%)" zero_sigma_pct "sigma (%)" zero_worst_pct "worst (%)"
        trimmed_mean_pct "trimmed at 3.3 V and 27 C, mean (%)" trimmed_sigma_pct "sigma (%)" trimmed_worst_pct "worst (%)"
        held_mean_pct "held at the corner, mean (%)" held_sigma_pct "sigma (%)" held_worst_pct "worst (%)"
        held_over_limit_columns "columns held beyond 0.5 %"
        out_of_range_pct "columns with trim_range (%)"
        offset_mean_mv "offset at the output, held, mean (mV)" offset_sigma_mv "sigma (mV)" offset_worst_mv "worst (mV)"
    }
    lappend lines [row [concat Figure $corners]] [row [lrepeat [expr {[llength $corners] + 1}] ---]]
    set runs {}
    foreach corner $corners {
        lappend runs [figures_of [file join $out mc_$corner.txt] $mc_names problems]
    }
    foreach name $mc_names {
        set cells [list [dict get $labels $name]]
        foreach figures $runs {
            lappend cells [shown $figures $name]
        }
        lappend lines [row $cells]
    }
    set codes_line "Codes found:"
    foreach corner $corners {
        set file [file join $out mc_$corner.txt]
        if {![file isfile $file]} { continue }
        set counts {}
        foreach {- code count} [regexp -all -inline -line {^code_(\d+)_columns = (\d+)$} [measure::read_file $file figures]] {
            lappend counts "$count at code $code"
        }
        append codes_line " $corner [join $counts {, }]."
    }
    lappend lines "" $codes_line ""

    # Plots
    lappend lines "## Plots" "" \
        "Step: `tclsh tcl/record_plots.tcl` writes doc/mc_gain.png from the Monte Carlo tables and build/records/ramp_inl.png from the ramps." ""
    foreach {png table} {doc/mc_gain.png mc_tt.dat build/records/ramp_inl.png ramp_tt.dat} {
        set file [file join $root $png]
        set source [file join $out $table]
        if {![file isfile $file]} {
            lappend problems "$png is missing"
        } elseif {![file isfile $source] || [file mtime $file] < [file mtime $source]} {
            lappend problems "$png was not written from this run"
        }
    }

    # Times and failures
    lappend lines "## CPU time" "" \
        "CPU seconds of each step with the ngspice and model runs it waited for, and its wall seconds." "" \
        [row {Step {CPU (s)} {Wall (s)}}] [row {--- --- ---}]
    foreach file [lsort [glob -nocomplain [file join $out times *.txt]]] {
        set times [figures_of $file {cpu_seconds wall_seconds} problems]
        if {$times ne ""} {
            lappend lines [row [list [file rootname [file tail $file]] [dict get $times cpu_seconds] [dict get $times wall_seconds]]]
        }
    }
    lappend lines ""
    foreach file [lsort [glob -nocomplain [file join $out failed *.txt]]] {
        lappend problems "[file rootname [file tail $file]] failed: [string trim [measure::read_file $file failure]]"
    }
    lappend lines "## Failures" ""
    if {[llength $problems] == 0} {
        lappend lines "Every step ran and wrote its figures."
    } else {
        foreach problem [lsort -unique $problems] {
            lappend lines "- $problem"
        }
    }
    set channel [open [file join $out summary.md] w]
    puts $channel [join $lines \n]
    close $channel
    say [join $lines \n]
    if {[llength $problems] > 0} {
        error "[llength [lsort -unique $problems]] problems, listed in [file join $out summary.md]"
    }
    return {}
}

# Run one step, keep its times, and keep its failure for the summary
set step [lindex $argv 0]
set arguments [lrange $argv 1 end]
if {[info procs step_$step] eq ""} {
    puts stderr "usage: tclsh benches/records.tcl corner|noise|parameters|offset|ramp|ktc|mc|summary ARGUMENTS"
    exit 2
}
set name [join [concat $step $arguments] _]
file mkdir [file join $out failed] [file join $out times]
file delete [file join $out failed $name.txt]
set cpu_start [cpu_seconds]
set wall_start [clock milliseconds]
if {[catch {step_$step {*}$arguments} message options]} {
    puts stderr "records: [string trim "$step $arguments"] failed: $message"
    if {$step ne "summary"} {
        set channel [open [file join $out failed $name.txt] w]
        puts $channel $message
        close $channel
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
if {$step ne "summary"} {
    write_figures [file join $out times $name.txt] [dict create \
        cpu_seconds [format %.1f [expr {[cpu_seconds] - $cpu_start}]] \
        wall_seconds [format %.1f [expr {([clock milliseconds] - $wall_start) / 1000.0}]]]
}
say "records: [string trim "$step $arguments"] done"
