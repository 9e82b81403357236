* rw: cc_bit8t written 0, read, written 1 and read from Q forced to 1; strobes in rw_strobes.txt

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* write bitlines, both high between writes
vwbl wbl 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2.2n 0 2.25n {vdd})
vwblb wblb 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 7.2n 0 7.25n {vdd})

* word lines
vwwl wwl 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.1n {vdd} 2.15n 0 6.1n 0 6.15n {vdd} 7.1n {vdd} 7.15n 0)
vrwl rwl 0 pwl(0 0 3.1n 0 3.15n {vdd} 5.1n {vdd} 5.15n 0 8.1n 0 8.15n {vdd} 10.1n {vdd} 10.15n 0)

* RBL load and precharge switch
crbl rbl 0 30f
vprecharge rbl_precharge 0 {vdd}
vpre pre 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 5.3n 0 5.35n {vdd} 8n {vdd} 8.05n 0 10.3n 0 10.35n {vdd})
sprecharge rbl rbl_precharge pre 0 precharge_switch
.model precharge_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12

* read current into the cell's RBL pin
vrbl_sense rbl rbl_pin 0

* device under test
xdut wwl rwl wbl wblb rbl_pin vdd vss cc_bit8t

* Q at VDD and QB at 0 through the operating point, released at t = 0. With uic the
* operating point would be skipped, and on the extracted cell .ic would hold only the
* labelled piece of each net.
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
tran 5p 11n
* uniform 5 ps steps, so a strobe at T ps is the index T / step_ps
linearize v(xdut.q) v(xdut.qb) v(rbl) i(vrbl_sense)
let step_ps = 5
let q_v = v(xdut.q)
let qb_v = v(xdut.qb)
let rbl_v = v(rbl)
let rbl_a = i(vrbl_sense)
* ngspice clamps an index past the end to the last point, so the post script checks the end
let time_s = time
let tran_end_s = time_s[length(time_s) - 1]

* state strobes
let q_before_write0_v = q_v[900 / step_ps]
let qb_before_write0_v = qb_v[900 / step_ps]
let q_after_write0_v = q_v[2900 / step_ps]
let qb_after_write0_v = qb_v[2900 / step_ps]
let q_before_write1_v = q_v[5900 / step_ps]
let qb_before_write1_v = qb_v[5900 / step_ps]
let q_after_write1_v = q_v[7900 / step_ps]
let qb_after_write1_v = qb_v[7900 / step_ps]
let q_after_read1_v = q_v[10900 / step_ps]
let qb_after_read1_v = qb_v[10900 / step_ps]

* read strobes
let rbl_read0_v = rbl_v[5050 / step_ps]
let rbl_before_read1_v = rbl_v[8090 / step_ps]
let rbl_read1_v = rbl_v[10050 / step_ps]
* largest current while RWL is high for the 1
let read1_window_a = rbl_a[8100 / step_ps, 10100 / step_ps]
let read1_a = vecmax(read1_window_a)

echo "q_before_write0_v $&q_before_write0_v" > rw_strobes.txt
echo "qb_before_write0_v $&qb_before_write0_v" >> rw_strobes.txt
echo "q_after_write0_v $&q_after_write0_v" >> rw_strobes.txt
echo "qb_after_write0_v $&qb_after_write0_v" >> rw_strobes.txt
echo "rbl_read0_v $&rbl_read0_v" >> rw_strobes.txt
echo "q_before_write1_v $&q_before_write1_v" >> rw_strobes.txt
echo "qb_before_write1_v $&qb_before_write1_v" >> rw_strobes.txt
echo "q_after_write1_v $&q_after_write1_v" >> rw_strobes.txt
echo "qb_after_write1_v $&qb_after_write1_v" >> rw_strobes.txt
echo "rbl_before_read1_v $&rbl_before_read1_v" >> rw_strobes.txt
echo "rbl_read1_v $&rbl_read1_v" >> rw_strobes.txt
echo "read1_a $&read1_a" >> rw_strobes.txt
echo "q_after_read1_v $&q_after_read1_v" >> rw_strobes.txt
echo "qb_after_read1_v $&qb_after_read1_v" >> rw_strobes.txt
echo "tran_end_s $&tran_end_s" >> rw_strobes.txt
.endc
.end
