# Table quality

Made by `ciwave check --library hd hdll --corner tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 --cell inv_2 nand3_1 --report reports/table_quality.md` at commit 59673dd, in 113 s with 408 ngspice runs.

Limits: a jump of I, dI/dv or d2I/dv2 at a grid crossing of 1e-06 of its range along the line, dI/dv against ngspice 2% of its range, charge residual 1%, ramp charge 2% and capacitance between grid points 2%. Charge columns are empty for stages with internal nodes, whose branches carry the charges.

| library | corner | cell | table | jump I | jump dI/dv | jump d2I/dv2 | dI/dv vs ngspice (%) | worst line | residual (%) | ramp (%) | between points (%) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | inv_2 | stage A-Y | 2.0e-15 | 8.2e-14 | 3.8e-13 | 0.616 | I(Y) along Y, A at 0.2 VDD | 0.094 | 0.145 | 1.153 | pass |
| hd | tt_025C_1v80 | nand3_1 | stage A-Y_B1_C1 | 1.6e-15 | 6.2e-14 | 2.7e-13 | 0.586 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | stage B-Y_A1_C1 | 1.4e-15 | 4.1e-14 | 2.2e-13 | 0.260 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | stage C-Y_A1_B1 | 1.6e-15 | 6.3e-14 | 1.2e-13 | 0.127 | I(Y) along Y, C at 0.8 VDD |  |  |  | pass |
| hd | tt_025C_1v80 | nand3_1 | branch X3 (A, Y, a_193_47#) | 2.4e-13 | 1.0e-13 | 1.3e-13 | 16.495 | I(a_193_47#) Y = a_193_47# | 4.475 | 6.635 | 29.638 | FAIL |
| hd | tt_025C_1v80 | nand3_1 | branch X1 (A, Y) | 1.3e-15 | 1.4e-14 | 2.9e-13 | 0.250 | I(Y) along Y, A at 0.8 VDD | 0.222 | 0.284 | 1.226 | pass |
| hd | tt_025C_1v80 | nand3_1 | branch X0 (Y) | 2.0e-16 | 2.4e-16 | 3.2e-16 | 2.577 | I(Y) along Y | 0.000 | 0.164 | 1.794 | FAIL |
| hd | tt_025C_1v80 | nand3_1 | branch X4 (Y) | 3.0e-16 | 1.8e-16 | 4.1e-16 | 2.577 | I(Y) along Y | 0.000 | 0.171 | 1.794 | FAIL |
| hd | tt_025C_1v80 | nand3_1 | branch X2 (a_193_47#, a_109_47#) | 1.2e-12 | 4.0e-13 | 1.3e-12 | 16.389 | I(a_109_47#) a_193_47# = a_109_47# | 0.425 | 1.462 | 2.133 | FAIL |
| hd | tt_025C_1v80 | nand3_1 | branch X5 (a_109_47#) | 3.5e-16 | 2.3e-15 | 1.1e-13 | 0.052 | I(a_109_47#) along a_109_47# | 0.000 | 0.058 | 1.001 | pass |
| hd | tt_025C_1v80 | nand3_1 | branch X3 (Y, a_193_47#) | 3.9e-13 | 2.0e-13 | 8.3e-13 | 16.430 | I(a_193_47#) Y = a_193_47# | 0.429 | 1.369 | 2.040 | FAIL |
| hd | tt_025C_1v80 | nand3_1 | branch X1 (Y) | 2.8e-16 | 1.1e-16 | 3.7e-16 | 2.788 | I(Y) along Y | 0.000 | 0.130 | 1.420 | FAIL |
| hd | tt_025C_1v80 | nand3_1 | branch X0 (B, Y) | 9.9e-16 | 9.3e-15 | 3.8e-13 | 0.248 | I(Y) along Y, B at 0.8 VDD | 0.128 | 0.199 | 0.997 | pass |
| hd | tt_025C_1v80 | nand3_1 | branch X2 (B, a_193_47#, a_109_47#) | 3.7e-13 | 1.9e-13 | 2.9e-13 | 16.400 | I(a_109_47#) a_193_47# = a_109_47# | 4.445 | 6.731 | 27.034 | FAIL |
| hd | tt_025C_1v80 | nand3_1 | branch X4 (C, Y) | 1.1e-15 | 7.8e-15 | 3.4e-13 | 0.248 | I(Y) along Y, C at 0.8 VDD | 0.128 | 0.224 | 1.001 | pass |
| hd | tt_025C_1v80 | nand3_1 | branch X5 (C, a_109_47#) | 1.1e-15 | 1.0e-14 | 2.5e-13 | 2.160 | I(a_109_47#) along a_109_47#, C at 0.2 VDD | 0.112 | 0.102 | 0.630 | FAIL |
| hd | ss_n40C_1v44 | inv_2 | stage A-Y | 2.0e-15 | 4.5e-14 | 3.1e-13 | 0.280 | I(Y) along Y, A at 0.2 VDD | 0.082 | 0.146 | 0.793 | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage A-Y_B1_C1 | 1.8e-15 | 3.7e-14 | 1.2e-13 | 0.276 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage B-Y_A1_C1 | 2.0e-15 | 3.7e-14 | 1.1e-13 | 0.250 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | stage C-Y_A1_B1 | 2.0e-15 | 7.9e-14 | 1.9e-13 | 0.226 | I(Y) along Y, C at 0.2 VDD |  |  |  | pass |
| hd | ss_n40C_1v44 | nand3_1 | branch X3 (A, Y, a_193_47#) | 1.4e-11 | 1.3e-09 | 1.4e-09 | 17.068 | I(a_193_47#) Y = a_193_47# | 4.339 | 8.300 | 28.327 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X1 (A, Y) | 1.5e-15 | 7.2e-15 | 9.6e-14 | 11.101 | I(Y) along Y, A at 0.8 VDD | 0.176 | 0.258 | 1.229 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X0 (Y) | 3.6e-16 | 1.9e-15 | 5.7e-15 | 29.551 | I(Y) along Y | 0.000 | 0.027 | 0.360 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X4 (Y) | 3.0e-16 | 1.9e-15 | 6.2e-15 | 29.666 | I(Y) along Y | 0.000 | 0.036 | 0.360 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X2 (a_193_47#, a_109_47#) | 5.1e-11 | 7.1e-09 | 1.6e-08 | 16.979 | I(a_193_47#) a_193_47# = a_109_47# | 0.380 | 1.340 | 2.515 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X5 (a_109_47#) | 3.6e-16 | 2.0e-15 | 2.0e-13 | 0.044 | I(a_109_47#) along a_109_47# | 0.000 | 0.057 | 1.031 | pass |
| hd | ss_n40C_1v44 | nand3_1 | branch X3 (Y, a_193_47#) | 6.4e-11 | 2.8e-09 | 7.0e-09 | 17.039 | I(a_193_47#) Y = a_193_47# | 0.382 | 1.248 | 2.425 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X1 (Y) | 2.4e-16 | 9.6e-16 | 5.0e-15 | 28.997 | I(Y) along Y | 0.000 | 0.032 | 0.258 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X0 (B, Y) | 1.1e-15 | 7.6e-15 | 8.8e-14 | 11.101 | I(Y) along Y, B at 0.8 VDD | 0.104 | 0.229 | 0.686 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X2 (B, a_193_47#, a_109_47#) | 1.0e-11 | 6.0e-10 | 2.6e-09 | 17.044 | I(a_109_47#) a_193_47# = a_109_47# | 4.326 | 9.024 | 26.314 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X4 (C, Y) | 1.5e-15 | 4.6e-15 | 1.0e-13 | 11.101 | I(Y) along Y, C at 0.8 VDD | 0.104 | 0.197 | 0.685 | FAIL |
| hd | ss_n40C_1v44 | nand3_1 | branch X5 (C, a_109_47#) | 7.9e-16 | 1.1e-14 | 2.6e-13 | 10.105 | I(a_109_47#) along a_109_47#, C at 0.2 VDD | 0.110 | 0.085 | 0.714 | FAIL |
| hd | ff_100C_1v95 | inv_2 | stage A-Y | 1.9e-15 | 8.6e-14 | 2.5e-13 | 0.450 | I(Y) along Y, A at 0.8 VDD | 0.080 | 0.144 | 0.569 | pass |
| hd | ff_100C_1v95 | nand3_1 | stage A-Y_B1_C1 | 1.1e-15 | 5.7e-14 | 1.7e-13 | 0.538 | I(Y) A = Y |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | stage B-Y_A1_C1 | 1.2e-15 | 6.3e-14 | 1.8e-13 | 0.423 | I(Y) B = Y |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | stage C-Y_A1_B1 | 1.4e-15 | 6.3e-14 | 1.3e-13 | 0.443 | I(Y) along Y, C at 0.5 VDD |  |  |  | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X3 (A, Y, a_193_47#) | 2.6e-15 | 2.2e-14 | 1.2e-13 | 12.816 | I(a_193_47#) Y = a_193_47# | 4.493 | 5.454 | 31.855 | FAIL |
| hd | ff_100C_1v95 | nand3_1 | branch X1 (A, Y) | 4.5e-15 | 1.5e-14 | 2.8e-13 | 0.879 | I(Y) along Y, A at 0.8 VDD | 0.237 | 0.251 | 1.374 | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X0 (Y) | 9.3e-15 | 9.1e-15 | 9.3e-15 | 0.457 | I(Y) along Y | 0.000 | 0.079 | 1.828 | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X4 (Y) | 9.3e-15 | 9.3e-15 | 9.3e-15 | 0.457 | I(Y) along Y | 0.000 | 0.078 | 1.828 | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X2 (a_193_47#, a_109_47#) | 2.1e-15 | 5.6e-14 | 1.1e-12 | 12.733 | I(a_109_47#) a_193_47# = a_109_47# | 0.428 | 1.568 | 1.803 | FAIL |
| hd | ff_100C_1v95 | nand3_1 | branch X5 (a_109_47#) | 3.7e-16 | 4.0e-15 | 2.6e-13 | 0.043 | I(a_109_47#) along a_109_47# | 0.000 | 0.070 | 0.825 | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X3 (Y, a_193_47#) | 1.8e-15 | 5.3e-14 | 7.4e-13 | 12.760 | I(a_193_47#) Y = a_193_47# | 0.429 | 1.273 | 1.743 | FAIL |
| hd | ff_100C_1v95 | nand3_1 | branch X1 (Y) | 9.8e-15 | 9.7e-15 | 8.6e-15 | 1.353 | I(Y) along Y | 0.000 | 0.084 | 1.562 | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X0 (B, Y) | 4.6e-15 | 2.0e-14 | 2.7e-13 | 0.224 | I(Y) along Y, B at 0.5 VDD | 0.089 | 0.197 | 0.429 | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X2 (B, a_193_47#, a_109_47#) | 2.9e-15 | 1.7e-14 | 1.8e-13 | 12.742 | I(a_109_47#) a_193_47# = a_109_47# | 4.429 | 5.473 | 29.648 | FAIL |
| hd | ff_100C_1v95 | nand3_1 | branch X4 (C, Y) | 4.2e-15 | 1.4e-14 | 2.2e-13 | 0.224 | I(Y) along Y, C at 0.5 VDD | 0.088 | 0.219 | 0.403 | pass |
| hd | ff_100C_1v95 | nand3_1 | branch X5 (C, a_109_47#) | 1.7e-15 | 1.3e-14 | 3.1e-13 | 0.185 | I(a_109_47#) along a_109_47#, C at 0.5 VDD | 0.129 | 0.127 | 1.090 | pass |
| hdll | tt_025C_1v80 | inv_2 | stage A-Y | 1.9e-15 | 8.1e-14 | 4.9e-13 | 0.554 | I(Y) along Y, A at 0.2 VDD | 0.138 | 0.214 | 1.277 | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage A-Y_B1_C1 | 1.6e-15 | 5.6e-14 | 3.6e-13 | 0.527 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage B-Y_A1_C1 | 1.5e-15 | 3.8e-14 | 2.3e-13 | 0.234 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | stage C-Y_A1_B1 | 1.6e-15 | 6.3e-14 | 1.7e-13 | 0.127 | I(Y) along Y, C at 0.8 VDD |  |  |  | pass |
| hdll | tt_025C_1v80 | nand3_1 | branch X1 (A, Y, a_203_47#) | 1.6e-13 | 7.2e-14 | 1.7e-13 | 16.491 | I(a_203_47#) Y = a_203_47# | 4.496 | 6.573 | 30.444 | FAIL |
| hdll | tt_025C_1v80 | nand3_1 | branch X3 (A, Y) | 1.0e-15 | 9.4e-15 | 3.9e-13 | 0.511 | I(Y) along Y, A at 0.8 VDD | 0.141 | 0.323 | 0.898 | pass |
| hdll | tt_025C_1v80 | nand3_1 | branch X4 (Y) | 3.3e-16 | 4.6e-16 | 3.8e-16 | 2.769 | I(Y) along Y | 0.000 | 0.085 | 0.595 | FAIL |
| hdll | tt_025C_1v80 | nand3_1 | branch X2 (Y) | 3.3e-16 | 2.0e-16 | 4.3e-16 | 2.769 | I(Y) along Y | 0.000 | 0.070 | 0.595 | FAIL |
| hdll | tt_025C_1v80 | nand3_1 | branch X5 (a_203_47#, a_119_47#) | 1.4e-12 | 4.8e-13 | 9.3e-13 | 16.396 | I(a_119_47#) a_203_47# = a_119_47# | 0.428 | 1.442 | 2.102 | FAIL |
| hdll | tt_025C_1v80 | nand3_1 | branch X0 (a_119_47#) | 3.5e-16 | 3.3e-15 | 2.1e-13 | 0.052 | I(a_119_47#) along a_119_47# | 0.000 | 0.067 | 1.001 | pass |
| hdll | tt_025C_1v80 | nand3_1 | branch X1 (Y, a_203_47#) | 6.8e-13 | 3.2e-13 | 9.6e-13 | 16.428 | I(a_203_47#) Y = a_203_47# | 0.426 | 1.326 | 2.014 | FAIL |
| hdll | tt_025C_1v80 | nand3_1 | branch X3 (Y) | 3.1e-16 | 1.8e-16 | 1.7e-16 | 2.977 | I(Y) along Y | 0.000 | 0.160 | 1.957 | FAIL |
| hdll | tt_025C_1v80 | nand3_1 | branch X4 (B, Y) | 1.1e-15 | 9.1e-15 | 2.4e-13 | 0.499 | I(Y) along Y, B at 0.8 VDD | 0.201 | 0.329 | 1.122 | pass |
| hdll | tt_025C_1v80 | nand3_1 | branch X5 (B, a_203_47#, a_119_47#) | 2.8e-13 | 1.2e-13 | 1.8e-13 | 16.417 | I(a_119_47#) a_203_47# = a_119_47# | 4.460 | 6.711 | 27.529 | FAIL |
| hdll | tt_025C_1v80 | nand3_1 | branch X2 (C, Y) | 1.3e-15 | 1.1e-14 | 2.2e-13 | 0.499 | I(Y) along Y, C at 0.8 VDD | 0.203 | 0.372 | 1.126 | pass |
| hdll | tt_025C_1v80 | nand3_1 | branch X0 (C, a_119_47#) | 1.1e-15 | 8.9e-15 | 2.0e-13 | 2.160 | I(a_119_47#) along a_119_47#, C at 0.2 VDD | 0.112 | 0.100 | 0.641 | FAIL |
| hdll | ss_n40C_1v44 | inv_2 | stage A-Y | 2.3e-15 | 4.5e-14 | 1.9e-13 | 0.282 | I(Y) along Y, A at 0.2 VDD | 0.096 | 0.179 | 0.813 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage A-Y_B1_C1 | 2.1e-15 | 4.0e-14 | 1.2e-13 | 0.279 | I(Y) along Y, A at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage B-Y_A1_C1 | 2.3e-15 | 4.0e-14 | 1.2e-13 | 0.252 | I(Y) along Y, B at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | stage C-Y_A1_B1 | 2.1e-15 | 7.8e-14 | 2.1e-13 | 0.228 | I(Y) along Y, C at 0.2 VDD |  |  |  | pass |
| hdll | ss_n40C_1v44 | nand3_1 | branch X1 (A, Y, a_203_47#) | 9.3e-12 | 8.0e-10 | 1.1e-09 | 17.112 | I(a_203_47#) Y = a_203_47# | 4.352 | 8.839 | 28.907 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X3 (A, Y) | 1.5e-15 | 3.9e-15 | 7.8e-14 | 12.155 | I(Y) along Y, A at 0.8 VDD | 0.123 | 0.261 | 0.900 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X4 (Y) | 7.2e-16 | 9.2e-15 | 1.2e-14 | 9.618 | I(Y) along Y | 0.000 | 0.052 | 0.460 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X2 (Y) | 6.8e-16 | 9.1e-15 | 8.5e-15 | 9.632 | I(Y) along Y | 0.000 | 0.034 | 0.460 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X5 (a_203_47#, a_119_47#) | 5.2e-11 | 5.3e-09 | 9.8e-09 | 17.002 | I(a_119_47#) a_203_47# = a_119_47# | 0.383 | 1.305 | 2.485 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X0 (a_119_47#) | 3.6e-16 | 2.0e-15 | 2.0e-13 | 0.044 | I(a_119_47#) along a_119_47# | 0.000 | 0.046 | 1.031 | pass |
| hdll | ss_n40C_1v44 | nand3_1 | branch X1 (Y, a_203_47#) | 4.7e-11 | 2.7e-09 | 8.8e-09 | 17.075 | I(a_203_47#) Y = a_203_47# | 0.378 | 1.225 | 2.404 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X3 (Y) | 7.5e-16 | 9.2e-15 | 9.3e-15 | 9.153 | I(Y) along Y | 0.000 | 0.049 | 0.332 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X4 (B, Y) | 7.5e-16 | 3.7e-15 | 8.5e-14 | 12.155 | I(Y) along Y, B at 0.8 VDD | 0.114 | 0.225 | 0.711 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X5 (B, a_203_47#, a_119_47#) | 7.4e-12 | 8.1e-10 | 2.2e-09 | 17.053 | I(a_119_47#) a_203_47# = a_119_47# | 4.334 | 8.869 | 26.659 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X2 (C, Y) | 1.0e-15 | 5.4e-15 | 1.1e-13 | 12.155 | I(Y) along Y, C at 0.8 VDD | 0.115 | 0.243 | 0.712 | FAIL |
| hdll | ss_n40C_1v44 | nand3_1 | branch X0 (C, a_119_47#) | 7.9e-16 | 1.1e-14 | 2.6e-13 | 10.105 | I(a_119_47#) along a_119_47#, C at 0.2 VDD | 0.109 | 0.085 | 0.714 | FAIL |
| hdll | ff_100C_1v95 | inv_2 | stage A-Y | 1.8e-15 | 8.6e-14 | 3.4e-13 | 0.450 | I(Y) along Y, A at 0.8 VDD | 0.148 | 0.200 | 0.734 | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage A-Y_B1_C1 | 1.4e-15 | 4.7e-14 | 5.2e-13 | 0.695 | I(Y) A = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage B-Y_A1_C1 | 1.2e-15 | 3.3e-14 | 1.8e-13 | 0.563 | I(Y) B = Y |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | stage C-Y_A1_B1 | 1.2e-15 | 4.9e-14 | 1.3e-13 | 0.462 | I(Y) along Y, C at 0.5 VDD |  |  |  | pass |
| hdll | ff_100C_1v95 | nand3_1 | branch X1 (A, Y, a_203_47#) | 2.6e-15 | 2.0e-14 | 1.3e-13 | 12.811 | I(a_203_47#) Y = a_203_47# | 4.526 | 5.458 | 32.513 | FAIL |
| hdll | ff_100C_1v95 | nand3_1 | branch X3 (A, Y) | 4.7e-15 | 1.2e-14 | 4.4e-13 | 0.999 | I(Y) along Y, A at 0.8 VDD | 0.150 | 0.339 | 1.075 | pass |
| hdll | ff_100C_1v95 | nand3_1 | branch X4 (Y) | 9.7e-15 | 1.0e-14 | 9.5e-15 | 1.201 | I(Y) along Y | 0.000 | 0.107 | 1.414 | pass |
| hdll | ff_100C_1v95 | nand3_1 | branch X2 (Y) | 9.7e-15 | 1.0e-14 | 9.5e-15 | 1.201 | I(Y) along Y | 0.000 | 0.117 | 1.414 | pass |
| hdll | ff_100C_1v95 | nand3_1 | branch X5 (a_203_47#, a_119_47#) | 3.1e-15 | 4.4e-14 | 6.7e-13 | 12.738 | I(a_119_47#) a_203_47# = a_119_47# | 0.430 | 1.451 | 1.776 | FAIL |
| hdll | ff_100C_1v95 | nand3_1 | branch X0 (a_119_47#) | 4.4e-16 | 4.1e-15 | 2.6e-13 | 0.043 | I(a_119_47#) along a_119_47# | 0.000 | 0.067 | 0.824 | pass |
| hdll | ff_100C_1v95 | nand3_1 | branch X1 (Y, a_203_47#) | 1.6e-15 | 6.0e-14 | 8.1e-13 | 12.756 | I(a_203_47#) Y = a_203_47# | 0.425 | 1.237 | 1.718 | FAIL |
| hdll | ff_100C_1v95 | nand3_1 | branch X3 (Y) | 1.0e-14 | 1.1e-14 | 9.6e-15 | 2.146 | I(Y) along Y | 0.000 | 0.108 | 1.236 | FAIL |
| hdll | ff_100C_1v95 | nand3_1 | branch X4 (B, Y) | 5.1e-15 | 1.1e-14 | 3.3e-13 | 0.107 | I(Y) B = Y | 0.236 | 0.357 | 1.334 | pass |
| hdll | ff_100C_1v95 | nand3_1 | branch X5 (B, a_203_47#, a_119_47#) | 2.7e-15 | 1.9e-14 | 1.3e-13 | 12.756 | I(a_119_47#) a_203_47# = a_119_47# | 4.451 | 5.458 | 30.070 | FAIL |
| hdll | ff_100C_1v95 | nand3_1 | branch X2 (C, Y) | 5.0e-15 | 1.3e-14 | 3.6e-13 | 0.107 | I(Y) C = Y | 0.238 | 0.322 | 1.336 | pass |
| hdll | ff_100C_1v95 | nand3_1 | branch X0 (C, a_119_47#) | 1.7e-15 | 1.6e-14 | 3.7e-13 | 0.185 | I(a_119_47#) along a_119_47#, C at 0.5 VDD | 0.131 | 0.126 | 1.091 | pass |
