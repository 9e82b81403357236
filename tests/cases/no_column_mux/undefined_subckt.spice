* two cells instantiated without the cc_bit8t definition
.subckt cc_t_undefined_subckt WWL0 RWL0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS
Xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr1c0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
.ends cc_t_undefined_subckt
