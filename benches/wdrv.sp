* wdrv: cc_write_driver drives WBL0 and WBLB0 of cc_array16x16, 16 rows; curves in wdrv.txt

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* DIN at each value while WE is low, then WE rising with DIN high and with DIN low
vdin din 0 pwl(0 0 0.2n 0 0.25n {vdd} 2n {vdd} 2.05n 0)
vwe we 0 pwl(0 0 0.4n 0 0.45n {vdd} 1.2n {vdd} 1.25n 0 2.2n 0 2.25n {vdd} 3n {vdd} 3.05n 0)

* every word line low, every other bitline and every RBL at VDD
vlow low 0 0
vbit bit 0 {vdd}

* the bitlines' currents, from the driver into the array
vwbl wbl_drv wbl0 0
vwblb wblb_drv wblb0 0

xdriver we din wbl_drv wblb_drv vdd vss cc_write_driver

xarray low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ wbl0 wblb0 bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ vdd vss cc_array16x16

* a second driver with both bitlines held at VDD, for the pull-down's current
vhold_wbl hold_wbl 0 {vdd}
vhold_wblb hold_wblb 0 {vdd}
xhold we din hold_wbl hold_wblb vdd vss cc_write_driver

.control
tran 1p 3.8n 0 5p
linearize v(we) v(din) v(wbl0) v(wblb0) i(vwbl) i(vwblb) i(vhold_wbl) i(vhold_wblb)
let we_v = v(we)
let din_v = v(din)
let wbl_v = v(wbl0)
let wblb_v = v(wblb0)
let wbl_a = i(vwbl)
let wblb_a = i(vwblb)
let hold_wbl_a = -i(vhold_wbl)
let hold_wblb_a = -i(vhold_wblb)
set wr_vecnames
set wr_singlescale
wrdata wdrv.txt we_v din_v wbl_v wblb_v wbl_a wblb_a hold_wbl_a hold_wblb_a
.endc
.end
