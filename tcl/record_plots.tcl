# Plots of the model records
set here [file dirname [file normalize [info script]]]
source [file join $here records.tcl]
source [file join $here corners.tcl]
source [file join $here plot.tcl]

set root [file dirname $here]
set records [file join $root build records]
set out [file join $records plots]
file mkdir $out
set doc [file join $root doc]

# Read the numeric rows of a record table
proc table_rows {file width} {
    set rows {}
    foreach line [split [measure::read_file $file "record table"] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "record_plots: $file holds \"$line\", not $width fields"
        }
        lappend rows [measure::to_numbers $fields $file]
    }
    if {[llength $rows] == 0} {
        error "record_plots: $file holds no rows"
    }
    return $rows
}

# Run gnuplot on a script
proc gnuplot {name lines} {
    global out
    set script [file join $out $name.gp]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    plot::gnuplot $script
}

# Gain errors before trim and held after trim, per corner
set before {}
set held {}
foreach corner $corners::names {
    set rows [table_rows [file join $records mc_$corner.dat] 8]
    set errors_before {}
    set errors_held {}
    foreach row $rows {
        lappend errors_before [measure::gain_error_pct [lindex $row 3]]
        lappend errors_held [measure::gain_error_pct [lindex $row 6]]
    }
    dict set before $corner $errors_before
    dict set held $corner $errors_held
}

# Bin both on one axis, with bins of 0.01 % or wider for a wide spread
set all [concat {*}[dict values $before] {*}[dict values $held]]
set low [expr {min(-0.55, [tcl::mathfunc::min {*}$all])}]
set high [expr {max(0.55, [tcl::mathfunc::max {*}$all])}]
set width [expr {max(0.01, ($high - $low) / 200.0)}]
set low [expr {floor($low / $width) * $width - $width}]
set bins [expr {int(ceil(($high - $low) / $width)) + 2}]
set colors [dict create tt #9400d3 ss_3v0_m20c #009e73 ss_3v0_85c #56b4e9 ff_3v6_m20c #e69f00]
set top {}
set bottom {}
set most 0
foreach corner $corners::names {
    foreach {name values} [list before [dict get $before $corner] held [dict get $held $corner]] {
        set data [file join $out mc_${name}_$corner.dat]
        set channel [open $data w]
        foreach {centre count} [records::histogram $values $low $width $bins] {
            puts $channel [format "%.5f %d" $centre $count]
            set most [expr {max($most, $count)}]
        }
        close $channel
        lappend [expr {$name eq "before" ? "top" : "bottom"}] [list $corner $data $values]
    }
}

# Name corners that share a trim condition under one curve, because their columns before
# trim are the same
proc curves {series} {
    set kept {}
    foreach entry $series {
        lassign $entry corner data values
        set found -1
        for {set i 0} {$i < [llength $kept]} {incr i} {
            if {[lindex $kept $i 2] eq $values} { set found $i }
        }
        if {$found >= 0} {
            lset kept $found 0 "[lindex $kept $found 0] = $corner"
        } else {
            lappend kept $entry
        }
    }
    set plot {}
    foreach entry $kept {
        lassign $entry title data
        set color [dict get $::colors [lindex $title 0]]
        lappend plot "'$data' using 1:2 with histeps lc rgb '$color' title '$title'"
    }
    return $plot
}
set top [curves $top]
set bottom [curves $bottom]
set columns [llength [dict get $before tt]]
gnuplot mc_gain [list \
    "set terminal pngcairo size 640,420 font ',9' noenhanced" \
    "set output '[file join $doc mc_gain.png]'" \
    "set multiplot layout 2,1 title 'Gain error over $columns columns with cap_cmim and offset mismatch (model, make records)'" \
    "set grid" "set key top center" "set xrange \[$low:$high\]" "set yrange \[0:[expr {int(1.6 * $most)}]\]" \
    "set ylabel 'columns'" \
    "set arrow 1 from -0.5, graph 0 to -0.5, graph 1 nohead dashtype 2 lc rgb 'gray'" \
    "set arrow 2 from 0.5, graph 0 to 0.5, graph 1 nohead dashtype 2 lc rgb 'gray'" \
    "set title 'before trim: at the code of the column without mismatch, 3.3 V and 27 C'" \
    "plot [join $top ,]" \
    "set title 'after trim at 3.3 V and 27 C, held at the corner'" \
    "set xlabel 'gain error against 2.000 (%)'" \
    "plot [join $bottom ,]" \
    "unset multiplot"]
puts "record_plots: wrote doc/mc_gain.png"

# INL of the ramp at each corner
set plot {}
foreach corner $corners::names {
    set rows [table_rows [file join $records ramp_$corner.dat] 5]
    set data [file join $out ramp_$corner.dat]
    set channel [open $data w]
    foreach row $rows {
        puts $channel [format "%d %.8f" [expr {int([lindex $row 0])}] [lindex $row 4]]
    }
    close $channel
    lappend plot "'$data' using 1:2 with lines lc rgb '[dict get $colors $corner]' title '$corner'"
}
gnuplot ramp_inl [list \
    "set terminal pngcairo size 640,420 font ',9' noenhanced" \
    "set output '[file join $root build records ramp_inl.png]'" \
    "set title 'End-point INL of the 256-level ramp at the trimmed code (model, make records)'" \
    "set xlabel 'level'" "set ylabel 'INL (% of 2 V)'" "set format y '%.1e'" \
    "set grid" "set key top left" "set xrange \[0:255\]" \
    "plot [join $plot ,]"]
puts "record_plots: wrote build/records/ramp_inl.png"
