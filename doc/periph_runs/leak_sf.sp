* read-port leakage of one unselected cell storing 1, and the keeper at a 0.1 V droop, at sf
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.param mc_mm_switch=0
.include views/spice/cc_rbl_precharge.spice
.option gmin=1e-15 abstol=1e-15
vdd vdd 0 1.8
vq q 0 1.8
vrbl rbl 0 1.8
xrd m q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xra rbl 0 m 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vrbl2 rbl2 0 1.7
vpre pre_b 0 1.8
vdout dout 0 0
x1 rbl2 pre_b dout vdd cc_rbl_precharge
.op
.control
run
let leak = -i(vrbl)
let keep = i(vrbl2)
let leak15 = 15 * leak
let ratio = keep / leak15
echo "leak.cell_pa = $&leak" 
print leak keep leak15 ratio
.endc
.end
