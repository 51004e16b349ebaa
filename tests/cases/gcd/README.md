# Routed gcd nets

These net files are ciwave's own extraction of nets from the flow's gcd design on sky130hd, placed and routed outside CI. `make_cases.py` wrote them, and CI reads them as they are.

## Commands

```
make -C /opt/orfs/flow DESIGN_CONFIG=/opt/orfs/flow/designs/sky130hd/gcd/config.mk WORK_HOME=/work/runs/gcd NUM_CORES=4
.venv/bin/python tests/cases/gcd/make_cases.py /work/runs/gcd/results/sky130hd/gcd/base
```

The flow ran with the design's own config.mk and took 3 min 13 s on 4 cores. `make_cases.py` reads 6_final.def and 6_final.gds, labels each chosen pin's mcon, and extracts the whole layout in one Magic run with ciwave/magic/net.tcl, which took 184 s. A second argument names a folder that keeps the Magic run, and a finished run there is read again without Magic.

## Selection

We take the ten nets of greatest routed length and then the five of greatest fanout not already taken, among the nets that our cut at the pins can handle.

- A net must have one cell output, cell inputs only and no top-level pin.
- Every pin must be on li1 and reached by exactly one mcon, because the cut is made at that mcon's label. 23 nets have a pin reached by two mcons or more, clknet_2_2__leaf_clk (fanout 10) among them.
- net_1, the tie-high net with the largest fanout (22) and the third greatest length (247 um), is left out because one of its pins is drawn on met1.
- _032_ (133 um) and _038_ fail in extraction, with no extresist node at a pin label, and net370 has no single route part joining its pins. The next nets by length took their places.

Routed wires carry no labels between junctions, so a straight wire is one resistor in these files.
