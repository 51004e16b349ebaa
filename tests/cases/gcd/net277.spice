* ciwave net net277
* pin driver rebuffer259 X sky130_fd_sc_hd__buf_6
* pin load dpath.b_reg.out[10]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[13]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[15]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[7]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[8]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[9]$_DFFE_PP_ DE sky130_fd_sc_hd__edfxtp_1
.subckt net277 i684_X i561_DE i564_DE i566_DE i573_DE i574_DE i575_DE
R1 i684_X n1 12.6898
R2 i573_DE n1 9.3
R3 n1 n2 31.2536
R4 n2 i574_DE 26.4846
R5 n2 n3 7.24313
R6 n3 i575_DE 23.6314
R7 n3 n4 7.15385
R8 n4 i561_DE 15.1209
R9 n4 n5 14.5692
R10 n5 i564_DE 46.0868
R11 n5 i566_DE 15.3312
C1 i684_X 0 5.3991e-16
C2 i561_DE 0 2.8775e-16
C3 i564_DE 0 2.43977e-15
C4 i566_DE 0 2.92409e-16
C5 i573_DE 0 1.53936e-16
C6 i574_DE 0 7.84608e-16
C7 i575_DE 0 7.94228e-16
C8 n1 0 2.45649e-15
C9 n2 0 4.37103e-15
C10 n3 0 3.26541e-15
C11 n4 0 2.3771e-15
C12 n5 0 5.79333e-15
.ends
