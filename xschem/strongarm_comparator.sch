v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=CKC}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=REFP}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=REFN}
C {devices/opin.sym} -400 -520 0 0 {name=p8 lab=UP}
C {devices/opin.sym} -400 -480 0 0 {name=p9 lab=DN}
C {devices/opin.sym} -400 -440 0 0 {name=p10 lab=D}
T {preamplifier: each pair compares one input with the tap on its own side, so both pairs sit at balance at the threshold} -400 -1100 0 0 0.2 0.2 {}
T {pre_n falls and pre_p rises when (inp - inn) - (refp - refn) > 0; ox then falls first} -400 -1060 0 0 0.2 0.2 {}
T {the pins see only the preamplifier gates; the latch kicks pre_p and pre_n} -400 -1020 0 0 0.2 0.2 {}
T {the reset is fed through rreset, because a fast reset pushed pre_p, pre_n and ox up to 0.5 v above vdd} -400 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=Rbiasa
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {bias current (vdd - vgs) / r, same poly as the loads so the gain holds over corners} 70 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rbiasb
L=380
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l4 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l5 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {sets the cascode gate high enough that the pair on the 1.15 v tap keeps its drain in saturation at ss_cold} 70 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mdecap
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {holds vcas against the latch kick through the cascodes} 70 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mbias
L=1
W=48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=bias_m}
C {devices/lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {mirror reference, upper half of a self-cascode like the tails} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtaila
L=1
W=240
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 sig_type=std_logic lab=tail_am}
C {devices/lab_pin.sym} 20 400 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {tail of the inp/refp pair, upper half of a self-cascode: five times the reference, wide for headroom under a 0.6 v input at ss_cold} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mtailb
L=1
W=240
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l19 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l21 sig_type=std_logic lab=tail_bm}
C {devices/lab_pin.sym} 20 600 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {tail of the inn/refn pair, as mtaila} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Minp
L=0.75
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l25 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 820 0 0 1 {name=l26 sig_type=std_logic lab=tail_a}
T {input pair, low vt, body on its source in an own p-well: both pairs then share one gm at any tap level} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=Mrefp
L=0.75
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l27 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l28 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 820 230 0 1 {name=l29 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 820 200 0 1 {name=l30 sig_type=std_logic lab=tail_a}
T {as minp} 870 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=Minn
L=0.75
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l31 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 780 400 0 0 {name=l32 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l33 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l34 sig_type=std_logic lab=tail_b}
T {as minp} 870 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=Mrefn
L=0.75
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 1 {name=l35 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l36 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l37 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 820 600 0 1 {name=l38 sig_type=std_logic lab=tail_b}
T {as minp} 870 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=Mcasn
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l39 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l40 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l41 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {cascode: the latch kick on pre_n stops here, not at the pins} 870 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=Mcasp
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l43 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l44 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l45 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {as mcasn} 870 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 800 0 0 {name=Rloadp
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 830 0 0 {name=l48 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 780 800 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {load, 36 um of 0.35 um poly: a gain of about 5, its lag set against the strobe delay} 870 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=Rtie
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l1108 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l1109 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1110 sig_type=std_logic lab=VSS}
T {ties cp to cn, about 370 kohm: a full-scale input leaves one of them with no current, and this keeps it on its cascode, so the input's edge cannot lift it past vdd; costs about 3% of the preamplifier gain} 70 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1000 0 0 {name=Rloadn
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l51 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {load, as rloadp} 870 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mtail
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l54 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {latch tail switch, 2/0.15 for a fast strobe edge} 1670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Minx
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l57 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l58 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {latch input, 1/0.15: the reset releases its channel charge onto pre_p, so it is kept small} 1670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=Miny
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l61 sig_type=std_logic lab=dy}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l62 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as minx} 1670 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mlatx
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {latch nmos, 2/0.3: its offset is divided by the preamplifier gain} 1670 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=Mlaty
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l69 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l70 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l71 sig_type=std_logic lab=dy}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as mlatx} 1670 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=Mlapx
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l73 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l74 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {latch pmos, as the latch nmos} 1670 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mlapy
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l77 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l78 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {as mlapx} 1670 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=Mresox
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l81 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l82 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l83 sig_type=std_logic lab=vreset}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {reset, minimum size, fed through rreset} 1670 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=Mresoy
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l85 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l86 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l87 sig_type=std_logic lab=vreset}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {as mresox} 1670 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=Mresdx
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l89 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l90 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l91 sig_type=std_logic lab=vreset}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {reset, as mresox} 1670 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=Mresdy
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l93 sig_type=std_logic lab=dy}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l94 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l95 sig_type=std_logic lab=vreset}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {as mresdx} 1670 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=Mcapdx
L=0.6
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l98 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {dx load, about 5 ff: keeps the strobe kick through mresdx within 1.98 v} 1670 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3200 0 0 {name=Mcapdy
L=0.6
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 3170 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l102 sig_type=std_logic lab=dy}
C {devices/lab_pin.sym} 1620 3230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 3200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {as mcapdx} 1670 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2600 0 0 {name=Rreset
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 2570 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 2630 0 0 {name=l106 sig_type=std_logic lab=vreset}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {reset feed, 42 um: the latch resets over about 1 ns, slow enough that pre_p, pre_n and ox stay within 1.98 v} 1670 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mbufan
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l108 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l109 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {strobe buffer, small load on the shared ckc line} 2470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=Mbufap
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l112 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l113 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {strobe buffer, as mbufan} 2470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 800 0 0 {name=Rdelay
L=35
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l116 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l117 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {strobe delay, 35 um into 1.5/1.2: the latch then reads the input as it was about 0.2 ns after ckc, with the arrays} 2470 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=Mdelay
L=1.2
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l120 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {strobe delay capacitor} 2470 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=Mcapckn
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l1111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l1112 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l1113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l1114 sig_type=std_logic lab=VSS}
T {gate load on ckn, about 36 ff: it delays the strobe, which puts the instant back where it was before rtie made the comparators read the input about 30 ps earlier, and damps the clock edge that lifted ckn 0.12 v past vdd at ss, 1.89 v, -20 c} 2470 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=Mbufbn
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l123 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l124 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {strobe buffer, drives the tail switch and the four resets} 2470 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=Mbufbp
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l127 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l128 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {strobe buffer, as mbufbn} 2470 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Minvxn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l131 sig_type=std_logic lab=obx}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l132 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {decode inverter, nmos strong for a low threshold} 3270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=Minvxp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l135 sig_type=std_logic lab=obx}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l136 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {decode inverter pmos, minimum width} 3270 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=Mndxa
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l139 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l140 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l141 sig_type=std_logic lab=nsx}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {nand, series nmos: threshold above the inverter's, so a metastable latch drives neither output; oy falls last, so it drives the top device} 3270 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=Mndxb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l143 sig_type=std_logic lab=nsx}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l144 sig_type=std_logic lab=obx}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {nand, as mndxa} 3270 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=Mndxc
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l147 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l148 sig_type=std_logic lab=obx}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {nand pull-up} 3270 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1000 0 0 {name=Mndxd
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=l151 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l152 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {nand pull-up} 3270 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=Moutxn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l155 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l156 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {output driver for about 50 ff of gates and wire} 3270 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1400 0 0 {name=Moutxp
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 1430 0 1 {name=l159 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 3180 1400 0 0 {name=l160 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 3220 1370 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 1400 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {output driver, rises in about 150 ps into 50 ff} 3270 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=Minvyn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l163 sig_type=std_logic lab=oby}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l164 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {decode inverter, as minvxn} 4070 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 200 0 0 {name=Minvyp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l167 sig_type=std_logic lab=oby}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l168 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {decode inverter pmos, as minvxp} 4070 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=Mndya
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l171 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l172 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l173 sig_type=std_logic lab=nsy}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {nand, as mndxa} 4070 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=Mndyb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l175 sig_type=std_logic lab=nsy}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l176 sig_type=std_logic lab=oby}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {nand, as mndxa} 4070 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 800 0 0 {name=Mndyc
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 830 0 1 {name=l179 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l180 sig_type=std_logic lab=oby}
C {devices/lab_pin.sym} 4020 770 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 800 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {nand pull-up} 4070 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1000 0 0 {name=Mndyd
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l183 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l184 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {nand pull-up} 4070 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=Moutyn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l187 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l188 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {output driver, as moutxn} 4070 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1400 0 0 {name=Moutyp
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 1430 0 1 {name=l191 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 3980 1400 0 0 {name=l192 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 4020 1370 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 1400 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {output driver, as moutxp} 4070 1380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 4800 400 0 0 {name=xdout VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4760 400 0 0 {name=l201 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4840 400 0 1 {name=l202 sig_type=std_logic lab=D}
T {drives d to the macro edge, and keeps that load off the latch} 4870 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=Mbiasm
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l1001 sig_type=std_logic lab=bias_m}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l1002 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l1003 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l1004 sig_type=std_logic lab=VSS}
T {lower half of the reference, long, in triode} 5670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 200 0 0 {name=Mtailam
L=4
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l1005 sig_type=std_logic lab=tail_am}
C {devices/lab_pin.sym} 5580 200 0 0 {name=l1006 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l1007 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5620 200 0 1 {name=l1008 sig_type=std_logic lab=VSS}
T {lower half of the tail: the self-cascode keeps the current within 2% from 0.12 to 0.6 v} 5670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 400 0 0 {name=Mtailbm
L=4
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 370 0 1 {name=l1009 sig_type=std_logic lab=tail_bm}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l1010 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 5620 430 0 1 {name=l1011 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5620 400 0 1 {name=l1012 sig_type=std_logic lab=VSS}
T {as mtailam} 5670 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 600 0 0 {name=Mcapreset
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 570 0 1 {name=l1013 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l1014 sig_type=std_logic lab=vreset}
C {devices/lab_pin.sym} 5620 630 0 1 {name=l1015 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5620 600 0 1 {name=l1016 sig_type=std_logic lab=VSS}
T {holds vreset against the reset devices' charge at the strobe} 5670 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=Msetn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l1017 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l1018 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l1019 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l1020 sig_type=std_logic lab=VSS}
T {held decision: up pulls qb low, the keepers hold it while up and dn are low; no series stack} 4870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=Mresetn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l1021 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l1022 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l1023 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l1024 sig_type=std_logic lab=VSS}
T {as msetn, dn pulls q low} 4870 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=Mkeepqn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 370 0 1 {name=l1025 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l1026 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4820 430 0 1 {name=l1027 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 400 0 1 {name=l1028 sig_type=std_logic lab=VSS}
T {keeper nmos, strong, so qb stays above -0.1 v as up falls} 4870 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 600 0 0 {name=Mkeepqp
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l1029 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l1030 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l1031 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l1032 sig_type=std_logic lab=VDD}
T {keeper pmos, weak, so msetn and mresetn flip the latch} 4870 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=Mkeepbn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 770 0 1 {name=l1033 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l1034 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4820 830 0 1 {name=l1035 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 800 0 1 {name=l1036 sig_type=std_logic lab=VSS}
T {as mkeepqn} 4870 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1000 0 0 {name=Mkeepbp
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 970 0 1 {name=l1037 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 1000 0 0 {name=l1038 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4820 1030 0 1 {name=l1039 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4820 1000 0 1 {name=l1040 sig_type=std_logic lab=VDD}
T {as mkeepqp} 4870 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1200 0 0 {name=Msetp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 1170 0 1 {name=l2001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 1200 0 0 {name=l2002 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 4820 1230 0 1 {name=l2003 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4820 1200 0 1 {name=l2004 sig_type=std_logic lab=VDD}
T {drives qb up while DN is high, 1/0.15: through the 0.42/1 keeper alone d took 3 ns at ss_cold and a short dn let the latch fall back} 4870 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1400 0 0 {name=Mresetp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 1370 0 1 {name=l2005 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 1400 0 0 {name=l2006 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 4820 1430 0 1 {name=l2007 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4820 1400 0 1 {name=l2008 sig_type=std_logic lab=VDD}
T {drives q up while UP is high, as msetp} 4870 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 0 0 0 {name=Cwtaila m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l1041 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l1042 sig_type=std_logic lab=VSS}
T {p-well of the inp/refp pair to its deep n-well, estimate (not in the model)} 6460 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 200 0 0 {name=Cwtailb m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 170 0 0 {name=l1043 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 6400 230 0 0 {name=l1044 sig_type=std_logic lab=VSS}
T {as cwtaila} 6460 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 400 0 0 {name=Cwprep m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 370 0 0 {name=l1045 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 6400 430 0 0 {name=l1046 sig_type=std_logic lab=VSS}
T {wire load estimate, preamplifier output to the latch input} 6460 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 600 0 0 {name=Cwpren m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 570 0 0 {name=l1047 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 6400 630 0 0 {name=l1048 sig_type=std_logic lab=VSS}
T {wire load estimate, as cwprep} 6460 610 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 800 0 0 {name=Cwox m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 770 0 0 {name=l1049 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 6400 830 0 0 {name=l1050 sig_type=std_logic lab=VSS}
T {wire load estimate, latch node to the decode} 6460 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 1000 0 0 {name=Cwoy m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 970 0 0 {name=l1051 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 6400 1030 0 0 {name=l1052 sig_type=std_logic lab=VSS}
T {wire load estimate, as cwox} 6460 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 1200 0 0 {name=Cwckr m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 1170 0 0 {name=l1053 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 6400 1230 0 0 {name=l1054 sig_type=std_logic lab=VSS}
T {wire load estimate, strobe to the tail switch and the four resets} 6460 1210 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 1400 0 0 {name=Cwup m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 1370 0 0 {name=l1055 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 6400 1430 0 0 {name=l1056 sig_type=std_logic lab=VSS}
T {wire load estimate, up to the cell edge and the held decision} 6460 1410 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 1600 0 0 {name=Cwdn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 1570 0 0 {name=l1057 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 6400 1630 0 0 {name=l1058 sig_type=std_logic lab=VSS}
T {wire load estimate, as cwup} 6460 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 1800 0 0 {name=Cwd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 1770 0 0 {name=l1059 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 6400 1830 0 0 {name=l1060 sig_type=std_logic lab=VSS}
T {wire load estimate, d to the cell edge} 6460 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 2000 0 0 {name=Cwq m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 1970 0 0 {name=l1100 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 6400 2030 0 0 {name=l1101 sig_type=std_logic lab=VSS}
T {held decision node with its wiring; the gate coupling of the other side pulled it 0.2 v below ground as it fell} 6460 2010 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 2200 0 0 {name=Cwqb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 2170 0 0 {name=l1102 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 6400 2230 0 0 {name=l1103 sig_type=std_logic lab=VSS}
T {as cwq} 6460 2210 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 2400 0 0 {name=Cwnbx m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 2370 0 0 {name=l1104 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 6400 2430 0 0 {name=l1105 sig_type=std_logic lab=VSS}
T {wire load estimate, nand output to the output driver; the top device's gate lifted it 0.1 v above vdd at reset} 6460 2410 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 2600 0 0 {name=Cwnby m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 2570 0 0 {name=l1106 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 6400 2630 0 0 {name=l1107 sig_type=std_logic lab=VSS}
T {as cwnbx} 6460 2610 0 0 0.2 0.2 {}
