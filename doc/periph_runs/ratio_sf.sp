* read stack and keeper currents with RBL held at the ss sense threshold, at sf
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.param mc_mm_switch=0
.include views/spice/cc_rbl_precharge.spice
vdd vdd 0 1.8
vrbl rbl 0 0.929
vrbl2 rbl2 0 0.929
xrd m vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xra rbl vdd m 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vpre pre_b 0 1.8
vdout dout 0 0
x1 rbl2 pre_b dout vdd cc_rbl_precharge
.op
.control
run
let read = -i(vrbl)
let keep = i(vrbl2)
let ratio = read / keep
print read keep ratio
.endc
.end
