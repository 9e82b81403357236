* cc_t_pex, extracted by Magic
.subckt cc_t_pex A VDD VSS
X0 xstage_mid__a_210_340t0 A__label1xt0 VSS__label3xt0 VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 xstage_mid__a_210_340t2 A__label1xt1 VDD__label2xt0 VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X2 VSS__label3xt1 xstage_mid__a_210_340t1 VSS__label3xt2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Rw0 A A__label1xn0 8.21
Rw1 A__label1xn0 A__label1xt0 41.6
Rw2 A__label1xn0 A__label1xt1 39.4
Rw3 xstage_mid__a_210_340n0 xstage_mid__a_210_340t0 22.3
Rw4 xstage_mid__a_210_340n0 xstage_mid__a_210_340t1 63.6
Rw5 xstage_mid__a_210_340n0 xstage_mid__a_210_340t2 25.0
Rw6 VSS VSS__label3xt0 0.52
Rw7 VSS VSS__label3xt1 0.47
Rw8 VSS VSS__label3xt2 0.47
Rw9 VDD VDD__label2xt0 0.66
Cw0 A__label1xn0 VSS 1.05e-15
Cw1 A__label1xt0 VSS__label3xt0 5.5e-16
Cw2 A VDD 4.1e-16
Cw3 A__label1xt1 xstage_mid__a_210_340t0 5.1e-16
Cw4 xstage_mid__a_210_340n0 VSS 1.2e-15
Cw5 xstage_mid__a_210_340t1 VSS__label3xt1 5.7e-16
Cw6 VDD VSS 3.1e-15
.ends cc_t_pex
