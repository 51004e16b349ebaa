* ciwave net net152
* pin driver place136 X sky130_fd_sc_hd__buf_12
* pin load dpath.b_reg.out[3]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[2]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[1]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[12]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[0]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
.subckt net152 i629_X i569_DE i568_DE i567_DE i563_DE i560_DE
R1 i629_X n1 27.2086
R2 i569_DE n3 19.7378
R3 i568_DE n2 17.858
R4 i567_DE n4 14.2682
R5 i560_DE n4 18.9193
R6 n1 n2 5.21637
R7 n1 n3 6.82896
R8 n2 i563_DE 26.2235
R9 n3 n4 14.376
C1 i629_X 0 1.21164e-15
C2 i569_DE 0 1.73257e-16
C3 i568_DE 0 1.63867e-16
C4 i567_DE 0 1.35664e-16
C5 i563_DE 0 7.62949e-16
C6 i560_DE 0 2.19505e-16
C7 n1 0 1.01336e-14
C8 n2 0 5.75811e-15
C9 n3 0 4.75733e-15
C10 n4 0 1.4651e-15
.ends
