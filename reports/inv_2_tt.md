# inv_2 at tt_025C_1v80

Every figure here comes from one run: `.ci/run` on a clean clone of main at commit d80de9e, held to 2 cores with `taskset -c 0,1`, on 2026-12-20. The tables come from build/summary.md of that run and the sign-off figures from build/signoff/hd/report.json and build/signoff/hdll/report.json.

## Sign-off

| Library | Verdict | Kit median at tt (%) | Worst arcs error |
|---|---|---|---|
| sky130_fd_sc_hd | SIGNOFF OPEN | 4.98 | 0.81% (slew, A to Y falling, between points) |
| sky130_fd_sc_hdll | SIGNOFF OPEN | 3.96 | 0.44% (slew, A to Y falling, between points) |

Both verdicts are OPEN because the other five cells and the ss and ff corners stand in signoff/pending. Every arcs item of inv_2 passes in both libraries. All sixteen slew and delay items lie within 1% of ngspice, and every slew item is below ngspice, by 0.2% to 0.8%. The planted fault in hd is caught by signoff's liberty item for inv_2 (see doc/design_review.rst, finding 1).

## Tables

| Library | Grid | ngspice runs | Held-out error referred to the input (mV) | Charge fit residual (%) | Pin capacitance A (fF) | Indexes, rise and fall |
|---|---|---|---|---|---|---|
| hd | 65 x 65 | 3 | 0.267 | 0.39 | 4.701 | 16 x 16, 19 x 23 |
| hdll | 65 x 65 | 3 | 0.267 | 0.38 | 5.083 | 17 x 17, 20 x 21 |

The three ngspice runs of each table are the DC sweep at 33 points, which missed the held-out limit, the DC sweep at 65 points and the AC grid at 65 points. One more run per cell takes the DC truth table. signoff's charge over the swing in ngspice is 4.697 to 4.701 fF for hd and 5.080 to 5.083 fF for hdll.

## CI time on 2 cores

| Step | Seconds | Architecture estimate for all cells and corners (s) |
|---|---|---|
| install | 46 | 120 |
| ciwave build (extract 7, function 8, tabulate 30, NLDM 10) | 55 | 840 for tabulation and NLDM |
| unit tests | 57 | 180 |
| signoff hd, with the fault's build of 51 s | 60 | 420 for both libraries |
| signoff hdll | 6 | |
| whole .ci/run | 220 | 2340 |

Each table costs about 30 core-seconds, and most of that is loading the kit's models, about 6.5 s per ngspice process. At three processes per table, the design's 144 stage tables would take about 72 core-minutes against the 12 of the estimate. The tabulation has to be made cheaper per table before the cells issue multiplies it.
