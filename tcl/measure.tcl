# Column measurements

namespace eval measure {
    namespace export read_log read_table gain gain_error_pct gain_error_abs_pct \
        inl_pct_fs settle_time lag_pct_fs rss worst

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Lines that end a simulation early, so that no value of the log can stand
    variable fatal_patterns {
        {timestep too small}
        {simulation\(s\) aborted}
        {^\s*doAnalyses:}
    }
}

# Check one finite decimal number
proc measure::to_number {text context} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$context: \"$text\" is not a finite number"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) > 1.7976931348623157e308} {
        error "$context: \"$text\" is not a finite number"
    }
    return $value
}

proc measure::to_numbers {values context} {
    set numbers {}
    foreach value $values {
        lappend numbers [to_number $value $context]
    }
    return $numbers
}

# Strip quotes and punctuation from a token of an error line
proc measure::bare_tokens {token} {
    set bare [string tolower [string trim $token "\"'`:;,.!"]]
    return [lsort -unique [list $bare [string trim $bare ()]]]
}

# Read a whole file that must exist and hold something, as text or as binary
proc measure::read_file {file kind {translation auto}} {
    if {![file exists $file]} {
        error "$file: $kind not found"
    }
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: $kind cannot be read"
    }
    set channel [open $file r]
    fconfigure $channel -translation $translation
    set text [read $channel]
    close $channel
    # A binary read is measured by its length, because comparing it as a string would turn
    # the bytes into text and make every later binary scan of them slow
    if {$translation eq "binary" ? [string length $text] == 0 : [string trim $text] eq ""} {
        error "$file: $kind is empty"
    }
    return $text
}

# Read name = value lines from an ngspice log
proc measure::read_log {file names} {
    variable fatal_patterns
    if {[llength $names] == 0} {
        error "$file: no names requested from the log"
    }
    set text [read_file $file log]

    set names_seen [dict create]
    set found [dict create]
    set failures [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $names_seen $key]} {
            error "$file: $name is requested twice"
        }
        dict set names_seen $key $name
        dict set found $key {}
        dict set failures $key {}
    }

    # Collect values and failure lines
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set trimmed [string trim $line]

        foreach pattern $fatal_patterns {
            if {[regexp -nocase -- $pattern $trimmed]} {
                error "$file: simulation failed before [join $names {, }] could be read (line $line_number: $trimmed)"
            }
        }

        if {[regexp -nocase {^\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*failed!?$} $trimmed -> meas_name]} {
            set key [string tolower $meas_name]
            if {[dict exists $failures $key]} {
                dict lappend failures $key "line $line_number: $trimmed"
            }
            continue
        }

        if {[regexp -nocase {^error\M} $trimmed]} {
            if {[regexp -nocase {^error:\s+measure\s+(\S+)} $trimmed -> meas_name]} {
                set tokens [list $meas_name]
            } else {
                set tokens [split $trimmed]
            }
            foreach token $tokens {
                foreach key [bare_tokens $token] {
                    if {[dict exists $failures $key]} {
                        dict lappend failures $key "line $line_number: $trimmed"
                    }
                }
            }
            continue
        }

        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S*)} $line -> line_name value]} {
            set key [string tolower $line_name]
            if {[dict exists $found $key]} {
                dict lappend found $key [list $line_number $value]
            }
        }
    }

    # Check each name once, finite and not flagged
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        set flagged [dict get $failures $key]
        if {[llength $flagged] > 0} {
            error "$file: ngspice flags $name as failed ([lindex $flagged 0])"
        }
        set hits [dict get $found $key]
        if {[llength $hits] == 0} {
            error "$file: $name is missing from the log"
        }
        if {[llength $hits] > 1} {
            set lines {}
            foreach hit $hits {
                lappend lines [lindex $hit 0]
            }
            error "$file: $name is printed [llength $hits] times (lines [join $lines {, }])"
        }
        lassign [lindex $hits 0] line_number value
        dict set result $name [to_number $value "$file line $line_number, $name"]
    }
    return $result
}

# Read a wrdata table into a scale list and one list per vector
proc measure::read_table {file columns} {
    set count [llength $columns]
    if {$count == 0} {
        error "$file: no columns requested from the table"
    }
    set text [read_file $file table]

    set result [dict create x {}]
    foreach column $columns {
        if {$column eq "x"} {
            error "$file: column name x is taken by the scale"
        }
        dict set result $column {}
    }

    set line_number 0
    set rows 0
    set header_width 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # Skip a wr_vecnames header
        if {$rows == 0 && $header_width == 0} {
            set numeric 0
            foreach field $fields {
                if {[string is double -strict $field]} {
                    incr numeric
                }
            }
            if {$numeric == 0} {
                set header_width [llength $fields]
                continue
            }
        }

        set context "$file line $line_number"
        set numbers [to_numbers $fields $context]
        set width [llength $numbers]

        # Take the layout from the first row, x y x y pairs or one scale column
        if {$rows == 0} {
            if {$width == 2 * $count} {
                set layout pairs
            } elseif {$width == $count + 1} {
                set layout single
            } else {
                error "$context: $width fields fit neither x y pairs nor one scale column for [llength $columns] columns ([join $columns { }])"
            }
            set first_width $width
            if {$header_width != 0 && $header_width != $width} {
                error "$context: $width fields under a header of $header_width names"
            }
        } elseif {$width != $first_width} {
            error "$context: ragged line with $width fields, the first row has $first_width"
        }

        set scale [lindex $numbers 0]
        if {$layout eq "pairs"} {
            foreach {x y} $numbers column $columns {
                if {$x != $scale} {
                    error "$context: scale of $column ($x) differs from the first scale ($scale)"
                }
                dict lappend result $column $y
            }
        } else {
            foreach y [lrange $numbers 1 end] column $columns {
                dict lappend result $column $y
            }
        }
        dict lappend result x $scale
        incr rows
    }

    if {$rows == 0} {
        error "$file: table has no data rows"
    }
    return $result
}

# Gain of the column from a dark and a bright read
proc measure::gain {vsig1 vrst1 vod1 vsig2 vrst2 vod2} {
    foreach value [list $vsig1 $vrst1 $vod1 $vsig2 $vrst2 $vod2] {
        to_number $value gain
    }
    set input [expr {($vrst2 - $vsig2) - ($vrst1 - $vsig1)}]
    if {$input <= 0.0} {
        error "gain: input difference between the reads is $input V, must be positive (second read brighter than the first)"
    }
    return [expr {($vod2 - $vod1) / $input}]
}

proc measure::gain_error_pct {gain {nominal 2.0}} {
    to_number $gain gain_error_pct
    if {$nominal <= 0.0} {
        error "gain_error_pct: nominal gain $nominal must be positive"
    }
    return [expr {100.0 * ($gain / $nominal - 1.0)}]
}

proc measure::gain_error_abs_pct {gain {nominal 2.0}} {
    return [expr {abs([gain_error_pct $gain $nominal])}]
}

# Signed deviation of each point from the line through the end points, in percent of
# full scale, in the order of rising input
proc measure::inl_curve {inputs outputs {fullscale 2.0} {context inl_curve}} {
    if {[llength $inputs] != [llength $outputs]} {
        error "$context: [llength $inputs] inputs and [llength $outputs] outputs"
    }
    if {[llength $inputs] < 3} {
        error "$context: [llength $inputs] points, at least 3 are needed"
    }
    if {$fullscale <= 0.0} {
        error "$context: full scale $fullscale must be positive"
    }

    # Sort the pairs by input
    set pairs {}
    foreach input [to_numbers $inputs $context] output [to_numbers $outputs $context] {
        lappend pairs [list $input $output]
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        set input [lindex $pairs $i 0]
        if {$input == [lindex $pairs [expr {$i - 1}] 0]} {
            error "$context: input $input is repeated"
        }
    }

    # Measure against the line through the end points
    lassign [lindex $pairs 0] input_low output_low
    lassign [lindex $pairs end] input_high output_high
    set slope [expr {($output_high - $output_low) / ($input_high - $input_low)}]
    set curve {}
    foreach pair $pairs {
        lassign $pair input output
        set line [expr {$output_low + $slope * ($input - $input_low)}]
        lappend curve [expr {100.0 * ($output - $line) / $fullscale}]
    }
    return $curve
}

# End-point INL in percent of full scale
proc measure::inl_pct_fs {inputs outputs {fullscale 2.0}} {
    set deviation 0.0
    foreach point [inl_curve $inputs $outputs $fullscale inl_pct_fs] {
        set deviation [expr {max($deviation, abs($point))}]
    }
    return $deviation
}

# Time from the step until the waveform stays within the band
proc measure::settle_time {times values final tol_rel t_step} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "settle_time: $count times and [llength $values] values"
    }
    if {$count < 2} {
        error "settle_time: $count samples, at least 2 are needed"
    }
    set times [to_numbers $times settle_time]
    set values [to_numbers $values settle_time]
    set final [to_number $final settle_time]
    set t_step [to_number $t_step settle_time]
    if {$tol_rel <= 0.0 || $tol_rel >= 1.0} {
        error "settle_time: relative tolerance $tol_rel must lie between 0 and 1"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "settle_time: times do not rise at sample $i ([lindex $times $i])"
        }
    }
    if {$t_step < [lindex $times 0] || $t_step >= [lindex $times end]} {
        error "settle_time: step time $t_step lies outside the record ([lindex $times 0] to [lindex $times end])"
    }

    # Interpolate the value at the step
    set first [expr {[lsearch -real -bisect $times $t_step] + 1}]
    set before [expr {$first - 1}]
    set value_at_step [lindex $values $before]
    if {[lindex $times $before] < $t_step} {
        set t0 [lindex $times $before]
        set t1 [lindex $times $first]
        set v0 [lindex $values $before]
        set v1 [lindex $values $first]
        set value_at_step [expr {$v0 + ($v1 - $v0) * ($t_step - $t0) / ($t1 - $t0)}]
    }
    set step [expr {$final - $value_at_step}]
    if {$step == 0.0} {
        error "settle_time: step size is zero (value at the step equals the final value $final)"
    }
    set band [expr {$tol_rel * abs($step)}]

    # Find the last sample outside the band
    set sample_times [concat [list $t_step] [lrange $times $first end]]
    set deviations [list [expr {$value_at_step - $final}]]
    foreach value [lrange $values $first end] {
        lappend deviations [expr {$value - $final}]
    }
    set last [expr {[llength $deviations] - 1}]
    if {abs([lindex $deviations $last]) > $band} {
        error "settle_time: waveform never settles within $tol_rel of the step by the end of the record ([lindex $sample_times $last], deviation [lindex $deviations $last], band $band)"
    }
    set outside $last
    while {abs([lindex $deviations $outside]) <= $band} {
        incr outside -1
    }

    # Interpolate the crossing into the band
    set d0 [lindex $deviations $outside]
    set d1 [lindex $deviations [expr {$outside + 1}]]
    set t0 [lindex $sample_times $outside]
    set t1 [lindex $sample_times [expr {$outside + 1}]]
    set edge [expr {$d0 > 0.0 ? $band : -$band}]
    set crossing [expr {$t0 + ($edge - $d0) / ($d1 - $d0) * ($t1 - $t0)}]
    return [expr {$crossing - $t_step}]
}

# Lag between a dark read after a bright one and after a dark one
proc measure::lag_pct_fs {vod_dark_after_bright vod_dark_after_dark {fullscale 2.0}} {
    set after_bright [to_number $vod_dark_after_bright lag_pct_fs]
    set after_dark [to_number $vod_dark_after_dark lag_pct_fs]
    if {$fullscale <= 0.0} {
        error "lag_pct_fs: full scale $fullscale must be positive"
    }
    return [expr {100.0 * abs($after_bright - $after_dark) / $fullscale}]
}

# Root sum of squares of named noise terms
proc measure::rss {terms} {
    if {[llength $terms] % 2 != 0} {
        error "rss: terms must be a dict of name and value"
    }
    if {[dict size $terms] == 0} {
        error "rss: no terms"
    }
    set sum 0.0
    dict for {name value} $terms {
        set value [to_number $value "rss term $name"]
        if {$value < 0.0} {
            error "rss: term $name is negative ($value)"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Worst value of a list; absmax keeps the sign of the value it picks
proc measure::worst {values mode} {
    if {[llength $values] == 0} {
        error "worst: empty list of values"
    }
    set values [to_numbers $values worst]
    switch -- $mode {
        max {
            return [tcl::mathfunc::max {*}$values]
        }
        min {
            return [tcl::mathfunc::min {*}$values]
        }
        absmax {
            set result [lindex $values 0]
            foreach value $values {
                if {abs($value) > abs($result)} {
                    set result $value
                }
            }
            return $result
        }
        default {
            error "worst: mode \"$mode\" is not max, min or absmax"
        }
    }
}
