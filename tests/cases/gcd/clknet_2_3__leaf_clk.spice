* ciwave net clknet_2_3__leaf_clk
* pin driver clkbuf_2_3__f_clk X sky130_fd_sc_hd__clkbuf_8
* pin load clkload2 A sky130_fd_sc_hd__clkbuf_8
* pin load dpath.a_reg.out[10]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[7]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[8]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.a_reg.out[9]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[10]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[15]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[8]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
* pin load dpath.b_reg.out[9]$_DFFE_PP_ CLK sky130_fd_sc_hd__edfxtp_1
.subckt clknet_2_3__leaf_clk i536_X i539_A i545_CLK i557_CLK i558_CLK i559_CLK i561_CLK i566_CLK i574_CLK i575_CLK
R1 i536_X n1 15.737
R2 i539_A n2 20.6655
R3 i545_CLK n3 18.8506
R4 i558_CLK n8 9.3
R5 i559_CLK n6 9.3
R6 i561_CLK n4 13.8
R7 i566_CLK n2 16.4003
R8 i574_CLK n7 20.2931
R9 i575_CLK n5 19.672
R10 n1 n2 1.99313
R11 n1 n3 2.60027
R12 n3 n4 6.85027
R13 n4 n5 7.45742
R14 n5 n6 6.49313
R15 n6 n7 1.9217
R16 n7 n8 9.50549
R17 n8 i557_CLK 35.1116
C1 i536_X 0 3.36907e-16
C2 i539_A 0 7.51794e-16
C3 i545_CLK 0 6.37775e-16
C4 i557_CLK 0 1.96813e-15
C5 i558_CLK 0 2.44054e-16
C6 i559_CLK 0 1.4319e-16
C7 i561_CLK 0 1.82831e-16
C8 i566_CLK 0 2.59528e-16
C9 i574_CLK 0 3.59631e-16
C10 i575_CLK 0 7.16101e-16
C11 n1 0 1.02318e-15
C12 n2 0 2.10571e-15
C13 n3 0 2.02356e-15
C14 n4 0 1.80722e-15
C15 n5 0 2.36369e-15
C16 n6 0 4.26068e-16
C17 n7 0 1.9675e-15
C18 n8 0 3.60234e-15
.ends
