# CDS core layout picture

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build gds cds_core.gds]
set work [file join $root build gds picture]
set png [file join $root doc cds_core_layout.png]
set width_pixels 700
set kit_tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
if {![file exists $gds]} {
    puts stderr "Error: picture: $gds is missing, run make layout"
    exit 1
}

# Layer colours, painted over a white background
set colours {
    nwell    {245 238 190}
    hvnfet   {200 70 70}    hvpfet   {200 70 70}    poly     {215 90 90}    polycont {90 90 90}
    xpolyres {150 60 40}
    hvndiff  {80 170 80}    hvpdiff  {190 150 60}   hvnsd    {80 170 80}    hvpsd    {190 150 60}
    hvndc    {90 90 90}     hvpdc    {90 90 90}     hvnsc    {90 90 90}     hvpsc    {90 90 90}
    m1       {90 130 230}   v1       {40 40 40}
    m2       {175 110 215}  v2       {40 40 40}
    m3       {70 175 175}   v3       {40 40 40}
    m4       {235 160 60}   v4       {40 40 40}
    m5       {120 190 110}  v5       {40 40 40}
    mim      {225 140 190}  mimcc    {240 190 215}
    m6       {140 175 235}  v6       {40 40 40}
    m7       {150 150 150}
}

# Write a colour map and display styles of the picture's own
# Magic without a display has no layer colours, so its PNM plot draws only the contact crosses. The
# picture therefore loads a copy of the kit's technology whose plot style names these files.
file mkdir $work
set colour_map [open [file join $work picture.cmap] w]
set styles [open [file join $work picture.dstyle] w]
puts $colour_map "255 255 255"
# Magic reads a style section only after a blank line
puts $styles "\ndisplay_styles 7"
set index 1
foreach {layer rgb} $colours {
    puts $colour_map [join $rgb " "]
    puts $styles "$index\t1\t$index\t0\tsolid\t0\t-\tpicture_$layer"
    incr index
}
close $colour_map
close $styles

# Copy the kit's technology with that plot style and its includes made absolute
set input [open $kit_tech]
set lines [split [read $input] \n]
close $input
set tech_copy [file join $work ihp-sg13g2.tech]
set output [open $tech_copy w]
set section ""
foreach line $lines {
    set word ""
    regexp {^\s*(\S+)} $line -> word
    if {[string index $word 0] eq "#"} {
        puts $output $line
        continue
    }
    if {$section eq "plot" && $word ne "end"} continue
    if {$section eq "" && $word ne ""} {
        set section $word
    } elseif {$word eq "end"} {
        if {$section eq "plot"} {
            puts $output "  style pnm"
            puts $output "     color [file join $work picture.cmap]"
            puts $output "     dstyle [file join $work picture.dstyle]"
            foreach {layer rgb} $colours { puts $output "     draw $layer picture_$layer" }
        }
        set section ""
    }
    if {$word eq "include"} {
        regexp {^\s*include\s+(\S+)} $line -> name
        set line "include [file join [file dirname $kit_tech] $name]"
    }
    puts $output $line
}
close $output
tech load $tech_copy -noprompt
puts "picture: loaded $tech_copy"

# Read the core and plot it whole
# The resistors are flattened into the core, where the marks cell's EXTBlock and nSD lie over them, because
# Magic reads a resistor body from GDS only where all its layers meet in one cell.
gds flatglob rhigh*
gds read $gds
load cds_core
select top cell
expand
set pnm [file join $work cds_core.pnm]
file delete $pnm
plot pnm $pnm $width_pixels
if {![file exists $pnm]} {
    puts stderr "Error: picture: Magic wrote no $pnm"
    exit 1
}

# Convert to a PNG of few colours
if {[catch {exec -ignorestderr pnmquant 64 $pnm | pnmtopng -compression 9 > $png} message]} {
    puts stderr "Error: picture: netpbm failed: $message"
    exit 1
}
puts "picture: wrote $png ([expr {[file size $png] / 1024}] kB)"
quit -noprompt
