* write: write trip of cc_bit8t, WBL swept from VDD to 0 with WWL and WBLB at VDD

* write bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* device under test
xdut wwl rwl wbl wblb rbl vdd vss cc_bit8t

* Hold Q at VDD and QB at 0 while the sweep's first point is solved, then release them. A dc
* sweep starts from an operating point of its own, which drops a state forced by an earlier op,
* so the post script checks the state at the first point.
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
* supply of this run
op
let vdd_v = v(vdd)
set vdd_max = "$&vdd_v"
* 360 steps from vdd to 0
let step_v = vdd_v / 360
set step = "$&step_v"
dc vwbl $vdd_max 0 -$step
wrdata write.txt v(xdut.q) v(xdut.qb)
.endc
.end
