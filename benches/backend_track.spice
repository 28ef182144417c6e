backend_track: the backend load's own track error on full-scale residue steps

.include $ROOT/benches/fixtures.spice

vlogic vdig_src 0 {vdd}
rlogic vdig_src vdig 0.5

* backend clock as in the stage benches, sampling 25 ns after each conversion starts
.param period=50n tfirst=30n edge=50p
vckb ckb_src 0 pulse(0 {vdd} {tfirst+0.4n-edge/2} {edge} {edge} {24.6n-edge} {period})
vckbb ckbb_src 0 pulse({vdd} 0 {tfirst+0.4n-edge/2} {edge} {edge} {24.6n-edge} {period})
xdrvckb ckb_src ckb vdig logic_driver
xdrvckbb ckbb_src ckbb vdig logic_driver

* residue steps at the amplifier's output common mode (0.625 vdd), each against the one before,
* through the amplifier's output resistance (one load unit); the first conversion is a lead-in
.param cm={0.625*vdd}
vresp resp_src 0 pwl(0 {cm-0.4} {tfirst+2n+0*period} {cm-0.4}
+ {tfirst+2.5n+0*period} {cm+0.4} {tfirst+2n+1*period} {cm+0.4}
+ {tfirst+2.5n+1*period} {cm-0.4} {tfirst+2n+2*period} {cm-0.4}
+ {tfirst+2.5n+2*period} {cm+0.2} {tfirst+2n+3*period} {cm+0.2}
+ {tfirst+2.5n+3*period} {cm-0.2} {tfirst+2n+4*period} {cm-0.2}
+ {tfirst+2.5n+4*period} {cm} {tfirst+2n+5*period} {cm}
+ {tfirst+2.5n+5*period} {cm+0.4} {tfirst+2n+6*period} {cm+0.4}
+ {tfirst+2.5n+6*period} {cm-0.4})
vresn resn_src 0 pwl(0 {cm+0.4} {tfirst+2n+0*period} {cm+0.4}
+ {tfirst+2.5n+0*period} {cm-0.4} {tfirst+2n+1*period} {cm-0.4}
+ {tfirst+2.5n+1*period} {cm+0.4} {tfirst+2n+2*period} {cm+0.4}
+ {tfirst+2.5n+2*period} {cm-0.2} {tfirst+2n+3*period} {cm-0.2}
+ {tfirst+2.5n+3*period} {cm+0.2} {tfirst+2n+4*period} {cm+0.2}
+ {tfirst+2.5n+4*period} {cm} {tfirst+2n+5*period} {cm}
+ {tfirst+2.5n+5*period} {cm-0.4} {tfirst+2n+6*period} {cm-0.4}
+ {tfirst+2.5n+6*period} {cm+0.4})
xroutp resp_src vresp 0 sky130_fd_pr__res_high_po_1p41 L=5.95 mult=1 m=1
xroutn resn_src vresn 0 sky130_fd_pr__res_high_po_1p41 L=5.95 mult=1 m=1

xbackendp vresp ckb ckbb vdig backend_load
xbackendn vresn ckb ckbb vdig backend_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save v(ckb) v(vresp) v(vresn) v(xbackendp.hold) v(xbackendn.hold)
tran 20p 400n 0 47p
wrdata track.txt v(ckb) v(vresp) v(vresn) v(xbackendp.hold) v(xbackendn.hold)
.endc
.end
