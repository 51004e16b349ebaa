# Kit median

Made by `ciwave median --library hd hdll --report reports/kit_median.md` (ciwave/median.py and ciwave/plain.py) at commit 019dc73. Signoff's medians come from the report.json that signoff writes for each library under build/signoff. `make signoff` judges tt alone, so the figures of the dropped corners come from a signoff run whose configuration lists every corner's Liberty. The plain netlist medians come from the ngspice runs of the same command.

Signoff's reference check takes the median error of our delays and slews against the kit's tables of each corner. The specification bounds it by [limits] reference_extracted_pct, and a corner over that bound is dropped from the Liberty. The arcs column counts signoff's items of that corner that agree with its own ngspice runs within [limits] arc_error_pct or arc_error_ps.

| Library | Corner | Signoff median (%) | Plain netlist median (%) | Limit (%) | Verdict | Arcs items passed |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 5.4628 | 8.66 | 10 | within the limit | 134 of 134 |
| hd | ss_n40C_1v44 | 12.1079 | 13.73 | 10 | over the limit: dropped from the Liberty | 90 of 90 |
| hd | ff_100C_1v95 | 19.7093 | 14.84 | 10 | over the limit: dropped from the Liberty | 125 of 125 |
| hdll | tt_025C_1v80 | 5.0796 | 11.66 | 10 | within the limit | 134 of 134 |
| hdll | ss_n40C_1v44 | 12.7453 | 16.60 | 10 | over the limit: dropped from the Liberty | 125 of 125 |
| hdll | ff_100C_1v95 | 11.9204 | 10.91 | 10 | over the limit: dropped from the Liberty | 134 of 134 |

Signoff's own verdict on each library:

- hd: FAIL
- hdll: FAIL

## Plain netlists

The plain netlist median is the median error of the kit's own netlists against the kit's tables, so it shows how far the tables lie from ngspice before any model of ours enters.

- The sample is arc A of inv_2 and A of nand3_1, with the side state that ngspice's operating points of the netlist sensitise, at the first, middle and last point of both kit indexes, for both input edges. That gives 72 delays and slews for each library and corner.
- The netlist is the kit's SPICE or CDL with the parameters that the FET models declare. CDL's layout annotations are dropped.
- The deck (ciwave/decks/plain_ramp.sp) loads the whole `.lib` section of the corner and keeps ngspice's default tolerances with gear integration. It drives a straight ramp set by the kit's slew thresholds and slew_derate_from_library, and measures at the kit's thresholds.
- Each error is (ngspice - kit) / kit, and the median is taken of their sizes. A delay near zero gives a large error, which the median takes as it is.

Signed medians of each table kind (%):

| Library | Corner | Plain netlist median (%) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 8.66 | +7.1 | -4.0 | +0.2 | -2.6 |
| hd | ss_n40C_1v44 | 13.73 | +2.5 | -26.5 | -7.7 | -20.0 |
| hd | ff_100C_1v95 | 14.84 | +17.1 | +7.8 | +19.3 | -1.1 |
| hdll | tt_025C_1v80 | 11.66 | -10.2 | +1.1 | -7.1 | -1.9 |
| hdll | ss_n40C_1v44 | 16.60 | -15.5 | -17.4 | -17.0 | -14.0 |
| hdll | ff_100C_1v95 | 10.91 | -3.9 | +14.2 | -0.1 | +0.4 |

## Input driver

The kit's Liberty names the input driver of its characteriser in driver_model. Our deck drives a straight ramp in every library. A predriver's waveform departs from a ramp more as the slew grows, so where the kit used one, its delays would part from the plain netlist's more at the last slew than at the first. The table gives the median size of the delay errors at each index position.

| Library | driver_model | Corner | First slew (%) | Middle slew (%) | Last slew (%) | First load (%) | Middle load (%) | Last load (%) |
|---|---|---|---|---|---|---|---|---|
| hd | ramp | tt_025C_1v80 | 9.4 | 6.7 | 10.2 | 24.7 | 6.2 | 8.0 |
| hd | ramp | ss_n40C_1v44 | 22.3 | 14.5 | 12.5 | 32.0 | 13.4 | 12.0 |
| hd | ramp | ff_100C_1v95 | 19.5 | 14.6 | 16.9 | 13.8 | 12.5 | 24.0 |
| hdll | snps_predriver | tt_025C_1v80 | 12.0 | 9.5 | 12.7 | 24.6 | 7.1 | 5.9 |
| hdll | snps_predriver | ss_n40C_1v44 | 21.9 | 15.1 | 12.6 | 31.6 | 17.1 | 10.1 |
| hdll | snps_predriver | ff_100C_1v95 | 11.9 | 11.9 | 27.1 | 21.8 | 8.6 | 9.3 |

Growth of the delay error from the first slew to the last, in points:

| Library | Corner | Growth | Ramp-driven libraries | Grows, and more than every ramp library |
|---|---|---|---|---|
| hdll | tt_025C_1v80 | +0.6 | hd +0.8 | no |
| hdll | ss_n40C_1v44 | -9.4 | hd -9.8 | no |
| hdll | ff_100C_1v95 | +15.2 | hd -2.6 | yes |

We have not simulated a predriver waveform, so this compares libraries, not waveforms. A growth beyond the ramp libraries' is a difference that a predriver would explain, not a proof of one.
