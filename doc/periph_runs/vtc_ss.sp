* sense threshold at ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param mc_mm_switch=0
.include views/spice/cc_sense.spice
vdd vdd 0 1.8
vin rbl 0 0
x1 rbl dout vdd 0 cc_sense
.dc vin 0 1.8 0.001
.control
run
let d = v(dout) - v(rbl)
meas dc vm when d=0
echo "sense.vm_ss = $&vm"
.endc
.end
