# Record figures of the column model

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # cap_cmim: area and edge capacitance of the kit's model, and its mismatch of 1 % over
    # the square root of the area in um2
    variable cap_area_f_per_um2 1.5e-15
    variable cap_edge_f_per_um 40e-18
    variable cap_mismatch 0.01
}

# Count, mean, sample sigma, least and largest of a list of numbers
proc records::stats {values context} {
    set values [measure::to_numbers $values $context]
    set count [llength $values]
    if {$count < 2} {
        error "$context: $count values, at least 2 are needed for a spread"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]]
}

# Root mean square about the mean
proc records::rms_about_mean {values context} {
    set values [measure::to_numbers $values $context]
    set count [llength $values]
    if {$count < 2} {
        error "$context: $count values, at least 2 are needed for an rms"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [expr {sqrt($squares / $count)}]
}

# Dynamic range in dB of a full scale against an rms noise, both in volts
proc records::dynamic_range_db {fullscale noise} {
    set fullscale [measure::to_number $fullscale dynamic_range_db]
    set noise [measure::to_number $noise dynamic_range_db]
    if {$fullscale <= 0.0 || $noise <= 0.0} {
        error "dynamic_range_db: full scale $fullscale V and noise $noise V must be positive"
    }
    return [expr {20.0 * log10($fullscale / $noise)}]
}

# Count values in equal bins from low, and return the bin centres and counts
proc records::histogram {values low width bins} {
    if {$width <= 0.0 || $bins < 1} {
        error "histogram: bin width $width and count $bins must be positive"
    }
    set counts [lrepeat $bins 0]
    foreach value [measure::to_numbers $values histogram] {
        set bin [expr {int(floor(($value - $low) / $width))}]
        if {$bin < 0 || $bin >= $bins} {
            error "histogram: $value lies outside $low to [expr {$low + $bins * $width}]"
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set result {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        lappend result [expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin]
    }
    return $result
}

# Read a parameter file of the model into a dict, requiring every name once
proc records::read_parameters {file} {
    set text [measure::read_file $file "parameter file"]
    set parameters [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$file line $line_number: \"$line\" is not \"name value\""
        }
        lassign $words name value
        if {$name ni $model::names} {
            error "$file line $line_number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$file line $line_number: $name is given twice"
        }
        dict set parameters $name [measure::to_number $value "$file line $line_number"]
    }
    foreach name $model::names {
        if {![dict exists $parameters $name]} {
            error "$file: parameter $name is missing"
        }
    }
    return $parameters
}

# Capacitance of one cap_cmim instance drawn w by l um
proc records::instance_capacitance {width length} {
    variable cap_area_f_per_um2
    variable cap_edge_f_per_um
    return [expr {$cap_area_f_per_um2 * $width * $length + $cap_edge_f_per_um * 2.0 * ($width + $length)}]
}

# Relative mismatch sigma of one cap_cmim instance drawn w by l um
proc records::instance_sigma {width length} {
    variable cap_mismatch
    return [expr {$cap_mismatch / sqrt($width * $length)}]
}

# Sizes of the cap_cmim instances of one side: Cs, the Cf0 pieces and the units of each
# code bit, each a list of {w l} pairs in um. The schematic is checked against the sizes
# that the layout script draws.
proc records::drawn_capacitors {{trim cells/cf_trim.spice} {stage cells/cds_stage.spice}
        {layout layout/cds_core.tcl}} {
    variable root
    set sizes [dict create cs {} cf0 {} bit0 {} bit1 {} bit2 {} bit3 {}]

    # Read the instances of the trim array and the stage
    foreach {file pattern group} [list \
            $trim {^\s*xcf0_(\d+)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} cf0 \
            $trim {^\s*xcu(\d)_\d+\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} bit \
            $stage {^\s*xcs_(sig)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} cs] {
        set text [measure::read_file [file join $root $file] netlist]
        foreach {- index width length} [regexp -all -inline -line -nocase $pattern $text] {
            set key [expr {$group eq "bit" ? "bit$index" : $group}]
            if {![dict exists $sizes $key]} {
                error "records: $file has a unit of bit $index, which the code does not have"
            }
            dict lappend sizes $key [list $width $length]
        }
    }
    foreach {key count} {cs 1 cf0 4 bit0 1 bit1 2 bit2 4 bit3 8} {
        if {[llength [dict get $sizes $key]] != $count} {
            error "records: found [llength [dict get $sizes $key]] cap_cmim instances for $key, not $count"
        }
    }

    # Require the layout to draw the same Cf0 piece and unit
    set text [measure::read_file [file join $root $layout] "layout script"]
    if {![regexp -line {^\s*set cf0_side\s+([0-9.]+)\s*$} $text -> cf0_side]} {
        error "records: $layout sets no cf0_side"
    }
    if {![regexp -line {^\s*set cf0_length\s+([0-9.]+)\s*$} $text -> cf0_length]} {
        error "records: $layout sets no cf0_length"
    }
    if {![regexp -line {set unit_cell \[apply \$generate cap_cmim w ([0-9.]+) l ([0-9.]+)} $text \
            -> unit_width unit_length]} {
        error "records: $layout draws no unit cell"
    }
    foreach size [dict get $sizes cf0] {
        if {[lindex $size 0] != $cf0_side || [lindex $size 1] != $cf0_length} {
            error "records: a Cf0 piece is $size um in the schematic and $cf0_side x $cf0_length um in the layout"
        }
    }
    foreach key {bit0 bit1 bit2 bit3} {
        foreach size [dict get $sizes $key] {
            if {[lindex $size 0] != $unit_width || [lindex $size 1] != $unit_length} {
                error "records: a unit of $key is $size um in the schematic and $unit_width x $unit_length um in the layout"
            }
        }
    }
    return $sizes
}

# Map a count to a seed of the model's kT/C draw
# The model takes its seed as the starting state of its generator. Counts are spread over
# the seeds, so that runs of neighbouring columns do not start from neighbouring states.
proc records::spread_seed {count} {
    if {![string is double -strict $count] || $count < 0 || $count != floor($count)} {
        error "spread_seed: $count is not a count"
    }
    return [expr {1 + (wide($count) * 1103515245 + 12345) % 2147483646}]
}

# Draw a standard normal number from the seeded rand()
proc records::normal {} {
    set first [expr {rand()}]
    while {$first == 0.0} { set first [expr {rand()}] }
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * rand())}]
}

# Draw the capacitor mismatch of one column, both sides, and its offset
# Returns cs_scale (Cs of the two samples as they act together), the changes of cf0 and
# of each code bit in F, and z_offset, a standard normal draw for the offset.
proc records::column_draw {sizes} {
    # Cs_sig and Cs_rst
    lassign [lindex [dict get $sizes cs] 0] width length
    set sigma [instance_sigma $width $length]
    set sig [expr {1.0 + $sigma * [normal]}]
    set rst [expr {1.0 + $sigma * [normal]}]
    set draw [dict create cs_scale [expr {2.0 * $sig * $rst / ($sig + $rst)}]]

    # Cf0 pieces and code units of side a, then side b
    foreach key {cf0 bit0 bit1 bit2 bit3} { set change($key) 0.0 }
    foreach side {a b} {
        foreach key {cf0 bit0 bit1 bit2 bit3} {
            foreach size [dict get $sizes $key] {
                lassign $size width length
                set change($key) [expr {$change($key) + [instance_capacitance $width $length] \
                    * [instance_sigma $width $length] * [normal]}]
            }
        }
    }

    # Average the two sides, because Vod takes both outputs' steps
    dict set draw cf0 [expr {$change(cf0) / 2.0}]
    foreach key {bit0 bit1 bit2 bit3} name {dc1 dc2 dc4 dc8} {
        dict set draw $name [expr {$change($key) / 2.0}]
    }
    dict set draw z_offset [normal]
    return $draw
}

# Gain of the charge transfer with both sides drawn apart, for an ideal OTA
# Vod moves by Cs_sig Cs_rst / (Cs_sig + Cs_rst) (1 / Cf_a + 1 / Cf_b) per volt of Vrst - Vsig.
proc records::two_side_gain {cs_sig cs_rst cf_a cf_b} {
    return [expr {$cs_sig * $cs_rst / ($cs_sig + $cs_rst) * (1.0 / $cf_a + 1.0 / $cf_b)}]
}

# Parameters of one drawn column from a nominal set
proc records::column_parameters {nominal draw offset_sigma} {
    set parameters $nominal
    dict set parameters cs [expr {[dict get $nominal cs] * [dict get $draw cs_scale]}]
    foreach name {cf0 dc1 dc2 dc4 dc8} {
        dict set parameters $name [expr {[dict get $nominal $name] + [dict get $draw $name]}]
    }
    dict set parameters vos [expr {[dict get $nominal vos] + $offset_sigma * [dict get $draw z_offset]}]
    return $parameters
}

# Copy a corner header onto its process's mismatch models with one seed
proc records::mismatch_header {header seed file} {
    set text [measure::read_file $header header]
    set count [regsub -all -line {^(\.lib\s+\S+/cornerMOS[hl]v\.lib\s+mos_(tt|ss|ff|sf|fs))\s*$} \
        $text {\1_mismatch} text]
    if {$count != 2} {
        error "records: $header names $count MOS corner libraries, not the hv and lv ones"
    }
    if {[regsub -line {^(\.option\s.*\m)seed=\d+} $text "\\1seed=$seed" text] != 1} {
        error "records: $header sets no .option seed"
    }
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Spread of the gain error before and after trim, the codes and the offset of a Monte Carlo table
proc records::mc_figures {file} {
    set text [measure::read_file $file "Monte Carlo table"]
    foreach name {codes ranges before zero trimmed held offsets} { set $name {} }
    foreach line [split $text \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "$file: \"$line\" does not hold 8 fields"
        }
        lassign [measure::to_numbers $fields $file] - code range gain_before gain_zero gain_trimmed gain_held offset
        lappend codes [expr {int($code)}]
        lappend ranges [expr {int($range)}]
        lappend before [measure::gain_error_pct $gain_before]
        lappend zero [measure::gain_error_pct $gain_zero]
        lappend trimmed [measure::gain_error_pct $gain_trimmed]
        lappend held [measure::gain_error_pct $gain_held]
        lappend offsets $offset
    }
    set figures [dict create columns [llength $codes]]
    foreach {name values unit} [list before $before pct zero $zero pct trimmed $trimmed pct \
            held $held pct offset $offsets mv] {
        set spread [records::stats $values "$file $name"]
        dict set figures ${name}_mean_$unit [format %.4f [dict get $spread mean]]
        dict set figures ${name}_sigma_$unit [format %.4f [dict get $spread sigma]]
        dict set figures ${name}_worst_$unit [format %.4f [measure::worst $values absmax]]
    }
    set over 0
    foreach error $held {
        if {abs($error) > 0.5} { incr over }
    }
    dict set figures held_over_limit_columns $over
    dict set figures out_of_range_pct [format %.3f [expr {100.0 * [tcl::mathop::+ {*}$ranges] / [llength $ranges]}]]
    foreach code [lsort -integer -unique $codes] {
        dict set figures code_${code}_columns [llength [lsearch -all -exact $codes $code]]
    }
    return $figures
}
