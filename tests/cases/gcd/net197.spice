* ciwave net net197
* pin driver place181 X sky130_fd_sc_hd__buf_6
* pin load dpath.a_reg.out[9]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[8]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[7]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[6]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[5]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[4]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[3]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[2]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[1]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[15]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[14]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[13]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[12]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[11]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[10]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[0]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
.subckt net197 i644_X i559_DE i558_DE i557_DE i556_DE i555_DE i554_DE i553_DE i552_DE i551_DE i550_DE i549_DE i548_DE i547_DE i546_DE i545_DE i544_DE
R1 i644_X n1 32.5337
R2 i559_DE n8 17.9851
R3 i558_DE n6 21.2929
R4 i557_DE n4 13.9718
R5 i556_DE n2 9.3
R6 i555_DE n3 14.3441
R7 i553_DE n7 14.2682
R8 i551_DE n9 15.1961
R9 i547_DE n15 9.3
R10 i546_DE n14 27.0358
R11 i545_DE n10 9.3
R12 i544_DE n11 28.3286
R13 n1 n2 12.1602
R14 n1 n3 13.971
R15 n2 n4 29.0604
R16 n3 n5 10.2622
R17 n4 n6 17.9774
R18 n5 i554_DE 14.6114
R19 n5 n7 26.8455
R20 n6 n8 13.8756
R21 n7 n9 16.4114
R22 n8 n10 24.493
R23 n9 n11 5.33585
R24 n10 n12 20.2917
R25 n11 n13 8.76126
R26 n12 i550_DE 15.8664
R27 n12 i548_DE 40.2888
R28 n13 i552_DE 21.2083
R29 n13 n14 2.77036
R30 n14 n15 9.28312
R31 n15 i549_DE 35.4839
C1 i644_X 0 1.48174e-15
C2 i559_DE 0 2.76936e-16
C3 i558_DE 0 3.41694e-16
C4 i557_DE 0 1.03824e-16
C5 i556_DE 0 1.35876e-16
C6 i555_DE 0 1.30259e-16
C7 i554_DE 0 1.43357e-16
C8 i553_DE 0 2.04717e-16
C9 i552_DE 0 4.12174e-16
C10 i551_DE 0 1.26896e-16
C11 i550_DE 0 2.2376e-16
C12 i549_DE 0 1.14001e-15
C13 i548_DE 0 1.19021e-15
C14 i547_DE 0 1.35876e-16
C15 i546_DE 0 7.31039e-16
C16 i545_DE 0 6.0735e-17
C17 i544_DE 0 5.62333e-16
C18 n1 0 4.17862e-15
C19 n2 0 2.24808e-15
C20 n3 0 2.94051e-15
C21 n4 0 5.06291e-15
C22 n5 0 2.67741e-15
C23 n6 0 2.98752e-15
C24 n7 0 2.45409e-15
C25 n8 0 5.66238e-15
C26 n9 0 1.71057e-15
C27 n10 0 2.68208e-15
C28 n11 0 3.1123e-15
C29 n12 0 3.78756e-15
C30 n13 0 9.14235e-15
C31 n14 0 4.62749e-15
C32 n15 0 2.5035e-15
.ends
