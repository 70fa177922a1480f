# Column model kT/C noise in testbenches of its own
package require tcltest
namespace import ::tcltest::*

set noise_test_dir [file dirname [file normalize [info script]]]
source [file join $noise_test_dir .. tcl measure.tcl]
set noise_root [file dirname $noise_test_dir]
set noise_work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_noise_test_[pid]]
file mkdir $noise_work
set noise_sources [list [file join $noise_root model column_model.sv] \
    [file join $noise_test_dir cases model_noise_tb.sv]]

# Vod of 0.5 V at code 7 with the model's own parameters and no noise:
# Cs / Cf(7) x a_sh a_sf 0.5 V / (1 + 1 / (A0 beta))
set noise_quiet 0.8251648

# Read the two reads of a run, and require that they differ and that each lies within 1 mV
# (11 sigma of one read) of the read without noise
proc noise_reads {log} {
    set reads [measure::read_log $log {first second}]
    dict with reads {
        if {$first == $second} {
            error "$log: the two noisy reads are identical ($first V), so the model drew no noise"
        }
        foreach read [list $first $second] {
            if {abs($read - $::noise_quiet) > 1e-3} {
                error "$log: a read of $read V lies more than 1 mV from $::noise_quiet V without noise"
            }
        }
    }
    return ok
}

# Run a command into a log, and fail with the log's end
proc noise_exec {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set channel [open $log]
        set lines [lrange [split [string trim [read $channel]] \n] end-5 end]
        close $channel
        error "[lindex $args 0] failed ($message):\n[join $lines \n]"
    }
}

# Build the testbench with one simulator and run it into a log
proc noise_run {simulator {extra {}}} {
    set dir [file join $::noise_work $simulator]
    file mkdir $dir
    set log [file join $dir run.log]
    if {$simulator eq "verilator"} {
        noise_exec [file join $dir build.log] verilator --binary --timing -Wall -Wno-BLKSEQ {*}$extra \
            --top-module model_noise_tb --Mdir $dir -o model_noise_tb --build-jobs 1 \
            -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" {*}$::noise_sources
        noise_exec $log [file join $dir model_noise_tb]
    } else {
        noise_exec [file join $dir build.log] iverilog -g2012 -Wall {*}$extra -s model_noise_tb \
            -o [file join $dir model_noise_tb.vvp] {*}$::noise_sources
        noise_exec $log vvp -n [file join $dir model_noise_tb.vvp]
    }
    return $log
}

puts "model_noise.test: reading a run's log"

test model-noise-log-1 {two different noisy reads around the known quiet read pass} -body {
    set log [file join $noise_work good.log]
    set channel [open $log w]
    puts $channel "first = 0.825429504\nsecond = 0.825105603"
    close $channel
    noise_reads $log
} -result ok

test model-noise-log-repeated {two identical reads fail} -body {
    noise_reads [file join $noise_test_dir cases model_noise_repeated.log]
} -returnCodes error -match glob -result {*identical*}

test model-noise-log-missing {a run without its second read fails} -body {
    noise_reads [file join $noise_test_dir cases model_noise_missing.log]
} -returnCodes error -match glob -result {*second is missing*}

test model-noise-log-gain {reads at twice the gain fail} -body {
    noise_reads [file join $noise_test_dir cases model_noise_gain.log]
} -returnCodes error -match glob -result {*1.646729208 V lies more than 1 mV*}

test model-noise-log-sign {reads of the opposite sign fail} -body {
    noise_reads [file join $noise_test_dir cases model_noise_sign.log]
} -returnCodes error -match glob -result {*-0.823564604 V lies more than 1 mV*}

puts "model_noise.test: Verilator"

test model-noise-verilator {two reads of one level differ under Verilator} -body {
    noise_reads [noise_run verilator]
} -result ok

puts "model_noise.test: Icarus"

test model-noise-icarus {two reads of one level differ under Icarus} -body {
    noise_reads [noise_run icarus]
} -result ok

file delete -force $noise_work
cleanupTests
