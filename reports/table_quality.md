# Table quality

Made by `ciwave check --library hd hdll --corner tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 --cell inv_2 nand3_1` at commit bc1e754, in 164 s with 453 ngspice runs.

Limits: a jump of I, dI/dv or d2I/dv2 at a grid crossing of 1e-06 of its range along the line, dI/dv against ngspice 2% of its range, charge residual 1%, ramp charge 2% and capacitance between grid points 2%. Charge columns are empty for stages with internal nodes, whose branches carry the charges.

| library | corner | cell | table | jump I | jump dI/dv | jump d2I/dv2 | dI/dv vs ngspice (%) | worst line | residual (%) | ramp (%) | between points (%) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | inv_2 | stage A-Y | 2.0e-15 | 8.2e-14 | 3.8e-13 | 0.616 | I(Y) along Y, A at 0.2 VDD | 0.094 | 0.159 | 1.153 | pass |
| hd | tt_025C_1v80 | nand3_1 | stage A-Y_B1_C1 | 1.6e-15 | 6.2e-14 | 2.7e-13 | 0.586 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | stage B-Y_A1_C1 | 1.4e-15 | 4.1e-14 | 2.2e-13 | 0.260 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | stage C-Y_A1_B1 | 1.6e-15 | 6.3e-14 | 1.2e-13 | 0.127 | I(Y) along Y, C at 0.8 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X0 drain | 6.2e-16 | 2.7e-15 | 2.7e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X0 source | 5.7e-16 | 2.2e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X1 drain | 5.5e-16 | 2.7e-15 | 2.8e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X1 source | 4.7e-16 | 3.5e-15 | 4.2e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X2 drain | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X2 source | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X3 drain | 3.4e-15 | 5.1e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X3 source | 3.4e-15 | 7.6e-15 | 1.4e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X4 drain | 5.7e-16 | 3.7e-15 | 2.6e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X4 source | 6.8e-16 | 4.7e-15 | 1.9e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X5 drain | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | tt_025C_1v80 | nand3_1 | junction X5 source | 3.4e-15 | 5.1e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | inv_2 | stage A-Y | 2.0e-15 | 4.5e-14 | 3.1e-13 | 0.280 | I(Y) along Y, A at 0.2 VDD | 0.082 | 0.168 | 0.793 | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage A-Y_B1_C1 | 1.8e-15 | 3.7e-14 | 1.2e-13 | 0.276 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage B-Y_A1_C1 | 2.0e-15 | 3.7e-14 | 1.1e-13 | 0.250 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage C-Y_A1_B1 | 2.0e-15 | 7.9e-14 | 1.9e-13 | 0.226 | I(Y) along Y, C at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X0 drain | 1.5e-14 | 9.4e-16 | 1.9e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X0 source | 1.5e-14 | 6.9e-16 | 2.1e-17 | 0.000 | I(end) along end |  | 0.002 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X1 drain | 1.5e-14 | 4.5e-15 | 1.6e-16 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X1 source | 1.5e-14 | 9.1e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X2 drain | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X2 source | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X3 drain | 3.9e-15 | 4.0e-16 | 3.2e-17 | 0.001 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X3 source | 3.8e-15 | 3.6e-16 | 2.7e-17 | 0.000 | I(end) along end |  | 0.001 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X4 drain | 1.5e-14 | 7.5e-16 | 2.4e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X4 source | 1.5e-14 | 4.3e-15 | 1.1e-16 | 0.001 | I(end) along end |  | 0.003 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X5 drain | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ss_n40C_1v44 | nand3_1 | junction X5 source | 3.9e-15 | 4.0e-16 | 3.2e-17 | 0.001 | I(end) along end |  | 0.000 | 0.000 | pass |
| hd | ff_100C_1v95 | inv_2 | stage A-Y | 1.9e-15 | 8.6e-14 | 2.5e-13 | 0.450 | I(Y) along Y, A at 0.8 VDD | 0.080 | 0.136 | 0.569 | pass |
| hd | ff_100C_1v95 | nand3_1 | stage A-Y_B1_C1 | 1.1e-15 | 5.7e-14 | 1.7e-13 | 0.538 | I(Y) A = Y |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | stage B-Y_A1_C1 | 1.2e-15 | 6.3e-14 | 1.8e-13 | 0.423 | I(Y) B = Y |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | stage C-Y_A1_B1 | 1.4e-15 | 6.3e-14 | 1.3e-13 | 0.443 | I(Y) along Y, C at 0.5 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X0 drain | 3.1e-16 | 1.6e-15 | 4.4e-14 | 0.002 | I(end) along end |  | 0.002 | 0.015 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X0 source | 5.0e-16 | 1.6e-15 | 6.7e-14 | 0.002 | I(end) along end |  | 0.000 | 0.013 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X1 drain | 3.6e-16 | 1.7e-15 | 1.9e-14 | 0.002 | I(end) along end |  | 0.008 | 0.056 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X1 source | 3.1e-16 | 1.3e-15 | 3.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.015 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X2 drain | 2.4e-15 | 2.2e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X2 source | 2.7e-15 | 1.7e-15 | 2.4e-14 | 0.002 | I(end) along end |  | 0.001 | 0.002 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X3 drain | 2.3e-15 | 1.8e-15 | 1.7e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X3 source | 2.7e-15 | 2.1e-15 | 3.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.003 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X4 drain | 2.5e-16 | 1.6e-15 | 4.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.013 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X4 source | 2.7e-16 | 1.7e-15 | 3.8e-14 | 0.002 | I(end) along end |  | 0.001 | 0.056 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X5 drain | 2.5e-15 | 1.9e-15 | 3.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hd | ff_100C_1v95 | nand3_1 | junction X5 source | 2.3e-15 | 2.3e-15 | 1.5e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hdll | tt_025C_1v80 | inv_2 | stage A-Y | 1.9e-15 | 8.1e-14 | 4.9e-13 | 0.554 | I(Y) along Y, A at 0.2 VDD | 0.138 | 0.212 | 1.277 | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage A-Y_B1_C1 | 1.6e-15 | 5.6e-14 | 3.6e-13 | 0.527 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage B-Y_A1_C1 | 1.5e-15 | 3.8e-14 | 2.3e-13 | 0.234 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage C-Y_A1_B1 | 1.6e-15 | 6.3e-14 | 1.7e-13 | 0.127 | I(Y) along Y, C at 0.8 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X0 drain | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X0 source | 3.6e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X1 drain | 3.6e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X1 source | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X2 drain | 7.1e-16 | 3.1e-15 | 2.4e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X2 source | 8.1e-16 | 2.6e-15 | 3.7e-14 | 0.003 | I(end) along end |  | 0.018 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X3 drain | 5.4e-16 | 3.8e-15 | 2.3e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X3 source | 4.4e-16 | 3.0e-15 | 2.0e-14 | 0.003 | I(end) along end |  | 0.001 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X4 drain | 4.4e-16 | 3.0e-15 | 2.5e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X4 source | 3.5e-16 | 3.5e-15 | 3.0e-14 | 0.003 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X5 drain | 3.5e-15 | 7.2e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | tt_025C_1v80 | nand3_1 | junction X5 source | 3.1e-15 | 6.9e-15 | 1.1e-14 | 0.002 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | inv_2 | stage A-Y | 2.3e-15 | 4.5e-14 | 1.9e-13 | 0.282 | I(Y) along Y, A at 0.2 VDD | 0.096 | 0.174 | 0.813 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage A-Y_B1_C1 | 2.1e-15 | 4.0e-14 | 1.2e-13 | 0.279 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage B-Y_A1_C1 | 2.3e-15 | 4.0e-14 | 1.2e-13 | 0.252 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage C-Y_A1_B1 | 2.1e-15 | 7.8e-14 | 2.1e-13 | 0.228 | I(Y) along Y, C at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X0 drain | 3.7e-15 | 2.0e-16 | 1.5e-17 | 0.000 | I(end) along end |  | 0.000 | 0.000 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | junction X0 source | 3.6e-15 | 8.0e-16 | 5.3e-17 | 0.001 | I(end) along end |  | 0.005 | 0.000 | pass |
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
| hdll | ff_100C_1v95 | inv_2 | stage A-Y | 1.8e-15 | 8.6e-14 | 3.4e-13 | 0.450 | I(Y) along Y, A at 0.8 VDD | 0.148 | 0.224 | 0.734 | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage A-Y_B1_C1 | 1.4e-15 | 4.7e-14 | 5.2e-13 | 0.695 | I(Y) A = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage B-Y_A1_C1 | 1.2e-15 | 3.3e-14 | 1.8e-13 | 0.563 | I(Y) B = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage C-Y_A1_B1 | 1.2e-15 | 4.9e-14 | 1.3e-13 | 0.462 | I(Y) along Y, C at 0.5 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X0 drain | 2.7e-15 | 2.2e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.000 | 0.002 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X0 source | 2.7e-15 | 1.9e-15 | 2.3e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X1 drain | 2.4e-15 | 1.7e-15 | 2.0e-14 | 0.002 | I(end) along end |  | 0.001 | 0.005 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X1 source | 2.7e-15 | 1.8e-15 | 1.8e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X2 drain | 2.3e-16 | 2.0e-15 | 5.0e-14 | 0.002 | I(end) along end |  | 0.000 | 0.014 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X2 source | 3.5e-16 | 3.0e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.005 | 0.058 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X3 drain | 2.6e-16 | 1.6e-15 | 2.8e-14 | 0.002 | I(end) along end |  | 0.002 | 0.058 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X3 source | 3.9e-16 | 3.0e-15 | 5.2e-14 | 0.002 | I(end) along end |  | 0.000 | 0.016 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X4 drain | 3.9e-16 | 2.5e-15 | 5.2e-14 | 0.002 | I(end) along end |  | 0.012 | 0.016 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X4 source | 3.5e-16 | 1.4e-15 | 3.1e-14 | 0.002 | I(end) along end |  | 0.002 | 0.014 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X5 drain | 2.4e-15 | 1.5e-15 | 1.8e-14 | 0.002 | I(end) along end |  | 0.001 | 0.003 | pass |
| hdll | ff_100C_1v95 | nand3_1 | junction X5 source | 2.8e-15 | 2.0e-15 | 3.8e-14 | 0.002 | I(end) along end |  | 0.007 | 0.002 | pass |
|  | tt_025C_1v80 | pfet_01v8_hvt_w1_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.15_nf1 | 5.4e-12 | 1.3e-10 | 2.0e-10 | 0.082 | I(s) d = s |  | 0.020 | 1.163 | pass |
|  | tt_025C_1v80 | nfet_01v8_w0.65_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1 | 1.8e-11 | 6.9e-09 | 1.3e-09 | 0.410 | I(s) d = VDD - s |  | 0.064 | 0.642 | pass |
|  | ss_n40C_1v44 | pfet_01v8_hvt_w1_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.15_nf1 | 4.4e-13 | 1.2e-10 | 1.9e-11 | 0.171 | I(s) along g, d at 0.2 VDD, s at 0.5 VDD |  | 0.021 | 1.963 | pass |
|  | ss_n40C_1v44 | nfet_01v8_w0.65_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1 | 8.4e-12 | 1.2e-09 | 1.6e-10 | 0.025 | I(d) along s, g at 0.2 VDD, d at 0.5 VDD |  | 0.051 | 0.630 | pass |
|  | ff_100C_1v95 | pfet_01v8_hvt_w1_l0.15_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.15_nf1 | 1.3e-11 | 6.3e-11 | 3.6e-10 | 0.057 | I(d) d = s |  | 0.015 | 1.201 | pass |
|  | ff_100C_1v95 | nfet_01v8_w0.65_l0.15_nf1 | core sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1 | 2.3e-11 | 3.0e-09 | 7.1e-10 | 0.014 | I(s) along s, g at 0.8 VDD, d at 0.2 VDD |  | 0.064 | 0.478 | pass |
|  | tt_025C_1v80 | pfet_01v8_hvt_w1_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.18_nf1 | 5.1e-12 | 5.2e-10 | 2.3e-10 | 0.082 | I(s) d = s |  | 0.038 | 1.633 | pass |
|  | ss_n40C_1v44 | pfet_01v8_hvt_w1_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.18_nf1 | 9.1e-13 | 4.3e-11 | 8.7e-12 | 0.197 | I(s) along g, d at 0.2 VDD, s at 0.5 VDD |  | 0.024 | 0.753 | pass |
|  | ff_100C_1v95 | pfet_01v8_hvt_w1_l0.18_nf1 | core sky130_fd_pr__pfet_01v8_hvt_w1_l0.18_nf1 | 9.5e-12 | 8.6e-11 | 2.4e-10 | 0.046 | I(d) d = s |  | 0.039 | 1.498 | pass |
