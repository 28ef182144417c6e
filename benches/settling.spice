* settling stimulus for the stage rig; measure/settling.py sets the trim code

* the backend keeps -0.8 V from the first conversion, the second resolves to +0.8 V
* and its hold phase runs on for 300 ns with the backend switch closed
.param tfirst=30n period=50n edge=50p tend=400n
.param tsecond={tfirst+period}
vckt ckt_src 0 pwl(0 {vdd} {tfirst-edge/2} {vdd} {tfirst+edge/2} 0 {tfirst+25.6n-edge/2} 0 {tfirst+25.6n+edge/2} {vdd}
+ {tsecond-edge/2} {vdd} {tsecond+edge/2} 0)
vcks cks_src 0 pwl(0 {vdd} {tfirst+0.2n-edge/2} {vdd} {tfirst+0.2n+edge/2} 0 {tfirst+25.6n-edge/2} 0 {tfirst+25.6n+edge/2} {vdd}
+ {tsecond+0.2n-edge/2} {vdd} {tsecond+0.2n+edge/2} 0)
vckc ckc_src 0 pwl(0 0 {tfirst-edge/2} 0 {tfirst+edge/2} {vdd} {tfirst+25.6n-edge/2} {vdd} {tfirst+25.6n+edge/2} 0
+ {tsecond-edge/2} 0 {tsecond+edge/2} {vdd})
vckb ckb_src 0 pwl(0 0 {tfirst+0.4n-edge/2} 0 {tfirst+0.4n+edge/2} {vdd} {tfirst+25n-edge/2} {vdd} {tfirst+25n+edge/2} 0
+ {tsecond+0.4n-edge/2} 0 {tsecond+0.4n+edge/2} {vdd})
vckbb ckbb_src 0 pwl(0 {vdd} {tfirst+0.4n-edge/2} {vdd} {tfirst+0.4n+edge/2} 0 {tfirst+25n-edge/2} 0 {tfirst+25n+edge/2} {vdd}
+ {tsecond+0.4n-edge/2} {vdd} {tsecond+0.4n+edge/2} 0)

* -0.825 V, then +0.825 V, so that both residues reach the edge of the backend's range
vinp vinp_src 0 pwl(0 0.4875 {tfirst+27n} 0.4875 {tfirst+28n} 1.3125)
vinn vinn_src 0 pwl(0 1.3125 {tfirst+27n} 1.3125 {tfirst+28n} 0.4875)
vdith dith_src 0 0
rdith2 dith_src dith2_src 1
rdith1 dith_src dith1_src 1
rdith0 dith_src dith0_src 1

.option reltol=1e-4
