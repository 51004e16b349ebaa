* ciwave net _119___011_
* pin driver _119_/_140_ Y sky130_fd_sc_hd__xnor2_2
* pin load _119_/_220_ D sky130_fd_sc_hd__nor4_2
* pin load _119_/_141_ A1 sky130_fd_sc_hd__o21ai_2
* pin load _119_/_146_ B sky130_fd_sc_hd__nor2_1
* pin load _119_/rebuffer236 A sky130_fd_sc_hd__buf_4
* pin load _119_/place173 A sky130_fd_sc_hd__buf_4
.subckt _119___011_ i246_Y i326_D i247_A1 i252_B i420_A i403_A
R1 i246_Y n1 9.3
R2 i247_A1 n2 9.3
R3 i403_A n4 15.3263
R4 n1 i420_A 17.1337
R5 n1 n2 12.7337
R6 n2 n3 12.3173
R7 n3 i252_B 14.5048
R8 n3 n4 9.58242
R9 n4 i326_D 22.2462
C1 i246_Y 0 9.0041e-17
C2 i326_D 0 6.0973e-16
C3 i247_A1 0 7.96516e-17
C4 i252_B 0 1.89894e-16
C5 i420_A 0 5.13233e-16
C6 i403_A 0 2.58597e-16
C7 n1 0 2.12672e-15
C8 n2 0 1.36548e-15
C9 n3 0 2.27529e-15
C10 n4 0 2.95734e-15
.ends
