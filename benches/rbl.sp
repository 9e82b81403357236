* rbl: row 15 of cc_col16, the farthest from the sense inverter, reads its 1; curves in rbl.txt

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* write bitlines
vwbl wbl 0 pwl(0 0 4n 0 4.05n {vdd})
vwblb wblb 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd})

* word lines, RWL of rows 0 to 14 low throughout
vwwl_rows wwl_rows 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
vwwl15 wwl15 0 pwl(0 0 4.5n 0 4.55n {vdd} 7.5n {vdd} 7.55n 0)
vrwl15 rwl15 0 pwl(0 0 9n 0 9.05n {vdd})
vrwl_off rwl_off 0 0

* precharge, on while PRE_B is low
* Releasing PRE_B lifts RBL over VDD through the precharge device and the wiring, so RWL
* rises 1 ns later, once the keeper has brought RBL back near VDD.
vpre_b pre_b 0 pwl(0 0 8n 0 8.05n {vdd})

* xread's RBL held at VDD, xcap's driven by the triangle
vread vdd rbl_read 0
vtriangle rbl_cap 0 pwl(0 {vdd} 9n {vdd} 10n {vdd - 0.2} 11n {vdd})

xfall wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl15 rwl15 wbl wblb rbl_fall pre_b dout_fall vdd vss cc_col16

xread wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl15 rwl15 wbl wblb rbl_read pre_b dout_read vdd vss cc_col16

xcap wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off wwl_rows rwl_off
+ wwl15 rwl_off wbl wblb rbl_cap pre_b dout_cap vdd vss cc_col16

.control
* Solver steps of up to 20 ps, read out every 2 ps. Against steps of up to 5 ps they moved no
* figure of the extracted column at ss by more than 1 %, in about 3 minutes instead of 12.
tran 2p 16n 0 20p
linearize v(rwl15) v(rbl_fall) v(dout_fall) i(vread) v(rbl_cap) i(vtriangle)
let rwl_v = v(rwl15)
let rbl_v = v(rbl_fall)
let dout_v = v(dout_fall)
let read_a = i(vread)
let cap_v = v(rbl_cap)
let cap_a = -i(vtriangle)
* a header of vector names over one time column, which crustchar.rbl checks
set wr_vecnames
set wr_singlescale
wrdata rbl.txt rwl_v rbl_v dout_v read_a cap_v cap_a
.endc
.end
