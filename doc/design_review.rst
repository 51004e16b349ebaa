Design review
=============

The architecture was reviewed once before any design work, and the review gave ten findings. This is our table of them: what failed, how bad it was, what we changed and what covers it now. Where the part is not built yet, the last column names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 27 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The axis-swap patch makes the table gate refuse the table, so the fault's build fails and signoff counts no catch.
     - high
     - The quality checks are a step of their own (``ciwave check``), never part of the Liberty build. A cell whose engine run fails is left out of the Liberty and named in build/summary.md, and the build still ends normally.
     - The [[fault]] entry in signoff/hd.toml, run by signoff in CI. The swapped table never switches the output, so inv_2 is left out and the catch is signoff's liberty item for that cell, not the arcs items of the arc (ciwave:fault:swap_current_axes). ``ciwave check`` runs in CI after the build, and tests/test_check_faults.py applies the same patch to a copy and requires its derivative comparison against ngspice to fail.
   * - 2
     - Without ``parasitics = "c"`` signoff simulates the plain kit netlist, judges the kit median at 25% and compares our tables with a netlist that has no wiring capacitance.
     - high
     - The locked limits set ``parasitics = "c"``. Our Magic script extracts flat, C only, cthresh 0.
     - tests/test_extract.py holds our netlist of each of the twelve cells to ``signoff extract``'s: same devices and sizes, and every net's total capacitance within 1%. signoff refuses the hdll a21oi_2 layout, so that case is a listed miss (ciwave:extract:sky130_fd_sc_hdll__a21oi_2) and a width check against the kit schematic stands in.
   * - 3
     - A full rebuild with AC at every point and unbatched engine runs takes 82 to 147 minutes on 2 cores.
     - high
     - The engine is batched over all points of a table. Three-axis grids start at 21 points. CharLib, the gcd route and the whole proof study run outside CI.
     - The CI time per step, measured on each issue's machine, in reports/inv_2_tt.md.
   * - 4
     - PRIMA of order 4 to 8 with five ports cannot hold its zeroth block moment.
     - medium
     - PRIMA is driven from the driver alone, of order 6 to 10, with the loads as outputs.
     - tests/test_net_moments.py: an RC ladder against its admittance, transfer and pi figures in closed form, PRIMA of order one against its closed form, and a random RC tree on which PRIMA of order 2, 6, 8 and 10 holds y0 to y(2q-1) and q transfer moments of each load. ``ciwave nets`` in CI holds every net's PRIMA response to 1% or 0.4 ps of ngspice's (reports/nets.md).
   * - 5
     - A one-way transient ramp cannot confirm the charges to 2%, because the DC current swamps the charging current.
     - medium
     - The ramp runs up and then down at the same rate, and half the difference of the two currents cancels the DC current.
     - Not built yet (ciwave:check).
   * - 6
     - Cells and corners not built are listed under ciwave: keys, which signoff does not match.
     - high
     - They stand under signoff's own keys, NAME:liberty:CELL/CORNER/present and NAME:liberty:CORNER/present.
     - signoff run in CI, which ends OPEN on both libraries.
   * - 7
     - At ff a grid edge at -0.4 VDD forward-biases the drain junctions, and the 2% derivative check refuses every ff table.
     - high
     - The grid runs from -0.25 to 1.25 VDD, and an output that leaves the grid is an error.
     - tests/test_stage.py::test_output_off_the_grid_fails. The ff corner is not built yet (hd:liberty:ff_100C_1v95/present, hdll:liberty:ff_100C_1v95/present).
   * - 8
     - Percent-only criteria do not close: delays cross zero at slow slews, and 0.5% of the current range moves the switching threshold 13 mV.
     - high
     - Index points are added where a midpoint misses by more than 1% or 0.4 ps, up to 24 points. The DC grid is refined until the held-out error referred to the input is below 0.5 mV inside the rails.
     - tests/test_liberty.py (refinement across a zero crossing, each tolerance just past its edge, the 24-point error) and tests/test_stage.py::test_held_out_limits. The held-out slow-slew transients are part of the proof (ciwave:proof:hd, ciwave:proof:hdll).
   * - 9
     - The kit median starts at its limit at tt, and a geometric index makes signoff interpolate the kit's tables.
     - high
     - Every index starts from the kit's breakpoints for the arc. The tt median of the first cells is reported, and a corner that misses is dropped and listed with its median.
     - The tt medians of inv_2 in reports/inv_2_tt.md, from signoff's report.json.
   * - 10
     - Under Dask a job's files sit on another host, and a runner that changes directory races with other tasks.
     - medium
     - A job takes its deck as text and returns arrays and logs, ngspice starts in the job's own folder, and only the calling process writes build/.
     - ciwave/spice.py runs every deck this way. The test on a local Dask cluster is not built yet (ciwave:dask).

Second round
------------

A second reading of the plan gave four cases, and we ran the shortest probe of each that the landed code allows (reports/probes.md). Each held for the plan. Numbers follow the architecture's review.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 27 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A stacked stage has no conserved output charge over (v_in, v_out), because its stack nodes empty partly through the output and partly through a rail in a share that both voltages set. The 2-D tables of nand3_1 give output_charge residuals of 1.6 to 4.1% against the check's 1%.
     - high
     - Stack nodes are solved nodes of the engine, with current and charge tables for each branch between them.
     - tests/test_branches.py (the branches of nand3_1's three arcs, worked out from the netlist) and tests/test_stack.py, and signoff's arcs items of nand3_1 in CI. The charges of its rotated branches miss the 1% residual (ciwave:branches:residual). a21oi_2 and o21ai_2 are not built yet (their rows).
   * - 12
     - Pin capacitance taken from miller_charge alone leaves out the wiring of the pin's net. On inv_2 at tt that is 12.5% of the pin's charge in both libraries.
     - medium
     - Pin capacitance is the whole charge of the pin's net over the swing, the wiring capacitance matrix included.
     - tests/test_build.py::test_pin_capacitance_against_transient (an ngspice transient of the extracted cell, within 1%) and signoff's capacitance item of inv_2. The S pin of mux2_1, which drives two stages, is not built yet (the mux2_1 rows).
   * - 13
     - The proof allowed a missed bound to be doubled for a class of arcs with a measured reason, so an arc missing by 8% would stay in the Liberty and off the list.
     - high
     - The wider bound is gone. An arc that misses 5% or 2 ps is left out of the Liberty and listed with its error.
     - Not built yet (ciwave:proof:hd, ciwave:proof:hdll carry the rule).
   * - 14
     - Nets extracted down to the transistor terminals carry the wiring inside the driver and the receivers, which the cell netlists carry again.
     - medium
     - Each net ends at the cell pins, with the cells' own wiring taken out.
     - tests/test_net_extract.py::test_net_holds_to_flat_extraction on all 14 generated nets. It first missed on 8 of them by up to 17.5%, because Magic's hierarchical extraction dropped the substrate capacitance of route squares of its 7 um step. The step now covers the whole net, and all 14 are within 0.02%.
   * - 15
     - The kit's junction capacitance steps at zero bias, so a smooth charge spline misses the capacitance next to a rail at any grid size.
     - high
     - Charge grids have lines at 0 and VDD, one-sided AC values 10 uV either side of each rail, and knots of full multiplicity there.
     - tests/test_build.py::test_charge_slopes_follow_ac_between_grid_points (inv_2 in both libraries, 256 centres). The current grid keeps no rail lines (ciwave:csm:current_grid_rails). A branch whose two channel nets are both axes is tabulated over their difference and mean with a knot at zero difference, and its charges still miss the check (ciwave:branches:between_points).
   * - 16
     - A single transistor has no slope where it is off or at zero channel voltage, so an input-referred rule never closes on a branch.
     - high
     - A branch is held to 0.5% of its own current range at its held-out centres, and the stage its branches make up to 0.5 mV referred to the input.
     - ciwave.branches.tabulate and build.stage_from_branches in every build, with the figures in build/summary.md. In node coordinates nand3_1's stage missed 0.5 mV next to v_out = 0, at 59.9 mV for arc A in the build of the CI run at cf7ef7e. BSIM4's step in d2I at zero channel voltage lay on the diagonal of a channel pair and on a rail line, where simple knots cannot follow it. Rotated pairs and knots at fixed channel ends bring it under the limit.
   * - 17
     - AC at every point of refined three-axis grids would take 52 to 62 minutes of CI on 2 cores.
     - high
     - Capacitances have a grid of their own, starting at 25 points on two axes and 13 on three, refined until the check between grid points holds or stops improving.
     - The tabulation seconds of each CI run in build/summary.md. The refinement doubles a whole grid, not only where it misses (ciwave:csm:charge_refinement).
   * - 18
     - A branch current measured at one channel terminal delivers the body current into the stack node, so the node between two off devices of a21oi_2 would settle at 1.68 V where ngspice has 0.023 V.
     - medium
     - Each branch has a current into each non-rail channel terminal, and a run starts from ngspice's operating point of the transistor netlist.
     - tests/test_stack.py (a21oi_2 of hd, arc B1 with A1 and A2 low: both stack nodes at 0.0233 V from ngspice) and tests/test_build.py::test_branches_dc_solution_against_ngspice (nand3_1, within 1 mV).
   * - 19
     - The columns of the AC capacitance matrix sum to zero by Kirchhoff's law whatever the model, so a column-sum check cannot fail.
     - medium
     - Conservation rests on the residual of each charge field and on the up-and-down ramp.
     - ``ciwave check`` recomputes each residual from the written charges and runs the ramps (reports/table_quality.md). tests/test_check_faults.py plants a Meyer-type field, which must fail the residual.
   * - 20
     - Branch currents had knots of full multiplicity where the channel ends meet, so their slope could step there, which the Gummel continuity check fails by construction.
     - high
     - Currents are cubic splines with simple knots. Each current interval either side of the line where the channel ends meet is halved five times, and three-axis current grids start at 49 points.
     - ``ciwave check`` on every branch table in CI. Without knots there and without grading, nand3_1's stage missed the 0.5 mV stage rule by 61.8 mV for arc A in hd at tt. With grading and 25 points on three axes it missed by 2.8 mV, and at 49 points it holds at 0.19 mV (scratch runs of ``ciwave tables --library hd --cell nand3_1``, not committed).
   * - 21
     - Grid points of a rotated pair outside the node box were clamped into it, which put a kink on the box edge. It took three-axis currents to 97 points and left charge residuals of 5.16%.
     - medium
     - Node volts past the box follow a map that is the identity inside and levels off with two continuous derivatives (tables.grids.extended).
     - tests/test_grids.py on the map and tests/test_cores.py on AC at its points. In the same scratch runs, three-axis currents held 0.4% of their range at 49 points, and the two-axis residuals fell to 0.44%.
   * - 22
     - The AC capacitances of a channel vary over about 12 mV either side of zero channel voltage (scratch AC probes of nand3_1 in hd at tt, not committed), and an unweighted least-squares charge puts what fails to close around a loop of cells into the smallest cells of a graded grid.
     - medium
     - Charge grids are graded next to the rails and next to u = 0, and each equation of the fit is weighted as a slope over the dual face it crosses.
     - reports/table_quality.md. In the scratch runs, the two-axis rotated branches of nand3_1 went from 2.35% at 97 points to 1.63 and 1.81% against the build's own sample, and inv_2's charge grid from 193 points to 49 in hd.
