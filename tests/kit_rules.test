# Kit rule scripts known answers
package require tcltest
namespace import ::tcltest::*

set kit_rules_dir [file dirname [file normalize [info script]]]
set kit_rules_layout [file join $kit_rules_dir .. layout]
set kit_rules_temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set kit_rules_work [file join $kit_rules_temporary kit_rules_test_[pid]]
file mkdir $kit_rules_work
set kit_rules_case 0

# Encode an eight-byte GDS real
proc gds_real8 {value} {
    if {$value == 0} {
        return [binary format c8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    set bytes {}
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    return [binary format cc7 [expr {$sign | $exponent}] $bytes]
}

proc gds_record {type kind {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $kind]$payload
}

proc gds_string {type text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return [gds_record $type 6 $text]
}

proc gds_dbu {value} {
    return [expr {int(round($value * 1000.0))}]
}

# Write one element of a test layout
proc gds_element {element} {
    set arguments [lassign $element type]
    switch -- $type {
        rect {
            lassign $arguments layer x0 y0 x1 y1
            set xy {}
            foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
                lappend xy [gds_dbu $x] [gds_dbu $y]
            }
            return [gds_record 0x08 0][gds_record 0x0D 2 [binary format S $layer]][gds_record 0x0E 2 [binary format S 0]][gds_record 0x10 3 [binary format I* $xy]][gds_record 0x11 0]
        }
        polygon {
            set points [lassign $arguments layer]
            set xy {}
            foreach value [concat $points [lrange $points 0 1]] {
                lappend xy [gds_dbu $value]
            }
            return [gds_record 0x08 0][gds_record 0x0D 2 [binary format S $layer]][gds_record 0x0E 2 [binary format S 0]][gds_record 0x10 3 [binary format I* $xy]][gds_record 0x11 0]
        }
        path {
            set points [lassign $arguments layer width pathtype]
            set xy {}
            foreach value $points {
                lappend xy [gds_dbu $value]
            }
            return [gds_record 0x09 0][gds_record 0x0D 2 [binary format S $layer]][gds_record 0x0E 2 [binary format S 0]][gds_record 0x21 2 [binary format S $pathtype]][gds_record 0x0F 3 [binary format I [gds_dbu $width]]][gds_record 0x10 3 [binary format I* $xy]][gds_record 0x11 0]
        }
        sref {
            lassign $arguments name x y angle reflect
            set data [gds_record 0x0A 0][gds_string 0x12 $name]
            if {$angle ne "" || $reflect ne ""} {
                append data [gds_record 0x1A 1 [binary format S [expr {$reflect eq "reflect" ? 0x8000 : 0}]]]
                append data [gds_record 0x1C 5 [gds_real8 [expr {$angle eq "" ? 0 : $angle}]]]
            }
            return $data[gds_record 0x10 3 [binary format I2 [list [gds_dbu $x] [gds_dbu $y]]]][gds_record 0x11 0]
        }
        aref {
            lassign $arguments name columns rows x y column_pitch row_pitch
            set xy [list [gds_dbu $x] [gds_dbu $y] \
                [gds_dbu [expr {$x + $columns * $column_pitch}]] [gds_dbu $y] \
                [gds_dbu $x] [gds_dbu [expr {$y + $rows * $row_pitch}]]]
            return [gds_record 0x0B 0][gds_string 0x12 $name][gds_record 0x13 2 [binary format SS $columns $rows]][gds_record 0x10 3 [binary format I* $xy]][gds_record 0x11 0]
        }
    }
    error "unknown test element $type"
}

# Write a library of structures, given as name and element list pairs
proc gds_write {file structures} {
    set dates [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [gds_record 0x00 2 [binary format S 600]][gds_record 0x01 2 $dates][gds_string 0x02 test]
    append data [gds_record 0x03 5 [gds_real8 0.001][gds_real8 1e-9]]
    foreach {name elements} $structures {
        append data [gds_record 0x05 2 $dates][gds_string 0x06 $name]
        foreach element $elements {
            append data [gds_element $element]
        }
        append data [gds_record 0x07 0]
    }
    append data [gds_record 0x04 0]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
    return $file
}

proc new_case_file {} {
    incr ::kit_rules_case
    return [file join $::kit_rules_work case_$::kit_rules_case.gds]
}

# Run one script and collect its exit status and name = value lines
proc run_script {script args} {
    set command [list [info nameofexecutable] [file join $::kit_rules_layout $script] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        set status [lindex $code 2]
    }
    set values [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    dict set values output $output
    return $values
}

proc run_layout {script structures {top top}} {
    return [run_script $script [gds_write [new_case_file] $structures] $top]
}

# Pick named values out of a result
proc pick {values args} {
    set picked {}
    foreach name $args {
        if {[dict exists $values $name]} {
            lappend picked [dict get $values $name]
        } else {
            lappend picked missing
        }
    }
    return $picked
}

# Layout pieces for the latch-up cases
proc tie {x y} {
    return [list \
        [list rect 1 $x $y [expr {$x + 1}] [expr {$y + 1}]] \
        [list rect 14 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]] \
        [list rect 6 [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]]]
}

proc nplus {x0 y0 x1 y1} {
    return [list [list rect 1 $x0 $y0 $x1 $y1]]
}

proc latchup {args} {
    return [run_layout check_latchup.tcl [list top [concat {*}$args]]]
}

# A wide line, and a narrow one above it over the given run at the given space
proc beside {layer width run space {narrow 0.2}} {
    set top [expr {$width + $space}]
    return [list \
        [list rect $layer 0 0 [expr {$run + 2.0}] $width] \
        [list rect $layer 1.0 $top [expr {1.0 + $run}] [expr {$top + $narrow}]]]
}

proc spacing {args} {
    return [run_layout check_wide_spacing.tcl [list top [concat {*}$args]]]
}

puts "kit_rules.test: substrate tie distance"

test latchup-pass-1 {an N+ strip whose far end is 19 um from the tie passes} -body {
    pick [latchup [tie 0 0] [nplus 2 0 20 1]] tie_distance_max_um violations status
} -result {19.000 0 0}

test latchup-fail-1 {an N+ strip whose far end is 21 um from the tie fails, though its near end is 1 um away} -body {
    pick [latchup [tie 0 0] [nplus 2 0 22 1]] tie_distance_max_um violations status
} -result {21.000 1 1}

test latchup-limit-1 {an N+ area exactly 20 um away passes} -body {
    pick [latchup [tie 0 0] [nplus 2 0 21 1]] tie_distance_max_um violations status
} -result {20.000 0 0}

test latchup-worst-1 {areas at 15 and 19 um give 19 um} -body {
    pick [latchup [tie 0 0] [nplus 10 0 16 1] [nplus -19 0 -15 1]] nplus_areas tie_distance_max_um status
} -result {2 19.000 0}

test latchup-worst-2 {areas at 19 and 15 um give 19 um} -body {
    pick [latchup [nplus -19 0 -15 1] [tie 0 0] [nplus 10 0 16 1]] nplus_areas tie_distance_max_um status
} -result {2 19.000 0}

test latchup-worst-3 {each part of an area is measured to its own nearest tie} -body {
    pick [latchup [tie 30 0] [nplus 2 0 20 1] [tie 0 0]] substrate_ties tie_distance_max_um status
} -result {2 14.500 0}

test latchup-diagonal-1 {distance is Euclidean from the corner of the tie} -body {
    pick [latchup [tie 0 0] [nplus 5 5 10 13]] tie_distance_max_um violations
} -result {15.000 0}

test latchup-between-1 {a strip between two ties is farthest at its middle} -body {
    set result [latchup [tie 0 0] [tie 41 0] [nplus 2 0 40 1]]
    list {*}[pick $result tie_distance_max_um violations] [lindex [dict get $result tie_distance_max_at_um] 0]
} -result {20.000 0 21.000}

test latchup-ridge-1 {an area between two long ties is farthest on the line midway between them} -body {
    set bars {{rect 1 0 0 30 1} {rect 14 -0.1 -0.1 30.1 1.1} {rect 6 15 0.42 15.16 0.58}
        {rect 1 0 39 30 40} {rect 14 -0.1 38.9 30.1 40.1} {rect 6 15 39.42 15.16 39.58}}
    pick [latchup $bars [nplus 2 5 28 35]] substrate_ties tie_distance_max_um violations
} -result {2 19.000 0}

test latchup-ring-1 {an area inside a tie ring is farthest at its centre} -body {
    set ring {}
    foreach {x0 y0 x1 y1} {0 0 44 1  0 43 44 44  0 0 1 44  43 0 44 44} {
        lappend ring [list rect 1 $x0 $y0 $x1 $y1] \
            [list rect 14 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]]
    }
    lappend ring {rect 6 22 0.42 22.16 0.58}
    pick [latchup $ring [nplus 2 2 42 42]] substrate_ties tie_distance_max_um violations status
} -result {1 21.000 1 1}

test latchup-contact-1 {active under pSD without a contact is no tie} -body {
    pick [latchup [tie 0 0] [list {rect 1 3 0 4 1} {rect 14 2.9 -0.1 4.1 1.1}] [nplus 5 0 22 1]] \
        substrate_ties tie_distance_max_um violations status
} -result {1 21.000 1 1}

test latchup-well-1 {a contacted pSD tap inside an NWell is no substrate tie} -body {
    pick [latchup [tie 0 0] [tie 3 0] {{rect 31 2.5 -0.5 4.5 1.5}} [nplus 5 0 22 1]] \
        substrate_ties tie_distance_max_um violations
} -result {1 21.000 1}

test latchup-well-2 {N+ inside NWell or nBuLay is not judged} -body {
    pick [latchup [tie 0 0] [nplus 2 0 5 1] [nplus 50 0 52 1] {{rect 31 49 -1 53 2}} \
        [nplus 0 60 2 62] {{rect 32 -1 59 3 63}}] nplus_areas tie_distance_max_um violations
} -result {1 4.000 0}

test latchup-implant-1 {the pSD part of an active area is not N+} -body {
    pick [latchup [tie 0 0] [nplus 2 0 30 1] {{rect 14 21 -0.5 31 1.5}}] tie_distance_max_um violations
} -result {20.000 0}

test latchup-notie-1 {N+ with no substrate tie anywhere fails} -body {
    pick [latchup [nplus 0 0 2 1]] substrate_ties tie_distance_max_um violations status
} -result {0 inf 1 1}

test latchup-hierarchy-1 {an array of N+ cells is flattened} -body {
    set result [run_layout check_latchup.tcl [list \
        device [nplus 0 0 2 1] \
        tap [tie 0 0] \
        top {{sref tap 0 0} {aref device 3 1 2 0 6 2}}]]
    pick $result nplus_areas tie_distance_max_um
} -result {3 15.000}

test latchup-hierarchy-2 {a cell turned by 90 degrees is flattened} -body {
    set result [run_layout check_latchup.tcl [list \
        device [nplus 0 0 2 1] \
        top [concat [tie 0 0] {{sref device 0 17 90}}]]]
    pick $result tie_distance_max_um
} -result {18.028}

test latchup-hierarchy-3 {a mirrored cell is flattened} -body {
    set result [run_layout check_latchup.tcl [list \
        device [nplus 2 5 3 19] \
        top [concat [tie 0 0] {{sref device 0 0 0 reflect}}]]]
    pick $result tie_distance_max_um
} -result {19.105}

test latchup-none-1 {a layout with no N+ area fails} -body {
    set result [latchup [tie 0 0]]
    list [dict get $result status] [string match "*no N+ area*" [dict get $result output]]
} -result {2 1}

puts "kit_rules.test: space beside wide lines"

test spacing-m1e-1 {Metal1 wide line at 0.215 um over a 1.01 um run fails} -body {
    pick [spacing [beside 8 0.31 1.01 0.215]] M1.e.space_min_um M1.e.violations violations status
} -result {0.215 1 1 1}

test spacing-m1e-2 {Metal1 space of 0.225 um passes} -body {
    pick [spacing [beside 8 0.31 1.01 0.225]] M1.e.space_min_um M1.e.violations status
} -result {0.225 0 0}

test spacing-m1e-3 {Metal1 space of exactly 0.22 um passes} -body {
    pick [spacing [beside 8 0.31 1.01 0.22]] M1.e.space_min_um M1.e.violations status
} -result {0.220 0 0}

test spacing-m1e-4 {a Metal1 line 0.29 um wide is not wide} -body {
    pick [spacing [beside 8 0.29 1.01 0.215]] M1.e.wide_edges M1.e.violations status
} -result {0 0 0}

test spacing-m1e-5 {a Metal1 line of exactly 0.30 um is not wide} -body {
    pick [spacing [beside 8 0.30 1.01 0.215]] M1.e.wide_edges M1.e.violations status
} -result {0 0 0}

test spacing-m1e-6 {a Metal1 run of 0.99 um is short enough} -body {
    pick [spacing [beside 8 0.31 0.99 0.215]] M1.e.space_min_um M1.e.violations status
} -result {none 0 0}

test spacing-m1e-7 {a turned Metal1 pair fails the same way} -body {
    set result [run_layout check_wide_spacing.tcl [list pair [beside 8 0.31 1.01 0.215] top {{sref pair 0 0 90}}]]
    pick $result M1.e.space_min_um M1.e.violations status
} -result {0.215 1 1}

test spacing-m1e-8 {a notch of 0.2 um between two wide arms of one shape fails} -body {
    pick [spacing {{rect 8 0 0 2 0.31} {rect 8 0 0 0.31 0.82} {rect 8 0 0.51 2 0.82}}] \
        M1.e.space_min_um M1.e.violations
} -result {0.200 1}

test spacing-m1e-9 {only the wide part of a shape counts, here over a run of 1.5 um} -body {
    pick [spacing {{rect 8 0 0 5 0.2} {rect 8 0 -0.11 1.5 0.2} {rect 8 0 0.4 5 0.6}}] \
        M1.e.space_min_um M1.e.violations
} -result {0.200 1}

test spacing-m1e-10 {a wide part of 0.9 um beside a long neighbour passes} -body {
    pick [spacing {{rect 8 0 0 5 0.2} {rect 8 0 -0.11 0.9 0.2} {rect 8 0 0.4 5 0.6}}] \
        M1.e.space_min_um M1.e.violations status
} -result {none 0 0}

test spacing-m1e-11 {spaces of 0.25 um above and 0.23 um below give 0.23 um} -body {
    pick [spacing {{rect 8 0 0.56 4 0.76} {rect 8 0 -0.43 4 -0.23} {rect 8 0 0 4 0.31}}] \
        M1.e.space_min_um M1.e.violations status
} -result {0.230 0 0}

test spacing-m1e-12 {spaces of 0.23 um above and 0.25 um below give 0.23 um} -body {
    pick [spacing {{rect 8 0 0 4 0.31} {rect 8 0 -0.45 4 -0.25} {rect 8 0 0.54 4 0.74}}] \
        M1.e.space_min_um M1.e.violations status
} -result {0.230 0 0}

test spacing-m1e-13 {two wide lines facing each other count once} -body {
    pick [spacing {{rect 8 0 0 3 0.31} {rect 8 0 0.52 3 0.83}}] M1.e.space_min_um M1.e.violations
} -result {0.210 1}

test spacing-m1e-14 {a wide Metal1 path is judged} -body {
    pick [spacing {{path 8 0.31 2 0.5 0.155 3 0.155} {rect 8 0 0.525 4 0.725}}] \
        M1.e.space_min_um M1.e.violations
} -result {0.215 1}

test spacing-m1f-1 {Metal1 space of 0.59 um beside a 10.01 um line over 10.01 um fails} -body {
    pick [spacing [beside 8 10.01 10.01 0.59]] M1.f.space_min_um M1.f.violations M1.e.violations status
} -result {0.590 1 0 1}

test spacing-m1f-2 {Metal1 space of 0.61 um passes} -body {
    pick [spacing [beside 8 10.01 10.01 0.61]] M1.f.space_min_um M1.f.violations status
} -result {0.610 0 0}

test spacing-m1f-3 {a Metal1 line 9.99 um wide is not wide enough} -body {
    pick [spacing [beside 8 9.99 10.01 0.59]] M1.f.wide_edges M1.f.violations status
} -result {0 0 0}

test spacing-m1f-4 {a Metal1 run of 9.99 um is short enough} -body {
    pick [spacing [beside 8 10.01 9.99 0.59]] M1.f.space_min_um M1.f.violations status
} -result {none 0 0}

foreach {rule layer} {M2 10 M3 30 M4 50 M5 67} {
    test spacing-[string tolower $rule]e-1 "$rule space of 0.235 um beside a 0.40 um line fails" -body {
        pick [spacing [beside $layer 0.40 1.01 0.235]] $rule.e.space_min_um $rule.e.violations status
    } -result {0.235 1 1}

    test spacing-[string tolower $rule]e-2 "$rule space of 0.245 um passes" -body {
        pick [spacing [beside $layer 0.40 1.01 0.245]] $rule.e.space_min_um $rule.e.violations status
    } -result {0.245 0 0}

    test spacing-[string tolower $rule]e-3 "a $rule line 0.38 um wide is not wide" -body {
        pick [spacing [beside $layer 0.38 1.01 0.235]] $rule.e.wide_edges $rule.e.violations status
    } -result {0 0 0}

    test spacing-[string tolower $rule]e-4 "a $rule run of 0.99 um is short enough" -body {
        pick [spacing [beside $layer 0.40 0.99 0.235]] $rule.e.space_min_um $rule.e.violations status
    } -result {none 0 0}

    test spacing-[string tolower $rule]f-1 "$rule space of 0.59 um beside a 10.01 um line over 10.01 um fails" -body {
        pick [spacing [beside $layer 10.01 10.01 0.59]] $rule.f.space_min_um $rule.f.violations status
    } -result {0.590 1 1}

    test spacing-[string tolower $rule]f-2 "$rule space of 0.61 um passes" -body {
        pick [spacing [beside $layer 10.01 10.01 0.61]] $rule.f.space_min_um $rule.f.violations status
    } -result {0.610 0 0}

    test spacing-[string tolower $rule]f-3 "a $rule line 9.99 um wide is not wide enough" -body {
        pick [spacing [beside $layer 9.99 10.01 0.59]] $rule.f.wide_edges $rule.f.violations status
    } -result {0 0 0}

    test spacing-[string tolower $rule]f-4 "a $rule run of 9.99 um is short enough" -body {
        pick [spacing [beside $layer 10.01 9.99 0.59]] $rule.f.space_min_um $rule.f.violations status
    } -result {none 0 0}
}

test spacing-m2e-5 {a 0.31 um Metal2 line is not wide for Metal2} -body {
    pick [spacing [beside 10 0.31 1.01 0.215]] M2.e.wide_edges M1.e.violations status
} -result {0 0 0}

test spacing-tm2-1 {TopMetal2 space of 4.99 um beside a 5.01 um line over 50.01 um fails} -body {
    pick [spacing [beside 134 5.01 50.01 4.99 2.0]] TM2.bR.space_min_um TM2.bR.violations status
} -result {4.990 1 1}

test spacing-tm2-2 {TopMetal2 space of 5.01 um passes} -body {
    pick [spacing [beside 134 5.01 50.01 5.01 2.0]] TM2.bR.space_min_um TM2.bR.violations status
} -result {5.010 0 0}

test spacing-tm2-3 {a TopMetal2 line 4.99 um wide is not wide} -body {
    pick [spacing [beside 134 4.99 50.01 4.99 2.0]] TM2.bR.wide_edges TM2.bR.violations status
} -result {0 0 0}

test spacing-tm2-4 {a TopMetal2 run of 49.99 um is short enough} -body {
    pick [spacing [beside 134 5.01 49.99 4.99 2.0]] TM2.bR.space_min_um TM2.bR.violations status
} -result {none 0 0}

test spacing-none-1 {a layout with no metal fails} -body {
    set result [spacing [tie 0 0]]
    list [dict get $result status] [string match "*no metal*" [dict get $result output]]
} -result {2 1}

puts "kit_rules.test: unreadable layouts"

set kit_rules_good [gds_write [new_case_file] [list top [concat [tie 0 0] [nplus 2 0 20 1] [beside 8 0.31 1.01 0.225]]]]

proc damaged_copy {how} {
    set channel [open $::kit_rules_good rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    switch -- $how {
        truncated {
            set data [string range $data 0 [expr {$size / 2 - 1}]]
        }
        garbled {
            # Overwrite a record header in the middle of the element records
            set position [string first [binary format Scc 44 0x10 3] $data]
            set data [string replace $data $position [expr {$position + 3}] [binary format Scc 44 0x77 3]]
        }
        cut_header {
            set data [string range $data 0 [expr {$size - 3}]]
        }
        noise {
            expr {srand(7)}
            set data ""
            for {set i 0} {$i < 400} {incr i} {
                append data [binary format c [expr {int(rand() * 256)}]]
            }
        }
    }
    set file [new_case_file]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
    return $file
}

foreach script {check_latchup.tcl check_wide_spacing.tcl} {
    set name [lindex [split [file rootname $script] _] 1]

    test $name-read-1 "$script passes the undamaged layout" -body {
        dict get [run_script $script $kit_rules_good top] status
    } -result 0

    test $name-read-2 "$script fails on a missing file" -body {
        set result [run_script $script [file join $kit_rules_work absent.gds] top]
        list [dict get $result status] [string match "*not found*" [dict get $result output]]
    } -result {2 1}

    test $name-read-3 "$script fails on a truncated GDS" -body {
        set result [run_script $script [damaged_copy truncated] top]
        list [dict get $result status] [string match "*truncated*" [dict get $result output]]
    } -result {2 1}

    test $name-read-4 "$script fails on a GDS cut inside its last record" -body {
        set result [run_script $script [damaged_copy cut_header] top]
        list [dict get $result status] [string match "*truncated*" [dict get $result output]]
    } -result {2 1}

    test $name-read-5 "$script fails on a garbled GDS" -body {
        set result [run_script $script [damaged_copy garbled] top]
        list [dict get $result status] [string match "*garbled*" [dict get $result output]]
    } -result {2 1}

    test $name-read-6 "$script fails on random bytes" -body {
        set result [run_script $script [damaged_copy noise] top]
        list [dict get $result status] [string match "*garbled*" [dict get $result output]]
    } -result {2 1}

    test $name-read-7 "$script fails on a missing top cell" -body {
        set result [run_script $script $kit_rules_good nocell]
        list [dict get $result status] [string match "*top cell nocell not found*" [dict get $result output]]
    } -result {2 1}

    test $name-read-8 "$script fails without its arguments" -body {
        dict get [run_script $script $kit_rules_good] status
    } -result 2
}

test latchup-read-9 {a reference to an undefined cell fails} -body {
    set result [run_layout check_latchup.tcl [list top [concat [tie 0 0] [nplus 2 0 20 1] {{sref absent 0 0}}]]]
    list [dict get $result status] [string match "*absent is referenced but not defined*" [dict get $result output]]
} -result {2 1}

test latchup-read-10 {a cell that contains itself fails} -body {
    set result [run_layout check_latchup.tcl [list loop {{sref top 0 0}} top [concat [tie 0 0] {{sref loop 5 0}}]]]
    list [dict get $result status] [string match "*contains itself*" [dict get $result output]]
} -result {2 1}

test latchup-read-11 {a slanted active edge cannot be judged and fails} -body {
    set result [latchup [tie 0 0] {{polygon 1 2 0 5 0 6 1 2 1}}]
    list [dict get $result status] [string match "*non-Manhattan*" [dict get $result output]]
} -result {2 1}

test spacing-read-9 {a slanted edge on a layer that is not checked is ignored} -body {
    pick [spacing [beside 8 0.31 1.01 0.225] {{polygon 63 2 0 5 0 6 1 2 1}}] M1.e.violations status
} -result {0 0}

test latchup-polygon-1 {a Manhattan polygon is split into rectangles} -body {
    pick [latchup [tie 0 0] {{polygon 1 2 0 20 0 20 5 19 5 19 1 2 1}}] tie_distance_max_um violations
} -result {19.416 0}

file delete -force $kit_rules_work
cleanupTests
