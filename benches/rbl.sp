* rbl: the farthest of 16 cc_bit8t rows on one RBL reads its 1; curves in rbl.txt

* Schematic column for now: 16 cc_bit8t instances share RBL, 30 fF stands for the column's
* wire and junctions (src/bitcell/sizing.rs), and an ideal switch precharges RBL. The keeper
* and the sense inverter are left out until cc_rbl_precharge and cc_sense exist, so rbl.txt
* carries no DOUT; the extracted cc_col16 replaces all of this.

* Timing, in ns. Edges take 50 ps.
*   0.90  precharge released
*   1.00  RWL of row 15 rises
*   9.00  end, long enough for a fall of about twice the 3 ns limit

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* write side idle: both write bitlines high, every WWL low
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vwwl wwl 0 0

* read word lines: row 15 reads, rows 0 to 14 stay off
vrwl rwl 0 pwl(0 0 1n 0 1.05n {vdd})
vrwl_off rwl_off 0 0

* RBL with its load and an ideal precharge, on while pre is high
crbl rbl 0 30f
vprecharge rbl_precharge 0 {vdd}
vpre pre 0 pwl(0 {vdd} 0.9n {vdd} 0.95n 0)
sprecharge rbl rbl_precharge pre 0 precharge_switch
.model precharge_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12

* read current into row 15's RBL pin
vrbl_sense rbl rbl_read 0

* rows 0 to 14 hold Q = 0
xrow0 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow1 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow2 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow3 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow4 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow5 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow6 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow7 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow8 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow9 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow10 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow11 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow12 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow13 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t
xrow14 wwl rwl_off wbl wblb rbl vdd vss cc_bit8t

* row 15 holds Q = 1
xrow15 wwl rwl wbl wblb rbl_read vdd vss cc_bit8t

* states through the operating point, as in rw.sp
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0
.ic v(xrow0.q)=0 v(xrow0.qb)={vdd} v(xrow1.q)=0 v(xrow1.qb)={vdd} v(xrow2.q)=0 v(xrow2.qb)={vdd}
.ic v(xrow3.q)=0 v(xrow3.qb)={vdd} v(xrow4.q)=0 v(xrow4.qb)={vdd} v(xrow5.q)=0 v(xrow5.qb)={vdd}
.ic v(xrow6.q)=0 v(xrow6.qb)={vdd} v(xrow7.q)=0 v(xrow7.qb)={vdd} v(xrow8.q)=0 v(xrow8.qb)={vdd}
.ic v(xrow9.q)=0 v(xrow9.qb)={vdd} v(xrow10.q)=0 v(xrow10.qb)={vdd} v(xrow11.q)=0 v(xrow11.qb)={vdd}
.ic v(xrow12.q)=0 v(xrow12.qb)={vdd} v(xrow13.q)=0 v(xrow13.qb)={vdd} v(xrow14.q)=0 v(xrow14.qb)={vdd}

.control
tran 1p 9n
* uniform 1 ps steps, so that each crossing is interpolated between close points
linearize v(rwl) v(rbl) i(vrbl_sense)
let rwl_v = v(rwl)
let rbl_v = v(rbl)
let read_a = i(vrbl_sense)
wrdata rbl.txt rwl_v rbl_v read_a
.endc
.end
