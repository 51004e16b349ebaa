* ciwave net net240
* pin driver place222 X sky130_fd_sc_hd__buf_4
* pin load _200_ B2 sky130_fd_sc_hd__a22oi_2
* pin load _126_ B sky130_fd_sc_hd__nand2b_1
* pin load _122_ A sky130_fd_sc_hd__clkinv_1
.subckt net240 i674_X i527_B2 i453_B i449_A
R1 i674_X n1 38.4885
R2 i449_A n1 9.3
R3 n1 n2 11.698
R4 n2 i527_B2 14.5923
R5 n2 i453_B 21.5548
C1 i674_X 0 2.37163e-15
C2 i527_B2 0 1.48374e-16
C3 i453_B 0 4.95568e-16
C4 i449_A 0 5.62977e-17
C5 n1 0 3.71257e-15
C6 n2 0 2.53349e-15
.ends
