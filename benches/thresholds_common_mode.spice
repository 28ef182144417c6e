thresholds_common_mode: ladder and six comparators, bisection of each threshold at three input common modes
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/sub_adc_rig.spice

.control
set num_threads=1
* each transient's operating point needed dynamic gmin stepping, and source stepping reaches the same
* point in half the iterations
option klu noopiter gminsteps=0
set wr_singlescale
set wr_vecnames
save vdd ckc d1 d2 d3 d4 d5 d6 up1 up2 up3 up4 up5 up6 dn1 dn2 dn3 dn4 dn5 dn6

* the same bisection at each input common mode, the ladder unchanged
foreach level 850 900 950
  * bisection state in its own plot, differential volts
  setplot new
  set record = $curplot
  let common = $level / 1000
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
      alter vinp$k = common + x / 2
      alter vinn$k = common - x / 2
    end
    tran 1n 36.4n 0 100p
    set strobeplot = $curplot
    setplot $record
    let last = length({$strobeplot}.v(vdd)) - 1
    let supply[s] = {$strobeplot}.v(vdd)[last]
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
  wrdata bisection_{$level}.txt supply tried1 d1 up1 dn1 tried2 d2 up2 dn2 tried3 d3 up3 dn3 tried4 d4 up4 dn4 tried5 d5 up5 dn5 tried6 d6 up6 dn6
  setplot $record
end
.endc
.end
