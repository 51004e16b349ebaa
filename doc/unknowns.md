# Unknowns of each arc

The engine solves one system per arc, batched over the points of its tables. Every stage of the cell is in it, so every net between stages is an unknown beside the output, the stack nodes and the channel ends of every device solved from its core. Side pins, rails and the input are given.

## Counts at tt_025C_1v80

Counted from the engine systems of a scratch build of both libraries at tt, at commit 00ee44c, not committed. Every arc of a cell gives the same counts.

| Cell | Arcs | Unknowns | Output | Nets between stages | Stack nodes | Channel ends | Core instances | Junction nodes | Stage tables |
|---|---|---|---|---|---|---|---|---|---|
| buf_8, hd and hdll | A | 2 | X | a_27_47# | 0 | 0 | 0 | 0 | 2 |
| mux2_1, hd | A0, A1 and S, two side states each | 27 | X | the core's output and the select complement | 4 | 20 | 10 | 20 | 1 |
| mux2_1, hdll | as hd | 23 | X | as hd | 4 | 16 | 8 | 16 | 2 |
| nand3_1, hd and hdll, for comparison | A, B and C | 15 | Y | none | 2 | 12 | 6 | 12 | 0 |

- Each core instance reads two three-axis tables a step, its currents and its charges. A junction node reads one one-axis table, and a stage table two two-axis tables, its current and its charges.
- Both mux2_1 cores use two device cores a corner, nfet_01v8 and pfet_01v8_hvt at W = 0.42 um, the pfet at L = 0.15 um in hd and 0.18 um in hdll.
- hd's select inverter has no charge table that passes the check between grid points at tt_025C_1v80 and ff_100C_1v95, so there it is solved from its two devices, which adds their four channel ends and two core instances (doc/method.md, "Chains of stages"). At ss_n40C_1v44 its table passes, and hd's mux2_1 then has 23 unknowns as hdll's does.
- The data arcs hold S, and the select inverter's output is still solved, since the core's gates read it.

## Chains

| Arc | Chain | Stacked stage's table |
|---|---|---|
| buf_8 A | inverter, inverter | none |
| mux2_1 A0 and A1 | core, output inverter | over the data input, S and its complement held at the side state's levels |
| mux2_1 S | select inverter, core, output inverter | over S, with the complement driven as VDD less v_S |
