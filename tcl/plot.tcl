# Read waveform plot

namespace eval plot {
    namespace export waves

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable phase_names {sel az clr pre shs rst rst_n rst_pix shr amp}
    variable output_names {vod outp outn}
    variable size_limit 61440
}

# Quote a string for gnuplot
proc plot::quote {text} {
    return "'[string map {' ''} $text]'"
}

# Run gnuplot with the arguments and redirections of exec
# gnuplot 6.0.2 crashes at start-up when HOME is set and empty, so it runs without HOME then.
proc plot::gnuplot {args} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (not found on PATH), no plot can be written; run ./setup.sh"
    }
    set command gnuplot
    if {[info exists ::env(HOME)] && $::env(HOME) eq ""} {
        set command [list env -u HOME gnuplot]
    }
    return [exec {*}$command {*}$args]
}

# Pick the PNG terminal that the installed gnuplot has
proc plot::terminal {} {
    if {[catch {gnuplot -e "set terminal" </dev/null 2>@1} listing]} {
        error "plot::waves: gnuplot cannot list its terminals: $listing"
    }
    foreach name {pngcairo png} {
        if {[regexp -line "^\\s*$name\\s" $listing]} {
            return $name
        }
    }
    error "plot::waves: gnuplot has neither the pngcairo nor the png terminal"
}

# Sort series into the column, phase and output panels
proc plot::panel_of {name} {
    variable phase_names
    variable output_names
    set key [string tolower $name]
    if {$key in $phase_names} {
        return phases
    }
    foreach output $output_names {
        if {[string match $output* $key]} {
            return output
        }
    }
    return column
}

# Check one series of time/value pairs
proc plot::check_series {name pairs} {
    if {[llength $pairs] % 2 != 0} {
        error "plot::waves: series $name has an odd number of values, time/value pairs are needed"
    }
    if {[llength $pairs] < 4} {
        error "plot::waves: series $name has fewer than 2 points"
    }
    foreach value $pairs {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
            error "plot::waves: series $name holds \"$value\", not a finite number"
        }
    }
}

# Write one series as a two-column data file, phases scaled to 0 to 0.8 above their lane
proc plot::write_data {file pairs {lane {}}} {
    set offset 0.0
    set scale 1.0
    set low 0.0
    if {$lane ne ""} {
        set values {}
        foreach {time value} $pairs {
            lappend values $value
        }
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set scale [expr {$high > $low ? 0.8 / ($high - $low) : 0.0}]
        set offset [expr {double($lane)}]
    }
    set channel [open $file w]
    foreach {time value} $pairs {
        puts $channel [format "%.9e %.9e" $time [expr {$offset + ($value - $low) * $scale}]]
    }
    close $channel
}

# Write the gnuplot commands for the stacked panels
proc plot::script {terminal png title panels time_low time_high} {
    set lines {}
    lappend lines "set terminal $terminal size 800,600 noenhanced font 'sans,9'"
    lappend lines "set output [quote $png]"
    lappend lines "set multiplot layout [llength $panels],1 title [quote $title]"
    lappend lines "set xrange \[[expr {$time_low * 1e6}]:[expr {$time_high * 1e6}]\]"
    lappend lines "set grid"
    lappend lines "set key outside right top"
    lappend lines "set lmargin 10"
    lappend lines "set rmargin 14"

    set last [expr {[llength $panels] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $panels $index] kind entries
        if {$index == $last} {
            lappend lines "set xlabel 'time (us)'" "set format x '%g'"
        } else {
            lappend lines "unset xlabel" "set format x ''"
        }
        switch -- $kind {
            column {
                lappend lines "set ylabel 'column (V)'" "set ytics auto" "set autoscale y"
            }
            phases {
                set tics {}
                set lanes [llength $entries]
                foreach entry $entries {
                    lappend tics "[quote [lindex $entry 0]] [incr lanes -1]"
                }
                lappend lines "set ylabel 'phases'" "set ytics ([join $tics {, }])" \
                    "set yrange \[-0.2:[expr {[llength $entries] - 0.1}]\]"
            }
            output {
                lappend lines "set ylabel 'Vod (V)'" "set ytics auto" "set autoscale y"
            }
        }
        set plots {}
        foreach entry $entries {
            lassign $entry name file
            set key [expr {$kind eq "phases" ? "notitle" : "title [quote $name]"}]
            lappend plots "[quote $file] using (\$1*1e6):2 with lines $key"
        }
        lappend lines "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot" "set output"
    return [join $lines \n]\n
}

# Plot the column line, the phases and Vod of one read as stacked panels
proc plot::waves {png title series} {
    variable root
    variable size_limit
    if {[llength $series] == 0 || [llength $series] % 2 != 0} {
        error "plot::waves: series must be a non-empty dict of name and time/value pairs"
    }
    set terminal [terminal]

    # Check the series and the time span
    set time_low {}
    set time_high {}
    dict for {name pairs} $series {
        check_series $name $pairs
        foreach {time value} $pairs {
            if {$time_low eq "" || $time < $time_low} {
                set time_low $time
            }
            if {$time_high eq "" || $time > $time_high} {
                set time_high $time
            }
        }
    }
    if {$time_high <= $time_low} {
        error "plot::waves: every series spans zero time"
    }

    # Write the data files
    set work [file join $root build plot.[pid].[clock clicks]]
    file mkdir $work
    set panels {}
    foreach kind {column phases output} {
        set names {}
        dict for {name pairs} $series {
            if {[panel_of $name] eq $kind} {
                lappend names $name
            }
        }

        # Put the first phase on the top lane
        set entries {}
        set lane [llength $names]
        foreach name $names {
            set file [file join $work "${kind}[llength $entries].dat"]
            if {$kind eq "phases"} {
                write_data $file [dict get $series $name] [incr lane -1]
            } else {
                write_data $file [dict get $series $name]
            }
            lappend entries [list $name $file]
        }
        if {[llength $entries] > 0} {
            lappend panels [list $kind $entries]
        }
    }

    # Run gnuplot and check its picture
    set png [file normalize $png]
    file mkdir [file dirname $png]
    file delete $png
    set script_file [file join $work waves.gp]
    set channel [open $script_file w]
    puts -nonewline $channel [script $terminal $png $title $panels $time_low $time_high]
    close $channel
    if {[catch {gnuplot $script_file </dev/null 2>@1} output]} {
        error "plot::waves: gnuplot failed on $script_file: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plot::waves: gnuplot wrote no picture to $png ($script_file): $output"
    }
    set channel [open $png rb]
    set header [read $channel 24]
    close $channel
    if {[binary scan $header a8x8IuIu signature width height] != 3 || $signature ne "\x89PNG\r\n\x1a\n"} {
        error "plot::waves: $png is not a PNG file"
    }
    if {[file size $png] > $size_limit} {
        error "plot::waves: $png is [file size $png] bytes, above the limit of $size_limit"
    }
    file delete -force $work
    return [list $png $width $height [file size $png]]
}
