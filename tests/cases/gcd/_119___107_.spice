* ciwave net _119___107_
* pin driver _119_/_248_ Y sky130_fd_sc_hd__a211oi_1
* pin load _119_/_272_ A1 sky130_fd_sc_hd__o211ai_1
* pin load _119_/_250_ A sky130_fd_sc_hd__nor2_1
.subckt _119___107_ i354_Y i378_A1 i356_A
R1 i354_Y n1 29.1314
R2 i378_A1 n1 22.2464
R3 i356_A n1 17.6131
C1 i354_Y 0 1.04091e-15
C2 i378_A1 0 2.34172e-16
C3 i356_A 0 9.42703e-17
C4 n1 0 4.69766e-15
.ends
