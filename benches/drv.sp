* drv: data-retention voltage of cc_bit8t, both stored states held at a falling supply in 10 mV steps; steps in drv_steps.txt

* ngspice's default gmin of 1e-12 S puts 0.2 pA across each junction at 200 mV, more than the
* currents that decide the state near the collapse, and the default abstol of 1 pA is larger
* still.
.option gmin=1e-15 abstol=1e-15

* nominal supply, read once by the search
vnominal nominal 0 {vdd}

* word lines off
vvss vss 0 0
vwwl wwl 0 0
vrwl rwl 0 0

* one supply per instance, the same waveform, set by the search at each step
vvdd_one vdd_one 0 pwl(0 {vdd} 0.1 {vdd} 0.2 {vdd} 0.3 {vdd} 0.31 {vdd})
vvdd_zero vdd_zero 0 pwl(0 {vdd} 0.1 {vdd} 0.2 {vdd} 0.3 {vdd} 0.31 {vdd})

* bitlines at the instance's supply
xone wwl rwl vdd_one vdd_one vdd_one vdd_one vss cc_bit8t
xzero wwl rwl vdd_zero vdd_zero vdd_zero vdd_zero vss cc_bit8t

* one instance stores 1 and the other 0, set through the operating point of each transient.
* With uic the operating point would be skipped, and on the extracted cell .ic would hold
* only the labelled piece of each net.
.ic v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

.control
op
let nominal_v = v(nominal)
set nominal = "$&nominal_v"
destroy all

* search, 179 steps of 10 mV reach 20 mV from 1.8 V
set step = 0.01
set count = 179
* ngspice has no noise, so a state that has decayed to microvolts may still come back on the
* return from what is left of it. kT/C noise on 1 fF is 2 mV rms at 27 C, so a state under
* 10 mV at the end of the hold counts as lost.
set floor = 0.01
echo "nominal_v $nominal" > drv_steps.txt
echo "step_v $step" >> drv_steps.txt
echo "count $count" >> drv_steps.txt
echo "floor_v $floor" >> drv_steps.txt

set index = 0
repeat $count
  * stop before a supply at zero, which rounding leaves a few aV above it
  let level_v = $nominal - $index * $step
  if level_v le $step / 2
    break
  end
  set level = "$&level_v"
  alter @vvdd_one[pwl] = [ 0 $nominal 0.1 $level 0.2 $level 0.3 $nominal 0.31 $nominal ]
  alter @vvdd_zero[pwl] = [ 0 $nominal 0.1 $level 0.2 $level 0.3 $nominal 0.31 $nominal ]
  tran 1m 0.31 0 1m

  * uniform 1 ms steps, so the hold ends at index 200 and the settle at the last
  linearize v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)
  let last = length(v(xone.q)) - 1
  let one_hold_q = v(xone.q)[200]
  let one_hold_qb = v(xone.qb)[200]
  let one_q = v(xone.q)[last]
  let one_qb = v(xone.qb)[last]
  let zero_hold_q = v(xzero.q)[200]
  let zero_hold_qb = v(xzero.qb)[200]
  let zero_q = v(xzero.q)[last]
  let zero_qb = v(xzero.qb)[last]
  echo "step $index $level $&one_hold_q $&one_hold_qb $&one_q $&one_qb $&zero_hold_q $&zero_hold_qb $&zero_q $&zero_qb" >> drv_steps.txt

  * the post script's rule, so the search stops where it finds the first loss
  let one_kept = (one_hold_q - one_hold_qb gt $floor) and (one_q - one_qb gt $nominal / 2)
  let zero_kept = (zero_hold_qb - zero_hold_q gt $floor) and (zero_qb - zero_q gt $nominal / 2)
  let both_kept = one_kept and zero_kept
  set kept = "$&both_kept"
  destroy all
  let next = $index + 1
  set index = "$&next"
  if $kept eq 0
    break
  end
end
echo "done $index" >> drv_steps.txt
.endc
.end
