* whole-stage testbench: sources, clocks, trim, loads and the stage itself
* a deck that includes it sets trim3 to trim0 and drives vinp_src, vinn_src, dith2_src, dith1_src, dith0_src
* and the clock sources ckt_src, cks_src, ckc_src, ckb_src and ckbb_src

* supply, bench logic supply and references, each through its source impedance
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vlogic vdig_src 0 {vdd}
rlogic vdig_src vdig 0.5
vrefp_src vrefp_src 0 1.3
vrefn_src vrefn_src 0 0.5
vcm_src vcm_src 0 0.9
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10

* input through 100 ohm a side
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* clocks
xdrvckt ckt_src ckt vdig logic_driver
xdrvcks cks_src cks vdig logic_driver
xdrvckc ckc_src ckc vdig logic_driver
xdrvckb ckb_src ckb vdig logic_driver
xdrvckbb ckbb_src ckbb vdig logic_driver

* static trim code
vtrim3 trim3_src 0 {trim3*vdd}
vtrim2 trim2_src 0 {trim2*vdd}
vtrim1 trim1_src 0 {trim1*vdd}
vtrim0 trim0_src 0 {trim0*vdd}
xdrvtrim3 trim3_src trim3 vdig logic_driver
xdrvtrim2 trim2_src trim2 vdig logic_driver
xdrvtrim1 trim1_src trim1 vdig logic_driver
xdrvtrim0 trim0_src trim0 vdig logic_driver

* dither bits
xdrvdith2 dith2_src dith2 vdig logic_driver
xdrvdith1 dith1_src dith1 vdig logic_driver
xdrvdith0 dith0_src dith0 vdig logic_driver

xstage vdd 0 vinp vinn vrefp vrefn vcm ckt cks ckc dith2 dith1 dith0 trim3 trim2 trim1 trim0
+ d5 d4 d3 d2 d1 d0 vresp vresn residue_stage

* thermometer code into the backend's capture flops, about 20 fF each
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f

* backend sampling switch and capacitor
xbackendp vresp ckb ckbb vdig backend_load
xbackendn vresn ckb ckbb vdig backend_load
