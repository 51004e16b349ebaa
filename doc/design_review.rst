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
     - tests/test_stage.py::test_output_off_the_grid_fails. The proof records the widest excursion of any solved node past its table's grid in every case, tested in tests/test_proof_model.py, and reports/proof.md gives it per library (``ciwave proof --whole --draws 1`` at 469ee3e). The ff corner is built but its Liberty is dropped (hd:liberty:ff_100C_1v95/present, hdll:liberty:ff_100C_1v95/present).
   * - 8
     - Percent-only criteria do not close: delays cross zero at slow slews, and 0.5% of the current range moves the switching threshold 13 mV.
     - high
     - Index points are added where a midpoint misses by more than 1% or 0.4 ps, up to 24 points. The DC grid is refined until the held-out error referred to the input is below 0.5 mV inside the rails.
     - tests/test_liberty.py (refinement across a zero crossing, each tolerance just past its edge, the 24-point error) and tests/test_stage.py::test_held_out_limits. The proof holds every arc to 5% or 2 ps on ramps between index points and five other waveform kinds, slow slews among them, in CI (``ciwave proof`` in ``make test``) and in the whole study (``ciwave proof --whole --draws 1`` at 469ee3e).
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
     - tests/test_branches.py (the branches of nand3_1's three arcs, worked out from the netlist), tests/test_devices.py, and signoff's arcs items of nand3_1 in CI. a21oi_2 and o21ai_2 are not built yet (their rows).
   * - 12
     - Pin capacitance taken from miller_charge alone leaves out the wiring of the pin's net. On inv_2 at tt that is 12.5% of the pin's charge in both libraries.
     - medium
     - Pin capacitance is the whole charge of the pin's net over the swing, the wiring capacitance matrix included.
     - tests/test_build.py::test_pin_capacitance_against_transient (an ngspice transient of the extracted cell, within 1%) and signoff's capacitance item of inv_2. The S pin of mux2_1, which drives two stages, is not built yet (the mux2_1 rows).
   * - 13
     - The proof allowed a missed bound to be doubled for a class of arcs with a measured reason, so an arc missing by 8% would stay in the Liberty and off the list.
     - high
     - The wider bound is gone. An arc that misses 5% or 2 ps is left out of the Liberty and listed with its error.
     - ``ciwave proof`` takes an arc whose worst case misses out of the tt Liberty and fails unless signoff/pending lists it as ciwave:proof:LIBRARY:CELL/PIN, with no wider bound for any class (tests/test_proof_study.py). The CI sample found no arc that misses, and reports/proof.md gives the whole study's worst case of every arc (``ciwave proof --whole --draws 1`` at 469ee3e).
   * - 14
     - Nets extracted down to the transistor terminals carry the wiring inside the driver and the receivers, which the cell netlists carry again.
     - medium
     - Each net ends at the cell pins, with the cells' own wiring taken out.
     - tests/test_net_extract.py::test_net_holds_to_flat_extraction on all 14 generated nets. It first missed on 8 of them by up to 17.5%, because Magic's hierarchical extraction dropped the substrate capacitance of route squares of its 7 um step. The step now covers the whole net, and all 14 are within 0.02%.
   * - 15
     - The kit's junction capacitance steps at zero bias, so a smooth charge spline misses the capacitance next to a rail at any grid size.
     - high
     - Charge grids have lines at 0 and VDD, one-sided AC values 10 uV either side of each rail, and knots of full multiplicity there.
     - tests/test_build.py::test_charge_slopes_follow_ac_between_grid_points (inv_2 in both libraries, 256 centres). The current grid keeps no rail lines (ciwave:csm:current_grid_rails). Finding 21 corrects the reason for device cores.
   * - 16
     - A single transistor has no slope where it is off or at zero channel voltage, so an input-referred rule never closes on a branch.
     - high
     - A branch is held to 0.5% of its own current range at its held-out centres, and the stage its branches make up to 0.5 mV referred to the input.
     - tables.cores.tabulate (0.5% of each core current's range) and build.stage_from_devices (0.5 mV) in every build, with the figures in build/summary.md.
   * - 17
     - AC at every point of refined three-axis grids would take 52 to 62 minutes of CI on 2 cores.
     - high
     - Capacitances have a grid of their own, starting at 25 points on two axes and 13 on three, refined until the check between grid points holds or stops improving.
     - The tabulation seconds of each CI run in build/summary.md. Device cores take their charges from BSIM4 in the DC sweeps and need no AC grid. Stage tables still double a whole grid, not only where it misses (ciwave:csm:charge_refinement).
   * - 18
     - A branch current measured at one channel terminal delivers the body current into the stack node, so the node between two off devices of a21oi_2 would settle at 1.68 V where ngspice has 0.023 V.
     - medium
     - Each branch has a current into each non-rail channel terminal, and a run starts from ngspice's operating point of the transistor netlist.
     - tests/test_devices.py (a21oi_2 of hd, arc B1 with A1 and A2 low: both stack nodes at 0.0233 V from ngspice) and tests/test_build.py::test_devices_dc_solution_against_ngspice (nand3_1 of both libraries, all 15 nodes within 1 mV).
   * - 19
     - The columns of the AC capacitance matrix sum to zero by Kirchhoff's law whatever the model, so a column-sum check cannot fail.
     - medium
     - Conservation rests on the residual of each charge field and on the up-and-down ramp.
     - ``ciwave check`` recomputes each residual from the written charges and runs the ramps (reports/table_quality.md). tests/test_check_faults.py plants a Meyer-type field, which must fail the residual.

Third round: device cores
-------------------------

The plan was changed so that a branch is built from device cores, linear diffusion resistors and one-axis junction tables, and its review gave five findings. Numbers follow the architecture's review.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 27 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Zeroing a device's areas and perimeters leaves the gate-edge sidewall of its junction, so a junction table from the extracted geometry would count that part twice.
     - high
     - The core comes from a copy of the model card with its junction parameters at zero, and the junction table is the kit instance's own junction with its extracted geometry.
     - tests/test_cores.py::test_core_has_no_junction (zero capbd and capbs, and gmin's current at both ends 0.78 V forward at ff, where the kit device conducts over 10 uA) on the three cores. A card at zero still needs a nonzero area or perimeter on the instance, since BSIM4 then gives a saturation current of 1e-14 A (doc/method.md).
   * - 21
     - Finding 15's step at zero bias belongs to a device with no areas and perimeters. With the extracted geometry the junction is smooth there, and the step that the rail lines follow is the channel's at zero drain-source voltage.
     - medium
     - The rail lines and their knots stand, with the reason corrected. In a core the step lies on u = 0, a grid line with a knot of full multiplicity.
     - The check between grid points on every core, 128 centres of its own, in CI (reports/table_quality.md), and the build's 256 centres per core in build/summary.md.
   * - 22
     - Charges taken with the diffusion resistors shorted miss the kit device's AC capacitances by 21 to 27% of their range in the linear region, so a decomposition test against the kit device would refuse every core.
     - high
     - The resistors are linear elements of the engine, the channel ends of every device are solved, and the core is tabulated at its own channel ends with the resistors out.
     - The decomposition test on every device of nand3_1 at every corner in each build (build/summary.md), and tests/test_resistors.py against the drop across the kit device.
   * - 23
     - Six cores at three corners with AC on a graded three-axis grid come to about 15 core-minutes before any refinement.
     - medium
     - Core refinement stops at a fixed count, and a core that misses is listed.
     - The charges of a core come from BSIM4 in its DC sweeps, with no AC grid. In the CI run at bc1e754 a core took 16 to 25 s of ngspice at 49 points and 89 to 117 s at 97, and four of the nine were refined to 97. A 13-point AC fit of the tt nfet core missed AC between grid points by 19.5% (a scratch run, not committed).
   * - 24
     - The stacked engine cost about as much per case as ngspice, and fifteen unknowns make it worse.
     - high
     - Every table of a stage is evaluated in one vectorised pass per Newton iteration, and the engine's cost per case is measured beside ngspice's.
     - reports/engine_speed.md from ``ciwave bench`` (engine and ngspice on one core, in one run), and the engine seconds and cases of each cell in build/summary.md. Every table of a stage is now evaluated in one compiled pass per Newton iteration (ciwave/kernels.py). nand3_1 still misses the targets of 5 ms a case and 50 times ngspice's speed, which stand in signoff/pending as ciwave:engine:speed.

Fourth round: proof, playback, timed paths and mapping
------------------------------------------------------

The proof's plan was filled in before it was built, and its review gave five findings. Numbers follow the architecture's review.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 27 40

   * - #
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 25
     - Receivers as linear pin capacitances fail the proof with an exact driver, since a receiver's Miller charge arrives as its own output switches (8% on hd inv_2 at fanout 3, 20% at fanout 16).
     - high
     - Every load pin carries one of our cells in both runs, and the engine solves each receiver from its own tables with the same 5 fF output load. PRIMA takes every load as a port, so the receivers' charge meets the net's impedance. Receivers as their Liberty pin capacitances run beside every case of the whole study, reported and not gated.
     - tests/test_proof_model.py (a receiver's charge over the swing against ngspice within 1%, inv_2 and nand3_1, both edges) and reports/proof.md (``ciwave proof --whole --draws 1`` at 469ee3e), with the error of pin-capacitance receivers beside ours for each waveform kind and net.
   * - 26
     - ``abc -liberty`` cannot map onto our Liberty, since none of the six cells is a two-input gate.
     - high
     - Map with ``abc -g`` restricted to the gates our cells make, and a techmap from the Liberty's functions.
     - Not built yet (ciwave:yosys_mapping).
   * - 27
     - Yosys cannot read the kit's user-defined primitives, so it cannot prove a mapped netlist with mux2_1 equal to its source.
     - high
     - Icarus Verilog runs the mapped netlist and the source on every input vector.
     - Not built yet (ciwave:yosys_mapping).
   * - 28
     - Playback held only to the engine reads the same tables, so the axis-swap fault passes.
     - high
     - Playback is held to the proof's transistor-level reference.
     - Not built yet (ciwave:playback).
   * - 29
     - A table3D at four times a core's grid is 318 MB of text and the table models extrapolate silently.
     - high
     - Playback resamples to the least density that holds the bound and fails a case that leaves a table's range.
     - Not built yet (ciwave:playback).

Found while building
--------------------

B1 to B3 came up in building the branch tables and the table checks, before the device cores. B2 no longer applies, since cores are simulated past the box as they are. B4 to B6 came up in building a21oi_2 and o21ai_2 at every corner, B7 to B9 in building mux2_1 and buf_8, and B10 in running the kit's own netlists for the kit median report.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 27 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Branch currents had knots of full multiplicity where the channel ends meet, so their slope could step there, which the Gummel continuity check fails by construction.
     - high
     - Currents are cubic splines with simple knots. Each current interval either side of the line where the channel ends meet is halved five times, and three-axis current grids start at 49 points.
     - ``ciwave check`` on every core in CI. On the branch tables, without knots there and without grading, nand3_1's stage missed the 0.5 mV stage rule by 61.8 mV for arc A in hd at tt. With grading and 25 points on three axes it missed by 2.8 mV, and at 49 points it holds at 0.19 mV (scratch runs of ``ciwave tables --library hd --cell nand3_1``, not committed).
   * - B2
     - Grid points of a rotated pair outside the node box were clamped into it, which put a kink on the box edge. It took three-axis currents to 97 points and left charge residuals of 5.16%.
     - medium
     - Node volts past the box follow a map that is the identity inside and levels off with two continuous derivatives (tables.grids.extended).
     - Superseded: the map is gone with the branch tables. In the same scratch runs, three-axis currents held 0.4% of their range at 49 points, and the two-axis residuals fell to 0.44%.
   * - B3
     - The AC capacitances of a channel vary over about 12 mV either side of zero channel voltage (scratch AC probes of nand3_1 in hd at tt, not committed), and an unweighted least-squares charge puts what fails to close around a loop of cells into the smallest cells of a graded grid.
     - medium
     - Charge grids are graded next to the rails and next to u = 0, and each equation of the fit is weighted as a slope over the dual face it crosses.
     - reports/table_quality.md for the stage tables. In the scratch runs, the two-axis rotated branches of nand3_1 went from 2.35% at 97 points to 1.63 and 1.81% against the build's own sample, and inv_2's charge grid from 193 points to 49 in hd.
   * - B4
     - Taking the slowest side state point by point makes a transition table jump where two side states of equal delay cross. On o21ai_2 B1 at ff_100C_1v95 in hd, side states A1 A2 = 10 and 11 cross at a slew of 1.5 ns and 6.5 fF, with transitions of 282 and 228 ps, and the index reached 24 points (a scratch rerun of the refinement, not committed).
     - high
     - Each table holds one side state, the one whose delays on the kit's index add up to the most. build/summary.md gives the most by which a side state not taken is slower at a point of the kit's index.
     - tests/test_side_states.py (three side states in every order, crossing side states and the gap) and tests/test_stage.py::test_slowest_side_state. The largest gap in the CI build at 7183559 is 0.541 ps, o21ai_2 of hd at ff_100C_1v95.
   * - B5
     - The grid ends at -0.25 and 1.25 VDD, and on the kit's fastest ramp (10 ps) into its smallest load (0.5 fF) Miller feed-through carries outputs past it at ss_n40C_1v44. Scratch ngspice runs of the transistor netlist, not committed, take inv_2's output to -0.411 V in hd and -0.452 V in hdll, past -0.360 V.
     - high
     - None in the method. As the architecture has it, a solution outside the grid is an error. The arc is left out, and the cell with it where it has no other arc. Since B9 the grid is each table's own, so only inv_2, whose stage table ends at -0.25 VDD in v_out, is still left out at ss_n40C_1v44. The four arcs of a21oi_2 and o21ai_2 that B5 first left out, channel ends up to 5 mV past the box, read every table on its grid.
     - The rows of signoff/pending under hd:liberty and hdll:liberty, each with the excursion the engine and ngspice reached.
   * - B6
     - A check ramp that turns at its top failed in ngspice as timestep too small on some junction ramps of a21oi_2 and o21ai_2, and which ones changed with every maximum step and tolerance tried.
     - medium
     - The way up and the way down are two runs, each from its own operating point.
     - All 1125 ramp runs of ``ciwave check`` in CI.
   * - B7
     - mux2_1's core, tabulated for S with the select inverter inside its netlist, moves with S only through the complement where A0 is high and A1 low, since both paths that S gates directly are blocked. The inverter holds the complement at a rail over most of the sweep, so dI/dv_S is nearly zero and the held-out error referred to v_S reached 16 V at 257 points (a scratch build of hd at tt, not committed).
     - high
     - A stacked stage is tabulated on its own devices over its one switching gate. A gate that an inverter drives from that gate is driven as its ideal complement, VDD less the input, and a gate that the chain does not drive is held at its switch-level value for the side state. The engine still solves the complement from the select inverter.
     - tests/test_stages.py (the chain, the held levels and the complement of a mux-like netlist), and the 0.5 mV rule and ``ciwave check`` on every such table in CI.
   * - B8
     - The stage table of mux2_1's select inverter in hd misses the check between grid points by 2.77% at 193 points. Its narrow devices give an output-to-input capacitance that spans only 0.18 fF, and at v_out = 1.25 VDD its drain junction conducts, which the diffusion resistors make non-conservative as the architecture measured for device cores (a scratch build at tt, not committed).
     - medium
     - In a cell of several stages, a stage table whose charges still miss at 193 points keeps only its dc_current, as a stacked stage's table does, and the engine solves that stage from its device cores, resistors and junction tables, held to the 0.5 mV rule.
     - The dropped_charges entry of the table file and the 0.5 mV figure in build/summary.md. In the build at 00ee44c (reports/three_corners.md) hd's select inverter is solved this way at tt_025C_1v80 and ff_100C_1v95. Its table at ss_n40C_1v44 passes the build's check and misses ``ciwave check``'s own, so there mux2_1 is left out and listed (ciwave:check:sky130_fd_sc_hd__mux2_1/ss_n40C_1v44).
   * - B9
     - Checking every solved node against -0.25 to 1.25 VDD refuses mux2_1's S arc in hd at tt. The stack node between X2 and X4, held by leakage with A0 high, rises to 2.252 V as S rises in 10 ps, and ngspice's transient of the transistor netlist takes it to 2.259 V (a scratch run, not committed). No table is read off its grid there: its core reads m halfway to VPWR and its junction table runs to 1.5 VDD.
     - high
     - A run fails when it reads any table off that table's grid: a core at (v_g, u, m), a junction at its end's volts, a stage table at its input and output.
     - tests/test_stack_engine.py (a core read just past its u grid, and a node past -0.25 VDD whose tables stay on their grids) and tests/test_chain_engine.py (a stage table read past each edge).
   * - B10
     - The kit's netlists state different parameters. hd's SPICE gives W and L alone, and hdll's CDL adds m, mult, sa, sb and sd with the layout annotations topography, area and perim. Keeping sa, sb and sd makes hdll inv_2's fall delay at tt 5.8% longer and its rise delay 10.5% shorter, on a 100 ps ramp into 10 fF (a scratch run, not committed).
     - medium
     - plain.py keeps every parameter that sky130's FET subcircuits declare, as each netlist states it, drops the three annotations, and fails on any other parameter.
     - tests/test_plain.py (a CDL line of hdll inv_2, and a line with an unknown parameter).
