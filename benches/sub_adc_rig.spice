* sub-ADC testbench rig: ladder, six comparators with their loads, dither units on the dither taps

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* references through the buffer's output resistance
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10
xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 threshold_ladder

* strobes at 1.2 and 30.6 ns, each 5 ns high and reset for 24.4 ns as in the stage; the decision is due
* 2.5 ns after the strobe, so the rest of the stage's 25.6 ns compare phase only held the latch
vstrobe strobe 0 pulse(0 {vdd} 0.9n 100p 100p 4.9n 29.4n)
xstrobe strobe ckc vdig logic_driver
* wire load estimate, strobe route to the six comparators
cckc ckc 0 50f

* breakpoints at each strobe; ngspice sets them for the first pulse only when the width is zero, so the
* deck's 100 ps ceiling, not these sources, sets the step through both regenerations
vfirst first 0 pulse(0 1m 0.8n 50p 50p 0 100p 14)
vsecond second 0 pulse(0 1m 30.2n 25p 25p 0 50p 54)
rfirst first 0 1k
rsecond second 0 1k

* dither units of both arrays on the dither taps, through the stage's tap wiring
rvdp t10 vdp 10
rvdn t6 vdn 10
cvdp vdp 0 80f
cvdn vdn 0 80f

* the dither groups track the input until the strobe, join the dither references 2.5 ns after CKC, when the
* decisions are due, and return to the input 0.1 ns before the track phase; the sign flips every conversion
vtrack track_source 0 pulse({vdd} 0 0.9n 100p 100p 5.1n 29.4n)
vtrackb trackb_source 0 pulse(0 {vdd} 0.9n 100p 100p 5.1n 29.4n)
vplus plus_source 0 pulse(0 {vdd} 3.6n 100p 100p 2.1n 58.8n)
vplusb plusb_source 0 pulse({vdd} 0 3.6n 100p 100p 2.1n 58.8n)
vminus minus_source 0 pulse(0 {vdd} 33n 100p 100p 2.1n 58.8n)
vminusb minusb_source 0 pulse({vdd} 0 33n 100p 100p 2.1n 58.8n)
xtrack track_source track vdig logic_driver
xtrackb trackb_source trackb vdig logic_driver
xplus plus_source plus vdig logic_driver
xplusb plusb_source plusb vdig logic_driver
xminus minus_source minus vdig logic_driver
xminusb minusb_source minusb vdig logic_driver
* the arrays sample the largest inner-code input, 1.15 V on the P side and 0.65 V on the N side
vsignalp signalp 0 1.15
vsignaln signaln 0 0.65
vcma cma 0 0.9
xditherp vdd signalp cma vdp vdn track trackb plus plusb minus minusb dither_fixture
xdithern vdd signaln cma vdn vdp track trackb plus plusb minus minusb dither_fixture

* UP and DN each drive the hold-switch gates of both arrays, lumped as one gate of two inv_4 inputs (18 fF)
* D drives one gate at the macro edge

* comparator 1, threshold -0.5 V
vinp1 inp1_source 0 0.65
vinn1 inn1_source 0 1.15
rinp1 inp1_source inp1 100
rinn1 inn1_source inn1 100
xcomparator1 vdd 0 ckc inp1 inn1 t3 t13 up1 dn1 d1 strongarm_comparator
xupn1 upgate1 up1 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xupp1 upgate1 up1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cupwire1 up1 0 30f
xdnn1 dngate1 dn1 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdnp1 dngate1 dn1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cdnwire1 dn1 0 30f
xdgate1 d1 0 0 vdd vdd dgate1 sky130_fd_sc_hd__inv_1
cdwire1 d1 0 30f

* comparator 2, threshold -0.3 V
vinp2 inp2_source 0 0.75
vinn2 inn2_source 0 1.05
rinp2 inp2_source inp2 100
rinn2 inn2_source inn2 100
xcomparator2 vdd 0 ckc inp2 inn2 t5 t11 up2 dn2 d2 strongarm_comparator
xupn2 upgate2 up2 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xupp2 upgate2 up2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cupwire2 up2 0 30f
xdnn2 dngate2 dn2 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdnp2 dngate2 dn2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cdnwire2 dn2 0 30f
xdgate2 d2 0 0 vdd vdd dgate2 sky130_fd_sc_hd__inv_1
cdwire2 d2 0 30f

* comparator 3, threshold -0.1 V
vinp3 inp3_source 0 0.85
vinn3 inn3_source 0 0.95
rinp3 inp3_source inp3 100
rinn3 inn3_source inn3 100
xcomparator3 vdd 0 ckc inp3 inn3 t7 t9 up3 dn3 d3 strongarm_comparator
xupn3 upgate3 up3 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xupp3 upgate3 up3 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cupwire3 up3 0 30f
xdnn3 dngate3 dn3 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdnp3 dngate3 dn3 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cdnwire3 dn3 0 30f
xdgate3 d3 0 0 vdd vdd dgate3 sky130_fd_sc_hd__inv_1
cdwire3 d3 0 30f

* comparator 4, threshold +0.1 V
vinp4 inp4_source 0 0.95
vinn4 inn4_source 0 0.85
rinp4 inp4_source inp4 100
rinn4 inn4_source inn4 100
xcomparator4 vdd 0 ckc inp4 inn4 t9 t7 up4 dn4 d4 strongarm_comparator
xupn4 upgate4 up4 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xupp4 upgate4 up4 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cupwire4 up4 0 30f
xdnn4 dngate4 dn4 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdnp4 dngate4 dn4 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cdnwire4 dn4 0 30f
xdgate4 d4 0 0 vdd vdd dgate4 sky130_fd_sc_hd__inv_1
cdwire4 d4 0 30f

* comparator 5, threshold +0.3 V
vinp5 inp5_source 0 1.05
vinn5 inn5_source 0 0.75
rinp5 inp5_source inp5 100
rinn5 inn5_source inn5 100
xcomparator5 vdd 0 ckc inp5 inn5 t11 t5 up5 dn5 d5 strongarm_comparator
xupn5 upgate5 up5 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xupp5 upgate5 up5 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cupwire5 up5 0 30f
xdnn5 dngate5 dn5 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdnp5 dngate5 dn5 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cdnwire5 dn5 0 30f
xdgate5 d5 0 0 vdd vdd dgate5 sky130_fd_sc_hd__inv_1
cdwire5 d5 0 30f

* comparator 6, threshold +0.5 V
vinp6 inp6_source 0 1.15
vinn6 inn6_source 0 0.65
rinp6 inp6_source inp6 100
rinn6 inn6_source inn6 100
xcomparator6 vdd 0 ckc inp6 inn6 t13 t3 up6 dn6 d6 strongarm_comparator
xupn6 upgate6 up6 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xupp6 upgate6 up6 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cupwire6 up6 0 30f
xdnn6 dngate6 dn6 0 0 sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdnp6 dngate6 dn6 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cdnwire6 dn6 0 30f
xdgate6 d6 0 0 vdd vdd dgate6 sky130_fd_sc_hd__inv_1
cdwire6 d6 0 30f


* the dither groups of one array (4, 2 and 1 units of 62.5 fF) with its top plate, the other 25 units lumped
* switches as in the array: low-threshold transmission gates to the dither references, reset of the top plate in track
.subckt dither_fixture vdd signal cma high low track trackb plus plusb minus minusb
xu4a top b4 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
xu4b top b4 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
xu4c top b4 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
xu4d top b4 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
xu2a top b2 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
xu2b top b2 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
xu1a top b1 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
xrest top 0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xtop top track cma 0 sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=21.48 ps=28.64
xs4 b4 signal vdd track trackb tgate_fixture wn=6 wp=16
xs2 b2 signal vdd track trackb tgate_fixture wn=3 wp=8
xs1 b1 signal vdd track trackb tgate_fixture wn=1.5 wp=4
xh4 b4 high vdd plus plusb tgate_fixture wn=6 wp=16
xh2 b2 high vdd plus plusb tgate_fixture wn=3 wp=8
xh1 b1 high vdd plus plusb tgate_fixture wn=1.5 wp=4
xl4 b4 low vdd minus minusb tgate_fixture wn=6 wp=16
xl2 b2 low vdd minus minusb tgate_fixture wn=3 wp=8
xl1 b1 low vdd minus minusb tgate_fixture wn=1.5 wp=4
.ends

.subckt tgate_fixture a b vdd on off wn=1 wp=1
xn a on b 0 sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
