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
set risers {}
set channels {}
set nets {}
set ports {VDD VSS INP INN OUTP OUTN VCMA TRIM3 TRIM2 TRIM1 TRIM0}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc centred {x y half} {
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# the kit's contact procs read the box in internal units
proc internal {script} {
    units internal
    uplevel 1 $script
    units microns
}

proc mcon {x y} { centred $x $y 0.085; internal sky130::mcon_draw }
proc via1 {x y} { centred $x $y 0.13; internal sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.14; internal sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.16; internal sky130::via3_draw }

# a riser climbs on metal3 from an m2 (or m3) point to the net's track in the channel above the shelf
proc riser {net x y {from m2}} {
    global risers nets
    lappend risers [list $net $x $y $from]
    if {$net ni $nets} { lappend nets $net }
}

# each device is drawn at the origin, then moved to the shelf's cursor by its real extent;
# its centre and half sizes are kept for the wiring
proc device {generator name args} {
    global gap shelf_y shelf_top cursor at
    box position 0 0
    if {[string match *fet* $generator]} { lappend args viagate 0 }
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to $cursor $shelf_y
    set half_x [expr {($x1 - $x0) / 2.0}]
    set half_y [expr {($y1 - $y0) / 2.0}]
    set at($name) [list [expr {$cursor + $half_x}] [expr {$shelf_y + $half_y}] $half_x $half_y]
    set cursor [expr {$cursor + 2 * $half_x + $gap}]
    set shelf_top [expr {max($shelf_top, $shelf_y + 2 * $half_y)}]
    select clear
}

# the guard ring's li runs 0.18 um inside the cell's extent; its top side is tied out to the left
proc ring_tap {name net x} {
    global at
    lassign $at($name) cx cy hx hy
    set y [expr {$cy + $hy - 0.265}]
    rect li [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$cx - $hx + 0.35}] [expr {$y + 0.085}]
    mcon $x $y
    via1 $x $y
    riser $net $x $y
}

# drains on the even contact columns, sources on the odd ones, each strapped on metal2 below and
# above the centre; gates joined by a poly and li bar over the top contacts; risers stand left of
# the ring
proc mos {generator name w l nf drain gate source body} {
    # straps 2 um apart on wide devices, and contacts and metal1 only where they land, to keep the
    # drain's coupling to the gate low
    set dy [expr {$w < 3 ? 0.3 : 1.0}]
    set cover [expr {min(100, int(ceil(100.0 * (2 * $dy + 0.8) / $w)))}]
    device $generator $name w $w l $l nf $nf guard 1 viasrc $cover viadrn $cover diffcov $cover
    global at
    lassign $at($name) cx cy hx hy
    set pitch [expr {$l + 0.29}]

    # the generator stretches fingers shorter than 0.185 um to that pitch, rounded up to its grid
    if {$nf > 1 && $l < 0.19} { set pitch 0.48 }
    set gate_y [expr {$cy + $w / 2.0 + ([string match p* $generator] ? 0.32 : 0.275)}]
    set left [expr {$cx - $hx + 0.18}]
    set xr [lmap k {0 1 2 3} {expr {$left - 0.5 - 0.8 * $k}}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]

    # gate
    set g0 [expr {$first + $pitch / 2.0 - max($l, 0.33) / 2.0}]
    set g1 [expr {$last - $pitch / 2.0 + max($l, 0.33) / 2.0}]
    if {$nf > 1} { rect poly $g0 [expr {$cy + $w / 2.0 + 0.1}] $g1 [expr {$gate_y + 0.165}] }
    rect li $g0 [expr {$gate_y - 0.085}] $g1 [expr {$gate_y + 0.085}]
    rect mcon $g0 [expr {$gate_y - 0.085}] $g1 [expr {$gate_y + 0.085}]
    rect m1 [lindex $xr 2] [expr {$gate_y - 0.115}] [expr {$g1 + 0.06}] [expr {$gate_y + 0.115}]
    via1 [lindex $xr 2] $gate_y
    riser $gate [lindex $xr 2] $gate_y

    # drain and source straps, or single columns where the device is too short for two
    if {$w < 1} {
        foreach column {0 1} net [list $drain $source] {
            set x [expr {$first + $column * $pitch}]
            via1 $x $cy
            riser $net $x $cy
        }
    } else {
        foreach parity {0 1} net [list $drain $source] side {-1 1} {
            set y [expr {$cy + $side * $dy}]
            set xl [lindex $xr $parity]
            for {set column $parity} {$column <= $nf} {incr column 2} {
                set x [expr {$first + $column * $pitch}]
                via1 $x $y
            }
            rect m2 [expr {$xl - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            riser $net $xl $y
        }
    }
    ring_tap $name $body [lindex $xr 3]
}

# a resistor row: one dummy at each end, then the strings in the order given; a string is
# {net units net units net ...} and runs from the bottom heads up and down the row; ends that
# share a net on one side are strapped on metal2 and climb once, the two straps of a side at the
# heads' edges and lone ends between them
proc resistor_row {name length strings {size 1p41}} {
    set units 0
    foreach string $strings {
        foreach {net count} $string { if {$count ne ""} { incr units $count } }
    }
    set w [string map {p .} $size]
    device res_high_po_$size $name w $w l $length nx [expr {$units + 2}] guard 1
    global at
    lassign $at($name) cx cy hx hy
    set pitch [expr {$w + 0.48}]
    set head [expr {($w - 0.1) / 2.0}]
    set base [expr {$cx - ($units + 1) * $pitch / 2.0}]
    set h0 [expr {$length / 2.0 - 0.055}]
    set h1 [expr {$length / 2.0 + 2.05}]

    # walk the strings: every unit flips the side, and consecutive units of a string are jumpered
    set unit 1
    set ends [dict create]
    foreach string $strings {
        set side -1
        set left 0
        foreach {net count} $string { if {$count ne ""} { incr left $count } }
        dict lappend ends "$side [lindex $string 0]" $unit
        foreach {count net} [lrange $string 1 end] {
            for {set k 0} {$k < $count} {incr k} {
                set side [expr {-$side}]
                incr left -1
                if {$left > 0} {
                    set x0 [expr {$base + $unit * $pitch}]
                    set y0 [expr {$cy + ($side > 0 ? $h0 : -$h1)}]
                    rect m1 $x0 $y0 [expr {$x0 + $pitch}] [expr {$y0 + $h1 - $h0}]
                }
                incr unit
            }
            dict lappend ends "$side $net" [expr {$unit - 1}]
        }
    }

    # dummies shorted end to end and tied to the guard ring, so that no node floats
    foreach dummy [list 0 [expr {$units + 1}]] ring [list [expr {$cx - $hx + 0.265}] [expr {$cx + $hx - 0.265}]] {
        set x [expr {$base + $dummy * $pitch}]
        set strip [expr {$dummy ? $x + $head - 0.3 : $x - $head}]
        rect m1 $strip [expr {$cy - $h1}] [expr {$strip + 0.3}] [expr {$cy + $h1}]
        mcon $ring $cy
        rect m1 [expr {min($ring, $strip) - 0.145}] [expr {$cy - 0.2}] [expr {max($ring, $strip + 0.3) + 0.145}] [expr {$cy + 0.2}]
    }

    set sides [lsort -unique [lmap key [dict keys $ends] {lindex $key 0}]]
    set offset [expr {[llength $sides] > 1 ? 0.4 : 0.0}]
    set slot(-1) 0
    set slot(1) 0
    dict for {key list} $ends {
        lassign $key side net
        set list [lsort -integer -unique $list]
        set shift [expr {$side * $offset}]
        if {[llength $list] > 1} {
            set y [expr {$cy + $side * ($h0 + 0.3 + 1.4 * $slot($side))}]
            incr slot($side)
            foreach unit $list { via1 [expr {$base + $unit * $pitch + $shift}] $y }
            set xa [expr {$base + [lindex $list 0] * $pitch + $shift}]
            set xb [expr {$base + [lindex $list end] * $pitch + $shift}]
            rect m2 [expr {$xa - 0.13}] [expr {$y - 0.18}] [expr {$xb + 0.13}] [expr {$y + 0.18}]
            riser $net $xa $y
        } else {
            set y [expr {$cy + $side * ($h0 + 1.0)}]
            set x [expr {$base + [lindex $list 0] * $pitch + $shift}]
            via1 $x $y
            riser $net $x $y
        }
    }
    ring_tap $name VSS [expr {$cx - $hx - 0.4}]
}

# mim plates: both plates leave upward on metal4, the top plate from its own edge and the bottom plate
# from the generator's contact strip, and drop to metal3 clear of the plate
proc mim {name side top bottom} {
    device cap_mim_m3_1 $name w $side l $side
    global at
    lassign $at($name) cx cy hx hy
    set y [expr {$cy + $side / 2.0 + 1.8}]
    foreach x [list [expr {$cx - $side / 2.0 + 0.27}] [expr {$cx + $side / 2.0 + 0.67}]] net [list $top $bottom] {
        rect m4 [expr {$x - 0.24}] [expr {$cy + $side / 2.0 - 1.0}] [expr {$x + 0.24}] [expr {$y + 0.2}]
        via3 $x $y
        riser $net $x $y m3
    }
}

# the channel above a shelf holds one metal2 track for each net that climbs into it; the tracks
# are assigned once every shelf is known, so that nets of one channel only take its lowest tracks,
# those with the most risers first
proc shelf {{extra 0}} {
    global shelf_y shelf_top cursor risers channels
    set count [llength [lsort -unique [lmap r $risers {lindex $r 0}]]]
    set high $shelf_top
    foreach r $risers { set high [expr {max($high, [lindex $r 2])}] }
    set base [expr {$high + 1.5}]
    lappend channels [list $base $risers]
    set risers {}
    set shelf_y [expr {$base + 0.8 * $count + 2.0 + $extra}]
    set shelf_top $shelf_y
    set cursor 0.0
}

proc climb {} {
    global channels tracks
    set reach [dict create]
    foreach channel $channels {
        foreach net [lsort -unique [lmap r [lindex $channel 1] {lindex $r 0}]] { dict incr reach $net }
    }
    foreach channel $channels {
        lassign $channel base risers
        set local {}
        set shared {}
        foreach r $risers {
            set net [lindex $r 0]
            if {$net in $local || $net in $shared} continue
            if {[dict get $reach $net] == 1} { lappend local $net } else { lappend shared $net }
        }
        set climbs [lmap net $local {llength [lsearch -all -index 0 $risers $net]}]
        set local [lmap pair [lsort -integer -decreasing -index 1 [lmap net $local n $climbs {list $net $n}]] {lindex $pair 0}]
        set order [concat $local $shared]
        foreach r $risers {
            lassign $r net x y from
            set ty [expr {$base + 0.8 * [lsearch -exact $order $net]}]
            if {$from eq "m2"} { via2 $x $y }
            rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$ty + 0.165}]
            via2 $x $ty
            dict lappend tracks $net [list $ty $x]
        }
    }
}

# a deep n-well under a group of devices; n-well fills it between the devices, so that each
# device's own guard ring taps a p-well of its own
proc isolate {names} {
    global at
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach name $names {
        lassign $at($name) cx cy hx hy
        set x0 [expr {min($x0, $cx - $hx - 3.6)}]
        set y0 [expr {min($y0, $cy - $hy)}]
        set x1 [expr {max($x1, $cx + $hx)}]
        set y1 [expr {max($y1, $cy + $hy)}]
    }
    set x0 [expr {$x0 - 2.0}]; set y0 [expr {$y0 - 2.0}]
    set x1 [expr {$x1 + 2.0}]; set y1 [expr {$y1 + 2.0}]
    box values $x0 $y0 $x1 $y1
    internal sky130::deep_nwell_draw
    rect nwell $x0 $y0 $x1 $y1
    foreach name $names {
        lassign $at($name) cx cy hx hy
        box values [expr {$cx - $hx - 0.3}] [expr {$cy - $hy - 0.3}] [expr {$cx + $hx + 0.3}] [expr {$cy + $hy + 0.3}]
        erase nwell
    }
    set x [expr {$x0 - 0.03}]
    set y [expr {$y0 + 1.0}]
    mcon $x $y
    via1 $x $y
    riser VDD $x $y
}

# tail degeneration, 15 strings of three 2.25 um units a side, paired tp tn tn tp
set strings {}
for {set k 0} {$k < 15} {incr k} {
    if {$k % 2} { lappend strings {tn 3 VSS} {tp 3 VSS} } else { lappend strings {tp 3 VSS} {tn 3 VSS} }
}
resistor_row tail_degeneration 2.25 $strings

# the bias sinks' degeneration beside it, under the sinks
resistor_row bias_degeneration 2.25 {{nd 2 VSS} {bvt 6 VSS} {bvs 8 VSS} {trd 6 VSS} {otd 6 VSS}}
shelf

# tails and the bias sinks that copy them
mos nfet_01v8 MTP 15 1 30 sp nbias tp VSS
mos nfet_01v8 MTN 15 1 30 sn nbias tn VSS
mos nfet_01v8 MN3 15 1 3 nbias nbias nd VSS
mos nfet_01v8 MTR 15 1 1 srep nbias trd VSS
mos nfet_01v8 MVT 15 1 1 bufs nbias bvt VSS
mos nfet_01v8 MVS 11.25 1 1 VCMA nbias bvs VSS
mos nfet_01v8 MOT 1.5 1 1 ot nbias otd VSS
shelf

# vcma driver on a shelf of its own, in the order of its signal path, to keep its inner nets short
mos nfet_01v8 MVA 5 0.5 2 bufa vcmref bufs VSS
mos pfet_01v8 MPVA 2 0.5 4 bufa bufa VDD VDD
mos pfet_01v8 MPVF 2 0.5 5 bufb bufa VDD VDD
mos nfet_01v8 MVB 5 0.5 2 bufb vfb bufs VSS
mos pfet_01v8 MVBRK 2 0.15 1 vfb brkv VCMA VCMA
mos nfet_01v8 MNVD 2 0.5 1 bufb bufb VSS VSS
mos nfet_01v8 MNVM 2 0.5 2 bufg bufb VSS VSS
mos pfet_01v8 MPVD 2 0.35 1 bufg bufg VDD VDD
mos pfet_01v8 MPVO 2 0.35 3 VCMA bufg VDD VDD
shelf 6

# vcma reference and replica pair over a deep n-well, the replica cascode and the error amplifier
set cursor 7.0
mos nfet_01v8 MAV 4.5 0.25 1 vcmref vcmref sv sv
set cursor [expr {$cursor + 4.0}]
mos nfet_01v8 MAR 4.5 0.25 1 drep vcmref srep srep
isolate {MAV MAR}
set cursor [expr {$cursor + 9.0}]
mos nfet_01v8 MCR 4.5 0.15 1 vrep vcasc drep VSS
mos pfet_01v8 MBRK 1 0.15 1 vsense brk vrep vrep
mos nfet_01v8 MO1 2 1 1 om vsense ot VSS
mos nfet_01v8 MO2 2 1 1 pbias vtgt ot VSS
mos pfet_01v8 MO3 5 2 1 om om VDD VDD
mos pfet_01v8 MO4 5 2 1 pbias om VDD VDD
shelf 6

# bias resistors
resistor_row bias_8um 8 {{vcasc 7 vcmref} {sv 7 VSS} {brkv 4 VSS} {brk 4 VSS}}
resistor_row core_rb 5.95 {{nr 5 VSS} {nr 5 VSS}}
resistor_row replica_load 5.95 {{VDD 30 vrep}}
shelf

# bias decoupling, split into plates that the generator can draw
foreach k {0 1 2 3 4 5} { mim CVO$k 20 VCMA VSS }
foreach k {0 1 2 3} { mim CVC$k 22.5 vcasc VSS }

# replica bleed, in the bleeds' 20 um fingers, as tall as the plates
mos pfet_01v8 MBR 20 4 2 vrep pbias VDD VDD
shelf 6

# constant-gm core, start-up and mirrors
mos nfet_01v8 MN1 4.5 0.25 1 ncore ncore VSS VSS
mos nfet_01v8 MN2 4.5 0.25 16 ncas ncore nr VSS
mos nfet_01v8 MNC 4.5 0.25 16 pcore vcmref ncas VSS
mos pfet_01v8 MP1 10 2 8 ncore pcore VDD VDD
mos pfet_01v8 MP2 10 2 8 pcore pcore VDD VDD
mos pfet_01v8 MP3 10 2 24 nbias pcore VDD VDD
mos pfet_01v8 MP4 10 2 8 vcasc pcore VDD VDD
mos pfet_01v8 MS1 0.42 8 1 su VSS VDD VDD
mos nfet_01v8 MS2 1 0.5 1 su ncore VSS VSS
mos nfet_01v8 MS3 1 0.5 1 pcore su VSS VSS
shelf 6

# input pair as a cross-coupled quad over one deep n-well, cascodes either side
set cursor 30.0
mos nfet_01v8 MINNb 4.5 0.25 15 dp INN sn sn
set cursor [expr {$cursor + 4.0}]
mos nfet_01v8 MINPb 4.5 0.25 15 dn INP sp sp
shelf
set lower_left [lindex $at(MINNb) 0]
mos nfet_01v8 MCN 4.5 0.15 30 OUTN vcasc dn VSS
set cursor [expr {$lower_left - [lindex $at(MINNb) 2]}]
mos nfet_01v8 MINPa 4.5 0.25 15 dn INP sp sp
set cursor [expr {$cursor + 4.0}]
mos nfet_01v8 MINNa 4.5 0.25 15 dp INN sn sn
set cursor [expr {$cursor + 9.0}]
mos nfet_01v8 MCP 4.5 0.15 30 OUTP vcasc dp VSS
isolate {MINNb MINPb MINPa MINNa}
shelf 6

# loads, degeneration and the degeneration trim, each a row with dummies
resistor_row loads 5.95 {{OUTP 3 VDD} {OUTN 3 VDD} {OUTN 3 VDD} {OUTP 3 VDD} {OUTP 3 VDD} {OUTN 3 VDD}}
shelf
resistor_row degeneration 5.95 {{sp 8 sn} {sn 1 sp} {sp 2 sn} {sn 1 sp} {sp 5 sn}}
shelf
resistor_row degeneration_trim 10.195 {{sp 16 t0pc} {sp 8 t1pc} {sp 4 t2pc} {sp 2 t3pc} {sn 2 t3nc} {sn 4 t2nc} {sn 8 t1nc} {sn 16 t0nc}}
shelf

# trim switches
mos nfet_01v8 MSW0 2 0.15 1 t0pc TRIM0 t0nc VSS
mos nfet_01v8 MSW1 4 0.15 1 t1pc TRIM1 t1nc VSS
mos nfet_01v8 MSW2 8 0.15 1 t2pc TRIM2 t2nc VSS
mos nfet_01v8 MSW3 16 0.15 1 t3pc TRIM3 t3nc VSS
shelf

# output trim: each branch a whole string between its two end gates, which stand on the row's own
# shelf, so that the branch ends join their gates in the channel above and take no trunk
resistor_row output_trim 32.95 {{x0pe 32 x0ne} {x1pe 16 x1ne} {x2pe 8 x2ne} {x3pe 4 x3ne}} 0p69
foreach k {0 1 2 3} {
    set w [expr {2 << $k}]
    set nf [expr {$w > 8 ? 2 : 1}]
    set w [expr {$w / $nf}]
    mos pfet_01v8_lvt MXPP$k $w 0.35 $nf x${k}pe TRIM$k OUTP VDD
    mos nfet_01v8_lvt MXPN$k $w 0.35 $nf x${k}pe xb$k OUTP VSS
    mos pfet_01v8_lvt MXNP$k $w 0.35 $nf x${k}ne TRIM$k OUTN VDD
    mos nfet_01v8_lvt MXNN$k $w 0.35 $nf x${k}ne xb$k OUTN VSS
    mos pfet_01v8 MXIP$k 1 0.15 1 xb$k TRIM$k VDD VDD
    mos nfet_01v8 MXIN$k 1 0.15 1 xb$k TRIM$k VSS VSS
}
shelf

# bleeds in 20 um fingers, so that no p+ lies more than 15 um from an n-tap
mos pfet_01v8 MBP 20 4 60 OUTP pbias VDD VDD
shelf

# band limit at the left end, next to the outputs' trunks, then the OUTN bleed
mim CBW 7.3 OUTP OUTN
mos pfet_01v8 MBN 20 4 60 OUTN pbias VDD VDD
shelf

# the target divider, tallest of the rows, on its own
resistor_row divider 90 {{VDD 6 vtgt 10 VSS}}
shelf

climb

# a net that climbs into one channel only is joined by its track there; every other net gets a
# metal3 trunk left of the shelves, the output and input nets nearest with a supply between the
# outputs; each is labelled where it ends
set near {OUTP VDD OUTN VSS INP INN sp sn dp dn}
set order [concat $near [lmap net $nets {if {$net in $near} continue; set net}]]
set trunk_x -6.0
foreach net $order {
    set ys [lsort -real -unique [lmap track [dict get $tracks $net] {lindex $track 0}]]
    set xs [lmap track [dict get $tracks $net] {lindex $track 1}]
    if {[llength $ys] == 1} {
        set y [lindex $ys 0]
        set x1 [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.2}] [expr {$x1 + 0.19}] [expr {$y + 0.2}]
        box values [expr {$x1 - 0.19}] [expr {$y - 0.2}] [expr {$x1 + 0.19}] [expr {$y + 0.2}]
        label $net c metal2
    } else {
        foreach track [dict get $tracks $net] {
            lassign $track y x
            rect m2 [expr {$trunk_x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
            via2 $trunk_x $y
        }
        set y0 [expr {[lindex $ys 0] - 0.3}]
        set y1 [expr {[lindex $ys end] + 0.3}]
        rect m3 [expr {$trunk_x - 0.25}] $y0 [expr {$trunk_x + 0.25}] $y1
        box values [expr {$trunk_x - 0.25}] [expr {$y1 - 0.6}] [expr {$trunk_x + 0.25}] $y1
        label $net c metal3
        set trunk_x [expr {$trunk_x - ($net in {OUTP OUTN} ? 3.0 : 1.6)}]
    }
    if {$net in $ports} { port make [expr {[lsearch -exact $ports $net] + 1}] }
}

select top cell
save residue_amplifier
gds write residue_amplifier.gds
quit -noprompt
