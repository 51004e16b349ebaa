* ciwave net _119___016_
* pin driver _119_/_145_ X sky130_fd_sc_hd__xnor3_2
* pin load _119_/rebuffer310 A sky130_fd_sc_hd__buf_4
* pin load _119_/_214_ A sky130_fd_sc_hd__or2_4
* pin load _119_/_146_ A sky130_fd_sc_hd__nor2_1
* pin load _119_/_220_ C sky130_fd_sc_hd__nor4_2
* pin load _119_/place189 A sky130_fd_sc_hd__buf_4
.subckt _119___016_ i251_X i437_A i320_A i252_A i326_C i412_A
R1 i251_X n1 13.7013
R2 i437_A n4 19.1324
R3 i320_A n3 14.873
R4 i412_A n1 26.3616
R5 n1 n2 3.97527
R6 n2 n3 14.2253
R7 n2 n4 11.6538
R8 n3 i252_A 23.4509
R9 n4 i326_C 23.9648
C1 i251_X 0 3.2306e-16
C2 i437_A 0 3.37874e-16
C3 i320_A 0 1.54807e-16
C4 i252_A 0 7.7449e-16
C5 i326_C 0 4.23858e-16
C6 i412_A 0 1.01284e-15
C7 n1 0 2.57059e-15
C8 n2 0 2.46088e-15
C9 n3 0 2.95311e-15
C10 n4 0 2.80494e-15
.ends
