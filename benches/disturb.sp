* disturb: butterfly curves of cc_bit8t with WWL high and both write bitlines at VDD

* disturb bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* force q and qb through 1e-3 ohm, or leave them through 1e12 ohm, so that one cell
* instance (one mismatch sample) gives both curves
vq q_force 0 0
rq q_force xdut.q 1e-3
vqb qb_force 0 0
rqb qb_force xdut.qb 1e12

* device under test
xdut wwl rwl wbl wblb rbl vdd vss cc_bit8t

.control
* supply of this run
op
let vdd_v = v(vdd)
set vdd_max = "$&vdd_v"
* curve a, forced q
dc vq 0 $vdd_max 5m
wrdata disturb_a.txt v(xdut.q) v(xdut.qb)
* curve b, forced qb
alter rq 1e12
alter rqb 1e-3
dc vqb 0 $vdd_max 5m
wrdata disturb_b.txt v(xdut.qb) v(xdut.q)
.endc
.end
