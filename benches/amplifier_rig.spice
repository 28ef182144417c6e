* residue amplifier testbench: inputs, trim code from the swept source code, backend load
* a deck that includes it sweeps vx and code

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* inputs at vcma +- vx/2, each through a top-plate reset switch onto the array's capacitance;
* the sources float on vcma, so that vcma carries whatever the inputs draw
vx vx 0 dc 0
einp inp_src vcma vx 0 0.5
einn inn_src vcma vx 0 -0.5
xswnp inp_src vdig inp 0 sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xswpp inp_src 0 inp vdig sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xswnn inn_src vdig inn 0 sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xswpn inn_src 0 inn vdig sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* 32 array units of 5.45 um a side, drawn as one plate
xarrayp inp 0 sky130_fd_pr__cap_mim_m3_1 W=30.8 L=30.8 MF=1
xarrayn inn 0 sky130_fd_pr__cap_mim_m3_1 W=30.8 L=30.8 MF=1

* trim code from one swept source, bit by bit
vcode code 0 dc 8
btrim3 trim3_src 0 v={vdd}*floor(v(code)/8+0.01)
btrim2 trim2_src 0 v={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
btrim1 trim1_src 0 v={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
btrim0 trim0_src 0 v={vdd}*(floor(v(code)+0.01)-2*floor(v(code)/2+0.01))
xdrv3 trim3_src trim3 vdig logic_driver
xdrv2 trim2_src trim2 vdig logic_driver
xdrv1 trim1_src trim1 vdig logic_driver
xdrv0 trim0_src trim0 vdig logic_driver

xdut vdd 0 inp inn outp outn vcma trim3 trim2 trim1 trim0 residue_amplifier

* backend switches tracking
xloadp outp vdig 0 vdig backend_load
xloadn outn vdig 0 vdig backend_load

