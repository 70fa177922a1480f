# Measurement known answers
package require tcltest
namespace import ::tcltest::*

set measure_test_dir [file dirname [file normalize [info script]]]
source [file join $measure_test_dir .. tcl measure.tcl]
set measure_cases [file join $measure_test_dir cases]

proc measure_case {name} {
    return [file join $::measure_cases $name]
}

# Compare within an absolute tolerance
proc measure_near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual, expected $expected +/- $tolerance"
}

# Sample an exponential step response on a regular grid
proc measure_exponential_step {start final t_step tau t_end sample} {
    set times {}
    set values {}
    set count [expr {int(round($t_end / $sample))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $sample}]
        lappend times $t
        if {$t <= $t_step} {
            lappend values $start
        } else {
            lappend values [expr {$final + ($start - $final) * exp(-($t - $t_step) / $tau)}]
        }
    }
    return [list $times $values]
}

puts "measure.test: read_log"

test read_log-good-1 {meas, print and echo lines of one log} -body {
    measure::read_log [measure_case measure_read.log] {vcol_shs vcol_shr tcross vavg trise v(outp) gain.vod}
} -result {vcol_shs 1.934 vcol_shr 2.0125 tcross 1.69816e-6 vavg 0.5645637 trise 1.234e-7 v(outp) 2.14 gain.vod -0.8}

test read_log-good-2 {names match without regard to case} -body {
    measure::read_log [measure_case measure_read.log] {VCOL_SHS}
} -result {VCOL_SHS 1.934}

test read_log-good-3 {a failed measure of another name leaves the rest readable} -body {
    measure::read_log [measure_case measure_meas_failed.log] {vcol_shs}
} -result {vcol_shs 1.934}

test read_log-missing-1 {a name absent from the log} -body {
    measure::read_log [measure_case measure_missing.log] {vcol_shs vcol_shr vod}
} -returnCodes error -match glob -result {*measure_missing.log: vcol_shr is missing from the log}

test read_log-garbled-1 {a garbled number} -body {
    measure::read_log [measure_case measure_garbled.log] {vcol_shr vcol_shs}
} -returnCodes error -match glob -result {*measure_garbled.log line 2, vcol_shs: "1.93.4e+00" is not a finite number}

test read_log-duplicate-1 {a name printed twice} -body {
    measure::read_log [measure_case measure_duplicate.log] {vcol_shr vcol_shs}
} -returnCodes error -match glob -result {*measure_duplicate.log: vcol_shs is printed 2 times (lines 2, 4)}

test read_log-duplicate-2 {a name requested twice} -body {
    measure::read_log [measure_case measure_read.log] {vcol_shs VCOL_SHS}
} -returnCodes error -match glob -result {*measure_read.log: VCOL_SHS is requested twice}

test read_log-empty-1 {an empty log} -body {
    measure::read_log [measure_case measure_empty.log] {vcol_shs}
} -returnCodes error -match glob -result {*measure_empty.log: log is empty}

test read_log-absent-1 {a log that does not exist} -body {
    measure::read_log [measure_case measure_absent.log] {vcol_shs}
} -returnCodes error -match glob -result {*measure_absent.log: log not found}

test read_log-names-1 {no names requested} -body {
    measure::read_log [measure_case measure_read.log] {}
} -returnCodes error -match glob -result {*measure_read.log: no names requested from the log}

foreach {name text} {
    vod_nan nan
    vod_negative_nan -nan
    vod_inf -inf
    vod_complex 0.000000e+00,1.000000e+00
    vod_empty {}
    vod_overflow 1.0e+999
} {
    test read_log-finite-$name "$name is not a finite number" -body {
        measure::read_log [measure_case measure_not_finite.log] [list vod_good $name]
    } -returnCodes error -match glob -result "*measure_not_finite.log line *, $name: \"$text\" is not a finite number"
}

test read_log-failed-1 {a measure that ngspice flags with an error line} -body {
    measure::read_log [measure_case measure_meas_failed.log] {vcol_shs vod_amp}
} -returnCodes error -match glob -result {*measure_meas_failed.log: ngspice flags vod_amp as failed (line 6: Error: measure  vod_amp  find(AT) : out of interval)}

test read_log-failed-2 {a measure that ngspice flags as failed without an error line} -body {
    measure::read_log [measure_case measure_meas_failed.log] {tsettle}
} -returnCodes error -match glob -result {*measure_meas_failed.log: ngspice flags tsettle as failed (line 9: meas tran tsettle *failed!)}

test read_log-aborted-1 {a transient that stopped early fails every name} -body {
    measure::read_log [measure_case measure_aborted.log] {vcol_shs}
} -returnCodes error -match glob -result {*measure_aborted.log: simulation failed before vcol_shs could be read (line 2: doAnalyses: TRAN:  Timestep too small*)}

puts "measure.test: read_table"

test read_table-pairs-1 {x y pairs as wrdata writes them} -body {
    measure::read_table [measure_case measure_pairs.txt] {col vod}
} -result {x {0.0 1e-9 2e-9} col {1.0 1.1 1.2} vod {-1.0 -0.9 -0.8}}

test read_table-single-1 {one scale column with a header line} -body {
    measure::read_table [measure_case measure_single.txt] {col vod}
} -result {x {0.0 1e-9 2e-9} col {1.0 1.1 1.2} vod {-1.0 -0.9 -0.8}}

test read_table-columns-1 {a column count that fits neither layout} -body {
    measure::read_table [measure_case measure_pairs.txt] {col vod outp outn}
} -returnCodes error -match glob -result {*measure_pairs.txt line 1: 4 fields fit neither x y pairs nor one scale column for 4 columns (col vod outp outn)}

test read_table-header-1 {a header that names fewer columns than the data} -body {
    measure::read_table [measure_case measure_header.txt] {col vod}
} -returnCodes error -match glob -result {*measure_header.txt line 2: 3 fields under a header of 2 names}

test read_table-ragged-1 {a short line} -body {
    measure::read_table [measure_case measure_ragged.txt] {col vod}
} -returnCodes error -match glob -result {*measure_ragged.txt line 2: ragged line with 3 fields, the first row has 4}

test read_table-garbled-1 {a garbled number} -body {
    measure::read_table [measure_case measure_garbled.txt] {col vod}
} -returnCodes error -match glob -result {*measure_garbled.txt line 2: "1.1000x000e+00" is not a finite number}

test read_table-scale-1 {pairs whose scales differ} -body {
    measure::read_table [measure_case measure_scale.txt] {col vod}
} -returnCodes error -match glob -result {*measure_scale.txt line 2: scale of vod (1.5e-9) differs from the first scale (1e-9)}

test read_table-empty-1 {an empty table} -body {
    measure::read_table [measure_case measure_empty.log] {col vod}
} -returnCodes error -match glob -result {*measure_empty.log: table is empty}

test read_table-absent-1 {a table that does not exist} -body {
    measure::read_table [measure_case measure_absent.txt] {col vod}
} -returnCodes error -match glob -result {*measure_absent.txt: table not found}

puts "measure.test: gain"

test gain-1 {gain of exactly 2.000 from a dark and a bright read} -body {
    format %.6f [measure::gain 1.90 2.00 -0.80 1.40 2.00 0.20]
} -result 2.000000

test gain-2 {gain of 1.990 is 0.5 % low} -body {
    set gain [measure::gain 1.90 2.00 -0.80 1.40 2.00 0.195]
    list [format %.6f $gain] [format %.4f [measure::gain_error_pct $gain]] [format %.4f [measure::gain_error_abs_pct $gain]]
} -result {1.990000 -0.5000 0.5000}

test gain-3 {gain of 2.010 is 0.5 % high} -body {
    format %.4f [measure::gain_error_pct 2.010]
} -result 0.5000

test gain-4 {gain error against another nominal} -body {
    format %.4f [measure::gain_error_pct 1.990 1.980]
} -result 0.5051

test gain-5 {reads given bright first} -body {
    measure::gain 1.40 2.00 0.20 1.90 2.00 -0.80
} -returnCodes error -match glob -result {gain: input difference between the reads is -0.5* V, must be positive*}

test gain-6 {reset and signal levels swapped in both reads} -body {
    measure::gain 2.00 1.90 -0.80 2.00 1.40 0.20
} -returnCodes error -match glob -result {gain: input difference between the reads is -0.5* V*}

test gain-7 {two equal reads} -body {
    measure::gain 1.90 2.00 -0.80 1.90 2.00 -0.80
} -returnCodes error -match glob -result {gain: input difference between the reads is 0.0 V*}

test gain-8 {a garbled level} -body {
    measure::gain 1.90 2.00 -0.80 1.40 2,00 0.20
} -returnCodes error -match glob -result {gain: "2,00" is not a finite number}

puts "measure.test: inl_pct_fs"

# Transfer of gain 1.99 and offset 0.01 with the mid point bent 2 mV down
set inl_inputs {0.0 0.25 0.5 0.75 1.0}
set inl_outputs {}
foreach input $inl_inputs bend {0.0 0.0005 -0.002 0.001 0.0} {
    lappend inl_outputs [expr {-0.99 + 1.99 * $input + $bend}]
}

test inl-1 {bent point in sorted order} -body {
    measure_near [measure::inl_pct_fs $inl_inputs $inl_outputs] 0.1 1e-9
} -result ok

test inl-2 {bent point in shuffled order} -body {
    set order {3 0 4 2 1}
    measure_near [measure::inl_pct_fs [lmap i $order {lindex $inl_inputs $i}] [lmap i $order {lindex $inl_outputs $i}]] 0.1 1e-9
} -result ok

test inl-3 {bent point in reversed order against 1 V full scale} -body {
    measure_near [measure::inl_pct_fs [lreverse $inl_inputs] [lreverse $inl_outputs] 1.0] 0.2 1e-9
} -result ok

test inl-4 {straight line with gain and offset} -body {
    measure_near [measure::inl_pct_fs {0.8 0.1 0.45} {0.6 -0.8 -0.1}] 0.0 1e-9
} -result ok

test inl-5 {two points} -body {
    measure::inl_pct_fs {0.0 1.0} {-1.0 1.0}
} -returnCodes error -result {inl_pct_fs: 2 points, at least 3 are needed}

test inl-6 {unequal list lengths} -body {
    measure::inl_pct_fs {0.0 0.5 1.0} {-1.0 0.0}
} -returnCodes error -result {inl_pct_fs: 3 inputs and 2 outputs}

test inl-7 {repeated input} -body {
    measure::inl_pct_fs {0.0 0.5 1.0 0.5} {-1.0 0.0 1.0 0.001}
} -returnCodes error -result {inl_pct_fs: input 0.5 is repeated}

puts "measure.test: inl_curve"

test inl-curve-1 {a bow of 0.04 x (1 - x) on a gain of 2 is +0.5 % of 2 V at mid-scale} -body {
    set inputs {0 0.25 0.5 0.75 1}
    set outputs {}
    foreach x $inputs { lappend outputs [expr {2.0 * $x + 0.04 * $x * (1.0 - $x)}] }
    set curve [measure::inl_curve $inputs $outputs]
    list [measure_near [lindex $curve 2] 0.5 1e-9] [measure_near [lindex $curve 1] 0.375 1e-9] \
        [measure_near [lindex $curve 0] 0.0 1e-12] [measure_near [lindex $curve end] 0.0 1e-12] \
        [measure_near [measure::worst $curve absmax] [measure::inl_pct_fs $inputs $outputs] 1e-12]
} -result {ok ok ok ok ok}

test inl-curve-2 {a bow the other way gives a negative INL} -body {
    measure_near [lindex [measure::inl_curve {0 0.5 1} {-1.0 -0.01 1.0}] 1] -0.5 1e-9
} -result ok

test inl-curve-3 {points given falling come back in the order of rising input} -body {
    set curve [measure::inl_curve {1 0.5 0} {1.0 -0.01 -1.0} 1.0]
    list [measure_near [lindex $curve 1] -1.0 1e-9] [measure_near [lindex $curve 0] 0.0 1e-12]
} -result {ok ok}

test inl-curve-4 {a repeated input fails} -body {
    measure::inl_curve {0 0.5 0.5 1} {0 1 1 2}
} -returnCodes error -result {inl_curve: input 0.5 is repeated}

test inl-curve-5 {unequal lists fail} -body {
    measure::inl_curve {0 0.5 1} {0 1}
} -returnCodes error -result {inl_curve: 3 inputs and 2 outputs}

puts "measure.test: settle_time"

# Settling to 0.1 % takes tau ln(1000)
set settle_tau 20.0
set settle_expected [expr {$settle_tau * log(1000.0)}]

test settle-1 {rising exponential step, times in ns} -body {
    lassign [measure_exponential_step 0.5 2.0 100.0 $settle_tau 400.0 0.5] times values
    measure_near [measure::settle_time $times $values 2.0 0.001 100.0] $settle_expected 0.01
} -result ok

test settle-2 {falling exponential step, times in s} -body {
    lassign [measure_exponential_step 1.5 0.5 100e-9 [expr {$settle_tau * 1e-9}] 400e-9 0.5e-9] times values
    measure_near [measure::settle_time $times $values 0.5 0.001 100e-9] [expr {$settle_expected * 1e-9}] 0.01e-9
} -result ok

test settle-3 {the last entry into the band counts, not the first} -body {
    set times {0 2 10 20 25 30 50}
    set values {0.0 0.0 1.0 1.0 1.03 1.0 1.0}
    measure_near [measure::settle_time $times $values 1.0 0.01 1.0] [expr {25.0 + 5.0 * 2.0 / 3.0 - 1.0}] 1e-9
} -result ok

test settle-4 {undershoot below the band after a rising step} -body {
    set times {0 10 20 30 40}
    set values {0.0 1.0 0.96 1.0 1.0}
    measure_near [measure::settle_time $times $values 1.0 0.02 0.0] 25.0 1e-9
} -result ok

test settle-5 {a record that ends outside the band} -body {
    lassign [measure_exponential_step 0.5 2.0 100.0 $settle_tau 200.0 0.5] times values
    measure::settle_time $times $values 2.0 0.001 100.0
} -returnCodes error -match glob -result {settle_time: waveform never settles within 0.001 of the step by the end of the record*}

test settle-6 {a step time outside the record} -body {
    measure::settle_time {0 1 2} {0 1 1} 1.0 0.01 5.0
} -returnCodes error -result {settle_time: step time 5.0 lies outside the record (0.0 to 2.0)}

test settle-7 {times that do not rise} -body {
    measure::settle_time {0 2 1 3} {0 1 1 1} 1.0 0.01 0.0
} -returnCodes error -result {settle_time: times do not rise at sample 2 (1.0)}

test settle-8 {no step} -body {
    measure::settle_time {0 1 2} {1 1 1} 1.0 0.01 0.5
} -returnCodes error -match glob -result {settle_time: step size is zero*}

puts "measure.test: lag_pct_fs"

test lag-1 {dark read after bright above dark after dark} -body {
    measure_near [measure::lag_pct_fs -0.799 -0.800] 0.05 1e-9
} -result ok

test lag-2 {arguments in the other order} -body {
    measure_near [measure::lag_pct_fs -0.800 -0.799] 0.05 1e-9
} -result ok

test lag-3 {against 1 V full scale} -body {
    measure_near [measure::lag_pct_fs -0.799 -0.800 1.0] 0.1 1e-9
} -result ok

puts "measure.test: rss"

test rss-1 {3, 4 and 12 sum to 13} -body {
    measure_near [measure::rss {kt_c_sig 3 kt_c_rst 4 ota 12}] 13.0 1e-12
} -result ok

test rss-2 {a negative term} -body {
    measure::rss {kt_c_sig 3 ota -4}
} -returnCodes error -result {rss: term ota is negative (-4.0)}

test rss-3 {a term that is not a number} -body {
    measure::rss {kt_c_sig 3 ota 4uV}
} -returnCodes error -result {rss term ota: "4uV" is not a finite number}

test rss-4 {no terms} -body {
    measure::rss {}
} -returnCodes error -result {rss: no terms}

puts "measure.test: worst"

foreach {name values} {forward {0.2 -0.7 0.5} reverse {0.5 -0.7 0.2}} {
    test worst-max-$name "max in $name order" -body {
        measure::worst $values max
    } -result 0.5
    test worst-min-$name "min in $name order" -body {
        measure::worst $values min
    } -result -0.7
    test worst-absmax-$name "absmax in $name order keeps the sign" -body {
        measure::worst $values absmax
    } -result -0.7
}

test worst-absmax-positive {absmax picks the largest magnitude, not the lowest value} -body {
    list [measure::worst {0.7 -0.2} absmax] [measure::worst {-0.2 0.7} absmax]
} -result {0.7 0.7}

test worst-empty {empty list} -body {
    measure::worst {} max
} -returnCodes error -result {worst: empty list of values}

test worst-mode {unknown mode} -body {
    measure::worst {1 2} mean
} -returnCodes error -result {worst: mode "mean" is not max, min or absmax}

test read-file-binary-1 {a binary read keeps every byte, line ends and blanks too} -body {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_binary_[pid].bin]
    set channel [open $path wb]
    puts -nonewline $channel "\x00\x06\r\n \x00"
    close $channel
    set data [measure::read_file $path "binary file" binary]
    file delete $path
    list [string length $data] [binary encode hex $data]
} -result {6 00060d0a2000}

test read-file-binary-2 {an empty binary file fails} -body {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_empty_[pid].bin]
    close [open $path wb]
    catch {measure::read_file $path "binary file" binary} message
    file delete $path
    set message
} -match glob -result {*: binary file is empty}

cleanupTests
