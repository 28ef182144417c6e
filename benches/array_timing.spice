array_timing: sampler and array phase timing, vcma charge and float time
.include $ROOT/benches/fixtures.spice

.param vin=0.9

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* clocks at 20 MS/s, sampling edges at 50 ns, 100 ns, 150 ns and 200 ns
vckt ckt_in 0 pulse(0 {vdd} 25.6n 50p 50p 24.35n 50n)
vcks cks_in 0 pulse(0 {vdd} 25.6n 50p 50p 24.55n 50n)
xckt ckt_in ckt vdig logic_driver
xcks cks_in cks vdig logic_driver

* code 3 decided 0.2 ns after the sampling edge, so the enable sets when the dac connects,
* and reset 1.5 ns into the track phase as the comparators do
vdec dec_in 0 pulse(0 {vdd} 0.2n 50p 50p 26.85n 50n)
xdec dec_in dec vdig logic_driver
vhigh high_in 0 {vdd}
xhigh high_in dith_high vdig logic_driver
xlow 0 dith_low vdig logic_driver

* input and references through their source impedance, vcma through a meter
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
vcma cma_source 0 1.1
vmeter cma_source cma_meter 0
rcma cma_meter vcma 10

* residue amplifier input, estimate
camp top 0 45f

xswitch vdd 0 cks vin b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 tracking bootstrap_switch
xarray vdd 0 ckt cks top vcma vrefp vrefn vcm vdp vdn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
+ dec dec dec dith_low dith_low dith_low dith_low dith_low dith_low dec dec dec
+ dith_high dith_low dith_high tracking capacitor_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckt) v(vin) v(vcma) i(vmeter) v(xarray.tgate) v(xswitch.gate) v(xarray.sp1) v(xarray.sp1_b)
foreach level 0.4 0.9 1.4
  alterparam vin = $level
  reset
  tran 10p 230n 0 23p
  linearize v(ckt) v(vin) v(vcma) i(vmeter) v(xarray.tgate) v(xswitch.gate) v(xarray.sp1) v(xarray.sp1_b)
  wrdata timing_{$level}.txt v(ckt) v(vin) v(vcma) i(vmeter) v(xarray.tgate) v(xswitch.gate) v(xarray.sp1) v(xarray.sp1_b)
  destroy all
end
.endc
.end
