thresholds: ladder and six comparators, bisection of each threshold
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/sub_adc_rig.spice

* the kit's mismatch switch, 1 in a mismatch sample
vmismatch mismatch 0 {MC_MM_SWITCH}

.control
set num_threads=1
* each transient's operating point needed dynamic gmin stepping, and source stepping reaches the same
* point in half the iterations
option klu noopiter gminsteps=0
set wr_singlescale
set wr_vecnames
save mismatch vdd ckc d1 d2 d3 d4 d5 d6 up1 up2 up3 up4 up5 up6 dn1 dn2 dn3 dn4 dn5 dn6 inp1 inp2 inp3 inp4 inp5 inp6 inn1 inn2 inn3 inn4 inn5 inn6

* bisection state in its own plot, differential volts
setplot new
set record = $curplot
let steps = 7
let step = vector(steps)
setscale step
let nominal = vector(6)
let nominal[0] = -0.5
let nominal[1] = -0.3
let nominal[2] = -0.1
let nominal[3] = 0.1
let nominal[4] = 0.3
let nominal[5] = 0.5
let span = 0.064
let low = nominal - span
let high = nominal + span
let supply = vector(steps) * 0
let mismatch = vector(steps) * 0
foreach k 1 2 3 4 5 6
  let tried{$k} = vector(steps) * 0
  let d{$k} = vector(steps) * 0
  let up{$k} = vector(steps) * 0
  let dn{$k} = vector(steps) * 0
end

* two strobes a step, the second one read 6 ns after its edge
let s = 0
while s < steps
  foreach k 1 2 3 4 5 6
    let index = $k - 1
    let x = (low[index] + high[index]) / 2
    let tried{$k}[s] = x
    alter vinp$k = 0.9 + x / 2
    alter vinn$k = 0.9 - x / 2
  end
  tran 1n 36.4n 0 100p
  set strobeplot = $curplot
  setplot $record
  let last = length({$strobeplot}.v(vdd)) - 1
  let supply[s] = {$strobeplot}.v(vdd)[last]
  let mismatch[s] = {$strobeplot}.v(mismatch)[last]
  foreach k 1 2 3 4 5 6
    let index = $k - 1
    let decision = {$strobeplot}.v(d$k)[last]
    let d{$k}[s] = decision
    let up{$k}[s] = {$strobeplot}.v(up$k)[last]
    let dn{$k}[s] = {$strobeplot}.v(dn$k)[last]
    if decision > supply[s] / 2
      let high[index] = tried{$k}[s]
    else
      let low[index] = tried{$k}[s]
    end
  end
  destroy $strobeplot
  let s = s + 1
end
wrdata bisection.txt supply mismatch tried1 d1 up1 dn1 tried2 d2 up2 dn2 tried3 d3 up3 dn3 tried4 d4 up4 dn4 tried5 d5 up5 dn5 tried6 d6 up6 dn6

* decision time 1 mV past each bisected threshold, and the kickback at the input pins; decision_time is
* judged without mismatch, so a mismatch sample ends with its bisection
if mismatch[0] < 0.5
  foreach k 1 2 3 4 5 6
    let index = $k - 1
    let x = (low[index] + high[index]) / 2 + 1m
    alter vinp$k = 0.9 + x / 2
    alter vinn$k = 0.9 - x / 2
  end
  tran 0.5n 36.4n 0 100p
  wrdata decision.txt v(vdd) v(ckc) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6)
end
.endc
.end
