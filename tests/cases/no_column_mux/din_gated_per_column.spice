* one row of two columns whose EN0_B and EN1_B pull both data inputs of a write driver low, so that both its bitlines rise
.subckt cc_write_driver WE DIN DIN_B WBL WBLB VDD VSS
XP1 WBL WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 WBL DIN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 WBL WE m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 DIN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 WBLB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 WBLB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 WBLB WE m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m2 DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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

.subckt cc_t_din_gated_per_column WE DATA0 DATA0_B DATA1 DATA1_B EN0_B EN1_B WWL0 RWL0 RBL0 RBL1 VDD VSS
Xnd0PA nd0_m DATA0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnd0PB DIN0 EN0_B nd0_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnd0NA DIN0 DATA0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnd0NB DIN0 EN0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnb0PA nb0_m DATA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnb0PB DIN0_B EN0_B nb0_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnb0NA DIN0_B DATA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnb0NB DIN0_B EN0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnd1PA nd1_m DATA1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnd1PB DIN1 EN1_B nd1_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnd1NA DIN1 DATA1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnd1NB DIN1 EN1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnb1PA nb1_m DATA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnb1PB DIN1_B EN1_B nb1_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnb1NA DIN1_B DATA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnb1NB DIN1_B EN1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd0 WE DIN0 DIN0_B WBL0 WBLB0 VDD VSS cc_write_driver
Xd1 WE DIN1 DIN1_B WBL1 WBLB1 VDD VSS cc_write_driver
Xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr0c1 WWL0 RWL0 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
.ends cc_t_din_gated_per_column
