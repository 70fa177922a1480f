# Logic bench and reset test
source [file join [file dirname [file normalize [info script]]] .. tcl logic.tcl]

set build [file join $logic::root build logic]

if {[catch {
    logic::build [file join $build make.log]

    # Run the self-checking bench on the column model
    set text [logic::run "the logic bench in Verilator" {failures} \
        [file join $build verilator logic_tb]]
    set failures [logic::figure $text failures]

    # Run the reset test in Icarus
    set text [logic::run "the reset test in Icarus" {reset_unknowns} \
        vvp -n [file join $build logic_reset.vvp]]
    set unknowns [logic::figure $text reset_unknowns]
} message]} {
    puts stderr $message
    exit 1
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
