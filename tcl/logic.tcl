# Logic bench runner

namespace eval logic {
    namespace export build run figure

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Build the bench and the reset test, keeping the compiler output in a log
proc logic::build {log} {
    variable root
    puts "logic: make logic-bench (log in $log)"
    flush stdout
    file mkdir [file dirname $log]
    if {[catch {exec make -C $root logic-bench >$log 2>@1}]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        error "logic: make logic-bench failed: [join [lrange $lines end-9 end] "\n"]"
    }
}

# Run a simulation and echo its lines as they come. Figure lines are held back,
# because the runner prints each figure once.
proc logic::run {label names args} {
    puts "logic: running $label"
    flush stdout
    set channel [open |[list {*}$args 2>@1] r]
    set text ""
    while {[gets $channel line] >= 0} {
        append text $line "\n"
        set held 0
        foreach name $names {
            if {[string match "$name =*" $line]} { set held 1 }
        }
        if {!$held} {
            puts "  $line"
            flush stdout
        }
    }
    if {[catch {close $channel} message]} {
        error "logic: $label stopped with an error: $message"
    }
    return $text
}

# Return the one count that a simulation printed as "name = N"
proc logic::figure {text name} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "logic: no \"$name = N\" line"
    }
    if {[llength $values] > 2} {
        error "logic: [expr {[llength $values] / 2}] lines of $name"
    }
    set value [string trim [lindex $values 1]]
    if {![regexp {^[0-9]+$} $value]} {
        error "logic: $name is \"$value\", not a count"
    }
    return [scan $value %d]
}
