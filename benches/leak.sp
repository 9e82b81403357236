* leak: hold leakage of cc_bit8t, one instance holding Q = 1 and one holding Q = 0

* instance at q = 1, hold bias
vvdd_q1 vdd_q1 0 {vdd}
vvss_q1 vss_q1 0 0
vwwl_q1 wwl_q1 0 0
vrwl_q1 rwl_q1 0 0
vwbl_q1 wbl_q1 0 {vdd}
vwblb_q1 wblb_q1 0 {vdd}
vrbl_q1 rbl_q1 0 {vdd}
xq1 wwl_q1 rwl_q1 wbl_q1 wblb_q1 rbl_q1 vdd_q1 vss_q1 cc_bit8t

* instance at q = 0, hold bias
vvdd_q0 vdd_q0 0 {vdd}
vvss_q0 vss_q0 0 0
vwwl_q0 wwl_q0 0 0
vrwl_q0 rwl_q0 0 0
vwbl_q0 wbl_q0 0 {vdd}
vwblb_q0 wblb_q0 0 {vdd}
vrbl_q0 rbl_q0 0 {vdd}
xq0 wwl_q0 rwl_q0 wbl_q0 wblb_q0 rbl_q0 vdd_q0 vss_q0 cc_bit8t

* hold each state while an operating point is solved, then release it, and the post script
* checks that both held
.nodeset v(xq1.q)={vdd} v(xq1.qb)=0 v(xq0.q)=0 v(xq0.qb)={vdd}

.control
* the option command overrides any .options in signoff's header, and the file records what
* ngspice used. At the default gmin of 1e-12 about 40 % of the leakage is gmin's own current.
* abstol lies far under the 2 fA that the least source carries, and the default reltol of 1e-3
* would allow 0.015 pA a state, about the gap between the two states.
option gmin=1e-15 abstol=1e-17 reltol=1e-6
* echo rounds to six digits, print to numdgt
set numdgt=15
let reltol = $reltol
let abstol_a = $abstol
let gmin_s = $gmin
print reltol abstol_a gmin_s > leak.txt

* both states at gmin
op
let q1_q_v = v(xq1.q)
let q1_qb_v = v(xq1.qb)
let q0_q_v = v(xq0.q)
let q0_qb_v = v(xq0.qb)
print q1_q_v q1_qb_v q0_q_v q0_qb_v >> leak.txt
* currents delivered, out of each source's positive terminal
foreach state q1 q0
  foreach source vdd vss wwl rwl wbl wblb rbl
    let {$state}_{$source}_a = -i(v{$source}_{$state})
    print {$state}_{$source}_a >> leak.txt
  end
end

* again at ten times gmin, which gives gmin's own current in each state
let raised_s = 10 * gmin_s
option gmin=$&raised_s
let gmin2_s = $gmin
print gmin2_s >> leak.txt
op
let q1_q_gmin2_v = v(xq1.q)
let q1_qb_gmin2_v = v(xq1.qb)
let q0_q_gmin2_v = v(xq0.q)
let q0_qb_gmin2_v = v(xq0.qb)
print q1_q_gmin2_v q1_qb_gmin2_v q0_q_gmin2_v q0_qb_gmin2_v >> leak.txt
foreach state q1 q0
  foreach source vdd vss wwl rwl wbl wblb rbl
    let {$state}_{$source}_gmin2_a = -i(v{$source}_{$state})
    print {$state}_{$source}_gmin2_a >> leak.txt
  end
end
.endc
.end
