* ciwave net net242
* pin driver place224 X sky130_fd_sc_hd__buf_12
* pin load _183_ S sky130_fd_sc_hd__mux2_4
* pin load _178_ S sky130_fd_sc_hd__mux2_4
* pin load _177_ S sky130_fd_sc_hd__mux2_4
* pin load _176_ S sky130_fd_sc_hd__mux2_4
* pin load _175_ S sky130_fd_sc_hd__mux2_4
* pin load _174_ S sky130_fd_sc_hd__mux2_4
* pin load _173_ S sky130_fd_sc_hd__mux2_4
* pin load _172_ S sky130_fd_sc_hd__mux2_4
.subckt net242 i676_X i510_S i505_S i504_S i503_S i502_S i501_S i500_S i499_S
R1 i505_S n1 10.4155
R2 i504_S n2 9.3
R3 i503_S n3 16.6899
R4 i501_S n7 9.3
R5 i500_S n5 14.5048
R6 i499_S n6 20.6503
R7 n1 i676_X 14.422
R8 n2 n1 13.7253
R9 n2 n3 19.7184
R10 n4 i502_S 24.2684
R11 n4 n3 7.15385
R12 n5 n4 17.4753
R13 n6 n5 1.18407
R14 n6 n7 36.6837
R15 n7 i510_S 42.3949
C1 i676_X 0 5.82549e-16
C2 i510_S 0 1.82821e-15
C3 i505_S 0 2.1271e-16
C4 i504_S 0 1.9055e-16
C5 i503_S 0 4.97475e-16
C6 i502_S 0 4.9799e-16
C7 i501_S 0 1.9055e-16
C8 i500_S 0 3.0496e-16
C9 i499_S 0 5.50961e-16
C10 n1 0 2.09052e-15
C11 n2 0 2.30231e-15
C12 n3 0 3.61462e-15
C13 n4 0 3.46141e-15
C14 n5 0 2.47042e-15
C15 n6 0 4.57202e-15
C16 n7 0 5.67427e-15
.ends
