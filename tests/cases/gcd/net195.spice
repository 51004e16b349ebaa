* ciwave net net195
* pin driver place179 X sky130_fd_sc_hd__buf_4
* pin load _141_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _144_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _138_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _132_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _165_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _162_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _135_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _129_ A1 sky130_fd_sc_hd__o21ai_1
* pin load _164_ B sky130_fd_sc_hd__nand2_1
* pin load _161_ B sky130_fd_sc_hd__nand2_1
* pin load _143_ B sky130_fd_sc_hd__nand2_1
* pin load _140_ B sky130_fd_sc_hd__nand2_1
* pin load _137_ B sky130_fd_sc_hd__nand2_1
* pin load _134_ B sky130_fd_sc_hd__nand2_1
* pin load _131_ B sky130_fd_sc_hd__nand2_1
* pin load _128_ B sky130_fd_sc_hd__nand2_1
.subckt net195 i642_X i468_A1 i471_A1 i465_A1 i459_A1 i492_A1 i489_A1 i462_A1 i456_A1 i491_B i488_B i470_B i467_B i464_B i461_B i458_B i455_B
R1 i642_X n1 34.5431
R2 i465_A1 n8 9.3
R3 i492_A1 n13 13.8
R4 i489_A1 n14 9.3
R5 i462_A1 n10 13.8
R6 i456_A1 n15 14.7435
R7 i488_B n14 11.3188
R8 i470_B n2 9.48796
R9 i464_B n7 9.3
R10 n1 n2 2.35714
R11 n1 n3 1.9217
R12 n2 i471_A1 11.0708
R13 n3 i468_A1 39.458
R14 n3 n4 7.26099
R15 n4 i455_B 11.3029
R16 n4 n5 14.636
R17 n5 i458_B 9.59412
R18 n5 n6 12.0398
R19 n6 i467_B 14.9155
R20 n6 n7 15.198
R21 n7 n8 32.949
R22 n8 n9 13.0785
R23 n9 i459_A1 9.79153
R24 n9 n10 18.8195
R25 n10 n11 5.93146
R26 n11 n12 3.48589
R27 n11 n13 19.1518
R28 n12 i461_B 14.0941
R29 n12 n14 13.2932
R30 n13 n15 25.408
R31 n15 i491_B 29.4069
C1 i642_X 0 1.49459e-15
C2 i468_A1 0 1.1101e-15
C3 i471_A1 0 1.16828e-16
C4 i465_A1 0 7.98337e-17
C5 i459_A1 0 8.52195e-17
C6 i492_A1 0 1.10099e-16
C7 i489_A1 0 7.98337e-17
C8 i462_A1 0 1.10099e-16
C9 i456_A1 0 1.87911e-16
C10 i491_B 0 1.08542e-15
C11 i488_B 0 1.18364e-16
C12 i470_B 0 7.47528e-17
C13 i467_B 0 1.86155e-16
C14 i464_B 0 7.31994e-17
C15 i461_B 0 1.36145e-16
C16 i458_B 0 7.58824e-17
C17 i455_B 0 1.1649e-16
C18 n1 0 2.40789e-15
C19 n2 0 6.80058e-16
C20 n3 0 2.55619e-15
C21 n4 0 1.66528e-15
C22 n5 0 1.32557e-15
C23 n6 0 2.37762e-15
C24 n7 0 3.22105e-15
C25 n8 0 2.65806e-15
C26 n9 0 2.19629e-15
C27 n10 0 2.54215e-15
C28 n11 0 6.53398e-15
C29 n12 0 1.27949e-15
C30 n13 0 2.6918e-15
C31 n14 0 1.17363e-15
C32 n15 0 3.78707e-15
.ends
