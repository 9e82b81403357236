* as driver_block.spice, with a pass gate inside each write driver opened by an enable per column
.subckt cc_write_driver WE EN DIN WBL WBLB VDD VSS
XINVP DIN_B DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XINVN DIN_B DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 WBL_N WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 WBL_N DIN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 WBL_N WE m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 m1 DIN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP3 WBLB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 WBLB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 WBLB WE m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN4 m2 DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XT1 WBL_N EN WBL VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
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

.subckt cc_t_driver_control_per_column WE EN0 EN1 DIN0 DIN1 WWL0 RWL0 RBL0 RBL1 VDD VSS
Xd0 WE EN0 DIN0 WBL0 WBLB0 VDD VSS cc_write_driver
Xd1 WE EN1 DIN1 WBL1 WBLB1 VDD VSS cc_write_driver
Xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr0c1 WWL0 RWL0 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
.ends cc_t_driver_control_per_column
