* as driver_block.spice, with one DIN on both columns' write drivers
.subckt cc_write_driver WE DIN WBL WBLB VDD VSS
XINVP DIN_B DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XINVN DIN_B DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 WBL WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 WBL DIN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 WBL WE m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 m1 DIN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP3 WBLB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 WBLB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 WBLB WE m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN4 m2 DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends cc_write_driver

.subckt cc_bit8t WWL RWL WBL WBLB RBL VDD VSS
XPG1 Q WWL WBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD1 VSS QB Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG2 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPU1 VDD QB Q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRD m Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRA RBL RWL m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cc_bit8t

.subckt cc_t_shared_data WE DIN WWL0 RWL0 RBL0 RBL1 VDD VSS
Xd0 WE DIN WBL0 WBLB0 VDD VSS cc_write_driver
Xd1 WE DIN WBL1 WBLB1 VDD VSS cc_write_driver
Xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr0c1 WWL0 RWL0 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
.ends cc_t_shared_data
