* bench fixtures shared by the stage and block testbenches

* logic input through the kit's standard cells
.subckt logic_driver in out vdig
x1 in 0 0 vdig vdig mid sky130_fd_sc_hd__buf_2
x2 mid 0 0 vdig vdig out sky130_fd_sc_hd__buf_8
.ends

* backend sampling switch into 100 fF a side, tracking while ckb is high (ckbb is its complement)
* a bootstrapped nmos switch, as an 8-bit 20 MS/s backend samples a residue near mid-supply
.subckt backend_load in ckb ckbb vdig
* a slow inverter pair delays the pulls on the boot plate, the well and ctl by about 0.5 ns at the
* start of hold; each pull is in series with a device on ckbb or ckb, so that it lets go at once when
* track starts, and the input is never tied to ground or to vdig through a switch that is still on
xmlaten1 ckbn ckbb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlatep1 ckbn ckbb vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclate ckbn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xmlaten2 late ckbn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlatep2 late ckbn vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* boot capacitor, about five times the gate's load, charged to vdig in hold
xcboot boot base sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xmcharge boot gate vdig boot sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbaseoff base late baseoff 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbasehold baseoff ckbb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* in track the capacitor sits between the input and the gate
xmbasein base gate in body sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgateon gate ctl boot boot sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmctlstart ctl ckb base 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmctlhold ctl gate base body sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmctloff ctl ckbn ctloff vdig sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmctlhold2 ctloff ckb vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate pulled down through a device that keeps the pull-down within the supply
xmprotect gate vdig mid mid sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdischarge mid ckbb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the switch sits in its own p-well, tied to the input in track and to ground in hold
xmbodyin body gate in body sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbodyoff body late bodyoff 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbodyhold bodyoff ckbb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbodywell body 0 10f

* switch, minimum size: its charge on 100 fF must stay within a quarter of an 8-bit lsb
xmswitch hold gate in body sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc hold 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* wiring to the backend
cw in 0 40f
cg gate 0 3f
.ends
