* a resistor between WBL0 and the cells, an element letter the reader does not take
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

.subckt cc_t_resistor_in_series WWL0 RWL0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS
R1 WBL0 WBL0_CELLS 100
Xr0c0 WWL0 RWL0 WBL0_CELLS WBLB0 RBL0 VDD VSS cc_bit8t
Xr1c0 WWL1 RWL1 WBL0_CELLS WBLB0 RBL0 VDD VSS cc_bit8t
.ends cc_t_resistor_in_series
