# ciwave

ciwave characterises standard cells as current-source models and writes Liberty from them. Each stage of a cell is tabulated in ngspice as a static output current I(v_in, v_out) with its output charge and Miller charge, on cells that Magic extracts from the kit's layout. A batched TR-BDF2 engine drives a lumped load from those tables, and the NLDM delay and transition tables come from the engine. The design is in doc/ and in the architecture notes the project started from.

This release characterises inv_2, nand3_1, a21oi_2, o21ai_2, mux2_1 and buf_8 of sky130_fd_sc_hd and sky130_fd_sc_hdll at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, checks every table against ngspice and writes Liberty at all three corners. Only tt_025C_1v80 is signed off and shipped. At ss and ff the kit median exceeds the specification's 10% in both libraries while every arc that signoff simulates agrees with ngspice, so those corners are dropped. The kit's own netlists of inv_2 and nand3_1, which `ciwave median` runs in ngspice, miss the kit's tables by a median of 13.73% (hd) and 16.60% (hdll) at ss and 14.84% and 10.91% at ff, against 8.66% and 11.66% at tt. At each of those corners the signed error of one table kind moves 13.1 to 22.5 points from its tt value (reports/kit_median.md), so the kit's tables part from ngspice there without any model of ours. The transistors of the stacked cells are built from device cores, the kit's diffusion resistors and a junction table at each channel end, and the engine solves their stack nodes and channel ends. In buf_8 and mux2_1 it solves the nets between stages too, each arc through its chain of stages. Cells share a core wherever model, W, L and fingers agree, in both libraries. It also extracts RC nets with Magic, reduces them to a pi with Elmore loads and to PRIMA models, compares both with the full RC in ngspice, and writes SPEF that OpenSTA reads. The proof drives those nets from every arc of the tt Liberty in the engine, with our cells as receivers, and holds each case to the transistor netlists with the full RC in ngspice within 5% or 2 ps, on six kinds of input waveform, with OpenSTA's figures beside (reports/proof.md). signoff/pending lists everything else.

## Set-up

On a fresh machine, from the project root:

```
make            # both libraries at every corner for the cells built so far: build/lib/ and build/summary.md
make nets       # the nets study: build/nets/ and build/nets/report.md
make proof      # the proof's CI sample: build/proof/report.md and a histogram per library
make test       # the build, the table checks, the nets study, the proof sample, the kit netlists' median,
                # the unit tests, then signoff on both libraries
```

`make` creates `.venv` with Python 3.11 and installs the package into it. The `ciwave` command is then `.venv/bin/ciwave`. `make test` builds first, because some tests read the netlists and tables that the build wrote.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 | the package, with numpy, scipy, numba (the engine's compiled loops), spicelib, liberty-parser, tqdm, matplotlib and klayout |
| ngspice | every current, capacitance, truth table and check in the project |
| Magic | flat C-only extraction of each cell, and RC extraction of nets, from the kit's GDS |
| OpenSTA (`sta`) | reads our SPEF with the Liberty and reports its capacitance and Elmore delays, and times the proof's cases beside it |
| sky130A in `$PDK_ROOT` (default /opt/pdk) | models (libs.tech/combined), GDS, netlists and Liberty of both libraries |
| signoff | the project's sign-off |

signoff is the sign-off. Its configurations are signoff/hd.toml and signoff/hdll.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Commands

| Command | Does |
|---|---|
| `ciwave build` | extract, take the function from a DC truth table, tabulate, write tables and Liberty |
| `ciwave build --library hd --corner tt_025C_1v80 --cell inv_2` | the same for a chosen part, every given cell at every given corner |
| `ciwave build --report reports/three_corners.md` | the whole build, and the committed copy of its summary |
| `ciwave tables --corner ss_n40C_1v44` | extract and tabulate only, with no Liberty |
| `ciwave check` | the quality checks of every table of the build against ngspice; a cell whose tables fail is taken out of its Liberty |
| `ciwave check ... --report reports/table_quality.md` | the same, and the committed report |
| `ciwave nets` | lay out and extract the generated nets, reduce them with the routed ones, compare with ngspice, write SPEF and read it with OpenSTA; needs the Liberty of `ciwave build` |
| `ciwave nets --report reports/nets.md` | the same, and the committed report |
| `ciwave proof` | the proof's CI sample: every arc of both tt Liberty files into four nets with our cells as receivers, one waveform of each kind in each direction, against ngspice, with OpenSTA beside; takes an arc that misses out of the tt Liberty; needs `ciwave build` and `ciwave nets` |
| `ciwave proof --whole --report reports/proof.md` | the whole study, every generated net and six routed ones with three draws of each kind, the split of each arc's worst case, and the committed report with reports/proof_hd.png and reports/proof_hdll.png; not part of `make test` |
| `ciwave median --report reports/kit_median.md` | signoff's kit median of each library and corner from its report.json, beside the median of the kit's own netlists in ngspice; needs a signoff run whose configuration lists every corner's Liberty |
| `ciwave median --plain` | the kit's own netlists alone, as `make test` runs it |
| `ciwave bench --report reports/engine_speed.md` | the engine's time a case on one core for inv_2 and nand3_1 at batches of 25, 100 and 400, against ngspice's transient of the transistor netlist; needs the tables of `ciwave build`, and is not part of `make test` |
| `ciwave probes --report reports/probes.md` | the probes of the landed model at tt that signoff/pending and doc/ quote, on inv_2 and nand3_1 of both libraries; needs the tables of `ciwave build` |

Corners and cells are read from signoff/hd.limits.toml and signoff/hdll.limits.toml, which are locked copies of the specification.

## Outputs

| Path | Contents |
|---|---|
| build/extracted/LIBRARY/CELL.spice | Magic netlist, flat, C only, in the kit's port order |
| build/csm/LIBRARY/CELL__CORNER.json | dc_current, output_charge, miller_charge and the capacitance matrix of each arc, with the wiring capacitance matrix; for a stacked stage, its branches, and each device's core, diffusion resistors, junction tables and decomposition figures |
| build/csm/cores/CORNER/CORE.npz | a device core's currents and charges over (v_g, u, m), with its grids and check figures |
| build/lib/ciwave_LIBRARY__CORNER.lib | Liberty NLDM |
| build/summary.md | grid, run counts, held-out error, decomposition figures, indexes, pin capacitance, and the engine's seconds and cases of each cell |
| build/tables.md | the same for `ciwave tables`, with no Liberty figures |
| build/check/report.md | the table checks, as reports/table_quality.md |
| build/nets/extracted/LIBRARY/NET.spice | generated net, RC from driver pin to load pins, with NET.gds beside it |
| build/nets/SET/nets_SET.spef, nets_SET_pi.spef, nets_SET.v | *D_NET and *R_NET SPEF and the Verilog that OpenSTA reads them with |
| build/nets/report.md | the nets study, as reports/nets.md |
| build/proof/report.md, proof_LIBRARY.png | the proof, as reports/proof.md, with one histogram of signed errors per library |
| build/proof/LIBRARY/NET/ | the Verilog, *D_NET and *R_NET SPEF that OpenSTA times each arc's cases with |
| lib/ | committed Liberty samples, see lib/README.md |
| reports/ | committed short reports |

A cell whose model fails in the engine is left out of the Liberty, and its row in build/summary.md says why. A cell whose tables fail `ciwave check` is left out too, and the check's report names the table and the figure.

An arc whose engine run fails, for instance because a solution reads a table off its grid, is left out of its cell, which stays in with its other arcs and every pin capacitance. Its row in build/summary.md gives the reason, and `ciwave build` fails unless signoff/pending lists it as `ciwave:left_out:CELL/CORNER/PIN`. Signoff only notes a missing arc, so that row is our own record of it.

## Layout

| Path | Contents |
|---|---|
| ciwave/ | kits (models and core cards), spice (runner), decks (ngspice templates), magic (extraction scripts), tcl (OpenSTA script), extract, netlist, logic, stages (a cell's stages and the chain of each arc), branches (a stage split into branches), devices (a stacked stage as a circuit of cores, resistors and junctions), decomposition, check, engine, kernels (every compiled loop), measure, nldm, liberty, build, bench, median (the kit median report), plain (the kit's own netlists against its tables), probes, cli |
| ciwave/tables/ | grids (grids, splines and pair coordinates), charge (charge fit), stage (stage tables), cores (device cores), junctions, resistors, basis (a bank of tables for the compiled B-spline loops) |
| ciwave/nets/ | layout, extract, rc (reading and moments), reduce, drive (engine loads), compare, spef, opensta, study |
| ciwave/proof/ | cases (nets, receivers and the arcs of the Liberty), waveforms, reference (ngspice decks), model (the engine's system of driver, net and receivers), figures (measurement and the bound), timer (OpenSTA), realise (PRIMA and pi as subcircuits), report, study |
| signoff/ | sign-off configurations, locked limits, pending |
| tests/ | unit tests, tests/cases (generated nets, routed gcd nets, the proof's nets and receivers), tests/fixtures, tests/faults |
| doc/ | method notes and doc/design_review.rst |
