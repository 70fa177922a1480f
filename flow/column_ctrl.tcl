# column_ctrl through the stock OpenROAD flow

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period_ns 40.0

    # Liberty files for each timing session: slack at both corners, power at 1.2 V
    variable liberty {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
        typ  sg13g2_stdcell_typ_1p20V_25C.lib
    }
}

source [file join $flow::root tcl measure.tcl]

proc flow::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the last value of one key from a metrics file of the flow
proc flow::value {path key} {
    regsub -all {\W} $key {\\&} quoted
    set matches [regexp -all -inline -- "\"$quoted\"\\s*:\\s*(\[^,\\s\}\]+)" [read_text $path]]
    if {![llength $matches]} {
        error "$path: $key is missing"
    }
    return [lindex $matches end]
}

# Read a count from a metrics file
proc flow::metric {path key} {
    set value [value $path $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "$path, $key: \"$value\" is not a count"
    }
    return $value
}

# Read the figure lines of a timing session's log
proc flow::figures {path names} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^figure (\S+) (\S+)$} $line -> name value]} continue
        if {[dict exists $found $name]} {
            error "$path: $name is printed twice"
        }
        dict set found $name [measure::to_number $value "$path, $name"]
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: $name is missing"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# Check that a slack comes from a timed path, which is shorter than the period
proc flow::slack {value context} {
    variable period_ns
    if {abs($value) >= $period_ns} {
        error "$context: slack $value ns is no timed path"
    }
    return $value
}

# Lines of the bench from the sessions' figures and the routing count
proc flow::lines {sessions violations} {
    set lines {}
    foreach corner {slow fast} {
        foreach check {setup hold} {
            set value [slack [dict get $sessions $corner ${check}_slack_ns] "$corner $check"]
            lappend lines [format "%s_slack_%s_ns = %.3f" $check $corner $value]
        }
    }
    lappend lines "route_violations = $violations"
    lappend lines [format "power_uw = %.2f" [expr {[dict get $sessions typ power_w] * 1e6}]]
    return $lines
}

# Run one step, with its output in a log, and show the log's end when it fails
proc flow::run {log args} {
    set started [clock milliseconds]
    if {[catch {exec {*}$args >& $log}]} {
        if {[file exists $log]} {
            puts stderr [join [lrange [split [string trimright [read_text $log]] \n] end-19 end] \n]
        }
        error "[lindex $args 0] failed, see $log"
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc flow::main {} {
    variable root
    variable liberty
    global env

    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) orfs]
    } else {
        set work [file join $root build flow]
    }

    # Start from an empty work folder
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    # Keep the options of a calling make out of the flow's own
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }

    # Run the flow from synthesis to the final report
    puts "flow: stock flow in $work"
    set seconds [run [file join $work flow.log] make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish]
    puts [format "flow: routed in %.0f s" $seconds]

    set results [file join $work results ihp-sg13g2 column_ctrl base]
    foreach file {6_final.v 6_final.spef} {
        if {![file exists [file join $results $file]]} {
            error "the flow wrote no $file"
        }
    }

    # Time the final netlist and its parasitics with one Liberty corner at a time
    set env(COLUMN_NETLIST) [file join $results 6_final.v]
    set env(COLUMN_SPEF) [file join $results 6_final.spef]
    set env(COLUMN_SDC) [file join $root flow column_ctrl.sdc]
    set sessions {}
    dict for {corner file} $liberty {
        set env(COLUMN_LIBERTY) [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib $file]
        set log [file join $work timing_$corner.log]
        run $log sta -no_init -no_splash -exit [file join $root flow timing.tcl]
        set figures [figures $log {registers setup_slack_ns hold_slack_ns power_w}]
        if {[dict get $figures registers] < 1} {
            error "$log: the netlist holds no register"
        }
        puts [format "flow: %s corner timed, %d registers" $corner [expr {int([dict get $figures registers])}]]
        dict set sessions $corner $figures
    }

    # Count what detailed routing left
    set route [file join $work logs ihp-sg13g2 column_ctrl base 5_2_route.json]
    set violations [expr {[metric $route detailedroute__route__drc_errors] \
        + [metric $route detailedroute__antenna__violating__nets]}]

    # Compare with the flow's own worst slack, taken over both corners in one session
    set report [file join $work logs ihp-sg13g2 column_ctrl base 6_report.json]
    foreach check {setup hold} {
        set own [measure::to_number [value $report finish__timing__${check}__ws] "$report, $check"]
        set worst [expr {min([dict get $sessions slow ${check}_slack_ns], [dict get $sessions fast ${check}_slack_ns])}]
        puts [format "flow: worst %s slack %.3f ns, %.3f ns in the flow's own report" $check $worst $own]
    }

    puts [join [lines $sessions $violations] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
