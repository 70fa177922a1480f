# Column model runs

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable binary [file join $root build model column_run]

    # every parameter of a complete file, in the order it is written
    variable names {
        vdd temp cs cf0 dc1 dc2 dc4 dc8 cp a0 slew tau vpre a_sf v_sf vpd_reset a_sh vos
        vod_min vod_max seed noise
    }
}

# Write a complete parameter file, one "name value" line a parameter
proc model::write_parameters {file parameters {title ""}} {
    variable names
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            error "model: unknown parameter $name"
        }
    }
    set lines {}
    if {$title ne ""} { lappend lines "# $title" }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model: parameter $name is missing"
        }
        set value [measure::to_number [dict get $parameters $name] "model parameter $name"]
        lappend lines [format "%-10s %.10g" $name $value]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

# Run the model for one read at each exposure, the photodiode drop at its signal sample
# Returns a dict: code (held by the trim register) and reads, each with vsig and vrst (the
# column line as shs and shr open) and vod (500 ns into amp).
proc model::run {parameters code exposures log} {
    variable binary
    if {![file executable $binary]} {
        error "model: $binary not found, build it with make model"
    }
    if {![file isfile $parameters]} {
        error "model: parameter file $parameters not found"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "model: code $code is not one of 0 to 15"
    }
    if {[llength $exposures] == 0} {
        error "model: no exposure given"
    }

    set arguments [list +parameters=$parameters +code=$code +reads=[llength $exposures]]
    set index 0
    foreach exposure $exposures {
        set value [measure::to_number $exposure "model exposure $index"]
        lappend arguments +exposure$index=$value
        incr index
    }

    # Keep the model's own message when it stops
    if {[catch {exec $binary {*}$arguments >& $log} message]} {
        set reason $message
        catch {
            foreach line [split [measure::read_file $log log] \n] {
                if {[regexp {%(?:Fatal|Error)[^:]*:.*?((?:column_model|column_run): .*)$} $line -> text]} {
                    set reason $text
                    break
                }
            }
        }
        error "model: column_run failed on $parameters ([string trim $reason]; see $log)"
    }

    set names held_code
    for {set index 0} {$index < [llength $exposures]} {incr index} {
        lappend names vsig_$index vrst_$index vod_$index
    }
    set values [measure::read_log $log $names]
    set reads {}
    for {set index 0} {$index < [llength $exposures]} {incr index} {
        lappend reads [dict create vsig [dict get $values vsig_$index] \
            vrst [dict get $values vrst_$index] vod [dict get $values vod_$index]]
    }
    return [dict create code [expr {int([dict get $values held_code])}] reads $reads]
}
