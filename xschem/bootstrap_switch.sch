v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=CKS}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VIN}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=B0}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=B1}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=B2}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=B3}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=B4}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=B5}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=B6}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=B7}
C {devices/iopin.sym} -200 480 0 0 {name=p13 lab=B8}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=B9}
C {sky130_stdcells/buf_2.sym} 400 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 0 0 0 {name=l1 sig_type=std_logic lab=CKS}
C {devices/lab_pin.sym} 440 0 2 0 {name=l2 sig_type=std_logic lab=trk}
T {track start two stages after the clock, drives only the start nmos and the release gate} 360 80 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 820 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 0 0 0 {name=l3 sig_type=std_logic lab=CKS}
C {devices/lab_pin.sym} 860 0 2 0 {name=l4 sig_type=std_logic lab=trkd}
T {copy of trk for the nor, keeps its miller kick off the pair} 780 80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1660 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 0 0 0 {name=l8 sig_type=std_logic lab=CKS}
C {devices/lab_pin.sym} 1700 0 2 0 {name=l9 sig_type=std_logic lab=late_a}
T {drives the delay line} 1620 80 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2080 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2020 -20 0 0 {name=l10 sig_type=std_logic lab=CKS}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l11 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 2140 0 2 0 {name=l12 sig_type=std_logic lab=dis}
T {gate discharge: after the pmos gate is released, off at once when cks rises} 2040 80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2500 0 0 0 {name=x3b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2460 0 0 0 {name=l13 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 2540 0 2 0 {name=l14 sig_type=std_logic lab=TRACKING}
T {high while the switch gate is up, to the array and the hold gate} 2460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 0 0 0 {name=Cboot model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l15 sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l16 sig_type=std_logic lab=base}
T {about 1 pf, five times the gate load, so vgs stays near 0.85 vdd} 2980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 0 0 0 {name=Mcharge
L=0.15
W=8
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
C {devices/lab_pin.sym} 3360 30 2 0 {name=l17 sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3360 -30 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3360 0 2 0 {name=l20 sig_type=std_logic lab=boot}
T {recharges the boot capacitor in hold and pulls boot to vdd as the gate falls} 3400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=Mbaseoff
L=0.15
W=10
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
C {devices/lab_pin.sym} 420 290 2 0 {name=l21 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 380 320 0 0 {name=l22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 350 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 320 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {grounds the capacitor bottom after the gate is down, wide so it stays near vss while the gate draws on the capacitor} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=Mbasein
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
C {devices/lab_pin.sym} 840 290 2 0 {name=l25 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 800 320 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 840 350 2 0 {name=l27 sig_type=std_logic lab=vin_tie}
C {devices/lab_pin.sym} 840 320 2 0 {name=l28 sig_type=std_logic lab=body}
T {ties the capacitor bottom to the input, slow enough (about 1 ns) for the gate to follow boot} 880 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 320 0 0 {name=Mgateon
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 350 2 0 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l30 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1260 290 2 0 {name=l31 sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 1260 320 2 0 {name=l32 sig_type=std_logic lab=boot}
T {lifts the gate to boot in about 0.2 ns, small to limit the charge it takes from boot at turn-off} 1300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 320 0 0 {name=Mctlhold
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 290 2 0 {name=l33 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1640 320 0 0 {name=l34 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1680 350 2 0 {name=l35 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1680 320 2 0 {name=l36 sig_type=std_logic lab=body}
T {holds the pmos gate at the input so it never sees vin + vdd, minimum width} 1720 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 320 0 0 {name=Mctlstart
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
C {devices/lab_pin.sym} 2100 290 2 0 {name=l37 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l38 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 2100 350 2 0 {name=l39 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 2100 320 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {starts the pmos before the gate is up, only a small node to pull} 2140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 320 0 0 {name=Mctloff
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
C {devices/lab_pin.sym} 2520 350 2 0 {name=l41 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2480 320 0 0 {name=l42 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 2520 290 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 320 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {turns the gate pmos off in hold, 1 um keeps its edge kick on the node small} 2560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 320 0 0 {name=Mprotect
L=0.15
W=20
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
C {devices/lab_pin.sym} 2940 290 2 0 {name=l45 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2900 320 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 350 2 0 {name=l47 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2940 320 2 0 {name=l48 sig_type=std_logic lab=mid}
T {gate at vdd in series splits vin + vdd; own isolated p-well on its source; wide so the discharge is quick} 2980 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 320 0 0 {name=Mdischarge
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 290 2 0 {name=l49 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 3320 320 0 0 {name=l50 sig_type=std_logic lab=dis}
C {devices/lab_pin.sym} 3360 350 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3360 320 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {a fifth of the protect device, so it stays a follower and sees under 1.98 v; about 0.2 ns} 3400 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=Mbodyin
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
C {devices/lab_pin.sym} 420 610 2 0 {name=l53 sig_type=std_logic lab=body}
C {devices/lab_pin.sym} 380 640 0 0 {name=l54 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 670 2 0 {name=l55 sig_type=std_logic lab=vin_tie}
C {devices/lab_pin.sym} 420 640 2 0 {name=l56 sig_type=std_logic lab=body}
T {body follows the input in track, only the well capacitance to charge} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 640 0 0 {name=Mbodyoff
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
C {devices/lab_pin.sym} 840 610 2 0 {name=l57 sig_type=std_logic lab=body}
C {devices/lab_pin.sym} 800 640 0 0 {name=l58 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 840 670 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 640 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {body to vss in hold so no junction forward-biases} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 640 0 0 {name=Msw0
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 1260 610 2 0 {name=l61 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l62 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 670 2 0 {name=l63 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1260 640 2 0 {name=l64 sig_type=std_logic lab=body}
T {4 units (250 ff), ron near 100 ohm} 1300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 640 0 0 {name=Msw1
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 1680 610 2 0 {name=l65 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1640 640 0 0 {name=l66 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1680 670 2 0 {name=l67 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1680 640 2 0 {name=l68 sig_type=std_logic lab=body}
T {4 units (250 ff), ron near 100 ohm} 1720 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 640 0 0 {name=Msw2
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 2100 610 2 0 {name=l69 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l70 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2100 670 2 0 {name=l71 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2100 640 2 0 {name=l72 sig_type=std_logic lab=body}
T {4 units (250 ff), ron near 100 ohm} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 640 0 0 {name=Msw3
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 2520 610 2 0 {name=l73 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2480 640 0 0 {name=l74 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2520 670 2 0 {name=l75 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2520 640 2 0 {name=l76 sig_type=std_logic lab=body}
T {4 units (250 ff), ron near 100 ohm} 2560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 640 0 0 {name=Msw4
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 2940 610 2 0 {name=l77 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 2900 640 0 0 {name=l78 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2940 670 2 0 {name=l79 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2940 640 2 0 {name=l80 sig_type=std_logic lab=body}
T {4 units (250 ff), ron near 100 ohm} 2980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 640 0 0 {name=Msw5
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 3360 610 2 0 {name=l81 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 3320 640 0 0 {name=l82 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3360 670 2 0 {name=l83 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3360 640 2 0 {name=l84 sig_type=std_logic lab=body}
T {4 units (250 ff), ron near 100 ohm} 3400 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=Msw6
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 420 930 2 0 {name=l85 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 380 960 0 0 {name=l86 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 990 2 0 {name=l87 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 960 2 0 {name=l88 sig_type=std_logic lab=body}
T {4 units (250 ff), ron near 100 ohm} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 960 0 0 {name=Msw7
L=0.15
W=5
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
C {devices/lab_pin.sym} 840 930 2 0 {name=l89 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 800 960 0 0 {name=l90 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 840 990 2 0 {name=l91 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 840 960 2 0 {name=l92 sig_type=std_logic lab=body}
T {2 units, half the 4-unit switch} 880 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 960 0 0 {name=Msw8
L=0.15
W=2.5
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
C {devices/lab_pin.sym} 1260 930 2 0 {name=l93 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l94 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 990 2 0 {name=l95 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1260 960 2 0 {name=l96 sig_type=std_logic lab=body}
T {1 unit, quarter of the 4-unit switch} 1300 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 960 0 0 {name=Msw9
L=0.15
W=2.5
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
C {devices/lab_pin.sym} 1680 930 2 0 {name=l97 sig_type=std_logic lab=B9}
C {devices/lab_pin.sym} 1640 960 0 0 {name=l98 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1680 990 2 0 {name=l99 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1680 960 2 0 {name=l100 sig_type=std_logic lab=body}
T {1 unit, quarter of the 4-unit switch} 1720 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 960 0 0 {name=Cbodywell m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2080 930 0 0 {name=l101 sig_type=std_logic lab=body}
C {devices/lab_pin.sym} 2080 990 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {deep n-well junction of the switch p-well, estimate (not in the model)} 2140 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 960 0 0 {name=Cmidwell m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l103 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2500 990 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {deep n-well junction of the protect device well, estimate} 2560 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2920 960 0 0 {name=Cbaseplate m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2920 930 0 0 {name=l105 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 2920 990 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {boot capacitor bottom plate to substrate, estimate} 2980 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 3340 960 0 0 {name=Cgatewire m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3340 930 0 0 {name=l107 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3340 990 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {wire load estimate, boosted gate to every switch} 3400 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1280 0 0 {name=Cvinwire m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l109 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire load estimate, input along the ten switches} 460 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=Rlate
L=16
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l5001 sig_type=std_logic lab=late_a}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l5002 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l5003 sig_type=std_logic lab=VSS}
T {about 15 kohm into the capacitor below: near 1 ns each way at tt, past the gate discharge at every corner} 360 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1600 0 0 {name=Clate model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l5004 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l5005 sig_type=std_logic lab=VSS}
T {about 35 ff} 780 1680 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1240 1600 0 0 {name=x4b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1200 1600 0 0 {name=l5006 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1280 1600 2 0 {name=l5007 sig_type=std_logic lab=late}
T {delayed cks, holds the capacitor ground through the gate charge; inv_4, because hold rises while the slow late_b holds this inverter at its trip point, and an inv_1 let that edge lift late 0.2 v past vdd at ss, 1.89 v, -20 c} 1200 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1600 0 0 {name=Msensen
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
C {devices/lab_pin.sym} 1680 1570 2 0 {name=l5008 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1680 1630 2 0 {name=l5009 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 1600 0 0 {name=l5010 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1680 1600 2 0 {name=l5011 sig_type=std_logic lab=VSS}
T {gate sense: twice the pmos, trips near 0.6 v on mid, which follows the gate once it is below vdd - vt} 1620 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1600 0 0 {name=Msensep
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
C {devices/lab_pin.sym} 2100 1630 2 0 {name=l5012 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 2100 1570 2 0 {name=l5013 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l5014 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2100 1600 2 0 {name=l5015 sig_type=std_logic lab=VDD}
T {half the nmos so the trip point sits low; mid never passes vdd - vt, so it only leaks in track} 2040 1680 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 2500 1600 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2440 1580 0 0 {name=l5016 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 2440 1620 0 0 {name=l5017 sig_type=std_logic lab=TRACKING}
C {devices/lab_pin.sym} 2560 1600 2 0 {name=l5018 sig_type=std_logic lab=hold}
T {hold: asserted as soon as the gate is down, released after the delay; late falls last, so it drives the top device} 2460 1680 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2920 1600 0 0 {name=xtien VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2880 1600 0 0 {name=l5019 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2960 1600 2 0 {name=l5020 sig_type=std_logic lab=tien}
T {tie gate follows the hold release} 2880 1680 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3340 1600 0 0 {name=xtiep VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3300 1600 0 0 {name=l5021 sig_type=std_logic lab=tien}
C {devices/lab_pin.sym} 3380 1600 2 0 {name=l5022 sig_type=std_logic lab=tiep}
T {tie pmos one stage later} 3300 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=Mtien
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1890 2 0 {name=l5023 sig_type=std_logic lab=vin_tie}
C {devices/lab_pin.sym} 420 1950 2 0 {name=l5024 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l5025 sig_type=std_logic lab=tien}
C {devices/lab_pin.sym} 420 1920 2 0 {name=l5026 sig_type=std_logic lab=VSS}
T {tie gate: the ties see the input only once the capacitor ground is off} 360 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1920 0 0 {name=Mtiep
L=0.15
W=8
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
C {devices/lab_pin.sym} 840 1950 2 0 {name=l5027 sig_type=std_logic lab=vin_tie}
C {devices/lab_pin.sym} 840 1890 2 0 {name=l5028 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l5029 sig_type=std_logic lab=tiep}
C {devices/lab_pin.sym} 840 1920 2 0 {name=l5030 sig_type=std_logic lab=VDD}
T {pmos half of the tie gate for inputs near 1.3 v} 780 2000 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1240 1920 0 0 {name=xcksb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1200 1920 0 0 {name=l5031 sig_type=std_logic lab=CKS}
C {devices/lab_pin.sym} 1280 1920 2 0 {name=l5032 sig_type=std_logic lab=cks_b}
T {clock inverse for the release gate} 1200 2000 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1660 1920 0 0 {name=xtrkl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 1920 0 0 {name=l5033 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1700 1920 2 0 {name=l5034 sig_type=std_logic lab=trk_late}
T {holds the boost start back one stage, so the reference switches of the array have let go first; a buf_2, whose small first stage into its larger second one held the inner node to 1.93 v at ff_hot, where a buf_1 lifted it to 1.98 v} 1620 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1920 0 0 {name=Mrelgn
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1890 2 0 {name=l5035 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 2100 1950 2 0 {name=l5036 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} 2060 1920 0 0 {name=l5037 sig_type=std_logic lab=CKS}
C {devices/lab_pin.sym} 2100 1920 2 0 {name=l5038 sig_type=std_logic lab=VSS}
T {pmos release as a pass gate: follows trk_late while cks is high and drops one stage after cks falls; no stack node to pump} 2040 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1920 0 0 {name=Mrelgp
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2520 1950 2 0 {name=l5039 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 2520 1890 2 0 {name=l5040 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} 2480 1920 0 0 {name=l5041 sig_type=std_logic lab=cks_b}
C {devices/lab_pin.sym} 2520 1920 2 0 {name=l5042 sig_type=std_logic lab=VDD}
T {twice the nmos, passes the high level} 2460 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1920 0 0 {name=Mrelgz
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 1890 2 0 {name=l5043 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 2940 1950 2 0 {name=l5044 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 1920 0 0 {name=l5045 sig_type=std_logic lab=cks_b}
C {devices/lab_pin.sym} 2940 1920 2 0 {name=l5046 sig_type=std_logic lab=VSS}
T {pulls the release low one stage after cks falls, ahead of the discharge} 2880 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1920 0 0 {name=Mloadtrk
L=1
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
C {devices/lab_pin.sym} 3360 1890 2 0 {name=l5047 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3360 1950 2 0 {name=l5048 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 1920 0 0 {name=l5049 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} 3360 1920 2 0 {name=l5050 sig_type=std_logic lab=VSS}
T {gate load of about 70 ff: adds to the hold-back, set so that the buf_2 releases the boost when the buf_1 with half the load did, and keeps the buffer output from overshooting the rail on its fast input edge} 3300 2000 0 0 0.2 0.2 {}
C {devices/opin.sym} -200 560 0 0 {name=p15 lab=TRACKING}
