residue amplifier gain at every trim code, at the corner and at 27 C and 1.8 V
.include $ROOT/benches/fixtures.spice

.include $ROOT/benches/amplifier_rig.spice

.control
set num_threads=1
* every sweep point needs source stepping, as in amplifier_dc
option reltol=1e-6 noopiter gminsteps=0
set wr_singlescale
set wr_vecnames

dc vx -0.002 0.002 0.002 vcode 0 15 1
let residue = v(outp) - v(outn)
let trimcode = v(code)
wrdata trim.txt residue trimcode

alterparam vdd=1.8
reset
* reset returns every option to its default, so the tolerance and the stepping are set again
option temp=27 reltol=1e-6 noopiter gminsteps=0
dc vx -0.002 0.002 0.002 vcode 0 15 1
let residue = v(outp) - v(outn)
let trimcode = v(code)
let supply = v(vdd)
wrdata trim_reference.txt residue trimcode supply
.endc
.end
