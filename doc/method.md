# Method

We model each stage of a cell by what it does quasi-statically: the current it drives into its output and the charges its devices hold at its input and output, all as functions of the two node voltages. A load integrates that current. Liberty's NLDM tables are then one use of the model among others.

## Steps

| Step | Module | Tool | Result |
|---|---|---|---|
| extract | extract, magic/extract.tcl | Magic | flat netlist, devices and wiring capacitors, kit port order |
| function | logic, decks/truth_table.sp | ngspice | Liberty function, sense and side states of every input |
| tabulate | tables.stage, tables.grids, tables.charge, kits.fet_models, decks/dc_sweep.sp, decks/ac_points.sp | ngspice | dc_current, capacitance matrix, output_charge, miller_charge |
| devices | branches, tables.cores, tables.junctions, tables.resistors, decomposition, decks/branch_dc.sp, decks/junction_sweep.sp, decks/resistors.sp, decks/device_points.sp | ngspice | device cores, junction tables and diffusion resistors of every stacked stage, and the decomposition test |
| check | check, decks/line_sweep.sp, decks/ramp.sp | ngspice | the quality checks of every table, build/check/report.md |
| engine | nldm, engine, kernels, devices, measure | ciwave | delay and transition at the library's thresholds |
| views | liberty | ciwave | Liberty with indexes refined from the kit's breakpoints |
| nets | nets.layout, nets.extract, magic/net.tcl | KLayout, Magic | generated nets laid out and extracted, RC from the driver pin to each load pin |
| reduce | nets.rc, nets.reduce | ciwave | moments, pi with Elmore loads, PRIMA |
| compare | nets.compare, nets.drive, decks/net_ramp.sp | ngspice, ciwave | delay and slew of each reduction against the full RC |
| SPEF | nets.spef, nets.opensta, tcl/read_nets.tcl | OpenSTA | *D_NET and *R_NET files, read back by OpenSTA |
| proof | proof.cases, proof.waveforms, proof.reference, proof.model, proof.figures, proof.timer, proof.realise, proof.study, decks/proof.sp, tcl/proof_timing.tcl | ngspice, ciwave, OpenSTA | each arc's model with its reduced net against the transistor netlists with the full RC, build/proof/report.md |

Each ngspice run is a job. It takes the deck as text, runs in a fresh folder whose .spiceinit sets one thread, and returns its raw files as arrays. Jobs run on a process pool with one worker per core, and only the calling process writes under build/.

## Extraction

Magic reads the kit's GDS, then the kit's netlist with `readspice` so that every port label becomes a port in the kit's order. The hdll layouts need this, because Magic takes some of their li1 labels as plain labels. Each cell is flattened and extracted with coupling capacitance, no resistance and cthresh 0, which is the extraction that signoff simulates.

## Tables

- The stage netlist is the cell's devices alone. The wiring capacitors stay in a Maxwell matrix over the cell's nets, so no capacitance is counted twice.
- Every deck loads the MOSFETs alone: the corner section's parameter lines and its parameters, models_global and models_fet files, which kits.fet_models reads out of the kit's combined library. It loads in a small fraction of the whole section's time (reports/probes.md), and gives the same drain currents to every digit (tests/test_models.py). signoff and our reference transients keep the whole section.
- The current grid runs from -0.25 VDD to 1.25 VDD on both axes and starts at 33 points.
- dc_current is one nested DC sweep. A second sweep at the centres of the grid cells is never used in the fit. Where the current error at any centre, referred to the input, reaches 0.5 mV inside the rails, or 0.5% of the current range outside them, the grid is doubled (33, 65, 129, 257) and both sweeps run again.
- Capacitances have a grid of their own over the same span, with lines at 0 and VDD (25, 49, 97 and 193 points). The capacitances vary fastest next to the rails, so each interval either side of a rail line is halved twice more. Each round takes AC at 1 MHz at every grid point, one excitation per forced pin, and two further AC runs, one at the points just either side of every rail line and one at a fixed draw of 256 grid-cell centres.
- output_charge and miller_charge are integrated on the charge grid. Each grid interval gives the difference of the charge across it as the trapezoid of the capacitance, and a least-squares solve anchored at zero at the first grid corner gives the charge at every grid point. Each equation is weighted as a slope over the face of the dual grid that it crosses. Unweighted, what fails to close around a loop of cells lands in the smallest cells of a graded grid as a large slope error. The unweighted relative residual is kept in the table file.
- The kit's junction and gate capacitances step at the rails, and the AC value on a rail line is one side's or the mean of both (reports/probes.md, "Output capacitance at the rails"). So the intervals next to a rail take the one-sided values measured 10 uV either side.
- The charges are interpolated by cubic pieces between the rails, joined at knots of full multiplicity on the rail lines, so the charge is continuous there and its slope steps.
- The charge grid is doubled until each charge slope follows AC at the 256 centres within 2% of that capacitance's range. A table that still misses at 193 points is an error, save in a cell of several stages (see Chains of stages).
- The current interpolant is cubic and not-a-knot on both axes with simple knots, so its analytic derivatives give the Newton Jacobian. scipy's NdBSpline builds it, and the tests hold our own evaluation to it.

## Stacked stages

A stage with nodes between series transistors is split into branches, the transistors in parallel between the same two channel nets with the same gate net. A branch is not tabulated for itself. Each transistor is its device core between two channel ends of its own, the kit's diffusion resistors from those ends to the branch's nets, and a junction table at each end. The engine solves the output, the stack nodes and every channel end.

| Part | Tabulated over | Contents | Shared by |
|---|---|---|---|
| core | v_g, u = v_d - v_s and m = (v_d + v_s) / 2 against the body rail | current into drain and into source, charge at gate, drain and source | every device of the same model, W, L and fingers at a corner, in both libraries |
| diffusion resistors | none | drain and source ohms | the device |
| junction | the end's volts, -0.5 VDD to 1.5 VDD, 801 points | current and charge of that end's junction | the channel end |
| stage table | v_in, v_out | dc_current, with the stack nodes free | the stage, for 2-D readers and the 0.5 mV rule |

- The core is the intrinsic transistor. kits.core_card copies the kit's subcircuit and its binned model cards under a name ending in __core, with CJS, CJSWS, CJSWGS, JSS, JSWS, JSWGS and their drain twins at zero. The copy goes to a folder outside the project, and decks include it beside the FET-only include.
- A core instance has NRD = NRS = 0 and a nominal diffusion area and perimeter. BSIM4 gives a device with no area and no perimeter a saturation current of 1e-14 A whatever its card says, which at ff with both ends 0.78 V forward conducted 136 uA in a scratch probe. With the geometry and the zeroed card it conducts gmin's current, and ngspice reads back zero capbd and capbs (tests/test_cores.py).
- Core grids run from -0.25 VDD to 1.25 VDD in v_g and m, with lines at 0 and VDD, and over 1.5 VDD either side of u = 0 with twice the intervals, each two steps further, so that no point of the box lies in an end interval of a not-a-knot spline. Without those steps a pfet core at ss missed its slope along v_g by 5.5% in the end interval. The u intervals either side of u = 0 are halved five times, where BSIM4's d2I/dv2 steps.
- A core has no junction to conduct, so its (u, m) corners are simulated as they are, up to VDD past the box. Levelling the nodes off past the box, as the branch tables did, bent the splines next to the box's edges, and the core's charge slopes then missed AC by 4.6% there. Simulated as they are, the worst was 1.5% (scratch runs of cores.tabulate on the three tt cores, not committed).
- Grids start at 49 points and stop at 97. A core is refined where its held-out currents or its charge slopes between grid points miss, and so is every core of a cell whose stage misses the 0.5 mV rule below. At ss the stage rule missed at 49 points by 0.563 mV in hd and 0.578 mV in hdll, where the channel is near cut-off and its current grows tenfold in about 60 mV, and at 97 it holds (scratch builds, not committed).
- Currents come from one nested DC sweep and a second at the cell centres. A core is held to 0.5% of each current's range at the centres inside the box. Currents are cubic splines with simple knots.
- Charges come from the same DC sweeps. BSIM4 reports its intrinsic charges (qg, qd, qs), multiplied by the device type and, where it runs the device reversed, with drain and source swapped. We undo both, and add the gate overlap charges, integrated from the overlap capacitances cgdo and cgso that a sweep of v_g with drain and source at zero reports, and cgbo times the gate-body voltage. At one operating point per device type, in forward and reversed mode, the slopes of the charges so built matched ngspice's AC matrix to within 0.05% of its entries (a scratch probe, not committed). Charges are cubic pieces with knots of full multiplicity at u = 0 and at the rails of v_g and m.
- The charges are BSIM4's own conserved charges, so no capacitance field is fitted. The build checks each core's charge slopes against AC at 256 cell centres, within 2% of each slope's range over the box, and a core that still misses at 97 points is kept, named in its cells' rows and keeps them out of the Liberty.
- The diffusion resistors are RSH times NRD and NRS of the device as shipped, which ngspice reports for the instance (`showmod` and the instance's nrd and nrs). nfet_01v8 at W = 0.65 um has 125.05 ohm at each end (tests/test_resistors.py), and pfet_01v8_hvt at W = 1 um 259 ohm (the CI run at bc1e754).
- A junction table is the kit device with its extracted areas and perimeters and NRD = NRS = 0, less its core, both with that end swept and every other terminal at the body rail. The difference leaves out the core's own gmin current, which the core already carries. Its charge is the integral of ngspice's capbd or capbs over the same sweep, zero at the body rail.
- Devices of one branch with the same core share their channel ends, so their cores act in parallel and their resistors and junctions meet at the shared ends. nand3_1 has 15 unknowns: the output, two stack nodes and twelve channel ends.
- The decomposition test holds each device of a stacked cell, solved as core, resistors and junctions, to the kit device as shipped at 64 points of (v_g, v_d, v_s) drawn in the box with seed 3: DC drain and source currents within 0.5% of their range over the sample, and the 3 by 3 AC capacitance matrix at 1 MHz within 2% of each entry's range. A device that misses keeps its cell out of the Liberty.
- The devices' DC solution at the stage's held-out centres inside the rails, stack nodes started from ngspice's volts there and each channel end from its net, must give the stage's dc_current within 0.5 mV referred to the input. A stage that misses is left out of the Liberty.
- Newton stops once its step is within 1 nV. A node held by leakage alone, such as the PMOS middle node of a21oi_2 with both of its upper devices off, sees the rounding of the table sums as a step of a few nV that no longer shrinks. A case whose step stays below 1 uV, ngspice's default vntol, and stops halving has converged.
- At a corner with Liberty, a cell whose tables, cores or decomposition test miss is left out and named in build/summary.md. At a corner with tables only (`ciwave tables`), the miss must stand in signoff/pending as ciwave:tables:CELL/CORNER, and a listed row that no longer misses is an error.
- A run starts from ngspice's operating point of the transistor netlist (devices.operating_point). ngspice keeps no node for a BSIM4 device's inner drain and source, so each is found from the device's inner body node and its own vbs and vds, which BSIM4 reports multiplied by the device type. A run spans 12 time constants of the load on the stage current at mid-swing, doubling up to eight times until the output is past its last threshold.
- Pin capacitance is the change of the pin net's whole charge between those operating points with the input low and high: the cores' gate charges and the wiring row of the pin's net.

## Chains of stages

buf_8 and mux2_1 have more than one stage. A stage is a channel-connected component with the supplies held, and it drives one net, a pin or a gate of another stage (stages.cell_stages). Stages are ordered so that each follows the stages that drive its gates, and a loop between stages is an error. The chain of an arc is every stage on a path from its input pin to the output.

| Cell | Stages | Chain from |
|---|---|---|
| buf_8 | inverter A to a_27_47#, inverter to X | A: both |
| mux2_1 | select inverter S to its complement, stacked core gated by A0, A1, S and the complement, output inverter | A0 and A1: core and output inverter; S: all three |

- An arc's engine system holds every stage of the cell, with every net between stages solved like a stack node. A stage with no internal node enters as its stage table, current into its output with its output and Miller charges at its two nets. A stacked stage enters as its device cores, resistors and junction tables. A stage off the chain, such as the select inverter of a data arc, is solved with its input held. doc/unknowns.md counts the unknowns and tables of every arc.
- A stage with no internal node is tabulated once, on its own devices, over its one input and its output.
- A stacked stage is tabulated on its own devices for each arc whose chain it is on, over its one switching gate and its output. A gate that no stage of the chain drives is held at the level that the side state gives it, found by switch-level evaluation of the stages that drive it (stages.side_levels). A gate that an inverter drives from the switching gate is driven in the table as its ideal complement, VDD less the input. Without that, mux2_1's core for S with A0 high and A1 low moves only through the complement, whose inverter holds it at a rail over most of the sweep, so its current barely depends on v_S and no error can be referred to v_S. Tabulated with the select inverter inside, that table missed the 0.5 mV rule by 16 V referred at 257 points (a scratch build at tt, not committed).
- The table file names each such table's devices, and the complements it drives, so that `ciwave check` sweeps the same circuit.
- A stage table whose charges still miss the check between grid points at 193 points is kept as a current-only view, its charge figures under dropped_charges, and the engine solves that stage from its devices instead. mux2_1's select inverter in hd, narrow devices whose output-to-input capacitance spans only 0.18 fF, misses by 2.77% at v_out = 1.25 VDD, where its drain junction conducts (a scratch build at tt, not committed).
- Pin capacitance counts every stage that the pin drives. S of mux2_1 takes the select inverter's Miller charge, the core's gate charges and the wiring row of S, between ngspice's operating points before and after the swing.
- A non-unate pin whose side states are each unate gets one timing group per sense, as the kit writes mux2_1's S. A pin whose side states are one sense keeps one group, holding the slowest of them as above.

## Table checks

`ciwave check` judges every stage, core and junction table of the build with the compact-model tests of "BSIM6: Symmetric Bulk MOSFET Model" (section 3), applied to tables. It runs after `ciwave build` and `ciwave tables`, never inside them, so that a planted fault in the build still reaches signoff.

| Check | Where | Limit |
|---|---|---|
| continuity of I, dI/dv and d2I/dv2 at every grid crossing | Gummel lines of every current table | 1e-6 of that quantity's range along the line |
| dI/dv against a dense ngspice DC sweep of the same line | Gummel lines of every current table | 2% of ngspice's range along the line |
| residual of the written charges against the capacitance field | charges of single stages | 1% of the norm of the trapezoid integrals |
| charge from an up-and-down ramp | three lines of each charge table | 2% of the table's charge range along the line |
| charge slopes against AC at cell centres | 128 centres per table, seed 2 | 2% of that capacitance's range |

- Gummel lines run over the box, -0.25 VDD to 1.25 VDD, in node volts. Each axis is swept three times with the others held at 0.2, 0.5 and 0.8 VDD, taken in turn so that no two other axes share a level and no channel pair sits at zero channel voltage. Each pair of axes is swept along its diagonal and its anti-diagonal (v_i = x, v_j = VDD - x) with the others at VDD / 2. Lines are sampled at ten points per interval of the finest table grid they cross. One-sided limits at a crossing are extrapolated from two points on each side, 1e-6 and 2e-6 of the finest grid step away.
- ngspice drives each axis node of the line sweep from a behavioural source of the swept x, and its current has the table's sign (tests/test_check.py). The simulated dI/dx is the difference quotient at the sample midpoints.
- A core is checked against a device of its own model card, and a junction against the kit device less its core, each in the same deck with the end copied from the swept node.
- Along u = 0 a core carries only gmin's current, linear in the volts, so the range of its slope along that line is ngspice's rounding. A range along a line is therefore taken as no smaller than what the line sweeps resolve of that derivative, 1e-15 A, their abstol, over the sample step to the power of the derivative's order (check.resolved). On every other line the range is far above it.
- A core's charges are BSIM4's and a junction's one axis has no loop, so only stage tables have a residual. Cores and junctions take the ramp and the check between grid points.
- The residual is computed afresh from the charge in the table file, its capacitance field and the one-sided rail values stored beside them. It does not trust the residual that the fit reported.
- Each ramp runs the first current net of the table across the box and back in 1 ns each way, with the other axes held at 0.2, 0.5 and 0.8 VDD, on the nearest charge grid line where the axis is not part of a rotated pair. Half the difference of the up and down currents cancels the DC current and leaves the rate times dQ/dv, which we integrate along the line. The samples at the turning points carry one direction's current and are left out.
- The AC centres are a draw of their own, apart from the build's 256, and are never used in a fit.
- A cell with a failing table is left out of every Liberty written for that corner, and the miss must stand in signoff/pending as ciwave:check:CELL/CORNER with its figure. A listed row whose tables pass is an error too.
- Planted faults in tests/faults/, applied to a copy by tests/test_check_faults.py, must each fail their check: a bilinear current, a charge integrated along one path, a Meyer-type field, the charge fit that matched slopes at grid points only, and the swapped current axes of inv_2. tests/test_decomposition.py applies a core card that keeps its junctions, which its core's check between grid points must fail.
- The ramp decks run with chgtol 1e-18. At 1e-20, ngspice's step control gave up where the ramp turns, on a core's inner body nodes, which hold no junction charge.

## Engine

The engine integrates d/dt q(x, t) = f(x, t) with TR-BDF2, local truncation error control and Newton iteration on the analytic Jacobian, batched over all points of a table. For one stage driven by an ideal input, x is the output voltage, q is output_charge plus the wiring row of the output net plus the load, and f is dc_current. Limits are counts: 50 Newton iterations a step and 200,000 steps a run. A piecewise-linear input is evaluated with its corners included, and the engine lands on every corner. Crossings are interpolated by a quadratic through each step and its TR stage point. A solution that reads any table off its grid is an error: a core at (v_g, u, m), a junction at its end's volts, a stage table at its input and output.

Each Newton iteration evaluates the whole stage once for every case still running.

- Every spline of a stage, each core's current and charge tables, each junction table and the stage tables, sits in one bank (tables.basis). Its knots, coefficients and shapes are flat arrays, and compiled loops (ciwave/kernels.py, numba) take them.
- For each case, one pass finds the knot interval of every axis of every table, computes the four cubic basis values and their slopes once, contracts them with the table's coefficients for all its quantities, and stamps the values and slopes into q, f and their Jacobians, with the linear parts.
- A second pass forms each case's residual and Jacobian, solves it by Gaussian elimination with partial pivoting, limits the step and carries q and f along it. Cases whose step is within tolerance leave the Newton loop, and cases that have reached their end leave the run.
- A stacked stage's or a chain's run ends for each case at its first accepted point past the last output threshold, and at 128 times its first run's length at most. A case that never passes, a table read off its grid, a non-finite value and a Newton stage that does not converge each fail with the cell, the arc, the case and the time.
- A solved node may lie past -0.25 or 1.25 VDD while every table it feeds stays on its grid. A channel end beside a rail reads its core at m, halfway between the rail and the end, and its junction table runs to 1.5 VDD. mux2_1's stack node between X2 and X4 in hd rises to 2.252 V as S rises in 10 ps with A0 high, and ngspice's transient of the transistor netlist takes it to 2.259 V (a scratch run, not committed).
- numba caches each compiled function on disk keyed on its own file, so a kernel that called one in another file would keep the old callee after an edit. All kernels are therefore in the one file.

`ciwave bench` times the engine per case against ngspice's transient of the transistor netlist on one core, and writes reports/engine_speed.md.

## Liberty

- The input is a straight ramp whose time between the slew thresholds is the table slew times slew_derate_from_library, as the kit library defines them.
- Each index starts from the kit's breakpoints for that arc. A round probes every interval midpoint on both axes and every cell centre, and splits an interval where the engine differs from bilinear interpolation by more than 1% or 0.4 ps, whichever is larger. An index that reaches 24 points is an error.
- Where a side state is free, each table holds the side state whose delays on the kit's index add up to the most, with its transitions. The kit's hd library puts no `when` on any arc of our six cells. Its hdll library gives each sensitising side state of a21oi_2, o21ai_2, nand3_1 and mux2_1 an arc with a `when`, 19 arcs in all. Our Liberty writes one unconditional arc per pin and sense in both libraries, so the side states of a pin and sense fold into one group, such as B1's three on a21oi_2 and o21ai_2. build/summary.md gives the side-state gap, the most by which a side state not taken is slower at a point of the kit's index.
- We take one side state a table, not the slowest point by point, because two side states of equal delay can differ in transition by a fifth. Point by point, the transition table jumps where they cross, and no refinement of the index follows a jump (o21ai_2 B1 at ff_100C_1v95).
- The pin capacitance is the greatest over the side states.
- Pin capacitance is the change of the input net's charge between the settled states before and after a full swing, divided by the swing. For a single stage the rising and falling figures are equal.
- An arc whose engine run fails, or whose index reaches 24 points, is left out of its cell, and the cell keeps its other arcs and every pin capacitance. The usual cause is a node carried past the grid by Miller feed-through on the fastest input slew. build/summary.md gives the reason, and `ciwave build` fails unless signoff/pending lists the arc as ciwave:left_out:CELL/CORNER/PIN.
- A cell whose every arc, or whose pin capacitance, fails is left out of its Liberty, and build/summary.md names it with the error.
- On a terminal, the ngspice runs and the NLDM runs show a progress bar. Otherwise the build prints one line as each cell and corner finishes its tables and its NLDM run.

## Nets

A net runs from its driver's output pin to its receivers' input pins. The wiring inside the cells belongs to the cells' own netlists, so the net ends at the pins.

- Generated nets (tests/cases/nets.toml) are laid out with klayout.db between real cells from the kit's GDS. A trunk on met1 or met2 runs 20 um to 2 mm, and risers on met2 cross the cells' met1 rails to an mcon on each pin. Labels on li1 mark each pin's mcon, and labels every 20 um along the trunk give extresist a node there.
- Magic runs once per library. A flat extresist run gives the resistor network, which we cut at the pin labels, keeping the one part that joins them all. A hierarchical C-only run with the cells as subcells gives the route's own capacitance, coupling grounded, which we spread over the resistor nodes in extresist's shares. An open, a short to another pin or a device terminal on the route side of a pin is an error.
- The hierarchical run sets Magic's extraction step to the net's whole size. With the default 7 um step, a square that holds only route, with cells in reach on both sides, lost that route's substrate capacitance.
- extresist gives each node an area share of the capacitance, so our spread puts too much on wide shapes and too little on thin wire. The total is Magic's.
- Routed nets (tests/cases/gcd) come from the flow's gcd design on sky130hd, placed and routed outside CI. tests/cases/gcd/README.md gives the commands and the selection.

Each net is read into nodal matrices with the driver node as the input. One sparse LU of the conductance matrix of the other nodes gives the moments of the driving-point admittance Y(s) and of the transfer function H(s) to every load.

| Reduction | Built from | Matches |
|---|---|---|
| pi with Elmore loads | y1, y2 and y3 (O'Brien and Savarino) | three admittance moments, and each load's first transfer moment as a single pole |
| PRIMA, order q | Arnoldi on G^-1 C from the driver alone, congruence on G and C | y0 to y(2q-1) and the first q transfer moments of every load |

q is the least order from 6 to 10 at which the first unmatched transfer moment is within 1% at every load. A net with fewer inner nodes than that is kept whole. The engine drives all three loads (full RC, PRIMA, pi) from an ideal source or from a stage's output node.

The comparison drives each net with ramps of 20 and 200 ps from 0 to VDD at tt. ngspice runs the full RC and the engine runs PRIMA, the pi and the full RC. Delays run from the driver's 50% to each load's 50%, and slews are each load's 20% to 80%. PRIMA must hold every load within 1% or 0.4 ps, whichever is larger, and a net that misses stands in signoff/pending as ciwave:nets:prima:NET with its figure. The pi is reported and not bounded.

Two SPEF files per set are written, *D_NET with the full RC and *R_NET with the pi and the Elmore delays. OpenSTA reads each with a Verilog module of the set's cells, and a warning or error fails. Against *D_NET we compare OpenSTA's wire capacitance and its Elmore delays, which include the Liberty's pin loads, with ours on the same loaded net. Against *R_NET we compare the pi and Elmore delays it read back. Cells that ciwave has not characterised yet are linked from the kit's Liberty.

## Proof

Each arc of our tt Liberty drives a net in place of the net's own driver, in ngspice and in the engine, on input waveforms that no fit has seen. Every load pin carries one of our six cells as its receiver in both runs, with its other inputs at a side state of one of its arcs and its output on 5 fF.

| Net | CI sample | Receivers |
|---|---|---|
| lumped, 10 fF at the driver | yes | inv_2 |
| generated 1 mm (n1000) | yes | the cells it was laid out with |
| clknet_2_1__leaf_clk, fanout 10, 176 um | yes | inverters and one nand3_1 |
| net152, the second longest routed net, 280 um | yes | inverters and one a21oi_2 |
| the other six generated nets, and net197 (594 um, fanout 16), net242, net277 and _119___011_ | whole study only | as laid out, or the lists in tests/cases/proof/nets.toml |

Routed lengths come from the flow's 6_final.def. CI takes the second longest net for its five receivers. Routed nets take inverters at most pins and at most one stacked cell, since a stacked receiver is solved from its devices in the engine and buf_8 has 22 transistors in ngspice. The generated nets carry most of the stacked receivers.

The waveforms are drawn by proof/waveforms.py from a fixed seed, one or three of each kind in each direction. The upstream waveform is the far end of the generated 2 mm net driven by inv_2 in ngspice, fitted by straight lines within 0.5 mV. Each arc takes, for each of its tables, the side state and input edge that the table holds, which the NLDM run records.

- Reference. ngspice runs the driver's and every receiver's extracted netlist with the net's full RC and the whole `.lib` section, at reltol 1e-4 with steps of at most 3 ps. One deck per driver cell holds a copy of every net, all switching at once, and alters its sources between transients, so the section loads once per cell. A run ends at 1.5 times the time at which the model's run of the same case has every node past its last threshold, plus 100 ps. At ngspice's default tolerances with steps of up to 7.5 ps, the turn between two edges of an hdll buf_8 output lay 20 mV above that of a run at reltol 1e-5 with steps of 0.4 ps.
- Model. The engine solves the driver's arc model (stage table, device circuit or chain of stages), the PRIMA model of the net and every receiver's arc model in one system. PRIMA here takes the driver and every load as ports, block Arnoldi from each, so that the receivers' charge meets the net's impedance at its load. A one-node net is the driver's own node.
- Figures. Delays run from the input's last crossing of its threshold to each node's last crossing of the output threshold. A slew runs from the final edge's crossing of its first slew threshold to its last crossing of the other. The final edge starts where the output last turned by more than 1% of the swing. Where it starts inside the slew band, or within 1% of the swing outside it, the edge is timed from 1% of the swing past its start instead. Without that, an input that switches twice moved a slew by 130 ps when the output's turn between edges lay 3 mV above a threshold in one run and below it in the other, and timing the edge from the top of a flat turn moved a slew by 2.7 ps. A case passes when every delay and slew at the driver and at every load is within 5% or 2 ps. Before the input's final edge leaves 10% of the swing, each node's widest excursion toward the other rail must agree within 5% of the swing, and the output threshold must be crossed in both runs or in neither.
- OpenSTA beside. Each case is timed by every delay calculator that OpenSTA 3.1.0 offers except unit, from our Liberty with the *D_NET and with an *R_NET whose pi holds the receivers' pin capacitance, with the input's slew as its input transition. OpenSTA times an *R_NET pi for rising outputs only.
- Whole study. It adds receivers as pin capacitances beside every case, and splits each arc's worst case into the full RC in the engine, the transistor netlists with the pi and with PRIMA as SPICE subcircuits (proof/realise.py), and the reference at reltol 1e-5 and 8000 steps.

An arc whose worst case misses is taken out of the tt Liberty by `ciwave proof`, which fails unless signoff/pending lists it as ciwave:proof:LIBRARY:CELL/PIN.

## Limits of this release

- A stacked stage off every chain, or a stacked stage with two switching gates that are not an input and its complement, is refused. None of the six cells has one.
- ss_n40C_1v44 and ff_100C_1v95 are built and checked, but their kit medians exceed 10% in both libraries, so their Liberty is dropped. The kit's own netlists, run in ngspice by plain.py on a fixed sample, show the kit's tables at those corners shifted from ngspice by more than at tt (reports/kit_median.md).
- On the kit's fastest input ramp, Miller feed-through carries some outputs and channel ends past the grid at ss_n40C_1v44, and one at ff_100C_1v95. Those arcs are left out, and inv_2 with them at ss_n40C_1v44 (signoff/pending).
- The stacked engine misses two targets on nand3_1, 5 ms a case at a batch of 400 and 50 times the speed of ngspice's transient of the cell (reports/engine_speed.md, ciwave:engine:speed in signoff/pending).
- The stage tables' charge grids are still doubled as a whole (ciwave:csm:charge_refinement).
