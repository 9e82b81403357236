* cc_t_pex: an inverter loaded by a gate capacitor, its devices two subcircuits down
.subckt cc_t_pex_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cc_t_pex_inv
.subckt cc_t_pex_stage A Y VDD VSS
Xinv A Y VDD VSS cc_t_pex_inv
.ends cc_t_pex_stage
.subckt cc_t_pex A VDD VSS
Xstage A mid VDD VSS cc_t_pex_stage
XMLOAD VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cc_t_pex
