# Gain against trim code at the corners
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl production.tcl]
source [file join $here .. tcl corners.tcl]
source [file join $here .. tcl plot.tcl]

set root [file dirname $here]
cd $root
set dir [file join $root build curves]
file mkdir $dir
set corners $corners::names

# Measure one corner: a primer, then a dark and a bright read at every code, in one session
if {[llength $argv] == 1 && [lindex $argv 0] ne "plot"} {
    set corner [lindex $argv 0]
    set folder [file join $dir $corner]
    file mkdir $folder
    corners::use $corner
    set netlists [corners::context $corner]
    set context [dict create dir $folder tag curve \
        header [dict get $netlists header] netlist [dict get $netlists netlist]]
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set gains [production::gains_at $context $codes]
    set channel [open [file join $dir $corner.dat] w]
    foreach code $codes gain $gains {
        puts $channel "$code $gain"
        puts [format "code %2d  gain %.5f  error %+.3f %%" $code $gain [measure::gain_error_pct $gain]]
    }
    close $channel
    exit 0
}

# Measure every corner, unless the argument plot asks only for the plot of the last tables
if {$argv ne "plot"} {
    # Take each corner's header and cell netlist (extracted core) from signoff, one corner at a time
    foreach corner $corners {
        if {[catch {corners::prepare $corner} message]} {
            puts stderr "curves: $message"
            exit 1
        }
    }

    # Limit the corners measured at once, CURVES_JOBS of them (all by default)
    set jobs [llength $corners]
    if {[info exists env(CURVES_JOBS)]} {
        set jobs $env(CURVES_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "curves: CURVES_JOBS is \"$jobs\", not a positive count"
            exit 1
        }
    }

    # Start a corner's child, its output read back when it ends
    proc start_corner {corner} {
        global dir channels outputs
        puts "curves: measuring $corner (log in [file join $dir $corner.log])"
        flush stdout
        set channel [open |[list [info nameofexecutable] [info script] $corner 2>@1] r]
        fconfigure $channel -blocking 0
        set channels($corner) $channel
        set outputs($corner) ""
        fileevent $channel readable [list read_corner $corner]
    }

    # Collect a corner's output, and keep it in its log once the child ends
    proc read_corner {corner} {
        global dir channels outputs failed done
        set channel $channels($corner)
        append outputs($corner) [read $channel]
        if {![eof $channel]} return
        set log [open [file join $dir $corner.log] w]
        puts -nonewline $log $outputs($corner)
        close $log
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            puts stderr "curves: $corner failed: $message"
            set failed 1
        }
        unset channels($corner)
        incr done
    }

    # Measure the corners, at most jobs of them at a time
    array set channels {}
    set failed 0
    set done 0
    set waiting $corners
    while {$done < [llength $corners]} {
        while {[llength $waiting] > 0 && [array size channels] < $jobs} {
            start_corner [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        vwait done
    }
    if {$failed} { exit 1 }
}

# Require a whole table from every corner
foreach corner $corners {
    set table [file join $dir $corner.dat]
    if {![file isfile $table]} {
        puts stderr "curves: $table is missing"
        exit 1
    }
    set channel [open $table]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] != 16} {
        puts stderr "curves: $table holds [llength $rows] codes, not 16"
        exit 1
    }
}

# Plot the transfer with the limits of the trim span
set plot {}
foreach corner $corners {
    lappend plot "'[file join $dir $corner.dat]' using 1:((\$2 / 2.0 - 1.0) * 100.0) with linespoints title '$corner'"
}
set png [file join $root doc gain_vs_code.png]
set script [file join $dir gain.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 640,420 font ',9' noenhanced"
puts $channel "set output '$png'"
puts $channel "set title 'Column gain against trim code (extracted core, make curves)'"
puts $channel "set xlabel 'code'"
puts $channel "set ylabel 'gain error against 2.000 (%)'"
puts $channel "set grid"
puts $channel "set key top right"
puts $channel "plot [join $plot ,],\
    3 with lines dashtype 2 lc rgb 'gray' title '+/-3 %', -3 with lines dashtype 2 lc rgb 'gray' notitle,\
    0 with lines lc rgb 'black' notitle"
close $channel
plot::gnuplot $script
puts "curves: wrote $png"
