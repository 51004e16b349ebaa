* ciwave net net196
* pin driver place180 X sky130_fd_sc_hd__buf_4
* pin load _150_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _159_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _171_ A1 sky130_fd_sc_hd__o21ai_0
* pin load _156_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _204_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _168_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _153_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _147_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _203_ B sky130_fd_sc_hd__nand2_1
* pin load _170_ B sky130_fd_sc_hd__nand2_1
* pin load _167_ B sky130_fd_sc_hd__nand2_1
* pin load _158_ B sky130_fd_sc_hd__nand2_1
* pin load _155_ B sky130_fd_sc_hd__nand2_1
* pin load _152_ B sky130_fd_sc_hd__nand2_1
* pin load _149_ B sky130_fd_sc_hd__nand2_1
* pin load _146_ B sky130_fd_sc_hd__nand2_1
.subckt net196 i643_X i477_A1 i486_A1 i498_A1 i483_A1 i531_A1 i495_A1 i480_A1 i474_A1 i530_B i497_B i494_B i485_B i482_B i479_B i476_B i473_B
R1 i643_X n1 13.6006
R2 i477_A1 n5 11.6243
R3 i486_A1 n10 14.7435
R4 i498_A1 n15 22.2046
R5 i483_A1 n6 13.8
R6 i531_A1 n13 14.5788
R7 i480_A1 n4 9.3
R8 i530_B n11 15.047
R9 i494_B n12 15.7837
R10 i482_B n8 10.8451
R11 i473_B n1 9.3
R12 n1 n2 16.5522
R13 n2 i476_B 9.79153
R14 n2 n3 2.39835
R15 n3 i474_A1 23.8194
R16 n3 n4 8.5027
R17 n4 n5 17.6351
R18 n5 n6 22.4863
R19 n6 n7 17.2129
R20 n7 i479_B 10.2493
R21 n7 n8 2.16621
R22 n8 n9 21.6717
R23 n9 i485_B 15.737
R24 n9 n10 2.59478
R25 n10 n11 22.9341
R26 n11 n12 1.38599
R27 n12 n13 12.5646
R28 n13 n14 6.84478
R29 n14 i495_A1 14.0941
R30 n14 n15 11.539
R31 n15 i497_B 20.1152
C1 i643_X 0 2.42121e-16
C2 i477_A1 0 1.45832e-16
C3 i486_A1 0 2.05713e-16
C4 i498_A1 0 9.10763e-16
C5 i483_A1 0 1.2053e-16
C6 i531_A1 0 1.32813e-16
C7 i495_A1 0 1.56306e-16
C8 i480_A1 0 8.73974e-17
C9 i474_A1 0 5.72308e-16
C10 i530_B 0 2.19131e-16
C11 i497_B 0 5.02112e-16
C12 i494_B 0 1.90716e-16
C13 i485_B 0 2.61035e-16
C14 i482_B 0 1.13028e-16
C15 i479_B 0 9.48106e-17
C16 i476_B 0 8.60304e-17
C17 i473_B 0 8.01344e-17
C18 n1 0 1.42405e-15
C19 n2 0 1.55479e-15
C20 n3 0 2.0565e-15
C21 n4 0 2.42379e-15
C22 n5 0 4.05774e-15
C23 n6 0 3.08837e-15
C24 n7 0 1.74627e-15
C25 n8 0 2.02504e-15
C26 n9 0 2.69323e-15
C27 n10 0 2.78946e-15
C28 n11 0 2.6828e-15
C29 n12 0 1.1424e-15
C30 n13 0 1.44817e-15
C31 n14 0 1.99938e-15
C32 n15 0 5.3132e-15
.ends
