* wl: cc_wl_driver drives WWL0 of cc_array16x16, 16 cells; curves in wl.txt

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* driver input
vin in 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.4n {vdd} 1.45n 0)

* every other word line and every RWL low, every bitline and RBL at VDD
vlow low 0 0
vbit bit 0 {vdd}

* the line's current, from the driver into the array
vline wl_drv wwl0 0

xdriver in wl_drv vdd vss cc_wl_driver

xarray wwl0 low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ vdd vss cc_array16x16

.control
tran 1p 2.4n 0 5p
linearize v(in) v(wwl0) i(vline)
let in_v = v(in)
let wl_v = v(wwl0)
let wl_a = i(vline)
set wr_vecnames
set wr_singlescale
wrdata wl.txt in_v wl_v wl_a
.endc
.end
