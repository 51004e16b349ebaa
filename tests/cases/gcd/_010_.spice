* ciwave net _010_
* pin driver dpath.b_reg.out[8]$_DFFE_PP_ Q sky130_fd_sc_hd__edfxtp_1
* pin load _119_/_180_ C sky130_fd_sc_hd__xnor3_2
* pin load place193 A sky130_fd_sc_hd__buf_4
.subckt _010_ i574_Q i286_C i646_A
R1 i574_Q n1 9.3
R2 i286_C n1 36.7801
R3 n1 i646_A 9.81475
C1 i574_Q 0 4.46644e-16
C2 i286_C 0 2.09658e-15
C3 i646_A 0 1.02352e-16
C4 n1 0 2.88289e-15
.ends
