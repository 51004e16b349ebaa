# Probes of the landed model

Made by `ciwave probes --report reports/probes.md` (ciwave/probes.py) at commit 019dc73, after `make build`, on the tables and netlists that build wrote. Each section is one probe of a case from the project's issues.

## Output charge of a stacked stage

nand3_1 with side inputs at 1, its 2-D capacitance fields taken by AC on a charge grid of 49 points and integrated as the tables of this release are. The charge check of the design allows a residual of 1%.

| Library | Arc | Grid | output_charge residual (%) | miller_charge residual (%) |
|---|---|---|---|---|
| hd | A-Y_B1_C1 | 49 | 2.13 | 0.04 |
| hd | B-Y_A1_C1 | 49 | 1.65 | 0.22 |
| hd | C-Y_A1_B1 | 49 | 4.11 | 0.22 |
| hdll | A-Y_B1_C1 | 49 | 2.08 | 0.04 |
| hdll | B-Y_A1_C1 | 49 | 1.65 | 0.20 |
| hdll | C-Y_A1_B1 | 49 | 4.05 | 0.20 |

## Pin capacitance and the input wiring

inv_2 pin A at tt, from the charge over the swing with the wiring capacitance matrix and from miller_charge alone.

| Library | With wiring (fF) | Devices alone (fF) | Wiring share (%) |
|---|---|---|---|
| hd | 4.701 | 4.113 | 12.5 |
| hdll | 5.083 | 4.447 | 12.5 |

## Output capacitance between grid points

inv_2 at tt along one line of v_in of its charge grid, ngspice AC at 1 MHz at every grid point and midpoint against the slope of output_charge.

| Library | v_in (V) | v_out (V) | ngspice (fF) | Slope at grid points (fF) | Slope at midpoints (fF) |
|---|---|---|---|---|---|
| hd | 0.3937 | 0.619 to 1.181 | 1.375 to 1.404 | 1.376 to 1.405 | 1.376 to 1.400 |
| hdll | 0.3937 | 0.619 to 1.181 | 1.434 to 1.465 | 1.435 to 1.467 | 1.435 to 1.461 |

## Piecewise-linear input at its corners

`nldm.ArcSystem.input` of a five-corner falling input, read at each corner.

| Corner (ps) | Waveform (V) | Read (V) |
|---|---|---|
| 0 | 1.800 | 1.800 |
| 10 | 1.500 | 1.500 |
| 30 | 1.000 | 1.000 |
| 60 | 0.600 | 0.600 |
| 100 | 0.000 | 0.000 |

## Output capacitance at the rails

inv_2 of hd at tt, v_in = 0.914 V, AC at 1 MHz 0.1 mV either side of each rail and on it.

| v_out (V) | Output capacitance (fF) |
|---|---|
| -0.0001 | 1.731 |
| 0.0000 | 1.975 |
| 0.0001 | 2.219 |
| 1.7999 | 2.858 |
| 1.8000 | 2.372 |
| 1.8001 | 1.886 |

## Current at zero drain-source voltage

inv_2 of hd at tt, v_in = 1.77 V, the second difference of the output current over a 1 mV DC sweep from -20 to 20 mV, averaged more than 5 mV either side of 0.

| Side | d2I/dv_out2 (mA/V2) |
|---|---|
| below 0 V | -0.028 |
| above 0 V | 1.990 |

## Model loading

An ngspice run of one resistor that loads the models of tt, 3 runs each, one at a time.

| Models | Least (s) | Most (s) |
|---|---|---|
| whole .lib section | 3.39 | 3.64 |
| kits.fet_models | 0.06 | 0.06 |

## Settling of the axis-swap fault's model

inv_2 of hd with its dc_current transposed, as tests/faults/swap_current_axes.patch builds it. Output voltages where the current is zero with the input held at each rail.

| v_in (V) | Settled v_out (V) |
|---|---|
| 0.0 | 1.263 |
| 1.8 | 0.352 |
