* ciwave net clknet_2_1__leaf_clk
* pin driver clkbuf_2_1__f_clk X sky130_fd_sc_hd__clkbuf_8
* pin load ctrl.state.out[0]$_DFF_P_ CLK sky130_fd_sc_hd__dfxtp_4
* pin load ctrl.state.out[1]$_DFF_P_ CLK sky130_fd_sc_hd__dfxtp_1
* pin load ctrl.state.out[2]$_DFF_P_ CLK sky130_fd_sc_hd__dfxtp_1
* pin load dpath.a_reg.out[4]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[5]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[6]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[4]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[5]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[6]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[7]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
.subckt clknet_2_1__leaf_clk i534_X i541_CLK i542_CLK i543_CLK i554_CLK i555_CLK i556_CLK i570_CLK i571_CLK i572_CLK i573_CLK
R1 i534_X n1 9.3
R2 i541_CLK n7 9.3
R3 i543_CLK n9 9.83274
R4 i555_CLK n6 12.297
R5 i556_CLK n3 13.8
R6 i570_CLK n4 17.711
R7 i572_CLK n8 18.2217
R8 n1 n2 14.2722
R9 n1 n3 26.5151
R10 n2 i554_CLK 21.996
R11 n2 n4 3.98183
R12 n3 n5 15.9038
R13 n4 n6 10.5747
R14 n5 i573_CLK 25.6077
R15 n5 n7 15.1513
R16 n6 n8 10.4066
R17 n7 n9 6.23317
R18 n8 i571_CLK 14.5048
R19 n9 i542_CLK 23.623
C1 i534_X 0 9.54455e-17
C2 i541_CLK 0 1.0375e-16
C3 i542_CLK 0 5.42798e-16
C4 i543_CLK 0 1.10522e-16
C5 i554_CLK 0 4.75494e-16
C6 i555_CLK 0 1.89306e-16
C7 i556_CLK 0 1.44853e-16
C8 i570_CLK 0 4.08181e-16
C9 i571_CLK 0 2.04393e-16
C10 i572_CLK 0 3.57879e-16
C11 i573_CLK 0 5.06518e-16
C12 n1 0 2.29952e-15
C13 n2 0 5.78136e-15
C14 n3 0 2.92342e-15
C15 n4 0 1.67195e-15
C16 n5 0 3.52782e-15
C17 n6 0 1.6778e-15
C18 n7 0 2.03129e-15
C19 n8 0 1.61297e-15
C20 n9 0 1.64073e-15
.ends
