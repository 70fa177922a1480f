# Corner netlists from signoff

namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {tt ss_3v0_m20c ss_3v0_85c ff_3v6_m20c}

    # what the header and the cell netlist of a corner are made from
    variable sources {
        build/gds/cds_core.gds pdm/ota_sizes.spice signoff/column.toml signoff/column.limits.toml
    }
}

# Folder of a corner's header.spice, cells.spice and .spiceinit
proc corners::folder {corner} {
    variable root
    return [file join $root build corners $corner]
}

# Files that a corner's netlist is older than when it must be taken again
proc corners::inputs {} {
    variable root
    variable sources
    set files [glob -nocomplain [file join $root cells *.spice]]
    foreach source $sources {
        lappend files [file join $root $source]
    }
    return $files
}

# Check whether a corner's files are present and newer than what they are made from
proc corners::current {corner} {
    set folder [folder $corner]
    set oldest ""
    foreach name {header.spice cells.spice .spiceinit} {
        set file [file join $folder $name]
        if {![file isfile $file]} { return 0 }
        set time [file mtime $file]
        if {$oldest eq "" || $time < $oldest} { set oldest $time }
    }
    foreach input [inputs] {
        if {![file exists $input]} {
            error "corners: $input is missing, build it with make all layout"
        }
        if {[file mtime $input] > $oldest} { return 0 }
    }
    return 1
}

# Take a corner's header and cell netlist (extracted core) from signoff sim of trim_span
# signoff empties its output folder on every run, so the corners are taken one at a time
# and each keeps its own folder. -j 1 keeps the corner's crossing rows from running beside it.
proc corners::prepare {corner} {
    variable root
    variable names
    if {$corner ni $names} {
        error "corners: $corner is not one of [join $names {, }]"
    }
    set folder [folder $corner]
    if {[current $corner]} {
        puts "corners: $corner reused from $folder"
        flush stdout
        return [context $corner]
    }

    file mkdir $folder
    set sim [file join $folder sim]
    set log [file join $folder signoff.log]
    puts "corners: signoff sim signoff/column.toml trim_span --corner $corner (log in $log)"
    flush stdout
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/column.toml trim_span --corner $corner -j 1 \
        --out $sim >& $log} message]
    cd $here
    if {$failed} {
        error "corners: signoff sim of trim_span at $corner failed ($message; see $log)"
    }

    set run [file join $sim spec trim_span $corner]
    foreach file [list [file join $run header.spice] [file join $run cells.spice] \
            [file join $sim spice .spiceinit]] {
        if {![file isfile $file]} {
            error "corners: signoff sim at $corner left no [file tail $file] ($file)"
        }
        file copy -force $file $folder
    }
    return [context $corner]
}

# Header, cell netlist, folder and conditions of a prepared corner
proc corners::context {corner} {
    set folder [folder $corner]
    set header [file join $folder header.spice]
    return [dict merge [dict create corner $corner folder $folder header $header \
        netlist [file join $folder cells.spice]] [conditions $header]]
}

# Read the supply, the logic supply and the temperature that a corner's header sets
proc corners::conditions {header} {
    if {![file isfile $header]} {
        error "corners: header $header not found"
    }
    set channel [open $header]
    set text [read $channel]
    close $channel
    set result {}
    foreach {key pattern} {
        supply {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$}
        logic  {^\s*\.param\s+vddd\s*=\s*(\S+)\s*$}
        temp   {^\s*\.temp\s+(\S+)\s*$}
    } {
        set values [regexp -all -inline -line -nocase $pattern $text]
        if {[llength $values] != 2} {
            error "corners: $header sets $key [expr {[llength $values] / 2}] times, not once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "corners: $header gives $key \"$value\", not a number"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# Let ngspice find a corner's .spiceinit, which loads the kit's OSDI models
proc corners::use {corner} {
    global env
    set env(SPICE_USERINIT_DIR) [folder $corner]
}
