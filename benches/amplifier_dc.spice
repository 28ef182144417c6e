residue amplifier dc transfer and gain trim
.include $ROOT/benches/fixtures.spice

.include $ROOT/benches/amplifier_rig.spice

.control
set num_threads=1
* the transfer is fitted to a few tens of microvolts, so tighten the relative tolerance only;
* a tighter vntol sends every sweep point into gmin stepping
* plain Newton and both gmin stepping methods fail at every sweep point, and source stepping then solves
* it at once, so each point starts there; source stepping needs reltol at 1e-6 to land where gmin stepping
* did at 1e-5
option reltol=1e-6 noopiter gminsteps=0
set wr_singlescale
set wr_vecnames

dc vx -0.24 0.24 0.004
let residue = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let vcmalevel = v(vcma)
wrdata transfer.txt residue common vcmalevel

dc vx -0.002 0.002 0.002 vcode 0 15 1
let residue = v(outp) - v(outn)
let trimcode = v(code)
wrdata trim.txt residue trimcode

* the same sweep at 27 c and 1.8 v on the same process and mismatch draw, the drift's reference
.endc
.end
