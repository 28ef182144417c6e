dither_steps: dither steps of both arrays against the dac step, ladder taps included
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* clocks at 20 MS/s, sampling edges every 50 ns from 50 ns
vckt ckt_in 0 pulse(0 {vdd} 25.6n 50p 50p 24.35n 50n)
vcks cks_in 0 pulse(0 {vdd} 25.6n 50p 50p 24.55n 50n)
xckt ckt_in ckt vdig logic_driver
xcks cks_in cks vdig logic_driver

* codes and dither, set 10 ns before each sampling edge:
* 50 and 100 ns code 1, then code 5 with all dithers high,
* dither 2 low at 200 ns, dither 1 low at 250 ns, dither 0 low at 300 ns
vk5 k5_in 0 pwl(0 0 140n 0 140.1n {vdd})
vk1 k1_in 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
vd2 d2_in 0 pwl(0 {vdd} 190n {vdd} 190.1n 0 240n 0 240.1n {vdd})
vd1 d1_in 0 pwl(0 {vdd} 240n {vdd} 240.1n 0 290n 0 290.1n {vdd})
vd0 d0_in 0 pwl(0 {vdd} 290n {vdd} 290.1n 0 340n 0 340.1n {vdd})
vhigh high_in 0 {vdd}
xhigh high_in high vdig logic_driver
xlow 0 low vdig logic_driver
xk5 k5_in k5 vdig logic_driver
xk1 k1_in k1 vdig logic_driver
xd2 d2_in dith2 vdig logic_driver
xd1 d1_in dith1 vdig logic_driver
xd0 d0_in dith0 vdig logic_driver

* both inputs at the common mode, references through their source impedance
vin vin_source 0 0.9
rinp vin_source inp 100
rinn vin_source inn 100
vrefp_src vrefp_src 0 1.3
vrefn_src vrefn_src 0 0.5
vcm_src vcm_src 0 0.9
rrefp vrefp_src refp 10
rrefn vrefn_src refn 10
rcm vcm_src vcm 10
vcma cma_source 0 1.1
rcma cma_source vcma 10

* ladder and its dither taps
xladder refp refn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 threshold_ladder
rvdp t10 vdp 10
rvdn t6 vdn 10
cvdp vdp 0 80f
cvdn vdn 0 80f

* residue amplifier inputs and top-plate wiring, estimate
ctopp topp 0 65f
ctopn topn 0 65f

xsamplep vdd 0 cks inp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 trackp bootstrap_switch
xarrayp vdd 0 ckt cks topp vcma refp refn vcm vdp vdn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ high k5 k5 k5 k5 low low k1 k1 k1 k1 high dith2 dith1 dith0 trackp capacitor_dac
xsamplen vdd 0 cks inn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 trackn bootstrap_switch
xarrayn vdd 0 ckt cks topn vcma refn refp vcm vdn vdp bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9
+ high k5 k5 k5 k5 low low k1 k1 k1 k1 high dith2 dith1 dith0 trackn capacitor_dac

* the default reltol leaves about 0.15 mV of scatter between conversions that should read alike,
* 0.6% of the 12.5 mV step, so the held values need the tighter setting
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckt) v(topp) v(topn)
tran 20p 325n 0 97p
linearize v(ckt) v(topp) v(topn)
wrdata steps.txt v(ckt) v(topp) v(topn)
.endc
.end
