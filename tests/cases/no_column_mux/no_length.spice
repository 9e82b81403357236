* a device line without l
.subckt cc_t_no_length D G S B
XN1 D G S B sky130_fd_pr__nfet_01v8 w=0.42
.ends cc_t_no_length
