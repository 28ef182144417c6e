sampler: bootstrapped track switch on-resistance over the input range
.include $ROOT/benches/fixtures.spice

.param vin=0.9

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* clocks at 20 MS/s, sampling edges at 50 ns, 100 ns and 150 ns
vckt ckt_in 0 pulse(0 {vdd} 25.6n 50p 50p 24.35n 50n)
vcks cks_in 0 pulse(0 {vdd} 25.6n 50p 50p 24.55n 50n)
xckt ckt_in ckt vdig logic_driver
xcks cks_in cks vdig logic_driver

* comparator outputs for code 3, decided 1 ns after the sampling edge and reset with the track phase
vdec dec_in 0 pulse(0 {vdd} 1n 50p 50p 24.55n 50n)
xdec dec_in dec vdig logic_driver
vhigh high_in 0 {vdd}
xhigh high_in dith_high vdig logic_driver
xlow 0 dith_low vdig logic_driver

* input and references through their source impedance
vinp vin_source 0 {vin}
rinp vin_source vin 100
vrefp refp_source 0 1.3
rrefp refp_source vrefp 10
vrefn refn_source 0 0.5
rrefn refn_source vrefn 10
vcm cm_source 0 0.9
rcm cm_source vcm 10
vdp dp_source 0 1.0
rdp dp_source vdp 10
vdn dn_source 0 0.8
rdn dn_source vdn 10
vcma cma_source 0 0.9
rcma cma_source vcma 10

* residue amplifier input, estimate
camp top 0 45f

xswitch vdd 0 cks vin b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 tracking bootstrap_switch
xarray vdd 0 ckt cks top vcma vrefp vrefn vcm vdp vdn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
+ dec dec dec dith_low dith_low dith_low dith_low dith_low dith_low dec dec dec
+ dith_high dith_low dith_high tracking capacitor_dac

* test current into B0 late in the third track phase
itest 0 b0_test pwl(0 0 134n 0 134.5n 50u 144n 50u 144.5n 0)
vtest b0_test b0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(b0) i(vtest)
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alterparam vin = $level
  reset
  tran 50p 146n
  linearize v(vin) v(b0) i(vtest)
  wrdata ron_{$level}.txt v(vin) v(b0) i(vtest)
  destroy all
end
.endc
.end
