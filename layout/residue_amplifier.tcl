set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
file mkdir $build
cd $build
file delete -force residue_amplifier.mag residue_amplifier.gds

crashbackups stop
drc off
units microns
load residue_amplifier -silent
select top cell
erase *

set gap 4.0
set shelf_y 0.0
set shelf_top 0.0
set cursor 0.0

# each device is drawn at the origin, then moved to the shelf's cursor by its real extent;
# gates are contacted on li only, because a lone metal1 gate pad is under the minimum area
proc device {generator name args} {
    global gap shelf_y shelf_top cursor
    box position 0 0
    if {[string match *fet* $generator]} { lappend args viagate 0 }
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to $cursor $shelf_y
    set ::left($name) $cursor
    set cursor [expr {$cursor + ($x1 - $x0) + $gap}]
    set shelf_top [expr {max($shelf_top, $shelf_y + ($y1 - $y0))}]
    select clear
}

proc shelf {} {
    global gap shelf_y shelf_top cursor
    set shelf_y [expr {$shelf_top + 2 * $gap}]
    set shelf_top $shelf_y
    set cursor 0.0
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# port pad on metal2, labelled in the top cell
proc port_pad {name x y} {
    rect metal2 $x $y [expr {$x + 2}] [expr {$y + 2}]
    label $name c metal2
    port make
}

# resistor rows carry one dummy at each end inside the generator's guard ring
proc resistor_row {name length count {width 1p41}} {
    device res_high_po_$width $name w [string map {p .} $width] l $length nx [expr {$count + 2}] guard 1
}

# tail degeneration, 15 strings of three 2 um units a side
resistor_row tail_degeneration 2 90
shelf

# tails and the bias sinks that copy them
device nfet_01v8 MTP w 15 l 1 nf 30 guard 1
device nfet_01v8 MTN w 15 l 1 nf 30 guard 1
device nfet_01v8 MN3 w 15 l 1 nf 3 guard 1
device nfet_01v8 MTR w 15 l 1 nf 1 guard 1
device nfet_01v8 MVT w 15 l 1 nf 1 guard 1
device nfet_01v8 MVS w 11.25 l 1 nf 1 guard 1
device nfet_01v8 MOT w 1.5 l 1 nf 1 guard 1
shelf

# input pair as a cross-coupled quad, cascodes mirrored either side
device nfet_01v8 MCN w 4.5 l 0.15 nf 30 guard 1
device nfet_01v8 MINPa w 4.5 l 0.25 nf 15 guard 1
device nfet_01v8 MINNa w 4.5 l 0.25 nf 15 guard 1
device nfet_01v8 MCP w 4.5 l 0.15 nf 30 guard 1
shelf
set cursor $left(MINPa)
device nfet_01v8 MINNb w 4.5 l 0.25 nf 15 guard 1
device nfet_01v8 MINPb w 4.5 l 0.25 nf 15 guard 1
shelf

# loads, degeneration and the degeneration trim, each a row with dummies
resistor_row loads 5.95 18
shelf
resistor_row degeneration 5.95 17
shelf
resistor_row degeneration_trim 10.11 60
shelf

# trim switches at the branch centres
device nfet_01v8 MSW0 w 2 l 0.15 nf 1 guard 1
device nfet_01v8 MSW1 w 4 l 0.15 nf 1 guard 1
device nfet_01v8 MSW2 w 8 l 0.15 nf 1 guard 1
device nfet_01v8 MSW3 w 16 l 0.15 nf 1 guard 1
device pfet_01v8 MX0 w 4 l 0.15 nf 1 guard 1
device pfet_01v8 MX1 w 8 l 0.15 nf 1 guard 1
device pfet_01v8 MX2 w 16 l 0.15 nf 1 guard 1
device pfet_01v8 MX3 w 16 l 0.15 nf 2 guard 1
shelf

resistor_row output_trim 32.7 60 0p69
shelf

# bleeds and the replica bleed, in 20 um fingers so that no p+ lies 15 um from an n-tap
device pfet_01v8 MBP w 20 l 4 nf 60 guard 1
device pfet_01v8 MBN w 20 l 4 nf 60 guard 1
device pfet_01v8 MBR w 20 l 4 nf 2 guard 1
shelf

# constant-gm core, start-up and mirrors
device nfet_01v8 MN1 w 4.5 l 0.25 nf 1 guard 1
device nfet_01v8 MN2 w 4.5 l 0.25 nf 16 guard 1
device nfet_01v8 MNC w 4.5 l 0.25 nf 16 guard 1
device pfet_01v8 MP1 w 10 l 2 nf 2 guard 1
device pfet_01v8 MP2 w 10 l 2 nf 2 guard 1
device pfet_01v8 MP3 w 10 l 2 nf 6 guard 1
device pfet_01v8 MP4 w 10 l 2 nf 2 guard 1
device pfet_01v8 MS1 w 0.42 l 8 nf 1 guard 1
device nfet_01v8 MS2 w 1 l 0.5 nf 1 guard 1
device nfet_01v8 MS3 w 1 l 0.5 nf 1 guard 1
shelf

# vcma reference, driver, replica and error amplifier
device nfet_01v8 MAV w 4.5 l 0.25 nf 1 guard 1
device nfet_01v8 MAR w 4.5 l 0.25 nf 1 guard 1
device nfet_01v8 MCR w 4.5 l 0.15 nf 1 guard 1
device nfet_01v8 MVA w 5 l 0.5 nf 2 guard 1
device nfet_01v8 MVB w 5 l 0.5 nf 2 guard 1
device pfet_01v8 MPVA w 2 l 0.5 nf 4 guard 1
device pfet_01v8 MPVF w 2 l 0.5 nf 5 guard 1
device nfet_01v8 MNVD w 2 l 0.5 nf 1 guard 1
device nfet_01v8 MNVM w 2 l 0.5 nf 2 guard 1
device pfet_01v8 MPVD w 2 l 0.35 nf 1 guard 1
device pfet_01v8 MPVO w 2 l 0.35 nf 3 guard 1
device pfet_01v8 MVBRK w 2 l 0.15 nf 1 guard 1
device pfet_01v8 MBRK w 1 l 0.15 nf 1 guard 1
device nfet_01v8 MO1 w 2 l 1 nf 1 guard 1
device nfet_01v8 MO2 w 2 l 1 nf 1 guard 1
device pfet_01v8 MO3 w 5 l 2 nf 1 guard 1
device pfet_01v8 MO4 w 5 l 2 nf 1 guard 1
shelf

# bias resistors
resistor_row core_rb 5.95 10
resistor_row replica_load 5.95 30
shelf
resistor_row bias_8um 8 20
resistor_row bias_2um 2 34
shelf
resistor_row divider 90 16
shelf

# band limit and the bias decoupling
device cap_mim_m3_1 CBW w 7.3 l 7.3
device cap_mim_m3_1 CVC w 30 l 30
device cap_mim_m3_1 CVO w 30 l 30
shelf

set x 0
foreach name {VDD VSS INP INN OUTP OUTN VCMA TRIM3 TRIM2 TRIM1 TRIM0 brk vrep vsense brkv vfb} {
    port_pad $name $x $shelf_y
    set x [expr {$x + 6}]
}

select top cell
save residue_amplifier
gds write residue_amplifier.gds
quit -noprompt
