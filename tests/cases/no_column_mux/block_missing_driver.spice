* cc_sram8x8's SPICE with column 3's foot drawn without its cc_write_driver, so that WBL3 and WBLB3 have no driver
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
.subckt cc_wl_driver IN WL VDD VSS
XMN0_0 WL_B IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN0_1 VSS IN WL_B VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP0_0 WL_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0_1 VDD IN WL_B VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMN1_0 WL WL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_1 VSS WL_B WL VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_2 WL WL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_3 VSS WL_B WL VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_4 WL WL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_5 VSS WL_B WL VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_6 WL WL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_7 VSS WL_B WL VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1_8 WL WL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP1_0 WL WL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_1 VDD WL_B WL VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_2 WL WL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_3 VDD WL_B WL VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_4 WL WL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_5 VDD WL_B WL VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_6 WL WL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_7 VDD WL_B WL VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1_8 WL WL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
.ends cc_wl_driver
.subckt cc_write_driver_nand2 A B Y VDD VSS
XMN0_0 n0_1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XMN0_1 Y B n0_1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XMN0_2 n0_3 B Y VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XMN0_3 VSS A n0_3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XMP0_0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP0_1 VDD B Y VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP0_2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP0_3 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends cc_write_driver_nand2
.subckt cc_write_driver_inv A Y VDD VSS
XMN0_0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0_0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
.ends cc_write_driver_inv
.subckt cc_write_driver WE DIN WBL WBLB VDD VSS
Xwblb DIN WE WBLB VDD VSS cc_write_driver_nand2
Xinverter DIN DIN_B VDD VSS cc_write_driver_inv
Xwbl DIN_B WE WBL VDD VSS cc_write_driver_nand2
.ends cc_write_driver
.subckt cc_sram8x8_foot_precharge RBL PRE_B DOUT VDD
XMPRE RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMKEEP VDD DOUT RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.85
.ends cc_sram8x8_foot_precharge
.subckt cc_sram8x8_foot_sense RBL DOUT VDD VSS
XMN0_0 DOUT RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0_0 DOUT RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends cc_sram8x8_foot_sense
.subckt cc_sram8x8_foot WE DIN PRE_B DOUT WBL WBLB RBL VDD VSS
Xwrite WE DIN WBL WBLB VDD VSS cc_write_driver
Xprecharge RBL PRE_B DOUT VDD cc_sram8x8_foot_precharge
Xsense RBL DOUT VDD VSS cc_sram8x8_foot_sense
.ends cc_sram8x8_foot
.subckt cc_sram8x8_foot_undriven WE DIN PRE_B DOUT WBL WBLB RBL VDD VSS
Xprecharge RBL PRE_B DOUT VDD cc_sram8x8_foot_precharge
Xsense RBL DOUT VDD VSS cc_sram8x8_foot_sense
.ends cc_sram8x8_foot_undriven
.subckt cc_sram8x8 WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 WE DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 PRE_B DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS
Xdummy_b0_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b0_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b0_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b0_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b1_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b1_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b1_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b1_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b2_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b2_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b2_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b2_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b3_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b3_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b3_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b3_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b4_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b4_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b4_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b4_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b5_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b5_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b5_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b5_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b6_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b6_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b6_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b6_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b7_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b7_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b7_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b7_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b8_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b8_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b8_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_b8_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t0_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t0_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t0_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t0_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t1_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t1_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t1_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t1_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t2_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t2_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t2_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t2_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t3_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t3_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t3_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t3_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t4_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t4_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t4_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t4_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t5_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t5_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t5_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t5_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t6_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t6_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t6_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t6_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t7_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t7_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t7_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t7_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t8_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t8_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t8_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_t8_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l0_DUMMY0 dummy_l0_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l0_DUMMY1 VSS VSS dummy_l0_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r0_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r0_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r0_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r0_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l1_DUMMY0 dummy_l1_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l1_DUMMY1 VSS VSS dummy_l1_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r1_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r1_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r1_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r1_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l2_DUMMY0 dummy_l2_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l2_DUMMY1 VSS VSS dummy_l2_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r2_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r2_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r2_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r2_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l3_DUMMY0 dummy_l3_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l3_DUMMY1 VSS VSS dummy_l3_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r3_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r3_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r3_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r3_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l4_DUMMY0 dummy_l4_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l4_DUMMY1 VSS VSS dummy_l4_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r4_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r4_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r4_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r4_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l5_DUMMY0 dummy_l5_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l5_DUMMY1 VSS VSS dummy_l5_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r5_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r5_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r5_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r5_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l6_DUMMY0 dummy_l6_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l6_DUMMY1 VSS VSS dummy_l6_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r6_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r6_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r6_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r6_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l7_DUMMY0 dummy_l7_n1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_l7_DUMMY1 VSS VSS dummy_l7_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r7_DUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r7_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r7_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy_r7_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr0c1 WWL0 RWL0 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr0c2 WWL0 RWL0 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr0c3 WWL0 RWL0 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr0c4 WWL0 RWL0 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr0c5 WWL0 RWL0 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr0c6 WWL0 RWL0 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr0c7 WWL0 RWL0 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xr1c0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr1c1 WWL1 RWL1 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr1c2 WWL1 RWL1 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr1c3 WWL1 RWL1 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr1c4 WWL1 RWL1 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr1c5 WWL1 RWL1 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr1c6 WWL1 RWL1 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr1c7 WWL1 RWL1 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xr2c0 WWL2 RWL2 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr2c1 WWL2 RWL2 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr2c2 WWL2 RWL2 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr2c3 WWL2 RWL2 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr2c4 WWL2 RWL2 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr2c5 WWL2 RWL2 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr2c6 WWL2 RWL2 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr2c7 WWL2 RWL2 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xr3c0 WWL3 RWL3 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr3c1 WWL3 RWL3 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr3c2 WWL3 RWL3 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr3c3 WWL3 RWL3 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr3c4 WWL3 RWL3 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr3c5 WWL3 RWL3 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr3c6 WWL3 RWL3 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr3c7 WWL3 RWL3 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xr4c0 WWL4 RWL4 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr4c1 WWL4 RWL4 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr4c2 WWL4 RWL4 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr4c3 WWL4 RWL4 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr4c4 WWL4 RWL4 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr4c5 WWL4 RWL4 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr4c6 WWL4 RWL4 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr4c7 WWL4 RWL4 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xr5c0 WWL5 RWL5 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr5c1 WWL5 RWL5 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr5c2 WWL5 RWL5 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr5c3 WWL5 RWL5 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr5c4 WWL5 RWL5 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr5c5 WWL5 RWL5 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr5c6 WWL5 RWL5 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr5c7 WWL5 RWL5 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xr6c0 WWL6 RWL6 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr6c1 WWL6 RWL6 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr6c2 WWL6 RWL6 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr6c3 WWL6 RWL6 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr6c4 WWL6 RWL6 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr6c5 WWL6 RWL6 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr6c6 WWL6 RWL6 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr6c7 WWL6 RWL6 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xr7c0 WWL7 RWL7 WBL0 WBLB0 RBL0 VDD VSS cc_bit8t
Xr7c1 WWL7 RWL7 WBL1 WBLB1 RBL1 VDD VSS cc_bit8t
Xr7c2 WWL7 RWL7 WBL2 WBLB2 RBL2 VDD VSS cc_bit8t
Xr7c3 WWL7 RWL7 WBL3 WBLB3 RBL3 VDD VSS cc_bit8t
Xr7c4 WWL7 RWL7 WBL4 WBLB4 RBL4 VDD VSS cc_bit8t
Xr7c5 WWL7 RWL7 WBL5 WBLB5 RBL5 VDD VSS cc_bit8t
Xr7c6 WWL7 RWL7 WBL6 WBLB6 RBL6 VDD VSS cc_bit8t
Xr7c7 WWL7 RWL7 WBL7 WBLB7 RBL7 VDD VSS cc_bit8t
Xwwl0 WSEL0 WWL0 VDD VSS cc_wl_driver
Xrwl0 RSEL0 RWL0 VDD VSS cc_wl_driver
Xwwl1 WSEL1 WWL1 VDD VSS cc_wl_driver
Xrwl1 RSEL1 RWL1 VDD VSS cc_wl_driver
Xwwl2 WSEL2 WWL2 VDD VSS cc_wl_driver
Xrwl2 RSEL2 RWL2 VDD VSS cc_wl_driver
Xwwl3 WSEL3 WWL3 VDD VSS cc_wl_driver
Xrwl3 RSEL3 RWL3 VDD VSS cc_wl_driver
Xwwl4 WSEL4 WWL4 VDD VSS cc_wl_driver
Xrwl4 RSEL4 RWL4 VDD VSS cc_wl_driver
Xwwl5 WSEL5 WWL5 VDD VSS cc_wl_driver
Xrwl5 RSEL5 RWL5 VDD VSS cc_wl_driver
Xwwl6 WSEL6 WWL6 VDD VSS cc_wl_driver
Xrwl6 RSEL6 RWL6 VDD VSS cc_wl_driver
Xwwl7 WSEL7 WWL7 VDD VSS cc_wl_driver
Xrwl7 RSEL7 RWL7 VDD VSS cc_wl_driver
Xfoot0 WE DIN0 PRE_B DOUT0 WBL0 WBLB0 RBL0 VDD VSS cc_sram8x8_foot
Xfoot1 WE DIN1 PRE_B DOUT1 WBL1 WBLB1 RBL1 VDD VSS cc_sram8x8_foot
Xfoot2 WE DIN2 PRE_B DOUT2 WBL2 WBLB2 RBL2 VDD VSS cc_sram8x8_foot
Xfoot3 WE DIN3 PRE_B DOUT3 WBL3 WBLB3 RBL3 VDD VSS cc_sram8x8_foot_undriven
Xfoot4 WE DIN4 PRE_B DOUT4 WBL4 WBLB4 RBL4 VDD VSS cc_sram8x8_foot
Xfoot5 WE DIN5 PRE_B DOUT5 WBL5 WBLB5 RBL5 VDD VSS cc_sram8x8_foot
Xfoot6 WE DIN6 PRE_B DOUT6 WBL6 WBLB6 RBL6 VDD VSS cc_sram8x8_foot
Xfoot7 WE DIN7 PRE_B DOUT7 WBL7 WBLB7 RBL7 VDD VSS cc_sram8x8_foot
.ends cc_sram8x8
