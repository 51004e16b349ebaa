# Table quality

Made by `ciwave check --library hd hdll --corner tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 --cell inv_2 nand3_1 a21oi_2 o21ai_2 mux2_1 buf_8 --report reports/table_quality.md` at commit 00ee44c, in 306 s with 2666 ngspice runs.

Limits: a jump of I, dI/dv or d2I/dv2 at a grid crossing of 1e-06 of its range along the line, dI/dv against ngspice 2% of its range, charge residual 1%, ramp charge 2% and capacitance between grid points 2%. Charge columns are empty for stages with internal nodes, whose branches carry the charges.

| library | corner | cell | table | jump I | jump dI/dv | jump d2I/dv2 | dI/dv vs ngspice (%) | worst line | residual (%) | ramp (%) | between points (%) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | inv_2 | stage A-Y | 2.0e-15 | 8.2e-14 | 3.8e-13 | 0.616 | I(Y) along Y, A at 0.2 VDD | 0.094 | 0.138 | 1.153 | pass |
| hd | tt_025C_1v80 | nand3_1 | stage A-Y_B1_C1 | 1.6e-15 | 6.2e-14 | 2.7e-13 | 0.586 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | stage B-Y_A1_C1 | 1.4e-15 | 4.1e-14 | 2.2e-13 | 0.260 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | stage C-Y_A1_B1 | 1.6e-15 | 6.3e-14 | 1.2e-13 | 0.127 | I(Y) along Y, C at 0.8 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X0 drain | 6.2e-16 | 2.7e-15 | 2.7e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X0 source | 5.7e-16 | 2.2e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X1 drain | 5.5e-16 | 2.7e-15 | 2.8e-14 | 0.003 | I(end) along end |  | 0.002 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X1 source | 4.7e-16 | 3.5e-15 | 4.2e-14 | 0.003 | I(end) along end |  | 0.004 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X2 drain | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X2 source | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X3 drain | 3.4e-15 | 5.1e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X3 source | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X4 drain | 5.7e-16 | 3.7e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X4 source | 6.8e-16 | 4.7e-15 | 1.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X5 drain | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.002 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X5 source | 3.4e-15 | 5.1e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | stage A1-Y_A21_B10 | 1.7e-15 | 6.2e-14 | 2.5e-13 | 0.547 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | a21oi_2 | stage A2-Y_A11_B10 | 1.8e-15 | 5.5e-14 | 1.3e-13 | 0.248 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | a21oi_2 | stage B1-Y_A10_A20 | 1.8e-15 | 8.1e-14 | 4.7e-13 | 0.619 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | a21oi_2 | stage B1-Y_A10_A21 | 2.2e-15 | 8.1e-14 | 3.4e-13 | 0.550 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | a21oi_2 | stage B1-Y_A11_A20 | 2.0e-15 | 8.1e-14 | 3.3e-13 | 0.551 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X0 drain | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X0 source | 3.6e-15 | 6.6e-15 | 1.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X1 drain | 3.3e-15 | 5.6e-15 | 2.1e-14 | 0.002 | I(end) along end |  | 0.003 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X1 source | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X2 drain | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X2 source | 3.2e-15 | 6.5e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X3 drain | 3.2e-15 | 6.5e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X3 source | 3.2e-15 | 6.9e-15 | 7.8e-15 | 0.002 | I(end) along end |  | 0.012 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X4 drain | 4.8e-16 | 2.0e-15 | 5.0e-14 | 0.003 | I(end) along end |  | 0.010 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X4 source | 5.7e-16 | 3.0e-15 | 3.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X5 drain | 5.5e-16 | 3.2e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.010 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X5 source | 3.7e-16 | 3.2e-15 | 1.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X6 drain | 4.8e-16 | 4.5e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X6 source | 5.7e-16 | 2.6e-15 | 3.3e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X7 drain | 4.6e-16 | 3.2e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X7 source | 8.0e-16 | 2.7e-15 | 2.3e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X8 drain | 3.8e-16 | 3.7e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X8 source | 5.7e-16 | 3.3e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X9 drain | 7.6e-16 | 3.0e-15 | 3.3e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X9 source | 3.7e-16 | 2.7e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X10 drain | 3.6e-15 | 6.6e-15 | 1.2e-14 | 0.002 | I(end) along end |  | 0.003 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X10 source | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X11 drain | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | a21oi_2 | junction X11 source | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | stage A1-Y_A20_B11 | 1.8e-15 | 5.9e-14 | 1.4e-13 | 0.355 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | o21ai_2 | stage A2-Y_A10_B11 | 1.7e-15 | 5.9e-14 | 1.7e-13 | 0.355 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | o21ai_2 | stage B1-Y_A10_A21 | 1.5e-15 | 6.2e-14 | 2.7e-13 | 0.599 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | o21ai_2 | stage B1-Y_A11_A20 | 1.7e-15 | 6.2e-14 | 4.2e-13 | 0.599 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | o21ai_2 | stage B1-Y_A11_A21 | 1.8e-15 | 6.3e-14 | 3.7e-13 | 0.607 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X0 drain | 3.2e-15 | 8.2e-15 | 1.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X0 source | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X1 drain | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X1 source | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X2 drain | 5.4e-16 | 3.9e-15 | 2.8e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X2 source | 3.7e-16 | 2.6e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X3 drain | 4.8e-16 | 3.0e-15 | 1.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X3 source | 5.9e-16 | 3.6e-15 | 3.0e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X4 drain | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X4 source | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X5 drain | 5.5e-16 | 3.2e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.010 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X5 source | 3.7e-16 | 3.2e-15 | 1.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X6 drain | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X6 source | 3.2e-15 | 5.9e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X7 drain | 3.7e-16 | 2.6e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X7 source | 5.4e-16 | 2.2e-15 | 1.9e-14 | 0.003 | I(end) along end |  | 0.006 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X8 drain | 5.9e-16 | 4.3e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.005 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X8 source | 7.4e-16 | 2.5e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X9 drain | 3.2e-15 | 5.9e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X9 source | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X10 drain | 7.4e-16 | 3.2e-15 | 1.3e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X10 source | 4.0e-16 | 4.3e-15 | 3.3e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X11 drain | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | o21ai_2 | junction X11 source | 3.2e-15 | 8.2e-15 | 1.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | stage S-a_505_21# | 1.9e-15 | 7.7e-14 | 4.1e-13 | 0.633 | I(a_505_21#) along a_505_21#, S at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | mux2_1 | stage a_76_199#-X | 1.9e-15 | 8.1e-14 | 3.5e-13 | 0.615 | I(X) along X, a_76_199# at 0.2 VDD | 0.162 | 0.113 | 1.613 | pass |
| hd | tt_025C_1v80 | mux2_1 | stage A0-a_76_199#_A10_S0_a_505_21#1 | 1.6e-15 | 7.3e-14 | 1.8e-13 | 0.576 | I(a_76_199#) along a_76_199#, A0 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | mux2_1 | stage A0-a_76_199#_A11_S0_a_505_21#1 | 1.7e-15 | 7.0e-14 | 1.9e-13 | 0.489 | I(a_76_199#) along a_76_199#, A0 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | mux2_1 | stage A1-a_76_199#_A00_S1_a_505_21#0 | 1.7e-15 | 7.2e-14 | 2.6e-13 | 0.576 | I(a_76_199#) along a_76_199#, A1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | mux2_1 | stage A1-a_76_199#_A01_S1_a_505_21#0 | 1.9e-15 | 7.0e-14 | 1.7e-13 | 0.489 | I(a_76_199#) along a_76_199#, A1 at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | mux2_1 | stage S-a_76_199#_A00_A11 | 1.8e-15 | 5.4e-14 | 1.4e-13 | 0.182 | I(a_76_199#) along a_76_199#, S at 0.8 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | mux2_1 | stage S-a_76_199#_A01_A10 | 1.1e-15 | 5.6e-14 | 1.5e-13 | 0.182 | I(a_76_199#) along a_76_199#, S at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X0 drain | 4.7e-16 | 3.1e-15 | 2.2e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X0 source | 4.9e-16 | 3.6e-15 | 4.2e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X1 drain | 4.2e-16 | 2.3e-15 | 2.9e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X1 source | 3.1e-16 | 4.1e-15 | 4.3e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X2 drain | 7.1e-16 | 2.6e-15 | 3.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X2 source | 5.3e-16 | 3.3e-15 | 4.4e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X3 drain | 3.4e-15 | 5.4e-15 | 2.5e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X3 source | 3.6e-15 | 6.0e-15 | 7.9e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X4 drain | 3.4e-16 | 3.5e-15 | 3.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X4 source | 5.7e-16 | 2.9e-15 | 2.2e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X5 drain | 3.3e-15 | 7.3e-15 | 3.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X5 source | 3.4e-15 | 5.4e-15 | 2.5e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X6 drain | 3.6e-15 | 6.0e-15 | 7.9e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X6 source | 3.4e-15 | 7.4e-15 | 8.4e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X7 drain | 7.4e-16 | 3.1e-15 | 3.4e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X7 source | 3.4e-16 | 3.5e-15 | 3.1e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X8 drain | 3.4e-15 | 7.4e-15 | 8.4e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X8 source | 3.6e-15 | 6.0e-15 | 7.9e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X9 drain | 3.6e-15 | 6.0e-15 | 7.9e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | mux2_1 | junction X9 source | 3.5e-15 | 5.3e-15 | 1.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | buf_8 | stage A-a_27_47# | 1.7e-15 | 8.1e-14 | 3.7e-13 | 0.615 | I(a_27_47#) along a_27_47#, A at 0.2 VDD | 0.109 | 0.123 | 1.089 | pass |
| hd | tt_025C_1v80 | buf_8 | stage a_27_47#-X | 1.8e-15 | 8.1e-14 | 4.5e-13 | 0.616 | I(X) along X, a_27_47# at 0.2 VDD | 0.094 | 0.130 | 1.174 | pass |
| hd | ss_n40C_1v44 | inv_2 | stage A-Y | 2.0e-15 | 4.5e-14 | 3.1e-13 | 0.280 | I(Y) along Y, A at 0.2 VDD | 0.082 | 0.126 | 0.793 | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage A-Y_B1_C1 | 1.8e-15 | 3.7e-14 | 1.2e-13 | 0.276 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage B-Y_A1_C1 | 2.0e-15 | 3.7e-14 | 1.1e-13 | 0.250 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage C-Y_A1_B1 | 2.0e-15 | 7.9e-14 | 1.9e-13 | 0.226 | I(Y) along Y, C at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X0 drain | 1.5e-14 | 9.4e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.002 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X0 source | 1.5e-14 | 6.9e-16 | 2.1e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X1 drain | 1.5e-14 | 4.5e-15 | 1.6e-16 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X1 source | 1.5e-14 | 9.1e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X2 drain | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X2 source | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X3 drain | 3.9e-15 | 4.0e-16 | 3.2e-17 | 0.001 | I(end) along end |  | 0.010 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X3 source | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X4 drain | 1.5e-14 | 7.5e-16 | 2.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X4 source | 1.5e-14 | 4.3e-15 | 1.1e-16 | 0.001 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X5 drain | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X5 source | 3.9e-15 | 4.0e-16 | 3.2e-17 | 0.001 | I(end) along end |  | 0.010 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | stage A1-Y_A21_B10 | 2.2e-15 | 3.7e-14 | 1.5e-13 | 0.511 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | a21oi_2 | stage A2-Y_A11_B10 | 1.4e-15 | 3.3e-14 | 1.3e-13 | 0.463 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | a21oi_2 | stage B1-Y_A10_A20 | 1.5e-15 | 4.6e-14 | 2.6e-13 | 0.354 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | a21oi_2 | stage B1-Y_A10_A21 | 1.7e-15 | 4.5e-14 | 2.1e-13 | 0.447 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | a21oi_2 | stage B1-Y_A11_A20 | 1.8e-15 | 4.5e-14 | 1.7e-13 | 0.447 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X0 drain | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X0 source | 3.7e-15 | 1.1e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X1 drain | 3.7e-15 | 5.8e-16 | 7.5e-17 | 0.001 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X1 source | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X2 drain | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X2 source | 3.4e-15 | 1.3e-16 | 4.2e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X3 drain | 3.4e-15 | 1.3e-16 | 4.2e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X3 source | 3.6e-15 | 4.0e-16 | 4.7e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X4 drain | 1.5e-14 | 4.9e-15 | 1.1e-16 | 0.001 | I(end) along end |  | 0.010 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X4 source | 1.5e-14 | 7.5e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X5 drain | 1.5e-14 | 8.0e-16 | 3.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X5 source | 1.6e-14 | 8.4e-16 | 1.6e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X6 drain | 1.6e-14 | 7.5e-16 | 1.8e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X6 source | 1.5e-14 | 6.9e-16 | 2.4e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X7 drain | 1.6e-14 | 7.6e-16 | 3.5e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X7 source | 1.5e-14 | 4.0e-15 | 1.6e-16 | 0.001 | I(end) along end |  | 0.010 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X8 drain | 1.5e-14 | 8.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X8 source | 1.5e-14 | 7.1e-16 | 2.4e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X9 drain | 1.5e-14 | 8.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X9 source | 1.5e-14 | 8.0e-16 | 3.5e-17 | 0.000 | I(end) along end |  | 0.008 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X10 drain | 3.7e-15 | 1.1e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X10 source | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X11 drain | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | a21oi_2 | junction X11 source | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.003 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | stage A1-Y_A20_B11 | 1.3e-15 | 3.2e-14 | 1.1e-13 | 0.463 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | o21ai_2 | stage A2-Y_A10_B11 | 1.8e-15 | 3.3e-14 | 9.3e-14 | 0.402 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | o21ai_2 | stage B1-Y_A10_A21 | 1.5e-15 | 3.7e-14 | 1.1e-13 | 0.278 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | o21ai_2 | stage B1-Y_A11_A20 | 1.7e-15 | 3.7e-14 | 8.8e-14 | 0.278 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | o21ai_2 | stage B1-Y_A11_A21 | 1.4e-15 | 3.7e-14 | 1.6e-13 | 0.279 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X0 drain | 3.9e-15 | 2.2e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X0 source | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X1 drain | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X1 source | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X2 drain | 1.5e-14 | 4.1e-15 | 1.0e-16 | 0.001 | I(end) along end |  | 0.002 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X2 source | 1.6e-14 | 7.6e-16 | 3.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X3 drain | 1.5e-14 | 8.5e-16 | 3.8e-17 | 0.000 | I(end) along end |  | 0.009 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X3 source | 1.5e-14 | 1.0e-15 | 3.6e-17 | 0.000 | I(end) along end |  | 0.006 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X4 drain | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X4 source | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X5 drain | 1.5e-14 | 8.0e-16 | 3.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X5 source | 1.6e-14 | 8.4e-16 | 1.6e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X6 drain | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X6 source | 3.7e-15 | 6.2e-16 | 7.8e-17 | 0.001 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X7 drain | 1.6e-14 | 7.6e-16 | 3.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X7 source | 1.5e-14 | 3.9e-15 | 7.7e-17 | 0.001 | I(end) along end |  | 0.002 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X8 drain | 1.5e-14 | 1.0e-15 | 2.3e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X8 source | 1.5e-14 | 8.0e-16 | 3.5e-17 | 0.000 | I(end) along end |  | 0.009 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X9 drain | 3.7e-15 | 6.2e-16 | 7.8e-17 | 0.001 | I(end) along end |  | 0.005 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X9 source | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X10 drain | 1.5e-14 | 8.0e-16 | 2.2e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X10 source | 1.5e-14 | 9.0e-16 | 2.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X11 drain | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | o21ai_2 | junction X11 source | 3.9e-15 | 2.2e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | stage S-a_505_21# | 1.9e-15 | 4.3e-14 | 1.5e-13 | 0.311 | I(a_505_21#) along a_505_21#, S at 0.2 VDD | 0.171 | 0.147 | 2.265 | FAIL |
| hd | ss_n40C_1v44 | mux2_1 | stage a_76_199#-X | 2.1e-15 | 4.5e-14 | 2.6e-13 | 0.280 | I(X) along X, a_76_199# at 0.2 VDD | 0.153 | 0.117 | 1.482 | pass |
| hd | ss_n40C_1v44 | mux2_1 | stage A0-a_76_199#_A10_S0_a_505_21#1 | 1.6e-15 | 4.3e-14 | 2.0e-13 | 0.508 | I(a_76_199#) along a_76_199#, A0 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | mux2_1 | stage A0-a_76_199#_A11_S0_a_505_21#1 | 1.4e-15 | 4.3e-14 | 2.1e-13 | 0.508 | I(a_76_199#) along a_76_199#, A0 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | mux2_1 | stage A1-a_76_199#_A00_S1_a_505_21#0 | 2.0e-15 | 4.3e-14 | 1.9e-13 | 0.508 | I(a_76_199#) along a_76_199#, A1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | mux2_1 | stage A1-a_76_199#_A01_S1_a_505_21#0 | 1.6e-15 | 4.3e-14 | 1.9e-13 | 0.508 | I(a_76_199#) along a_76_199#, A1 at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | mux2_1 | stage S-a_76_199#_A00_A11 | 1.7e-15 | 4.4e-14 | 1.6e-13 | 0.550 | I(a_76_199#) along a_76_199#, S at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | mux2_1 | stage S-a_76_199#_A01_A10 | 1.7e-15 | 4.3e-14 | 1.7e-13 | 0.550 | I(a_76_199#) along a_76_199#, S at 0.8 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X0 drain | 1.5e-14 | 9.3e-16 | 2.1e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X0 source | 1.5e-14 | 5.9e-16 | 1.2e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X2 drain | 1.5e-14 | 1.1e-15 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X2 source | 1.5e-14 | 2.8e-15 | 7.5e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X3 drain | 3.7e-15 | 5.1e-16 | 3.6e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X3 source | 3.6e-15 | 1.6e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X4 drain | 1.5e-14 | 2.5e-15 | 7.2e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X4 source | 1.5e-14 | 1.0e-15 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X6 drain | 3.6e-15 | 1.6e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X6 source | 3.8e-15 | 2.9e-16 | 2.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X7 drain | 1.5e-14 | 5.4e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X7 source | 1.5e-14 | 2.7e-15 | 4.5e-17 | 0.001 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X8 drain | 3.8e-15 | 2.9e-16 | 2.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X8 source | 3.6e-15 | 1.6e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X9 drain | 3.6e-15 | 1.6e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | mux2_1 | junction X9 source | 3.7e-15 | 2.7e-16 | 2.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | buf_8 | stage A-a_27_47# | 2.0e-15 | 4.5e-14 | 1.9e-13 | 0.280 | I(a_27_47#) along a_27_47#, A at 0.2 VDD | 0.105 | 0.124 | 0.991 | pass |
| hd | ss_n40C_1v44 | buf_8 | stage a_27_47#-X | 1.5e-15 | 4.5e-14 | 2.0e-13 | 0.280 | I(X) along X, a_27_47# at 0.2 VDD | 0.084 | 0.119 | 0.805 | pass |
| hd | ff_100C_1v95 | inv_2 | stage A-Y | 1.9e-15 | 8.6e-14 | 2.5e-13 | 0.450 | I(Y) along Y, A at 0.8 VDD | 0.080 | 0.119 | 0.569 | pass |
| hd | ff_100C_1v95 | nand3_1 | stage A-Y_B1_C1 | 1.1e-15 | 5.7e-14 | 1.7e-13 | 0.538 | I(Y) A = Y |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | stage B-Y_A1_C1 | 1.2e-15 | 6.3e-14 | 1.8e-13 | 0.423 | I(Y) B = Y |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | stage C-Y_A1_B1 | 1.4e-15 | 6.3e-14 | 1.3e-13 | 0.443 | I(Y) along Y, C at 0.5 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X0 drain | 3.1e-16 | 1.6e-15 | 4.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.015 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X0 source | 5.0e-16 | 1.6e-15 | 6.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.013 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X1 drain | 3.6e-16 | 1.7e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.001 | 0.056 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X1 source | 3.1e-16 | 1.3e-15 | 3.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.015 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X2 drain | 2.4e-15 | 2.2e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X2 source | 2.7e-15 | 1.7e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X3 drain | 2.3e-15 | 1.8e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X3 source | 2.7e-15 | 2.1e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.004 | 0.003 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X4 drain | 2.5e-16 | 1.6e-15 | 4.0e-14 | 0.002 | I(end) along end |  | 0.002 | 0.013 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X4 source | 2.7e-16 | 1.7e-15 | 3.8e-14 | 0.002 | I(end) along end |  | 0.005 | 0.056 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X5 drain | 2.5e-15 | 1.9e-15 | 3.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X5 source | 2.3e-15 | 2.3e-15 | 1.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hd | ff_100C_1v95 | a21oi_2 | stage A1-Y_A21_B10 | 1.4e-15 | 3.5e-14 | 1.6e-13 | 0.330 | I(Y) A1 = Y |  |  |  | pass |
| hd | ff_100C_1v95 | a21oi_2 | stage A2-Y_A11_B10 | 1.6e-15 | 3.7e-14 | 1.5e-13 | 0.384 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | a21oi_2 | stage B1-Y_A10_A20 | 1.5e-15 | 8.5e-14 | 3.3e-13 | 0.446 | I(Y) along Y, B1 at 0.8 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | a21oi_2 | stage B1-Y_A10_A21 | 1.6e-15 | 8.4e-14 | 2.1e-13 | 0.436 | I(Y) along Y, B1 at 0.8 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | a21oi_2 | stage B1-Y_A11_A20 | 1.6e-15 | 8.3e-14 | 1.7e-13 | 0.436 | I(Y) along Y, B1 at 0.8 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X0 drain | 2.6e-15 | 2.2e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X0 source | 2.5e-15 | 2.2e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X1 drain | 2.5e-15 | 1.8e-15 | 2.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.006 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X1 source | 2.7e-15 | 1.9e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.010 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X2 drain | 2.6e-15 | 1.5e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X2 source | 2.3e-15 | 2.0e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X3 drain | 2.7e-15 | 2.9e-15 | 2.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X3 source | 2.7e-15 | 1.9e-15 | 1.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X4 drain | 4.7e-16 | 1.5e-15 | 4.2e-14 | 0.002 | I(end) along end |  | 0.007 | 0.062 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X4 source | 2.5e-16 | 1.6e-15 | 6.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.013 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X5 drain | 2.4e-16 | 3.4e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X5 source | 2.4e-16 | 2.8e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X6 drain | 2.5e-16 | 1.6e-15 | 2.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.013 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X6 source | 2.5e-16 | 9.7e-16 | 3.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.013 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X7 drain | 2.4e-16 | 1.4e-15 | 6.4e-14 | 0.002 | I(end) along end |  | 0.003 | 0.014 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X7 source | 1.7e-16 | 2.1e-15 | 3.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.057 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X8 drain | 3.7e-16 | 9.7e-16 | 4.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.013 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X8 source | 2.5e-16 | 1.6e-15 | 4.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.013 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X9 drain | 2.5e-16 | 2.3e-15 | 3.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.013 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X9 source | 3.6e-16 | 1.6e-15 | 3.9e-14 | 0.002 | I(end) along end |  | 0.002 | 0.014 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X10 drain | 2.5e-15 | 2.6e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X10 source | 2.4e-15 | 2.3e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X11 drain | 2.7e-15 | 1.7e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hd | ff_100C_1v95 | a21oi_2 | junction X11 source | 2.4e-15 | 2.2e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | o21ai_2 | stage A1-Y_A20_B11 | 1.4e-15 | 3.8e-14 | 1.9e-13 | 0.312 | I(Y) A1 = Y |  |  |  | pass |
| hd | ff_100C_1v95 | o21ai_2 | stage A2-Y_A10_B11 | 1.6e-15 | 3.8e-14 | 9.8e-14 | 0.371 | I(Y) A2 = Y |  |  |  | pass |
| hd | ff_100C_1v95 | o21ai_2 | stage B1-Y_A10_A21 | 1.3e-15 | 5.4e-14 | 2.5e-13 | 0.294 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | o21ai_2 | stage B1-Y_A11_A20 | 1.4e-15 | 5.5e-14 | 2.1e-13 | 0.294 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | o21ai_2 | stage B1-Y_A11_A21 | 1.5e-15 | 5.4e-14 | 2.4e-13 | 0.286 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X0 drain | 2.2e-15 | 1.2e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X0 source | 2.8e-15 | 1.9e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.009 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X1 drain | 2.6e-15 | 1.5e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X1 source | 2.6e-15 | 1.5e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X2 drain | 2.7e-16 | 1.8e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.001 | 0.056 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X2 source | 4.8e-16 | 1.6e-15 | 2.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X3 drain | 3.2e-16 | 2.2e-15 | 6.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.015 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X3 source | 4.8e-16 | 2.0e-15 | 2.1e-14 | 0.002 | I(end) along end |  | 0.001 | 0.016 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X4 drain | 2.6e-15 | 1.5e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X4 source | 2.6e-15 | 1.5e-15 | 1.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X5 drain | 2.4e-16 | 3.4e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X5 source | 2.4e-16 | 2.8e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X6 drain | 2.9e-15 | 3.4e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X6 source | 3.0e-15 | 1.9e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X7 drain | 4.8e-16 | 1.6e-15 | 2.6e-14 | 0.002 | I(end) along end |  | 0.011 | 0.014 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X7 source | 3.6e-16 | 1.2e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.001 | 0.056 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X8 drain | 3.9e-16 | 2.0e-15 | 3.1e-14 | 0.002 | I(end) along end |  | 0.002 | 0.016 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X8 source | 2.4e-16 | 2.2e-15 | 3.9e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X9 drain | 3.0e-15 | 1.9e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X9 source | 2.9e-15 | 3.4e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X10 drain | 1.5e-16 | 2.2e-15 | 5.1e-14 | 0.002 | I(end) along end |  | 0.003 | 0.014 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X10 source | 2.1e-16 | 1.6e-15 | 4.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.015 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X11 drain | 2.8e-15 | 1.9e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hd | ff_100C_1v95 | o21ai_2 | junction X11 source | 2.2e-15 | 1.2e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.009 | 0.003 | pass |
| hd | ff_100C_1v95 | mux2_1 | stage S-a_505_21# | 1.4e-15 | 8.3e-14 | 2.7e-13 | 0.437 | I(a_505_21#) along a_505_21#, S at 0.8 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | mux2_1 | stage a_76_199#-X | 1.4e-15 | 8.6e-14 | 2.4e-13 | 0.450 | I(X) along X, a_76_199# at 0.8 VDD | 0.146 | 0.106 | 1.471 | pass |
| hd | ff_100C_1v95 | mux2_1 | stage A0-a_76_199#_A10_S0_a_505_21#1 | 1.8e-15 | 4.6e-14 | 3.1e-13 | 0.658 | I(a_76_199#) A0 = a_76_199# |  |  |  | pass |
| hd | ff_100C_1v95 | mux2_1 | stage A0-a_76_199#_A11_S0_a_505_21#1 | 1.4e-15 | 3.8e-14 | 1.6e-13 | 0.693 | I(a_76_199#) A0 = a_76_199# |  |  |  | pass |
| hd | ff_100C_1v95 | mux2_1 | stage A1-a_76_199#_A00_S1_a_505_21#0 | 1.5e-15 | 3.5e-14 | 1.7e-13 | 0.706 | I(a_76_199#) A1 = a_76_199# |  |  |  | pass |
| hd | ff_100C_1v95 | mux2_1 | stage A1-a_76_199#_A01_S1_a_505_21#0 | 1.4e-15 | 4.7e-14 | 1.9e-13 | 0.693 | I(a_76_199#) A1 = a_76_199# |  |  |  | pass |
| hd | ff_100C_1v95 | mux2_1 | stage S-a_76_199#_A00_A11 | 1.3e-15 | 3.5e-14 | 1.2e-13 | 0.556 | I(a_76_199#) along a_76_199#, S at 0.2 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | mux2_1 | stage S-a_76_199#_A01_A10 | 8.9e-16 | 3.4e-14 | 1.1e-13 | 0.556 | I(a_76_199#) along a_76_199#, S at 0.8 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X0 drain | 3.1e-16 | 1.5e-15 | 3.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.015 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X0 source | 4.9e-16 | 1.9e-15 | 2.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.010 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X1 drain | 2.8e-16 | 2.4e-15 | 4.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.037 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X1 source | 4.1e-16 | 2.0e-15 | 3.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.015 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X2 drain | 2.8e-16 | 1.3e-15 | 4.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.016 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X2 source | 4.2e-16 | 1.6e-15 | 2.2e-14 | 0.002 | I(end) along end |  | 0.001 | 0.037 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X3 drain | 2.6e-15 | 2.4e-15 | 3.4e-14 | 0.002 | I(end) along end |  | 0.002 | 0.004 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X3 source | 2.5e-15 | 2.0e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X4 drain | 4.4e-16 | 1.4e-15 | 4.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.034 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X4 source | 4.7e-16 | 2.3e-15 | 5.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.016 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X5 drain | 2.8e-15 | 2.6e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.001 | 0.004 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X5 source | 2.6e-15 | 4.3e-15 | 2.6e-14 | 0.002 | I(end) along end |  | 0.001 | 0.004 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X6 drain | 2.5e-15 | 1.0e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X6 source | 2.8e-15 | 2.0e-15 | 2.6e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X7 drain | 2.4e-16 | 1.5e-15 | 2.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.010 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X7 source | 4.4e-16 | 1.5e-15 | 3.1e-14 | 0.002 | I(end) along end |  | 0.001 | 0.034 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X8 drain | 2.8e-15 | 2.0e-15 | 2.6e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X8 source | 2.5e-15 | 1.0e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X9 drain | 2.5e-15 | 4.0e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | mux2_1 | junction X9 source | 2.6e-15 | 3.6e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.012 | 0.004 | pass |
| hd | ff_100C_1v95 | buf_8 | stage A-a_27_47# | 1.4e-15 | 8.5e-14 | 1.8e-13 | 0.450 | I(a_27_47#) along a_27_47#, A at 0.8 VDD | 0.094 | 0.101 | 0.894 | pass |
| hd | ff_100C_1v95 | buf_8 | stage a_27_47#-X | 1.7e-15 | 8.6e-14 | 2.8e-13 | 0.450 | I(X) along X, a_27_47# at 0.8 VDD | 0.079 | 0.111 | 0.599 | pass |
| hdll | tt_025C_1v80 | inv_2 | stage A-Y | 1.9e-15 | 8.1e-14 | 4.9e-13 | 0.554 | I(Y) along Y, A at 0.2 VDD | 0.138 | 0.194 | 1.277 | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage A-Y_B1_C1 | 1.6e-15 | 5.6e-14 | 3.6e-13 | 0.527 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage B-Y_A1_C1 | 1.5e-15 | 3.8e-14 | 2.3e-13 | 0.234 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage C-Y_A1_B1 | 1.6e-15 | 6.3e-14 | 1.7e-13 | 0.127 | I(Y) along Y, C at 0.8 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X0 drain | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X0 source | 3.6e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X1 drain | 3.6e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.002 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X1 source | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X2 drain | 7.1e-16 | 3.1e-15 | 2.4e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X2 source | 8.1e-16 | 2.6e-15 | 3.7e-14 | 0.003 | I(end) along end |  | 0.011 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X3 drain | 5.4e-16 | 3.8e-15 | 2.3e-14 | 0.003 | I(end) along end |  | 0.002 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X3 source | 4.4e-16 | 3.0e-15 | 2.0e-14 | 0.003 | I(end) along end |  | 0.002 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X4 drain | 4.4e-16 | 3.0e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X4 source | 3.5e-16 | 3.5e-15 | 3.0e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X5 drain | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X5 source | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | stage A1-Y_A21_B10 | 1.9e-15 | 6.2e-14 | 2.0e-13 | 0.546 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | a21oi_2 | stage A2-Y_A11_B10 | 1.9e-15 | 5.5e-14 | 1.6e-13 | 0.247 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | a21oi_2 | stage B1-Y_A10_A20 | 1.9e-15 | 8.1e-14 | 5.5e-13 | 0.619 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | a21oi_2 | stage B1-Y_A10_A21 | 1.9e-15 | 8.1e-14 | 5.8e-13 | 0.549 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | a21oi_2 | stage B1-Y_A11_A20 | 1.8e-15 | 8.1e-14 | 3.7e-13 | 0.551 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X0 drain | 3.5e-15 | 5.7e-15 | 9.0e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X0 source | 3.5e-15 | 6.3e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X1 drain | 5.3e-16 | 2.7e-15 | 2.4e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X1 source | 5.3e-16 | 2.7e-15 | 2.4e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X2 drain | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X2 source | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X3 drain | 3.6e-15 | 6.6e-15 | 1.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X3 source | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X4 drain | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X4 source | 3.1e-15 | 7.8e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X5 drain | 5.1e-16 | 2.0e-15 | 1.8e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X5 source | 6.9e-16 | 1.9e-15 | 4.1e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X6 drain | 3.6e-16 | 2.2e-15 | 3.3e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X6 source | 5.3e-16 | 2.7e-15 | 1.8e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X7 drain | 6.2e-16 | 2.7e-15 | 1.8e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X7 source | 3.4e-16 | 2.7e-15 | 3.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X8 drain | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X8 source | 3.6e-15 | 6.6e-15 | 1.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X9 drain | 3.5e-15 | 6.3e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X9 source | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.003 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X10 drain | 5.3e-16 | 2.4e-15 | 3.0e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X10 source | 3.5e-16 | 2.7e-15 | 2.4e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X11 drain | 6.9e-16 | 1.9e-15 | 2.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | a21oi_2 | junction X11 source | 6.6e-16 | 2.8e-15 | 4.5e-14 | 0.003 | I(end) along end |  | 0.005 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | stage A1-Y_A20_B11 | 2.0e-15 | 5.9e-14 | 2.0e-13 | 0.354 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | o21ai_2 | stage A2-Y_A10_B11 | 1.8e-15 | 5.8e-14 | 1.3e-13 | 0.354 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | o21ai_2 | stage B1-Y_A10_A21 | 1.8e-15 | 5.5e-14 | 2.9e-13 | 0.539 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | o21ai_2 | stage B1-Y_A11_A20 | 1.7e-15 | 5.6e-14 | 3.0e-13 | 0.539 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | o21ai_2 | stage B1-Y_A11_A21 | 1.7e-15 | 5.6e-14 | 4.2e-13 | 0.546 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X0 drain | 4.3e-16 | 2.0e-15 | 3.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X0 source | 4.5e-16 | 3.8e-15 | 3.1e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X1 drain | 5.9e-16 | 3.6e-15 | 2.4e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X1 source | 5.1e-16 | 2.0e-15 | 4.1e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X2 drain | 6.9e-16 | 2.5e-15 | 2.3e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X2 source | 8.6e-16 | 3.5e-15 | 3.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X3 drain | 2.8e-16 | 4.0e-15 | 6.7e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X3 source | 5.1e-16 | 2.8e-15 | 1.8e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X4 drain | 3.2e-15 | 9.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.005 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X4 source | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X5 drain | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X5 source | 3.0e-15 | 6.0e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.004 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X6 drain | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X6 source | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X7 drain | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X7 source | 3.2e-15 | 9.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X8 drain | 3.2e-15 | 6.8e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X8 source | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X9 drain | 5.1e-16 | 2.0e-15 | 2.1e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X9 source | 6.7e-16 | 2.6e-15 | 2.7e-14 | 0.003 | I(end) along end |  | 0.008 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X10 drain | 6.1e-16 | 4.1e-15 | 2.1e-14 | 0.003 | I(end) along end |  | 0.002 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X10 source | 7.0e-16 | 4.0e-15 | 2.9e-14 | 0.003 | I(end) along end |  | 0.004 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X11 drain | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | o21ai_2 | junction X11 source | 3.6e-15 | 4.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage S-a_657_21# | 2.1e-15 | 7.6e-14 | 3.2e-13 | 0.632 | I(a_657_21#) along a_657_21#, S at 0.2 VDD | 0.165 | 0.135 | 1.791 | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage a_79_21#-X | 2.3e-15 | 8.1e-14 | 4.6e-13 | 0.553 | I(X) along X, a_79_21# at 0.2 VDD | 0.138 | 0.120 | 1.044 | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage A0-a_79_21#_A10_S0_a_657_21#1 | 1.9e-15 | 7.3e-14 | 1.6e-13 | 0.576 | I(a_79_21#) along a_79_21#, A0 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage A0-a_79_21#_A11_S0_a_657_21#1 | 1.9e-15 | 6.9e-14 | 1.8e-13 | 0.488 | I(a_79_21#) along a_79_21#, A0 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage A1-a_79_21#_A00_S1_a_657_21#0 | 1.8e-15 | 7.3e-14 | 1.6e-13 | 0.576 | I(a_79_21#) along a_79_21#, A1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage A1-a_79_21#_A01_S1_a_657_21#0 | 2.1e-15 | 6.9e-14 | 1.9e-13 | 0.487 | I(a_79_21#) along a_79_21#, A1 at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage S-a_79_21#_A00_A11 | 1.8e-15 | 5.5e-14 | 1.9e-13 | 0.182 | I(a_79_21#) along a_79_21#, S at 0.8 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | mux2_1 | stage S-a_79_21#_A01_A10 | 1.2e-15 | 5.6e-14 | 1.8e-13 | 0.182 | I(a_79_21#) along a_79_21#, S at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X0 drain | 6.8e-16 | 4.0e-15 | 3.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X0 source | 3.9e-16 | 4.7e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X3 drain | 3.1e-15 | 7.5e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X3 source | 2.9e-15 | 6.5e-15 | 1.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X5 drain | 3.4e-15 | 6.6e-15 | 8.9e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X5 source | 3.1e-15 | 5.0e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X6 drain | 5.9e-16 | 2.8e-15 | 3.1e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X6 source | 4.5e-16 | 3.3e-15 | 3.1e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X7 drain | 5.0e-16 | 2.2e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X7 source | 6.0e-16 | 3.1e-15 | 2.1e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X8 drain | 3.9e-16 | 3.5e-15 | 3.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X8 source | 3.7e-16 | 2.2e-15 | 1.7e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X9 drain | 3.5e-15 | 5.0e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X9 source | 3.4e-15 | 6.6e-15 | 8.9e-15 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X10 drain | 3.1e-15 | 5.0e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | mux2_1 | junction X10 source | 3.1e-15 | 7.5e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | buf_8 | stage A-a_27_47# | 2.0e-15 | 8.1e-14 | 2.8e-13 | 0.554 | I(a_27_47#) along a_27_47#, A at 0.2 VDD | 0.130 | 0.137 | 1.219 | pass |
| hdll | tt_025C_1v80 | buf_8 | stage a_27_47#-X | 1.8e-15 | 8.1e-14 | 3.3e-13 | 0.554 | I(X) along X, a_27_47# at 0.2 VDD | 0.139 | 0.180 | 1.297 | pass |
| hdll | ss_n40C_1v44 | inv_2 | stage A-Y | 2.3e-15 | 4.5e-14 | 1.9e-13 | 0.282 | I(Y) along Y, A at 0.2 VDD | 0.096 | 0.130 | 0.813 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage A-Y_B1_C1 | 2.1e-15 | 4.0e-14 | 1.2e-13 | 0.279 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage B-Y_A1_C1 | 2.3e-15 | 4.0e-14 | 1.2e-13 | 0.252 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage C-Y_A1_B1 | 2.1e-15 | 7.8e-14 | 2.1e-13 | 0.228 | I(Y) along Y, C at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X0 drain | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X0 source | 3.6e-15 | 8.0e-16 | 5.3e-17 | 0.001 | I(end) along end |  | 0.009 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X1 drain | 3.6e-15 | 8.0e-16 | 5.3e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X1 source | 3.4e-15 | 2.7e-16 | 3.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X2 drain | 1.5e-14 | 7.5e-16 | 2.2e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X2 source | 1.5e-14 | 4.2e-15 | 9.2e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X3 drain | 1.5e-14 | 4.3e-15 | 1.2e-16 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X3 source | 1.5e-14 | 1.0e-15 | 3.6e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X4 drain | 1.5e-14 | 1.0e-15 | 2.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X4 source | 1.5e-14 | 7.9e-16 | 3.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X5 drain | 3.4e-15 | 2.7e-16 | 3.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X5 source | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | stage A1-Y_A21_B10 | 2.2e-15 | 4.7e-14 | 1.6e-13 | 0.524 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | stage A2-Y_A11_B10 | 2.0e-15 | 3.7e-14 | 1.2e-13 | 0.475 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | stage B1-Y_A10_A20 | 1.5e-15 | 4.6e-14 | 1.3e-13 | 0.365 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | stage B1-Y_A10_A21 | 1.8e-15 | 4.5e-14 | 2.3e-13 | 0.462 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | stage B1-Y_A11_A20 | 1.8e-15 | 4.5e-14 | 1.5e-13 | 0.462 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X0 drain | 3.8e-15 | 6.5e-16 | 7.0e-17 | 0.001 | I(end) along end |  | 0.007 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X0 source | 3.9e-15 | 1.8e-16 | 4.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X1 drain | 1.5e-14 | 8.3e-16 | 2.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X1 source | 1.5e-14 | 8.3e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X2 drain | 3.4e-15 | 2.7e-16 | 3.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X2 source | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X3 drain | 3.7e-15 | 1.1e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X3 source | 3.4e-15 | 2.7e-16 | 3.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X4 drain | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X4 source | 3.7e-15 | 6.5e-16 | 7.8e-17 | 0.001 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X5 drain | 1.5e-14 | 7.5e-16 | 2.3e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X5 source | 1.5e-14 | 7.4e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X6 drain | 1.5e-14 | 5.2e-15 | 1.2e-16 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X6 source | 1.5e-14 | 7.9e-16 | 2.2e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X7 drain | 1.5e-14 | 7.9e-16 | 2.2e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X7 source | 1.5e-14 | 7.5e-16 | 2.3e-17 | 0.000 | I(end) along end |  | 0.008 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X8 drain | 3.4e-15 | 2.7e-16 | 3.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X8 source | 3.7e-15 | 1.1e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X9 drain | 3.9e-15 | 1.8e-16 | 4.0e-17 | 0.000 | I(end) along end |  | 0.003 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X9 source | 3.4e-15 | 2.7e-16 | 3.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X10 drain | 1.5e-14 | 7.9e-16 | 2.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X10 source | 1.5e-14 | 7.9e-16 | 3.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X11 drain | 1.5e-14 | 8.1e-16 | 1.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | a21oi_2 | junction X11 source | 1.5e-14 | 4.7e-15 | 1.4e-16 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | stage A1-Y_A20_B11 | 1.6e-15 | 3.7e-14 | 1.2e-13 | 0.474 | I(Y) along Y, A1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | stage A2-Y_A10_B11 | 1.7e-15 | 3.8e-14 | 9.2e-14 | 0.416 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | stage B1-Y_A10_A21 | 1.6e-15 | 4.0e-14 | 1.6e-13 | 0.280 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | stage B1-Y_A11_A20 | 1.8e-15 | 4.0e-14 | 1.5e-13 | 0.280 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | stage B1-Y_A11_A21 | 1.6e-15 | 4.0e-14 | 1.5e-13 | 0.281 | I(Y) along Y, B1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X0 drain | 1.5e-14 | 7.4e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X0 source | 1.5e-14 | 8.4e-16 | 3.3e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X1 drain | 1.5e-14 | 4.8e-15 | 1.4e-16 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X1 source | 1.5e-14 | 7.5e-16 | 2.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X2 drain | 1.5e-14 | 7.1e-16 | 1.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X2 source | 1.5e-14 | 7.4e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X3 drain | 1.5e-14 | 9.7e-16 | 2.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X3 source | 1.5e-14 | 7.4e-16 | 1.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X4 drain | 3.9e-15 | 1.6e-16 | 3.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X4 source | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X5 drain | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X5 source | 3.7e-15 | 4.4e-16 | 4.6e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X6 drain | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X6 source | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X7 drain | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X7 source | 3.9e-15 | 1.6e-16 | 3.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X8 drain | 3.8e-15 | 5.8e-16 | 5.8e-17 | 0.001 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X8 source | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X9 drain | 1.5e-14 | 8.1e-16 | 1.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X9 source | 1.5e-14 | 3.9e-15 | 1.5e-16 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X10 drain | 1.5e-14 | 1.0e-15 | 3.3e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X10 source | 1.5e-14 | 1.1e-15 | 3.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X11 drain | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | ss_n40C_1v44 | o21ai_2 | junction X11 source | 4.0e-15 | 1.6e-16 | 2.0e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage S-a_657_21# | 2.0e-15 | 4.2e-14 | 1.6e-13 | 0.291 | I(a_657_21#) along a_657_21#, S at 0.2 VDD | 0.161 | 0.159 | 1.830 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage a_79_21#-X | 1.9e-15 | 4.5e-14 | 2.8e-13 | 0.282 | I(X) along X, a_79_21# at 0.2 VDD | 0.137 | 0.148 | 1.137 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage A0-a_79_21#_A10_S0_a_657_21#1 | 1.8e-15 | 4.3e-14 | 1.9e-13 | 0.485 | I(a_79_21#) along a_79_21#, A0 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage A0-a_79_21#_A11_S0_a_657_21#1 | 2.0e-15 | 4.3e-14 | 1.9e-13 | 0.485 | I(a_79_21#) along a_79_21#, A0 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage A1-a_79_21#_A00_S1_a_657_21#0 | 2.1e-15 | 4.3e-14 | 2.0e-13 | 0.485 | I(a_79_21#) along a_79_21#, A1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage A1-a_79_21#_A01_S1_a_657_21#0 | 1.6e-15 | 4.3e-14 | 1.9e-13 | 0.485 | I(a_79_21#) along a_79_21#, A1 at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage S-a_79_21#_A00_A11 | 1.5e-15 | 4.3e-14 | 1.5e-13 | 0.524 | I(a_79_21#) along a_79_21#, S at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | mux2_1 | stage S-a_79_21#_A01_A10 | 1.9e-15 | 4.3e-14 | 1.7e-13 | 0.524 | I(a_79_21#) along a_79_21#, S at 0.8 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X0 drain | 1.5e-14 | 7.3e-16 | 1.8e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X0 source | 1.5e-14 | 3.1e-15 | 6.6e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X3 drain | 3.7e-15 | 2.3e-16 | 2.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X3 source | 3.9e-15 | 4.7e-16 | 2.4e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X5 drain | 3.4e-15 | 3.8e-16 | 2.9e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X5 source | 3.6e-15 | 1.7e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X6 drain | 1.5e-14 | 1.0e-15 | 2.3e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X6 source | 1.5e-14 | 6.9e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X7 drain | 1.5e-14 | 1.1e-15 | 3.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X7 source | 1.5e-14 | 2.9e-15 | 7.7e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X8 drain | 1.5e-14 | 3.1e-15 | 7.5e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X8 source | 1.5e-14 | 1.1e-15 | 2.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X9 drain | 3.8e-15 | 1.7e-16 | 3.3e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X9 source | 3.4e-15 | 3.8e-16 | 2.9e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X10 drain | 3.6e-15 | 1.7e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | mux2_1 | junction X10 source | 3.7e-15 | 2.3e-16 | 2.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | buf_8 | stage A-a_27_47# | 1.6e-15 | 4.5e-14 | 1.8e-13 | 0.282 | I(a_27_47#) along a_27_47#, A at 0.2 VDD | 0.113 | 0.121 | 0.830 | pass |
| hdll | ss_n40C_1v44 | buf_8 | stage a_27_47#-X | 1.8e-15 | 4.5e-14 | 1.7e-13 | 0.282 | I(X) along X, a_27_47# at 0.2 VDD | 0.099 | 0.124 | 0.823 | pass |
| hdll | ff_100C_1v95 | inv_2 | stage A-Y | 1.8e-15 | 8.6e-14 | 3.4e-13 | 0.450 | I(Y) along Y, A at 0.8 VDD | 0.148 | 0.201 | 0.734 | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage A-Y_B1_C1 | 1.4e-15 | 4.7e-14 | 5.2e-13 | 0.695 | I(Y) A = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage B-Y_A1_C1 | 1.2e-15 | 3.3e-14 | 1.8e-13 | 0.563 | I(Y) B = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage C-Y_A1_B1 | 1.2e-15 | 4.9e-14 | 1.3e-13 | 0.462 | I(Y) along Y, C at 0.5 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X0 drain | 2.7e-15 | 2.2e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.002 | 0.002 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X0 source | 2.7e-15 | 1.9e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X1 drain | 2.4e-15 | 1.7e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X1 source | 2.7e-15 | 1.8e-15 | 1.8e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X2 drain | 2.3e-16 | 2.0e-15 | 5.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X2 source | 3.5e-16 | 3.0e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.009 | 0.058 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X3 drain | 2.6e-16 | 1.6e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.002 | 0.058 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X3 source | 3.9e-16 | 3.0e-15 | 5.2e-14 | 0.002 | I(end) along end |  | 0.005 | 0.016 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X4 drain | 3.9e-16 | 2.5e-15 | 5.2e-14 | 0.002 | I(end) along end |  | 0.001 | 0.016 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X4 source | 3.5e-16 | 1.4e-15 | 3.1e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X5 drain | 2.4e-15 | 1.5e-15 | 1.8e-14 | 0.002 | I(end) along end |  | 0.003 | 0.003 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X5 source | 2.8e-15 | 2.0e-15 | 3.8e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | stage A1-Y_A21_B10 | 1.4e-15 | 3.5e-14 | 1.9e-13 | 0.371 | I(Y) A1 = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | a21oi_2 | stage A2-Y_A11_B10 | 1.3e-15 | 3.6e-14 | 1.1e-13 | 0.401 | I(Y) along Y, A2 at 0.2 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | a21oi_2 | stage B1-Y_A10_A20 | 1.5e-15 | 8.5e-14 | 3.8e-13 | 0.446 | I(Y) along Y, B1 at 0.8 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | a21oi_2 | stage B1-Y_A10_A21 | 1.7e-15 | 8.3e-14 | 1.8e-13 | 0.436 | I(Y) along Y, B1 at 0.8 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | a21oi_2 | stage B1-Y_A11_A20 | 1.6e-15 | 8.2e-14 | 2.3e-13 | 0.435 | I(Y) along Y, B1 at 0.8 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X0 drain | 2.7e-15 | 1.5e-15 | 4.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.006 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X0 source | 2.6e-15 | 2.9e-15 | 4.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X1 drain | 3.5e-16 | 1.9e-15 | 3.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X1 source | 2.3e-16 | 1.5e-15 | 2.5e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X2 drain | 2.7e-15 | 1.5e-15 | 1.3e-14 | 0.002 | I(end) along end |  | 0.002 | 0.003 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X2 source | 2.8e-15 | 1.9e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.003 | 0.002 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X3 drain | 2.5e-15 | 2.2e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.002 | 0.002 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X3 source | 2.4e-15 | 1.9e-15 | 2.7e-14 | 0.002 | I(end) along end |  | 0.003 | 0.003 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X4 drain | 2.8e-15 | 1.7e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X4 source | 2.3e-15 | 2.4e-15 | 2.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X5 drain | 4.5e-16 | 1.5e-15 | 3.6e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X5 source | 2.8e-16 | 1.9e-15 | 3.6e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X6 drain | 6.2e-16 | 1.4e-15 | 6.7e-14 | 0.002 | I(end) along end |  | 0.006 | 0.064 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X6 source | 2.3e-16 | 1.7e-15 | 5.0e-14 | 0.002 | I(end) along end |  | 0.011 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X7 drain | 2.3e-16 | 2.3e-15 | 4.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X7 source | 2.2e-16 | 1.0e-15 | 3.6e-14 | 0.002 | I(end) along end |  | 0.003 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X8 drain | 2.4e-15 | 1.9e-15 | 2.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X8 source | 2.5e-15 | 2.2e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X9 drain | 2.7e-15 | 1.8e-15 | 1.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X9 source | 2.7e-15 | 1.5e-15 | 2.2e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X10 drain | 2.3e-16 | 2.6e-15 | 8.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X10 source | 2.3e-16 | 1.7e-15 | 5.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X11 drain | 3.4e-16 | 1.9e-15 | 4.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | a21oi_2 | junction X11 source | 5.2e-16 | 2.0e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.001 | 0.060 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | stage A1-Y_A20_B11 | 1.4e-15 | 3.8e-14 | 1.1e-13 | 0.352 | I(Y) A1 = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | o21ai_2 | stage A2-Y_A10_B11 | 1.4e-15 | 3.7e-14 | 1.5e-13 | 0.446 | I(Y) A2 = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | o21ai_2 | stage B1-Y_A10_A21 | 1.4e-15 | 3.8e-14 | 2.9e-13 | 0.330 | I(Y) B1 = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | o21ai_2 | stage B1-Y_A11_A20 | 1.3e-15 | 3.7e-14 | 3.0e-13 | 0.435 | I(Y) B1 = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | o21ai_2 | stage B1-Y_A11_A21 | 1.5e-15 | 4.4e-14 | 4.6e-13 | 0.232 | I(Y) along Y, B1 at 0.8 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X0 drain | 2.2e-16 | 1.7e-15 | 3.0e-14 | 0.002 | I(end) along end |  | 0.003 | 0.014 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X0 source | 4.0e-16 | 1.7e-15 | 4.2e-14 | 0.002 | I(end) along end |  | 0.001 | 0.016 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X1 drain | 4.6e-16 | 1.5e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.005 | 0.065 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X1 source | 3.4e-16 | 1.6e-15 | 4.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X2 drain | 3.4e-16 | 1.6e-15 | 3.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X2 source | 3.4e-16 | 1.7e-15 | 6.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X3 drain | 1.8e-16 | 7.6e-16 | 2.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.017 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X3 source | 2.2e-16 | 1.3e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.014 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X4 drain | 2.7e-15 | 3.2e-15 | 1.2e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X4 source | 2.8e-15 | 2.2e-15 | 2.1e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X5 drain | 2.6e-15 | 2.6e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.004 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X5 source | 2.8e-15 | 2.9e-15 | 2.2e-14 | 0.002 | I(end) along end |  | 0.003 | 0.005 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X6 drain | 2.5e-15 | 2.6e-15 | 2.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X6 source | 2.5e-15 | 2.6e-15 | 2.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X7 drain | 2.4e-15 | 2.3e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X7 source | 2.8e-15 | 2.8e-15 | 1.5e-14 | 0.002 | I(end) along end |  | 0.007 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X8 drain | 2.6e-15 | 3.3e-15 | 5.7e-14 | 0.002 | I(end) along end |  | 0.002 | 0.006 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X8 source | 2.6e-15 | 2.1e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X9 drain | 3.4e-16 | 1.7e-15 | 4.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X9 source | 3.5e-16 | 2.2e-15 | 3.8e-14 | 0.002 | I(end) along end |  | 0.010 | 0.059 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X10 drain | 4.0e-16 | 1.2e-15 | 5.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.016 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X10 source | 3.6e-16 | 2.2e-15 | 2.9e-14 | 0.002 | I(end) along end |  | 0.002 | 0.017 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X11 drain | 2.4e-15 | 2.2e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hdll | ff_100C_1v95 | o21ai_2 | junction X11 source | 2.6e-15 | 3.4e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage S-a_657_21# | 1.4e-15 | 8.4e-14 | 3.5e-13 | 0.437 | I(a_657_21#) along a_657_21#, S at 0.8 VDD | 0.143 | 0.098 | 1.779 | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage a_79_21#-X | 1.8e-15 | 8.6e-14 | 3.7e-13 | 0.450 | I(X) along X, a_79_21# at 0.8 VDD | 0.130 | 0.158 | 1.239 | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage A0-a_79_21#_A10_S0_a_657_21#1 | 1.3e-15 | 4.5e-14 | 2.4e-13 | 0.854 | I(a_79_21#) A0 = a_79_21# |  |  |  | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage A0-a_79_21#_A11_S0_a_657_21#1 | 1.5e-15 | 4.8e-14 | 1.6e-13 | 0.797 | I(a_79_21#) A0 = a_79_21# |  |  |  | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage A1-a_79_21#_A00_S1_a_657_21#0 | 1.5e-15 | 5.2e-14 | 2.0e-13 | 0.916 | I(a_79_21#) A1 = a_79_21# |  |  |  | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage A1-a_79_21#_A01_S1_a_657_21#0 | 1.4e-15 | 5.6e-14 | 2.0e-13 | 0.923 | I(a_79_21#) A1 = a_79_21# |  |  |  | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage S-a_79_21#_A00_A11 | 1.3e-15 | 3.6e-14 | 1.2e-13 | 0.617 | I(a_79_21#) S = a_79_21# |  |  |  | pass |
| hdll | ff_100C_1v95 | mux2_1 | stage S-a_79_21#_A01_A10 | 9.7e-16 | 3.9e-14 | 9.9e-14 | 0.734 | I(a_79_21#) S = VDD - a_79_21# |  |  |  | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X0 drain | 4.4e-16 | 1.1e-15 | 6.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.010 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X0 source | 3.2e-16 | 2.6e-15 | 5.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.039 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X3 drain | 2.9e-15 | 2.1e-15 | 1.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X3 source | 2.8e-15 | 1.7e-15 | 1.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.004 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X5 drain | 2.6e-15 | 2.7e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.004 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X5 source | 2.9e-15 | 1.5e-15 | 1.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.004 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X6 drain | 2.9e-16 | 7.5e-16 | 4.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.015 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X6 source | 3.0e-16 | 1.5e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.010 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X7 drain | 3.3e-16 | 1.8e-15 | 3.5e-14 | 0.002 | I(end) along end |  | 0.003 | 0.017 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X7 source | 2.6e-16 | 3.6e-15 | 5.6e-14 | 0.002 | I(end) along end |  | 0.001 | 0.038 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X8 drain | 3.8e-16 | 2.1e-15 | 4.1e-14 | 0.002 | I(end) along end |  | 0.001 | 0.039 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X8 source | 1.6e-16 | 1.8e-15 | 3.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.017 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X9 drain | 2.5e-15 | 1.9e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X9 source | 2.5e-15 | 1.8e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.004 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X10 drain | 2.3e-15 | 1.3e-15 | 2.9e-14 | 0.002 | I(end) along end |  | 0.001 | 0.004 | pass |
| hdll | ff_100C_1v95 | mux2_1 | junction X10 source | 2.4e-15 | 2.1e-15 | 1.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hdll | ff_100C_1v95 | buf_8 | stage A-a_27_47# | 1.4e-15 | 8.5e-14 | 2.6e-13 | 0.450 | I(a_27_47#) along a_27_47#, A at 0.8 VDD | 0.127 | 0.148 | 0.659 | pass |
| hdll | ff_100C_1v95 | buf_8 | stage a_27_47#-X | 1.5e-15 | 8.6e-14 | 2.6e-13 | 0.450 | I(X) along X, a_27_47# at 0.8 VDD | 0.147 | 0.199 | 0.731 | pass |
|  | tt_025C_1v80 | pfet_01v8_hvt_w1_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.15_nf1 | 5.4e-12 | 1.3e-10 | 2.0e-10 | 0.082 | I(s) d = s |  | 0.020 | 1.163 | pass |
|  | tt_025C_1v80 | nfet_01v8_w0.65_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1 | 1.8e-11 | 6.9e-09 | 1.3e-09 | 0.410 | I(s) d = VDD - s |  | 0.063 | 0.642 | pass |
|  | tt_025C_1v80 | pfet_01v8_hvt_w0.42_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w0.42_l0.15_nf1 | 2.7e-12 | 2.5e-11 | 1.2e-10 | 0.082 | I(s) d = s |  | 0.016 | 1.591 | pass |
|  | tt_025C_1v80 | nfet_01v8_w0.42_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.42_l0.15_nf1 | 1.6e-11 | 1.8e-09 | 8.5e-10 | 0.149 | I(s) d = VDD - s |  | 0.046 | 0.674 | pass |
|  | ss_n40C_1v44 | pfet_01v8_hvt_w1_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.15_nf1 | 4.4e-13 | 1.2e-10 | 1.9e-11 | 0.171 | I(s) along g, d at 0.2 VDD, s at 0.5 VDD |  | 0.021 | 1.963 | pass |
|  | ss_n40C_1v44 | nfet_01v8_w0.65_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1 | 8.4e-12 | 1.2e-09 | 1.6e-10 | 0.025 | I(d) along s, g at 0.2 VDD, d at 0.5 VDD |  | 0.052 | 0.630 | pass |
|  | ss_n40C_1v44 | pfet_01v8_hvt_w0.42_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w0.42_l0.15_nf1 | 3.0e-13 | 4.6e-11 | 5.0e-12 | 0.221 | I(s) along g, d at 0.2 VDD, s at 0.5 VDD |  | 0.009 | 0.950 | pass |
|  | ss_n40C_1v44 | nfet_01v8_w0.42_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.42_l0.15_nf1 | 2.4e-12 | 8.0e-10 | 9.4e-11 | 0.043 | I(s) along d, g at 0.2 VDD, s at 0.5 VDD |  | 0.039 | 0.859 | pass |
|  | ff_100C_1v95 | pfet_01v8_hvt_w1_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.15_nf1 | 1.3e-11 | 6.3e-11 | 3.6e-10 | 0.057 | I(d) d = s |  | 0.021 | 1.201 | pass |
|  | ff_100C_1v95 | nfet_01v8_w0.65_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1 | 2.3e-11 | 3.0e-09 | 7.1e-10 | 0.014 | I(s) along s, g at 0.8 VDD, d at 0.2 VDD |  | 0.064 | 0.478 | pass |
|  | ff_100C_1v95 | pfet_01v8_hvt_w0.42_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w0.42_l0.15_nf1 | 5.7e-12 | 2.0e-11 | 1.3e-10 | 0.057 | I(s) d = s |  | 0.019 | 1.778 | pass |
|  | ff_100C_1v95 | nfet_01v8_w0.42_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.42_l0.15_nf1 | 1.3e-11 | 2.0e-09 | 7.7e-10 | 0.025 | I(d) g = VDD - d |  | 0.048 | 0.524 | pass |
|  | tt_025C_1v80 | pfet_01v8_hvt_w1_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.18_nf1 | 5.1e-12 | 5.2e-10 | 2.3e-10 | 0.082 | I(s) d = s |  | 0.038 | 1.633 | pass |
|  | tt_025C_1v80 | pfet_01v8_hvt_w0.42_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w0.42_l0.18_nf1 | 2.4e-12 | 2.3e-11 | 1.4e-10 | 0.082 | I(s) d = s |  | 0.012 | 1.775 | pass |
|  | ss_n40C_1v44 | pfet_01v8_hvt_w1_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.18_nf1 | 9.1e-13 | 4.3e-11 | 8.7e-12 | 0.197 | I(s) along g, d at 0.2 VDD, s at 0.5 VDD |  | 0.024 | 0.753 | pass |
|  | ss_n40C_1v44 | pfet_01v8_hvt_w0.42_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w0.42_l0.18_nf1 | 1.7e-13 | 4.2e-11 | 2.1e-11 | 0.234 | I(s) along g, d at 0.2 VDD, s at 0.5 VDD |  | 0.010 | 1.077 | pass |
|  | ff_100C_1v95 | pfet_01v8_hvt_w1_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.18_nf1 | 9.5e-12 | 8.6e-11 | 2.4e-10 | 0.046 | I(d) d = s |  | 0.040 | 1.498 | pass |
|  | ff_100C_1v95 | pfet_01v8_hvt_w0.42_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w0.42_l0.18_nf1 | 2.6e-12 | 4.6e-11 | 2.0e-10 | 0.057 | I(d) d = s |  | 0.010 | 1.718 | pass |
