* ciwave net _002_
* pin driver ctrl.state.out[2]$_DFF_P_ Q sky130_fd_sc_hd__dfxtp_1
* pin load _125_ A sky130_fd_sc_hd__or2_4
* pin load place222 A sky130_fd_sc_hd__buf_4
.subckt _002_ i543_Q i452_A i674_A
R1 i543_Q n1 14.17
R2 i452_A n1 15.3211
R3 i674_A n1 33.0268
C1 i543_Q 0 1.15047e-16
C2 i452_A 0 5.30599e-17
C3 i674_A 0 1.83598e-15
C4 n1 0 4.20599e-15
.ends
