# Substrate tie distance (LU.b)

source [file join [file dirname [file normalize [info script]]] gds_region.tcl]

set limit_um 20.0

# Measure to half a nanometre, a tenth of the layout grid
set tolerance_um 0.0005
set layer_names {1/0 Activ 14/0 pSD 31/0 NWell 32/0 nBuLay 6/0 Cont}

proc fail {message} {
    puts stderr "latchup: $message"
    exit 2
}

# Bound the distance to the nearest tie over a cell by its corners
proc cell_bounds {cell candidates} {
    lassign $cell x0 y0 x1 y1
    set corners [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1]
    set nearest {Inf Inf Inf Inf}
    set nearest_tie {-1 -1 -1 -1}
    set upper Inf
    set reaches {}
    set distances {}
    set index 0
    foreach tie $candidates {
        lassign $tie tx0 ty0 tx1 ty1
        set far 0.0
        set k 0
        set row {}
        foreach {px py} $corners {
            set d [expr {hypot(max($tx0 - $px, 0, $px - $tx1), max($ty0 - $py, 0, $py - $ty1))}]
            lappend row $d
            if {$d < [lindex $nearest $k]} {
                lset nearest $k $d
                lset nearest_tie $k $index
            }
            if {$d > $far} {
                set far $d
            }
            incr k
        }
        lappend distances $row
        if {$far < $upper} {
            set upper $far
        }
        lappend reaches [expr {hypot(max($tx0 - $x1, 0, $x0 - $tx1), max($ty0 - $y1, 0, $y0 - $ty1))}]
        incr index
    }

    # Tighten the bound on cells that two ties share. The nearer of two
    # distances is at most their mean, which is convex and so peaks at a corner;
    # without this, a ridge of equal distance is split down to the tolerance.
    set sharing [lsort -integer -unique $nearest_tie]
    foreach i $sharing {
        foreach j $sharing {
            if {$j <= $i} {
                continue
            }
            set mean 0.0
            foreach di [lindex $distances $i] dj [lindex $distances $j] {
                set mean [expr {max($mean, ($di + $dj) / 2.0)}]
            }
            if {$mean < $upper} {
                set upper $mean
            }
        }
    }

    # Drop the ties that cannot be the nearest anywhere in the cell
    set kept {}
    foreach tie $candidates reach $reaches {
        if {$reach <= $upper} {
            lappend kept $tie
        }
    }
    return [list $corners $nearest $upper $kept]
}

# Find the point of an area farthest from its nearest tie, splitting cells
# until their corner bounds agree within the tolerance
proc farthest_point {rects ties tolerance} {
    set x0 Inf
    set y0 Inf
    set x1 -Inf
    set y1 -Inf
    foreach rect $rects {
        lassign $rect left bottom right top
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    set ties [lindex [cell_bounds [list $x0 $y0 $x1 $y1] $ties] 3]

    set best -1.0
    set best_point {}
    set stack {}
    foreach rect $rects {
        lappend stack [list $rect $ties]
    }
    while {[llength $stack]} {
        lassign [lindex $stack end] cell candidates
        set stack [lreplace $stack[set stack {}] end end]
        lassign [cell_bounds $cell $candidates] corners nearest upper kept
        foreach {px py} $corners distance $nearest {
            if {$distance > $best} {
                set best $distance
                set best_point [list $px $py]
            }
        }
        if {$upper - $best <= $tolerance} {
            continue
        }
        lassign $cell x0 y0 x1 y1
        if {$x1 - $x0 >= $y1 - $y0} {
            set middle [expr {($x0 + $x1) / 2.0}]
            lappend stack [list [list $x0 $y0 $middle $y1] $kept] [list [list $middle $y0 $x1 $y1] $kept]
        } else {
            set middle [expr {($y0 + $y1) / 2.0}]
            lappend stack [list [list $x0 $y0 $x1 $middle] $kept] [list [list $x0 $middle $x1 $y1] $kept]
        }
    }
    return [list $best {*}$best_point]
}

if {$argc != 2} {
    puts stderr "usage: tclsh check_latchup.tcl LAYOUT.gds TOP_CELL"
    exit 2
}
lassign $argv file top

# Read and flatten the layout
puts "latchup: reading $file, top cell $top"
if {[catch {gds::load $file $top [dict keys $layer_names]} layout]} {
    fail $layout
}
set unit_um [dict get $layout unit_um]
set counts {}
dict for {layer name} $layer_names {
    lappend counts "[llength [dict get $layout layers $layer]] $name"
}
puts "latchup: [join $counts {, }] rectangles, library of [dict get $layout cells] cells"

# Derive N+ active and the substrate ties outside the wells
set activ [region::from_rects [dict get $layout layers 1/0]]
set implant [region::from_rects [dict get $layout layers 14/0]]
set wells [region::from_rects [concat [dict get $layout layers 31/0] [dict get $layout layers 32/0]]]
set contacts [region::from_rects [dict get $layout layers 6/0]]
set outside [region::combine $activ $wells not]
set nplus [region::combine $outside $implant not]
set pplus [region::combine $outside $implant and]

set areas [region::components $nplus]
if {![llength $areas]} {
    fail "$file: no N+ area outside a well in $top"
}
set contacted [region::rects [region::combine $pplus $contacts and]]
set ties {}
set tie_count 0
foreach piece [region::components $pplus] {
    set tied 0
    foreach rect $piece {
        foreach contact $contacted {
            if {[region::overlap $rect $contact]} {
                set tied 1
                break
            }
        }
        if {$tied} {
            break
        }
    }
    if {$tied} {
        lappend ties {*}$piece
        incr tie_count
    }
}
puts "latchup: [llength $areas] N+ areas, $tie_count substrate ties"

# Measure every area against the nearest tie
set limit [expr {$limit_um / $unit_um}]
set tolerance [expr {$tolerance_um / $unit_um}]
set worst -1.0
set worst_point {}
set violations 0
foreach area $areas {
    if {[llength $ties]} {
        lassign [farthest_point $area $ties $tolerance] distance x y
    } else {
        lassign [lindex $area 0] x y
        set distance Inf
    }
    if {$distance > $worst} {
        set worst $distance
        set worst_point [list $x $y]
    }
    if {$distance > $limit} {
        incr violations
        set where [format "(%.3f, %.3f)" [expr {$x * $unit_um}] [expr {$y * $unit_um}]]
        if {$distance == Inf} {
            puts "latchup: N+ area at $where um has no substrate tie"
        } else {
            puts "latchup: N+ area at $where um is [format %.3f [expr {$distance * $unit_um}]] um from the nearest tie"
        }
    }
}

puts "nplus_areas = [llength $areas]"
puts "substrate_ties = $tie_count"
if {$worst == Inf} {
    puts "tie_distance_max_um = inf"
} else {
    puts "tie_distance_max_um = [format %.3f [expr {$worst * $unit_um}]]"
}
lassign $worst_point x y
puts "tie_distance_max_at_um = [format {%.3f %.3f} [expr {$x * $unit_um}] [expr {$y * $unit_um}]]"
puts "tie_distance_limit_um = [format %.3f $limit_um]"
puts "violations = $violations"
exit [expr {$violations > 0}]
