# Space beside wide metal lines

source [file join [file dirname [file normalize [info script]]] gds_region.tcl]

# Rule, layer, layer name, width, parallel run and space in um
set rules {
    M1.e   8/0   Metal1    0.30  1.0  0.22
    M1.f   8/0   Metal1    10.0  10.0 0.60
    M2.e   10/0  Metal2    0.39  1.0  0.24
    M2.f   10/0  Metal2    10.0  10.0 0.60
    M3.e   30/0  Metal3    0.39  1.0  0.24
    M3.f   30/0  Metal3    10.0  10.0 0.60
    M4.e   50/0  Metal4    0.39  1.0  0.24
    M4.f   50/0  Metal4    10.0  10.0 0.60
    M5.e   67/0  Metal5    0.39  1.0  0.24
    M5.f   67/0  Metal5    10.0  10.0 0.60
    TM2.bR 134/0 TopMetal2 5.0   50.0 5.0
}

# Report the smallest space found within ten times the limit
set horizon_factor 10

proc fail {message} {
    puts stderr "wide_spacing: $message"
    exit 2
}

# Index of the first sorted value not below the given one
proc lower_bound {values value} {
    set low 0
    set high [llength $values]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] < $value} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Find the metal edges seen straight across the gap from one wide edge
proc facing_edges {y a b ys edges direction horizon} {
    set covered {}
    set pairs {}
    if {$direction > 0} {
        set index [lower_bound $ys [expr {$y + 1}]]
        set step 1
    } else {
        set index [expr {[lower_bound $ys $y] - 1}]
        set step -1
    }
    for {} {$index >= 0 && $index < [llength $ys]} {incr index $step} {
        set other [lindex $ys $index]
        set space [expr {abs($other - $y)}]
        if {$space > $horizon} {
            break
        }
        foreach {f0 f1} [dict get $edges $other] {
            set low [expr {max($a, $f0)}]
            set high [expr {min($b, $f1)}]
            if {$low >= $high} {
                continue
            }
            set visible [region::combine_intervals [list $low $high] $covered not]
            if {[llength $visible]} {
                set run 0
                foreach {v0 v1} $visible {
                    incr run [expr {$v1 - $v0}]
                }
                lappend pairs [list $other $space $run [lindex $visible 0] [lindex $visible end]]
            }
            set covered [region::combine_intervals $covered [list $low $high] or]
        }
        if {$covered eq [list $a $b]} {
            break
        }
    }
    return $pairs
}

if {$argc != 2} {
    puts stderr "usage: tclsh check_wide_spacing.tcl LAYOUT.gds TOP_CELL"
    exit 2
}
lassign $argv file top

# Read and flatten the layout
puts "wide_spacing: reading $file, top cell $top"
set layers {}
foreach {rule layer name width run space} $rules {
    if {$layer ni $layers} {
        lappend layers $layer
    }
}
if {[catch {gds::load $file $top $layers} layout]} {
    fail $layout
}
set unit_um [dict get $layout unit_um]
set total 0
foreach layer $layers {
    incr total [llength [dict get $layout layers $layer]]
}
if {$total == 0} {
    fail "$file: no metal on any checked layer in $top"
}

set violations 0
set all_wide_edges 0
set metal_of [dict create]
foreach {rule layer name width_um run_um space_um} $rules {
    if {![dict exists $metal_of $layer]} {
        set rects [dict get $layout layers $layer]
        set metal [region::from_rects $rects]
        dict set metal_of $layer [list $metal [region::transpose $metal]]
        puts "wide_spacing: $name, [llength $rects] rectangles"
    }
    lassign [dict get $metal_of $layer] metal metal_transposed
    if {[catch {
        set half [gds::units [expr {$width_um / 2.0}] $unit_um]
        set run_length [gds::units $run_um $unit_um]
        set limit [gds::units $space_um $unit_um]
    } message]} {
        fail "$rule: $message"
    }
    set horizon [expr {$horizon_factor * $limit}]

    # Take the wide part as the opening of the metal by half the width
    set wide [region::open $metal $half]

    # Judge each wide edge that borders a gap, in both directions
    set wide_edges 0
    set smallest ""
    set seen [dict create]
    set rule_violations 0
    foreach frame {horizontal vertical} {
        if {$frame eq "horizontal"} {
            set frame_metal $metal
            set frame_wide $wide
        } else {
            set frame_metal $metal_transposed
            set frame_wide [region::transpose $wide]
        }
        lassign [region::horizontal_edges $frame_metal] metal_up metal_down
        lassign [region::horizontal_edges $frame_wide] wide_up wide_down
        set facing(1) [list $metal_down [lsort -integer [dict keys $metal_down]] $metal_up]
        set facing(-1) [list $metal_up [lsort -integer [dict keys $metal_up]] $metal_down]
        foreach direction {1 -1} wide_side [list $wide_up $wide_down] {
            lassign $facing($direction) targets target_ys borders
            dict for {y intervals} $wide_side {
                set border {}
                if {[dict exists $borders $y]} {
                    set border [dict get $borders $y]
                }
                foreach {a b} [region::combine_intervals $intervals $border and] {
                    incr wide_edges

                    # The run is the length of the facing edge that can be seen straight
                    # across from the wide edge. Stretches hidden behind nearer metal do not count.
                    foreach pair [facing_edges $y $a $b $target_ys $targets $direction $horizon] {
                        lassign $pair other space run low high
                        if {$run <= $run_length} {
                            continue
                        }
                        if {$smallest eq "" || $space < $smallest} {
                            set smallest $space
                        }
                        if {$space >= $limit} {
                            continue
                        }

                        # Count a gap that both of its wide sides see once
                        set key [list $frame [expr {min($y, $other)}] [expr {max($y, $other)}] $low $high]
                        if {[dict exists $seen $key]} {
                            continue
                        }
                        dict set seen $key 1
                        incr rule_violations
                        lassign [lrange $key 1 end] y0 y1 x0 x1
                        if {$frame eq "vertical"} {
                            lassign [list $x0 $x1 $y0 $y1] y0 y1 x0 x1
                        }
                        puts [format "wide_spacing: %s space %.3f um over a run of %.3f um at (%.3f, %.3f) to (%.3f, %.3f) um" \
                            $rule [expr {$space * $unit_um}] [expr {$run * $unit_um}] \
                            [expr {$x0 * $unit_um}] [expr {$y0 * $unit_um}] \
                            [expr {$x1 * $unit_um}] [expr {$y1 * $unit_um}]]
                    }
                }
            }
        }
    }

    puts "$rule.wide_edges = $wide_edges"
    if {$smallest eq ""} {
        puts "$rule.space_min_um = none"
    } else {
        puts "$rule.space_min_um = [format %.3f [expr {$smallest * $unit_um}]]"
    }
    puts "$rule.space_limit_um = [format %.3f $space_um]"
    puts "$rule.violations = $rule_violations"
    incr violations $rule_violations
    incr all_wide_edges $wide_edges
}

if {$all_wide_edges == 0} {
    puts "wide_spacing: no line on any checked layer is wider than its threshold"
}
puts "violations = $violations"
exit [expr {$violations > 0}]
