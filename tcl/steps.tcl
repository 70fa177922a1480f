# Progress, figures and CPU time of long runs

# Report a step's progress
proc say {text} {
    puts $text
    flush stdout
}

# Write name = value lines
proc write_figures {file figures} {
    set channel [open $file w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
}

# CPU seconds of this process and of the children that it has waited for
proc cpu_seconds {} {
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}
