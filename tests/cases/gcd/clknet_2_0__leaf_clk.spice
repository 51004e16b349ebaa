* ciwave net clknet_2_0__leaf_clk
* pin driver clkbuf_2_0__f_clk X sky130_fd_sc_hd__clkbuf_8
* pin load clkload0 A sky130_fd_sc_hd__clkbuf_8
* pin load dpath.a_reg.out[0]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[1]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[2]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[3]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[0]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[1]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[2]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[3]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
.subckt clknet_2_0__leaf_clk i533_X i537_A i544_CLK i551_CLK i552_CLK i553_CLK i560_CLK i567_CLK i568_CLK i569_CLK
R1 i533_X n1 24.248
R2 i537_A n2 9.3
R3 i544_CLK n8 21.9911
R4 i552_CLK n3 20.8055
R5 i553_CLK n5 13.8
R6 i567_CLK n7 9.3
R7 i568_CLK n3 14.8401
R8 n1 n2 14.2405
R9 n1 n3 12.7734
R10 n2 n4 10.7812
R11 n4 i569_CLK 9.79153
R12 n4 n5 10.3379
R13 n5 n6 13.1648
R14 n6 i551_CLK 9.59412
R15 n6 n7 11.2967
R16 n7 n8 14.4148
R17 n8 i560_CLK 10.0048
C1 i533_X 0 1.0525e-15
C2 i537_A 0 7.44089e-17
C3 i544_CLK 0 4.65168e-16
C4 i551_CLK 0 1.225e-16
C5 i552_CLK 0 4.42882e-16
C6 i553_CLK 0 1.66562e-16
C7 i560_CLK 0 1.40767e-16
C8 i567_CLK 0 1.30449e-16
C9 i568_CLK 0 3.12624e-16
C10 i569_CLK 0 1.10086e-16
C11 n1 0 3.80706e-15
C12 n2 0 2.59539e-15
C13 n3 0 3.04084e-15
C14 n4 0 2.12387e-15
C15 n5 0 1.90551e-15
C16 n6 0 1.38178e-15
C17 n7 0 1.21941e-15
C18 n8 0 1.78731e-15
.ends
