# Method

We model each stage of a cell by what it does quasi-statically: the current it drives into its output and the charges its devices hold at its input and output, all as functions of the two node voltages. A load integrates that current. Liberty's NLDM tables are then one use of the model among others.

## Steps

| Step | Module | Tool | Result |
|---|---|---|---|
| extract | extract, magic/extract.tcl | Magic | flat netlist, devices and wiring capacitors, kit port order |
| function | logic, decks/truth_table.sp | ngspice | Liberty function, sense and side states of every input |
| tabulate | tables.stage, tables.grids, tables.charge, kits.fet_models, decks/dc_sweep.sp, decks/ac_points.sp | ngspice | dc_current, capacitance matrix, output_charge, miller_charge |
| branches | branches, tables.cores, decks/branch_dc.sp, decks/branch_ac.sp | ngspice | current and charge tables of each branch of a stacked stage |
| check | check, decks/line_sweep.sp, decks/ramp.sp | ngspice | the quality checks of every table, build/check/report.md |
| engine | nldm, engine, measure | ciwave | delay and transition at the library's thresholds |
| views | liberty | ciwave | Liberty with indexes refined from the kit's breakpoints |
| nets | nets.layout, nets.extract, magic/net.tcl | KLayout, Magic | generated nets laid out and extracted, RC from the driver pin to each load pin |
| reduce | nets.rc, nets.reduce | ciwave | moments, pi with Elmore loads, PRIMA |
| compare | nets.compare, nets.drive, decks/net_ramp.sp | ngspice, ciwave | delay and slew of each reduction against the full RC |
| SPEF | nets.spef, nets.opensta, tcl/read_nets.tcl | OpenSTA | *D_NET and *R_NET files, read back by OpenSTA |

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
- The charge grid is doubled until each charge slope follows AC at the 256 centres within 2% of that capacitance's range. A table that still misses at 193 points is an error.
- The current interpolant is scipy's NdBSpline, cubic and not-a-knot on both axes with simple knots, so its analytic derivatives give the Newton Jacobian.

## Stacked stages

A stage with nodes between series transistors is split into branches, the transistors in parallel between the same two channel nets with the same gate net. The internal nets become solved nodes of the engine.

- Each gate is bound to the switching input, a side level, a rail or a solved node. A branch's axes are the nets that vary, at most three.
- Branches with the same devices, sizes and bound gates share one table per corner.
- A branch has a current into each of its non-rail channel nets, on a grid with lines at 0 and VDD from 49 points (up to 97 on three axes). It is refined until every current meets 0.5% of its own range at the held-out cell centres.
- BSIM4's current has a step in d2I/dv2 at zero channel voltage, and with xpart 0 its capacitances step there too. Where a channel end is a rail, that is a grid line.
- Where both channel nets are axes, the step lies on the diagonal of their grid. Such a pair is tabulated over u = v_a - v_b, from -1.5 VDD to 1.5 VDD, and m = (v_a + v_b) / 2, with a line at u = 0. The model takes node voltages and returns node derivatives by the chain rule.
- Grid points of a pair whose nodes fall outside -0.25 VDD to 1.25 VDD are simulated at node volts that level off past the box (tables.grids.extended). The map is the identity inside, has two continuous derivatives at the edge and goes at most 0.04 VDD past it, so no junction far past the grid enters the table and the table has no kink on the box edge. Held-out centres, samples and current ranges count only points inside.
- Currents are cubic splines with simple knots, so they and their first two derivatives are continuous everywhere, as the Gummel check asks. To follow the step in d2I/dv2 where the channel ends meet, each current interval either side of that line is halved five times. Three-axis current grids start at 49 points, because at 25 the stage rule below missed by 2.8 mV for arc A of nand3_1 in hd at tt (a scratch run of `ciwave tables --library hd --cell nand3_1`, not committed).
- Charges at every axis net are integrated on a charge grid of their own, from 25 points up to 193 on one axis and 97 on two, and at 13 points on three, with one-sided values either side of each line where they step, and knots of full multiplicity there. Coordinates off the pair are graded next to the rails as for single stages, and u is halved four times either side of u = 0, where the AC capacitances vary over about 12 mV at a gate-source voltage of 0.5 V (scratch AC probes of nand3_1's two-axis pair in hd at tt, not committed). m stays uniform, since the rails are diagonals in (u, m). Refinement stops once the check between grid points holds, or a doubling takes the worst miss down by less than 1.5 times.
- The stage's own dc_current is still tabulated, with the internal nodes free, for 2-D readers. It has no charges.
- The branches' DC solution at the stage's held-out centres inside the rails, started from ngspice's internal volts there, must give the stage current within 0.5 mV referred to the input. A stage that misses is left out of the Liberty.
- A run starts from ngspice's operating point of the transistor netlist (stack.ngspice_start). It spans 12 time constants of the load on the stage current at mid-swing, doubling up to eight times until the output is past its last threshold.
- Pin capacitance is the change of the pin net's whole charge between those operating points with the input low and high.

## Table checks

`ciwave check` judges every stage and branch table of the build with the compact-model tests of "BSIM6: Symmetric Bulk MOSFET Model" (section 3), applied to tables. It runs after `ciwave build` and `ciwave tables`, never inside them, so that a planted fault in the build still reaches signoff.

| Check | Where | Limit |
|---|---|---|
| continuity of I, dI/dv and d2I/dv2 at every grid crossing | Gummel lines of every current table | 1e-6 of that quantity's range along the line |
| dI/dv against a dense ngspice DC sweep of the same line | Gummel lines of every current table | 2% of ngspice's range along the line |
| residual of the written charges against the capacitance field | charges of single stages and branches | 1% of the norm of the trapezoid integrals |
| charge from an up-and-down ramp | three lines of each charge table | 2% of the table's charge range along the line |
| charge slopes against AC at cell centres | 128 centres per table, seed 2 | 2% of that capacitance's range |

- Gummel lines run over the box, -0.25 VDD to 1.25 VDD, in node volts. Each axis is swept three times with the others held at 0.2, 0.5 and 0.8 VDD, taken in turn so that no two other axes share a level and no channel pair sits at zero channel voltage. Each pair of axes is swept along its diagonal and its anti-diagonal (v_i = x, v_j = VDD - x) with the others at VDD / 2. Lines are sampled at ten points per interval of the finest table grid they cross. One-sided limits at a crossing are extrapolated from two points on each side, 1e-6 and 2e-6 of the finest grid step away.
- ngspice drives each axis node of the line sweep from a behavioural source of the swept x, and its current has the table's sign (tests/test_check.py). The simulated dI/dx is the difference quotient at the sample midpoints.
- The residual is computed afresh from the charge in the table file, its capacitance field and the one-sided rail values stored beside them. It does not trust the residual that the fit reported.
- Each ramp runs the first current net of the table across the box and back in 1 ns each way, with the other axes held at 0.2, 0.5 and 0.8 VDD, on the nearest charge grid line where the axis is not part of a rotated pair. Half the difference of the up and down currents cancels the DC current and leaves the rate times dQ/dv, which we integrate along the line. The samples at the turning points carry one direction's current and are left out.
- The AC centres are a draw of their own, apart from the build's 256, and are never used in a fit.
- A cell with a failing table is left out of every Liberty written for that corner, and the miss must stand in signoff/pending as ciwave:check:CELL/CORNER with its figure. A listed row whose tables pass is an error too.
- Planted faults in tests/faults/, applied to a copy by tests/test_check_faults.py, must each fail their check: a bilinear current, a charge integrated along one path, a Meyer-type field, the charge fit that matched slopes at grid points only, and the swapped current axes of inv_2.

## Engine

The engine integrates d/dt q(x, t) = f(x, t) with TR-BDF2, local truncation error control and Newton iteration on the analytic Jacobian, batched over all points of a table. For one stage driven by an ideal input, x is the output voltage, q is output_charge plus the wiring row of the output net plus the load, and f is dc_current. Limits are counts: 50 Newton iterations a step and 200,000 steps a run. A piecewise-linear input is evaluated with its corners included, and the engine lands on every corner. Crossings are interpolated by a quadratic through each step and its TR stage point. An output that leaves the table's grid is an error.

## Liberty

- The input is a straight ramp whose time between the slew thresholds is the table slew times slew_derate_from_library, as the kit library defines them.
- Each index starts from the kit's breakpoints for that arc. A round probes every interval midpoint on both axes and every cell centre, and splits an interval where the engine differs from bilinear interpolation by more than 1% or 0.4 ps, whichever is larger. An index that reaches 24 points is an error.
- Where a side state is free, each point holds the side state with the largest delay, and its transition.
- Pin capacitance is the change of the input net's charge between the settled states before and after a full swing, divided by the swing. For a single stage the rising and falling figures are equal.
- A cell whose engine run fails is left out of its Liberty, and build/summary.md names it with the error.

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

## Limits of this release

- Only single-stage cells are built. A cell with more than one channel-connected component is refused.
- The charges of the three-axis branches miss the check between grid points and the 1% residual, so nand3_1 fails `ciwave check` and is left out of the Liberty, with the figures in signoff/pending. CI's hour on 2 cores affords them 13 points.
- The kit's FETs are subcircuits with drain and source resistors, and with them the AC capacitances are not the slopes of any charge. In scratch probes of nand3_1's two-axis pair in hd at tt, their curl reached 1.5 to 2.1% of the largest slope per volt, and with the resistors set to zero it fell to 0.2 to 0.3%. No charge table can follow them closer than that, which leaves little room under the 2% of the check between grid points.
- The junction steps of each node are diagonals of a rotated grid, where no grid line can follow them.
