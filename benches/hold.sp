* hold: butterfly curves of cc_bit8t holding its state (WWL and RWL low)
* Forces Q through a source and sweeps it from 0 to VDD while recording QB, then forces QB and
* sweeps it while recording Q. crustchar.snm (the bench's post script) takes the largest square
* in each lobe of the butterfly and prints hold.snm_mv, hold.lobe0_mv and hold.lobe1_mv.

* sources: supplies, word lines low, write and read bitlines held at VDD
vvdd vdd 0 {vdd}
vvss vss 0 0
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* forcing sources: each reaches its node through a resistor that is 1 mohm while it forces and
* 1 Tohm while it is open, so one cell instance (one mismatch sample) gives both curves
vq q_force 0 0
rq q_force xdut.q 1e-3
vqb qb_force 0 0
rqb qb_force xdut.qb 1e12

* device under test
xdut wwl rwl wbl wblb rbl vdd vss cc_bit8t

.control
* the sweep runs to the supply of this run: read it from the VDD source's node
op
let vdd_v = v(vdd)
set vdd_max = "$&vdd_v"
* curve A: QB against a forced Q, 5 mV steps
dc vq 0 $vdd_max 5m
wrdata hold_a.txt v(xdut.q) v(xdut.qb)
* curve B: Q against a forced QB
alter rq 1e12
alter rqb 1e-3
dc vqb 0 $vdd_max 5m
wrdata hold_b.txt v(xdut.qb) v(xdut.q)
.endc
.end
