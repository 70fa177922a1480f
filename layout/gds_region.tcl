# GDS reading and rectilinear regions

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval gds {
    # Record type, name and the data type it must carry
    variable records {
        0x00 HEADER 2      0x01 BGNLIB 2      0x02 LIBNAME 6     0x03 UNITS 5
        0x04 ENDLIB 0      0x05 BGNSTR 2      0x06 STRNAME 6     0x07 ENDSTR 0
        0x08 BOUNDARY 0    0x09 PATH 0        0x0A SREF 0        0x0B AREF 0
        0x0C TEXT 0        0x0D LAYER 2       0x0E DATATYPE 2    0x0F WIDTH 3
        0x10 XY 3          0x11 ENDEL 0       0x12 SNAME 6       0x13 COLROW 2
        0x14 TEXTNODE 0    0x15 NODE 0        0x16 TEXTTYPE 2    0x17 PRESENTATION 1
        0x19 STRING 6      0x1A STRANS 1      0x1B MAG 5         0x1C ANGLE 5
        0x1F REFLIBS 6     0x20 FONTS 6       0x21 PATHTYPE 2    0x22 GENERATIONS 2
        0x23 ATTRTABLE 6   0x26 ELFLAGS 1     0x2A NODETYPE 2    0x2B PROPATTR 2
        0x2C PROPVALUE 6   0x2D BOX 0         0x2E BOXTYPE 2     0x2F PLEX 3
        0x30 BGNEXTN 3     0x31 ENDEXTN 3     0x36 FORMAT 2      0x37 MASK 6
        0x38 ENDMASKS 0    0x39 LIBDIRSIZE 2  0x3A SRFNAME 6     0x3B LIBSECUR 2
    }
    variable record_name
    variable record_kind
    foreach {code name kind} $records {
        set record_name([expr {$code}]) $name
        set record_kind([expr {$code}]) $kind
    }
    unset code name kind
}

# Decode an eight-byte GDS real
proc gds::real8 {bytes} {
    binary scan $bytes cucu7 head mantissa_bytes
    set mantissa 0
    foreach byte $mantissa_bytes {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {double($mantissa) / 2.0**56 * 16.0**(($head & 0x7f) - 64)}]
    if {$head & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# Read every structure of a GDS library
proc gds::read_library {file} {
    variable record_name
    variable record_kind

    set data [measure::read_file $file "GDS file" binary]
    set size [string length $data]

    set structures [dict create]
    set unit_m ""
    set name ""
    set in_structure 0
    set element {}
    set elements {}
    set position 0
    set count 0
    set ended 0
    while {$position < $size} {
        if {$ended} {
            # Accept the zero padding that some writers add after ENDLIB
            if {[string trim [string range $data $position end] \x00] ne ""} {
                error "$file: data after ENDLIB at byte $position"
            }
            break
        }
        if {$position + 4 > $size} {
            error "$file: truncated, a record header is cut at byte $position"
        }
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            error "$file: garbled, record length $length at byte $position"
        }
        if {![info exists record_name($type)]} {
            error "$file: garbled, unknown record type [format 0x%02X $type] at byte $position"
        }
        set record $record_name($type)
        if {$kind != $record_kind($type)} {
            error "$file: garbled, $record record with data type $kind at byte $position"
        }
        if {$count == 0 && $record ne "HEADER"} {
            error "$file: garbled, the file does not begin with a HEADER record"
        }
        if {$position + $length > $size} {
            error "$file: truncated, a record of $length bytes at byte $position runs past the end"
        }
        set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set at $position
        incr position $length
        incr count

        switch -- $record {
            UNITS {
                if {[string length $payload] != 16} {
                    error "$file: garbled, UNITS record at byte $at"
                }
                set unit_m [real8 [string range $payload 8 15]]
                if {!($unit_m > 0.0)} {
                    error "$file: garbled, database unit $unit_m m"
                }
            }
            ENDLIB {
                if {$in_structure} {
                    error "$file: garbled, ENDLIB inside structure $name"
                }
                set ended 1
            }
            BGNSTR {
                if {$in_structure} {
                    error "$file: garbled, BGNSTR inside structure $name at byte $at"
                }
                set in_structure 1
                set name ""
                set elements {}
            }
            STRNAME {
                if {!$in_structure} {
                    error "$file: garbled, STRNAME outside a structure at byte $at"
                }
                set name [string trimright $payload \x00]
                if {[dict exists $structures $name]} {
                    error "$file: structure $name is defined twice"
                }
            }
            ENDSTR {
                if {!$in_structure || $name eq "" || [llength $element]} {
                    error "$file: garbled, ENDSTR at byte $at"
                }
                dict set structures $name $elements
                set in_structure 0
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {!$in_structure || [llength $element]} {
                    error "$file: garbled, $record at byte $at"
                }
                set element [dict create type $record]
            }
            LAYER - DATATYPE - TEXTTYPE - BOXTYPE - NODETYPE - PATHTYPE {
                if {![llength $element] || [string length $payload] < 2} {
                    error "$file: garbled, $record at byte $at"
                }
                binary scan $payload S value
                dict set element [string tolower $record] $value
            }
            WIDTH - BGNEXTN - ENDEXTN {
                if {![llength $element] || [string length $payload] != 4} {
                    error "$file: garbled, $record at byte $at"
                }
                binary scan $payload I value
                dict set element [string tolower $record] $value
            }
            XY {
                if {![llength $element] || [string length $payload] % 8} {
                    error "$file: garbled, XY at byte $at"
                }
                binary scan $payload I* values
                dict set element xy $values
            }
            SNAME {
                if {![llength $element]} {
                    error "$file: garbled, SNAME at byte $at"
                }
                dict set element sname [string trimright $payload \x00]
            }
            COLROW {
                if {![llength $element] || [string length $payload] != 4} {
                    error "$file: garbled, COLROW at byte $at"
                }
                binary scan $payload SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            STRANS {
                if {![llength $element] || [string length $payload] != 2} {
                    error "$file: garbled, STRANS at byte $at"
                }
                binary scan $payload Su flags
                dict set element strans $flags
            }
            MAG - ANGLE {
                if {![llength $element] || [string length $payload] != 8} {
                    error "$file: garbled, $record at byte $at"
                }
                dict set element [string tolower $record] [real8 $payload]
            }
            ENDEL {
                if {![llength $element]} {
                    error "$file: garbled, ENDEL without an element at byte $at"
                }
                lappend elements [check_element $file $name $element $at]
                set element {}
            }
        }
    }
    if {!$ended} {
        error "$file: truncated, no ENDLIB record"
    }
    if {$unit_m eq ""} {
        error "$file: garbled, no UNITS record"
    }
    if {![dict size $structures]} {
        error "$file: no structure"
    }
    return [dict create unit_m $unit_m structures $structures]
}

# Require the records that an element of its type needs
proc gds::check_element {file structure element at} {
    set type [dict get $element type]
    switch -- $type {
        BOUNDARY - BOX - PATH {
            set needed {layer xy}
        }
        SREF {
            set needed {sname xy}
        }
        AREF {
            set needed {sname xy columns rows}
        }
        default {
            return $element
        }
    }
    foreach key $needed {
        if {![dict exists $element $key]} {
            error "$file: garbled, $type without [string toupper $key] in $structure before byte $at"
        }
    }
    set points [expr {[llength [dict get $element xy]] / 2}]
    if {$type eq "SREF" && $points != 1} {
        error "$file: garbled, SREF with $points points in $structure"
    }
    if {$type eq "AREF" && $points != 3} {
        error "$file: garbled, AREF with $points points in $structure"
    }
    if {$type in {BOUNDARY BOX} && $points < 4} {
        error "$file: garbled, $type with $points points in $structure"
    }
    if {$type eq "PATH" && $points < 2} {
        error "$file: garbled, PATH with $points points in $structure"
    }
    if {![dict exists $element datatype]} {
        dict set element datatype [expr {[dict exists $element boxtype] ? [dict get $element boxtype] : 0}]
    }
    return $element
}

# Split a Manhattan polygon into rectangles
proc gds::polygon_rects {points} {
    set count [expr {[llength $points] / 2}]
    set verticals {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        if {$x0 == $x1} {
            if {$y0 != $y1} {
                lappend verticals [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
            }
        } elseif {$y0 != $y1} {
            return -code error "non-Manhattan edge from ($x0, $y0) to ($x1, $y1)"
        }
    }

    # Pair the vertical edges that cross each band (even-odd)
    set ys {}
    foreach edge $verticals {
        lappend ys [lindex $edge 1] [lindex $edge 2]
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set xs {}
        foreach edge $verticals {
            lassign $edge x edge_low edge_high
            if {$edge_low <= $low && $edge_high >= $high} {
                lappend xs $x
            }
        }
        set xs [lsort -integer $xs]
        foreach {left right} $xs {
            if {$left < $right} {
                lappend rects [list $left $low $right $high]
            }
        }
    }
    return $rects
}

# Turn a Manhattan path into rectangles
proc gds::path_rects {element} {
    if {![dict exists $element width] || [dict get $element width] == 0} {
        return {}
    }
    set width [expr {abs([dict get $element width])}]
    set type [expr {[dict exists $element pathtype] ? [dict get $element pathtype] : 0}]
    set half [expr {$width / 2.0}]
    switch -- $type {
        0 {
            set begin 0
            set end 0
        }
        2 {
            set begin $half
            set end $half
        }
        4 {
            set begin [expr {[dict exists $element bgnextn] ? [dict get $element bgnextn] : 0}]
            set end [expr {[dict exists $element endextn] ? [dict get $element endextn] : 0}]
        }
        default {
            return -code error "path type $type has round or unknown ends"
        }
    }
    set points [dict get $element xy]
    set last [expr {[llength $points] / 2 - 2}]
    set rects {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1

        # Extend inner joints by half the width, which fills the square corners
        set start_extension [expr {$i == 0 ? $begin : $half}]
        set end_extension [expr {$i == $last ? $end : $half}]
        if {$y0 == $y1 && $x0 != $x1} {
            set sign [expr {$x1 > $x0 ? 1 : -1}]
            set xa [expr {$x0 - $sign * $start_extension}]
            set xb [expr {$x1 + $sign * $end_extension}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y0 - $half}] \
                [expr {max($xa, $xb)}] [expr {$y0 + $half}]]
        } elseif {$x0 == $x1 && $y0 != $y1} {
            set sign [expr {$y1 > $y0 ? 1 : -1}]
            set ya [expr {$y0 - $sign * $start_extension}]
            set yb [expr {$y1 + $sign * $end_extension}]
            lappend rects [list [expr {$x0 - $half}] [expr {min($ya, $yb)}] \
                [expr {$x0 + $half}] [expr {max($ya, $yb)}]]
        } elseif {$x0 != $x1 || $y0 != $y1} {
            return -code error "non-Manhattan path segment from ($x0, $y0) to ($x1, $y1)"
        }
    }
    return $rects
}

# Build a placement transform from an element's STRANS, MAG and ANGLE
proc gds::placement {file structure element} {
    set flags [expr {[dict exists $element strans] ? [dict get $element strans] : 0}]
    if {$flags & 0x0006} {
        error "$file: absolute magnification or angle in $structure is not supported"
    }
    set magnification [expr {[dict exists $element mag] ? [dict get $element mag] : 1.0}]
    set angle [expr {[dict exists $element angle] ? [dict get $element angle] : 0.0}]
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "$file: placement of [dict get $element sname] in $structure at $angle degrees is not Manhattan"
    }
    if {!($magnification > 0.0)} {
        error "$file: magnification $magnification in $structure"
    }
    return [list [expr {($flags & 0x8000) != 0}] $magnification [expr {int(round($quarter)) % 4}]]
}

# Apply a placement and an offset to a list of rectangles
proc gds::transform_rects {rects transform dx dy file} {
    lassign $transform reflect magnification quarter
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$reflect} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        if {$magnification != 1.0} {
            set scaled {}
            foreach value [list $x0 $y0 $x1 $y1] {
                set product [expr {$value * $magnification}]
                if {abs($product - round($product)) > 1e-6} {
                    error "$file: magnification $magnification puts a corner off the grid"
                }
                lappend scaled [expr {round($product)}]
            }
            lassign $scaled x0 y0 x1 y1
        }
        switch -- $quarter {
            0 {set box [list $x0 $y0 $x1 $y1]}
            1 {set box [list [expr {-$y1}] $x0 [expr {-$y0}] $x1]}
            2 {set box [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]]}
            3 {set box [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]}
        }
        lassign $box x0 y0 x1 y1
        lappend result [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $result
}

# Flatten the rectangles of the given layers under one structure
proc gds::flatten_structure {file library name layers} {
    variable flat
    variable visiting
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    set structures [dict get $library structures]
    if {![dict exists $structures $name]} {
        error "$file: structure $name is referenced but not defined"
    }
    if {[info exists visiting($name)]} {
        error "$file: structure $name contains itself"
    }
    set visiting($name) 1

    set result [dict create]
    foreach layer $layers {
        dict set result $layer {}
    }
    foreach element [dict get $structures $name] {
        set type [dict get $element type]
        if {$type in {BOUNDARY BOX PATH}} {
            set layer [dict get $element layer]/[dict get $element datatype]
            if {$layer ni $layers} {
                continue
            }
            set code [catch {
                if {$type eq "PATH"} {
                    path_rects $element
                } else {
                    polygon_rects [dict get $element xy]
                }
            } rects]
            if {$code} {
                error "$file: $type on layer $layer in $name: $rects"
            }
            dict lappend result $layer {*}$rects
            continue
        }
        if {$type ni {SREF AREF}} {
            continue
        }

        set child [flatten_structure $file $library [dict get $element sname] $layers]
        set transform [placement $file $name $element]
        set points [dict get $element xy]
        if {$type eq "SREF"} {
            set offsets [list [lrange $points 0 1]]
        } else {
            set columns [dict get $element columns]
            set rows [dict get $element rows]
            if {$columns < 1 || $rows < 1} {
                error "$file: AREF of [dict get $element sname] in $name has $columns x $rows places"
            }
            lassign $points x0 y0 xc yc xr yr
            set offsets {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    set x [expr {$x0 + double($xc - $x0) * $column / $columns + double($xr - $x0) * $row / $rows}]
                    set y [expr {$y0 + double($yc - $y0) * $column / $columns + double($yr - $y0) * $row / $rows}]
                    if {abs($x - round($x)) > 1e-6 || abs($y - round($y)) > 1e-6} {
                        error "$file: AREF of [dict get $element sname] in $name puts a place off the grid"
                    }
                    lappend offsets [list [expr {round($x)}] [expr {round($y)}]]
                }
            }
        }
        foreach offset $offsets {
            lassign $offset dx dy
            dict for {layer rects} $child {
                if {[llength $rects]} {
                    dict lappend result $layer {*}[transform_rects $rects $transform $dx $dy $file]
                }
            }
        }
    }
    unset visiting($name)
    set flat($name) $result
    return $result
}

# Read a GDS file and flatten the given layers of its top cell
proc gds::load {file top layers} {
    variable flat
    variable visiting
    array unset flat
    array unset visiting

    set library [read_library $file]
    if {![dict exists $library structures $top]} {
        error "$file: top cell $top not found"
    }
    set shapes [flatten_structure $file $library $top $layers]

    # Double every coordinate so that half of any width in database units is whole
    set result [dict create]
    dict for {layer rects} $shapes {
        set doubled {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            lappend doubled [list [expr {int(round(2 * $x0))}] [expr {int(round(2 * $y0))}] \
                [expr {int(round(2 * $x1))}] [expr {int(round(2 * $y1))}]]
        }
        dict set result $layer $doubled
    }
    array unset flat
    return [dict create unit_um [expr {[dict get $library unit_m] * 1e6 / 2.0}] \
        cells [dict size [dict get $library structures]] layers $result]
}

# Convert a length in um to whole internal units
proc gds::units {length_um unit_um} {
    set value [expr {$length_um / $unit_um}]
    if {abs($value - round($value)) > 1e-6} {
        error "$length_um um is not a whole number of database units"
    }
    return [expr {int(round($value))}]
}

namespace eval region {}

# Merge sorted flat interval lists under a boolean operation
proc region::combine_intervals {a b operation} {
    if {![llength $b]} {
        return [expr {$operation eq "and" ? {} : $a}]
    }
    if {![llength $a]} {
        return [expr {$operation in {or xor} ? $b : {}}]
    }
    set xs [lsort -integer -unique [concat $a $b]]
    set count_a [llength $a]
    set count_b [llength $b]
    set index_a 0
    set index_b 0
    set result {}
    set start ""
    set last [expr {[llength $xs] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set x [lindex $xs $k]
        while {$index_a < $count_a && [lindex $a $index_a+1] <= $x} {
            incr index_a 2
        }
        while {$index_b < $count_b && [lindex $b $index_b+1] <= $x} {
            incr index_b 2
        }
        set in_a [expr {$index_a < $count_a && [lindex $a $index_a] <= $x}]
        set in_b [expr {$index_b < $count_b && [lindex $b $index_b] <= $x}]
        switch -- $operation {
            and {set inside [expr {$in_a && $in_b}]}
            or {set inside [expr {$in_a || $in_b}]}
            not {set inside [expr {$in_a && !$in_b}]}
            xor {set inside [expr {$in_a != $in_b}]}
        }
        if {$inside} {
            if {$start eq ""} {
                set start $x
            }
        } elseif {$start ne ""} {
            lappend result $start $x
            set start ""
        }
    }
    if {$start ne ""} {
        lappend result $start [lindex $xs end]
    }
    return $result
}

# Append a band, joining it to the previous one when they match
proc region::append_band {bands_name low high intervals} {
    upvar 1 $bands_name bands
    if {![llength $intervals]} {
        return
    }
    if {[llength $bands]} {
        lassign [lindex $bands end] last_low last_high last_intervals
        if {$last_high == $low && $last_intervals eq $intervals} {
            lset bands end 1 $high
            return
        }
    }
    lappend bands [list $low $high $intervals]
}

# Merge rectangles into a region of horizontal bands
proc region::from_rects {rects} {
    set ys {}
    set kept {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 < $x1 && $y0 < $y1} {
            lappend kept $rect
            lappend ys $y0 $y1
        }
    }
    if {![llength $kept]} {
        return {}
    }
    set ys [lsort -integer -unique $ys]
    set kept [lsort -integer -index 1 $kept]
    set count [llength $kept]
    set next 0
    set active {}
    set bands {}
    set last [expr {[llength $ys] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set still {}
        foreach rect $active {
            if {[lindex $rect 3] > $low} {
                lappend still $rect
            }
        }
        set active $still
        while {$next < $count && [lindex $kept $next 1] <= $low} {
            lappend active [lindex $kept $next]
            incr next
        }
        if {![llength $active]} {
            continue
        }
        set intervals {}
        set start ""
        foreach rect [lsort -integer -index 0 $active] {
            lassign $rect x0 - x1
            if {$start eq ""} {
                set start $x0
                set end $x1
            } elseif {$x0 <= $end} {
                if {$x1 > $end} {
                    set end $x1
                }
            } else {
                lappend intervals $start $end
                set start $x0
                set end $x1
            }
        }
        lappend intervals $start $end
        append_band bands $low $high $intervals
    }
    return $bands
}

# Combine two regions under and, or, not or xor
proc region::combine {a b operation} {
    if {![llength $a] && $operation in {and not}} {
        return {}
    }
    if {![llength $b]} {
        return [expr {$operation eq "and" ? {} : $a}]
    }
    if {![llength $a]} {
        return $b
    }
    set ys {}
    foreach band [concat $a $b] {
        lappend ys [lindex $band 0] [lindex $band 1]
    }
    set ys [lsort -integer -unique $ys]
    set count_a [llength $a]
    set count_b [llength $b]
    set index_a 0
    set index_b 0
    set bands {}
    set last [expr {[llength $ys] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        while {$index_a < $count_a && [lindex $a $index_a 1] <= $low} {
            incr index_a
        }
        while {$index_b < $count_b && [lindex $b $index_b 1] <= $low} {
            incr index_b
        }
        set intervals_a {}
        if {$index_a < $count_a && [lindex $a $index_a 0] <= $low} {
            set intervals_a [lindex $a $index_a 2]
        }
        set intervals_b {}
        if {$index_b < $count_b && [lindex $b $index_b 0] <= $low} {
            set intervals_b [lindex $b $index_b 2]
        }
        append_band bands $low $high [combine_intervals $intervals_a $intervals_b $operation]
    }
    return $bands
}

# List the rectangles of a region
proc region::rects {region} {
    set rects {}
    foreach band $region {
        lassign $band low high intervals
        foreach {x0 x1} $intervals {
            lappend rects [list $x0 $low $x1 $high]
        }
    }
    return $rects
}

# Widen or narrow every interval of a region by a distance on each side
proc region::resize_x {region distance} {
    set bands {}
    foreach band $region {
        lassign $band low high intervals
        set resized {}
        foreach {x0 x1} $intervals {
            set x0 [expr {$x0 - $distance}]
            set x1 [expr {$x1 + $distance}]
            if {$x0 >= $x1} {
                continue
            }
            if {[llength $resized] && $x0 <= [lindex $resized end]} {
                lset resized end [expr {max($x1, [lindex $resized end])}]
            } else {
                lappend resized $x0 $x1
            }
        }
        append_band bands $low $high $resized
    }
    return $bands
}

# Grow a region by a square of half-side distance, one axis at a time
proc region::grow {region distance} {
    return [resize_x [transpose [resize_x [transpose $region] $distance]] $distance]
}

# Shrink a region by a square of half-side distance, one axis at a time
proc region::shrink {region distance} {
    return [resize_x [transpose [resize_x [transpose $region] -$distance]] -$distance]
}

# Keep the parts of a region that are wider than twice the distance
proc region::open {region distance} {
    set narrowed [resize_x $region -$distance]
    set turned [resize_x [resize_x [transpose $narrowed] -$distance] $distance]
    return [resize_x [transpose $turned] $distance]
}

# Swap x and y
proc region::transpose {region} {
    set rects {}
    foreach rect [rects $region] {
        lassign $rect x0 y0 x1 y1
        lappend rects [list $y0 $x0 $y1 $x1]
    }
    return [from_rects $rects]
}

# Horizontal boundary edges, as dicts of y to intervals facing up and facing down
proc region::horizontal_edges {region} {
    set up [dict create]
    set down [dict create]
    set previous_high ""
    set previous {}
    foreach band $region {
        lassign $band low high intervals
        if {$previous_high ne "" && $previous_high == $low} {
            set top [combine_intervals $previous $intervals not]
            if {[llength $top]} {
                dict set up $low $top
            }
            set bottom [combine_intervals $intervals $previous not]
        } else {
            if {$previous_high ne ""} {
                dict set up $previous_high $previous
            }
            set bottom $intervals
        }
        if {[llength $bottom]} {
            dict set down $low $bottom
        }
        set previous $intervals
        set previous_high $high
    }
    if {[llength $previous]} {
        dict set up $previous_high $previous
    }
    return [list $up $down]
}

# Group the rectangles of a region into connected areas
proc region::components {region} {
    set rects {}
    set band_first {}
    foreach band $region {
        lappend band_first [llength $rects]
        lassign $band low high intervals
        foreach {x0 x1} $intervals {
            lappend rects [list $x0 $low $x1 $high]
        }
    }
    lappend band_first [llength $rects]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }

    # Join rectangles of touching bands whose intervals overlap
    for {set b 0} {$b < [llength $region] - 1} {incr b} {
        if {[lindex $region $b 1] != [lindex $region $b+1 0]} {
            continue
        }
        set i [lindex $band_first $b]
        set i_end [lindex $band_first $b+1]
        set j $i_end
        set j_end [lindex $band_first $b+2]
        while {$i < $i_end && $j < $j_end} {
            set lower [lindex $rects $i]
            set upper [lindex $rects $j]
            if {max([lindex $lower 0], [lindex $upper 0]) < min([lindex $lower 2], [lindex $upper 2])} {
                set root_i [find_root parent $i]
                set root_j [find_root parent $j]
                set parent($root_i) $root_j
            }
            if {[lindex $lower 2] < [lindex $upper 2]} {
                incr i
            } else {
                incr j
            }
        }
    }

    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc region::find_root {parent_name i} {
    upvar 1 $parent_name parent
    set root $i
    while {$parent($root) != $root} {
        set root $parent($root)
    }
    while {$parent($i) != $root} {
        set next $parent($i)
        set parent($i) $root
        set i $next
    }
    return $root
}

# Tell whether two rectangles share area
proc region::overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {max($ax0, $bx0) < min($ax1, $bx1) && max($ay0, $by0) < min($ay1, $by1)}]
}
