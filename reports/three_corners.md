# Build summary

Made by `ciwave build --library hd hdll --corner tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 --cell inv_2 nand3_1 a21oi_2 o21ai_2 mux2_1 buf_8 --report reports/three_corners.md` at commit 00ee44c.

| library | corner | cell | status | grid | ngspice runs | held-out (mV) | charge grid | charge residual (%) | between points (%) | decomposition (%) | NLDM indexes | pin capacitance (fF) | engine (s) | engine cases | side-state gap (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | in Liberty | 65 | 8 | 0.267 | 49 | 0.09 | 0.85 |  | 16x16 19x23 | A 4.701 | 5.8 | 2626 | 0.000 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | in Liberty | 65 | 12 | 0.268 | 49 |  | 1.50 | DC 0.003, AC 1.03 | 14x13 14x15 15x13 16x13 17x16 | A 2.495 B 2.581 C 2.461 | 49.2 | 4656 | 0.000 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | in Liberty | 65 | 16 | 0.276 | 49 |  | 1.50 | DC 0.003, AC 1.04 | 11x10 12x10 15x11 16x13 17x14 20x16 | A1 4.685 A2 5.107 B1 4.821 | 85.0 | 4516 | 0.000 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__o21ai_2 | in Liberty | 65 | 16 | 0.268 | 49 |  | 1.50 | DC 0.003, AC 1.03 | 10x10 14x11 14x14 16x16 17x13 17x14 | A1 5.210 A2 4.699 B1 4.808 | 71.9 | 4530 | 0.000 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | in Liberty | 65 | 40 | 0.388 | 49 | 0.16 | 1.61 | DC 0.001, AC 1.16 | 9x7 9x8 9x10 11x7 11x9 | A0 1.801 A1 2.191 S 4.125 | 98.2 | 2528 | 8.019 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | in Liberty | 65 | 16 | 0.267 | 49 | 0.11 | 1.05 |  | 14x14 20x14 | A 7.344 | 3.0 | 1782 | 0.000 |
| hd | ss_n40C_1v44 | sky130_fd_sc_hd__inv_2 | left out: hd sky130_fd_sc_hd__inv_2 ss_n40C_1v44: every arc is left out, hd sky130_fd_sc_hd__inv_2 ss_n40C_1v44 A-Y: output left the table grid (-0.414 to 1.440 V against -0.360 to 1.800 V) | 65 | 8 | 0.353 | 49 | 0.08 | 0.69 |  |  |  | 3.2 | 0 | 0.000 |
| hd | ss_n40C_1v44 | sky130_fd_sc_hd__nand3_1 | in Liberty | 65 | 12 | 0.353 | 97 |  | 1.06 | DC 0.000, AC 1.63 | 13x11 14x11 15x11 15x13 16x13 16x14 | A 2.243 B 2.309 C 2.189 | 40.6 | 4038 | 0.000 |
| hd | ss_n40C_1v44 | sky130_fd_sc_hd__a21oi_2 | in Liberty | 65 | 16 | 0.366 | 97 |  | 1.06 | DC 0.000, AC 1.63 | 11x8 11x9 14x12 15x11 16x13 17x14 | A1 4.148 A2 4.501 B1 4.317 | 71.6 | 3764 | 0.002 |
| hd | ss_n40C_1v44 | sky130_fd_sc_hd__o21ai_2 | in Liberty | 65 | 16 | 0.366 | 97 |  | 1.06 | DC 0.000, AC 1.63 | 11x8 13x12 15x11 16x13 16x14 | A1 4.616 A2 4.143 B1 4.303 | 59.5 | 3916 | 0.000 |
| hd | ss_n40C_1v44 | sky130_fd_sc_hd__mux2_1 | in Liberty | 65 | 34 | 0.385 | 49/97 | 0.17 | 1.96 | DC 0.000, AC 1.98 | 8x7 9x8 10x7 | A0 1.669 A1 2.059 S 3.839 | 65.2 | 2076 | 0.000 |
| hd | ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | in Liberty | 65 | 16 | 0.353 | 49 | 0.11 | 0.84 |  | 11x9 13x11 | A 6.587 | 2.5 | 882 | 0.000 |
| hd | ff_100C_1v95 | sky130_fd_sc_hd__inv_2 | left out: hd sky130_fd_sc_hd__inv_2 ff_100C_1v95: every arc is left out, hd sky130_fd_sc_hd__inv_2 ff_100C_1v95 A cell_fall: index_2 reached the limit of 24 points without meeting the tolerance | 65 | 11 | 0.382 | 97 | 0.08 | 0.75 |  |  |  | 3.5 | 2586 | 0.000 |
| hd | ff_100C_1v95 | sky130_fd_sc_hd__nand3_1 | in Liberty | 65 | 12 | 0.381 | 49/97 |  | 1.50 | DC 0.000, AC 1.39 | 14x13 14x15 15x15 15x16 16x14 17x14 | A 2.653 B 2.747 C 2.628 | 52.8 | 4926 | 0.000 |
| hd | ff_100C_1v95 | sky130_fd_sc_hd__a21oi_2 | in Liberty | 65 | 16 | 0.384 | 49/97 |  | 1.50 | DC 0.000, AC 1.39 | 12x10 12x11 15x13 17x15 18x16 20x19 | A1 5.014 A2 5.467 B1 5.136 | 105.3 | 5326 | 0.000 |
| hd | ff_100C_1v95 | sky130_fd_sc_hd__o21ai_2 | in Liberty | 65 | 16 | 0.384 | 49/97 |  | 1.50 | DC 0.000, AC 1.39 | 12x10 15x12 15x14 17x14 17x16 18x18 | A1 5.562 A2 5.034 B1 5.123 | 81.9 | 5222 | 0.541 |
| hd | ff_100C_1v95 | sky130_fd_sc_hd__mux2_1 | in Liberty | 65 | 43 | 0.457 | 49/97 | 0.15 | 1.32 | DC 0.000, AC 1.53 | 7x7 10x10 11x9 11x10 11x11 13x10 14x10 | A0 1.885 A1 2.275 S 4.305 | 121.6 | 3424 | 0.970 |
| hd | ff_100C_1v95 | sky130_fd_sc_hd__buf_8 | in Liberty | 65 | 22 | 0.382 | 97 | 0.09 | 0.94 |  | 15x12 22x19 | A 7.815 | 3.9 | 2258 | 0.000 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_2 | in Liberty | 65 | 8 | 0.267 | 49 | 0.14 | 0.88 |  | 17x17 20x21 | A 5.083 | 2.8 | 2688 | 0.000 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__nand3_1 | in Liberty | 65 | 12 | 0.268 | 49 |  | 1.50 | DC 0.003, AC 1.10 | 13x10 13x11 14x11 14x13 15x12 15x14 | A 2.710 B 2.763 C 2.648 | 47.9 | 3692 | 0.000 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__a21oi_2 | in Liberty | 65 | 16 | 0.282 | 49 |  | 1.50 | DC 0.003, AC 1.11 | 11x7 11x8 13x10 14x12 17x13 19x16 | A1 5.064 A2 5.507 B1 5.212 | 70.4 | 3852 | 0.000 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__o21ai_2 | in Liberty | 65 | 16 | 0.268 | 49 |  | 1.50 | DC 0.003, AC 1.11 | 10x7 13x11 14x11 14x12 15x11 17x13 | A1 5.607 A2 5.084 B1 5.205 | 58.1 | 3590 | 0.000 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__mux2_1 | in Liberty | 65 | 34 | 0.388 | 49 | 0.17 | 1.79 | DC 0.001, AC 1.20 | 9x7 10x7 10x8 11x7 | A0 1.853 A1 2.275 S 4.338 | 70.6 | 2184 | 5.320 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | in Liberty | 65 | 16 | 0.267 | 49 | 0.14 | 0.90 |  | 10x11 12x9 | A 7.934 | 2.2 | 790 | 0.000 |
| hdll | ss_n40C_1v44 | sky130_fd_sc_hdll__inv_2 | left out: hdll sky130_fd_sc_hdll__inv_2 ss_n40C_1v44: every arc is left out, hdll sky130_fd_sc_hdll__inv_2 ss_n40C_1v44 A-Y: output left the table grid (-0.461 to 1.440 V against -0.360 to 1.800 V) | 65 | 8 | 0.365 | 49 | 0.10 | 0.66 |  |  |  | 0.2 | 0 | 0.000 |
| hdll | ss_n40C_1v44 | sky130_fd_sc_hdll__nand3_1 | in Liberty | 65 | 12 | 0.365 | 97 |  | 1.20 | DC 0.000, AC 1.92 | 12x10 13x11 14x10 14x11 14x12 15x13 | A 2.412 B 2.445 C 2.330 | 34.3 | 3388 | 0.000 |
| hdll | ss_n40C_1v44 | sky130_fd_sc_hdll__a21oi_2 | in Liberty | 65 | 16 | 0.377 | 97 |  | 1.20 | DC 0.000, AC 1.92 | 10x7 11x8 14x9 15x10 17x12 18x12 | A1 4.437 A2 4.809 B1 4.616 | 61.6 | 3332 | 0.000 |
| hdll | ss_n40C_1v44 | sky130_fd_sc_hdll__o21ai_2 | in Liberty | 65 | 16 | 0.377 | 97 |  | 1.20 | DC 0.000, AC 1.92 | 10x7 12x9 15x10 17x12 17x13 | A1 4.923 A2 4.436 B1 4.610 | 54.8 | 3520 | 0.000 |
| hdll | ss_n40C_1v44 | sky130_fd_sc_hdll__mux2_1 | in Liberty | 65 | 34 | 0.394 | 49/97 | 0.16 | 1.63 | DC 0.000, AC 0.54 | 7x7 8x7 8x8 9x7 | A0 1.712 A1 2.132 S 4.033 | 55.5 | 1786 | 0.000 |
| hdll | ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | in Liberty | 65 | 16 | 0.365 | 49 | 0.11 | 0.81 |  | 10x7 11x9 | A 7.041 | 3.1 | 604 | 0.000 |
| hdll | ff_100C_1v95 | sky130_fd_sc_hdll__inv_2 | in Liberty | 65 | 11 | 0.382 | 97 | 0.15 | 0.98 |  | 19x18 20x22 | A 5.437 | 3.1 | 2972 | 0.000 |
| hdll | ff_100C_1v95 | sky130_fd_sc_hdll__nand3_1 | in Liberty | 65 | 12 | 0.385 | 49/97 |  | 1.98 | DC 0.000, AC 1.39 | 13x12 14x13 14x15 15x13 16x13 16x16 | A 2.887 B 2.949 C 2.834 | 45.2 | 4494 | 0.000 |
| hdll | ff_100C_1v95 | sky130_fd_sc_hdll__a21oi_2 | in Liberty | 65 | 16 | 0.385 | 49/97 |  | 1.98 | DC 0.000, AC 1.40 | 10x8 11x10 16x12 17x13 20x18 | A1 5.438 A2 5.918 B1 5.566 | 94.0 | 4608 | 0.000 |
| hdll | ff_100C_1v95 | sky130_fd_sc_hdll__o21ai_2 | in Liberty | 65 | 16 | 0.385 | 49/97 |  | 1.98 | DC 0.000, AC 1.39 | 10x8 14x11 15x14 17x13 17x17 18x13 | A1 6.005 A2 5.459 B1 5.559 | 75.5 | 4620 | 0.000 |
| hdll | ff_100C_1v95 | sky130_fd_sc_hdll__mux2_1 | in Liberty | 65 | 37 | 0.457 | 49/97 | 0.14 | 1.92 | DC 0.000, AC 1.52 | 7x7 9x10 9x11 10x10 10x11 12x8 12x10 | A0 1.940 A1 2.363 S 4.525 | 95.9 | 3024 | 3.086 |
| hdll | ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | in Liberty | 65 | 22 | 0.382 | 97 | 0.15 | 0.97 |  | 11x12 13x11 | A 8.464 | 2.2 | 1008 | 0.000 |

| step | seconds |
|---|---|
| extract | 4 |
| function | 1 |
| tabulate | 622 |
| nldm | 304 |
| total | 942 |
