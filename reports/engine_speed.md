# Engine speed

Made by `ciwave bench --report reports/engine_speed.md` (ciwave/bench.py) at commit d9cf5e1, on one core, from the tables of `ciwave build` at tt_025C_1v80.

Each figure is the least of 3 rounds, each of which runs ngspice and then every batch. A batch is one run of the NLDM engine with the input rising, over slews and loads spread across the kit's indexes. The time a case leaves out the two ngspice operating points that start every run of an arc. ngspice's figure is its own transient analysis time, at its default tolerances with gear integration, for the transistor netlist at the middle slew and load. The wall time of that ngspice run adds starting ngspice, reading the kit's models and the operating point.

| cell | arc | batch | engine (ms a case) | ngspice transient (ms) | ngspice / engine | ngspice run, wall (ms) | wall / engine |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | A-Y | 25 | 5.64 | 22.4 | 4.0 | 114 | 20 |
| sky130_fd_sc_hd__inv_2 | A-Y | 100 | 1.62 | 22.4 | 13.9 | 114 | 71 |
| sky130_fd_sc_hd__inv_2 | A-Y | 400 | 0.83 | 22.4 | 27.1 | 114 | 138 |
| sky130_fd_sc_hd__nand3_1 | A-Y_B1_C1 | 25 | 11.03 | 32.9 | 3.0 | 128 | 12 |
| sky130_fd_sc_hd__nand3_1 | A-Y_B1_C1 | 100 | 6.60 | 32.9 | 5.0 | 128 | 19 |
| sky130_fd_sc_hd__nand3_1 | A-Y_B1_C1 | 400 | 5.58 | 32.9 | 5.9 | 128 | 23 |
| sky130_fd_sc_hd__nand3_1 | C-Y_A1_B1 | 25 | 16.86 | 33.4 | 2.0 | 131 | 8 |
| sky130_fd_sc_hd__nand3_1 | C-Y_A1_B1 | 100 | 10.57 | 33.4 | 3.2 | 131 | 12 |
| sky130_fd_sc_hd__nand3_1 | C-Y_A1_B1 | 400 | 8.61 | 33.4 | 3.9 | 131 | 15 |
