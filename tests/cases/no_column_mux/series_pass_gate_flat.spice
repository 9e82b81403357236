* two flat cells, as the tiler writes them, whose WBLB reaches them through XN2
.subckt cc_t_series_pass_gate_flat WWL0 RWL0 WWL1 RWL1 WBL0 WBLB0 RBL0 PASS VDD VSS
XN2 WBLB0_CELLS PASS WBLB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr0c0_PG1 r0c0_Q WWL0 WBL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr0c0_PD1 VSS r0c0_QB r0c0_Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr0c0_PD2 r0c0_QB r0c0_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr0c0_PG2 WBLB0_CELLS WWL0 r0c0_QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr0c0_PU1 VDD r0c0_QB r0c0_Q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xr0c0_PU2 r0c0_QB r0c0_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xr0c0_RD r0c0_m r0c0_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr0c0_RA RBL0 RWL0 r0c0_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr1c0_PG1 r1c0_Q WWL1 WBL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr1c0_PD1 VSS r1c0_QB r1c0_Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr1c0_PD2 r1c0_QB r1c0_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr1c0_PG2 WBLB0_CELLS WWL1 r1c0_QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr1c0_PU1 VDD r1c0_QB r1c0_Q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xr1c0_PU2 r1c0_QB r1c0_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xr1c0_RD r1c0_m r1c0_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr1c0_RA RBL0 RWL1 r1c0_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cc_t_series_pass_gate_flat
