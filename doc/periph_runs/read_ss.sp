* read stack of the selected cell against the keeper, DOUT held low, at ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param mc_mm_switch=0
.include views/spice/cc_rbl_precharge.spice
.include views/spice/cc_sense.spice
vdd vdd 0 1.8
xrd m vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xra rbl vdd m 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vpre pre_b 0 1.8
vdout dout 0 0
x1 rbl pre_b dout vdd cc_rbl_precharge
x2 rbl sense vdd 0 cc_sense
.op
.control
run
print v(rbl) v(sense)
.endc
.end
