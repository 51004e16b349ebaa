# Proof

Written by `ciwave proof --library hd hdll --whole --draws 1 --report reports/proof.md` (ciwave/proof/study.py) at commit 469ee3e, in 1191 s on 6 cores, with seed 28 and 1 draw(s) of each waveform kind in each direction.

Each case drives a net from one arc of a cell in our tt Liberty, with the side state and input edge that each of the arc's tables holds. The reference is ngspice on the extracted netlists of the driver and of every receiver with the net's full RC and the whole `.lib` section. The model is our engine with the arc's current-source model driving the PRIMA model of the net, every load a port, and each receiver solved from its own tables with the same output load. A case passes when every delay and slew at the driver and at every load is within 5% of the reference or 2 ps, and any glitch before the final edge peaks within 5% of the swing of the reference's and crosses the output threshold in both runs or in neither. The worst case of an arc decides. Errors are model minus reference, in ps and percent, at the figure that uses most of that bound.

| Library | Cases | Arcs that pass |
|---|---|---|
| hd | 2520 | 14 of 14 |
| hdll | 2520 | 14 of 14 |

Each step runs for both libraries on one pool of workers.

| Step | Seconds |
|---|---|
| waveforms | 17 |
| reference | 540 |
| model | 505 |
| OpenSTA | 31 |
| split | 79 |

## hd

Histogram: proof_hd.png.

### Arcs

| Arc | Cases | Worst share | Worst case | Passes |
|---|---|---|---|---|
| a21oi_2/A1 | 168 | 0.17 | delay at node 0 off by +0.35 ps (+1.0%) against 35.00 ps, 0.17 times the bound, on lumped with the switches_twice input (rising, draw 0) | yes |
| a21oi_2/A2 | 168 | 0.16 | slew at node 2 off by +0.39 ps (+0.8%) against 48.24 ps, 0.16 times the bound, on n050 with the switches_twice input (rising, draw 0) | yes |
| a21oi_2/B1 | 168 | 0.54 | delay at node 3 off by +1.09 ps (+12.9%) against 8.42 ps, 0.54 times the bound, on n100 with the switches_twice input (rising, draw 0) | yes |
| buf_8/A | 168 | 0.15 | slew at node 0 off by -0.40 ps (-0.7%) against 54.49 ps, 0.15 times the bound, on n200 with the switches_twice input (rising, draw 0) | yes |
| inv_2/A | 168 | 0.18 | delay at node 2 off by +0.37 ps (+1.1%) against 32.26 ps, 0.18 times the bound, on _119___011_ with the switches_twice input (rising, draw 0) | yes |
| mux2_1/A0 | 168 | 0.31 | delay at node 0 off by +1.25 ps (+1.6%) against 80.68 ps, 0.31 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| mux2_1/A1 | 168 | 0.30 | delay at node 0 off by +1.28 ps (+1.5%) against 85.08 ps, 0.30 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| mux2_1/S | 336 | 0.23 | delay at node 0 off by +1.01 ps (+1.2%) against 86.41 ps, 0.23 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| nand3_1/A | 168 | 0.11 | delay at node 0 off by +0.32 ps (+0.5%) against 59.53 ps, 0.11 times the bound, on n020 with the switches_twice input (falling, draw 0) | yes |
| nand3_1/B | 168 | 0.10 | delay at node 0 off by +0.35 ps (+0.5%) against 70.38 ps, 0.10 times the bound, on n020 with the switches_twice input (falling, draw 0) | yes |
| nand3_1/C | 168 | 0.08 | delay at node 0 off by +0.32 ps (+0.4%) against 79.10 ps, 0.08 times the bound, on n020 with the switches_twice input (falling, draw 0) | yes |
| o21ai_2/A1 | 168 | 0.12 | slew at node 1 off by -0.27 ps (-0.6%) against 45.66 ps, 0.12 times the bound, on n050 with the switches_twice input (rising, draw 0) | yes |
| o21ai_2/A2 | 168 | 0.28 | slew at node 0 off by -0.55 ps (-1.5%) against 36.04 ps, 0.28 times the bound, on n050 with the switches_twice input (rising, draw 0) | yes |
| o21ai_2/B1 | 168 | 0.10 | delay at node 0 off by +0.22 ps (+0.5%) against 42.15 ps, 0.10 times the bound, on n020 with the glitch_remains input (rising, draw 0) | yes |

### Worst error by waveform kind and net

| Kind | Net | Cases | Delay | Slew | Delay, receivers as pin capacitances |
|---|---|---|---|---|---|
| off_grid_ramp | lumped | 30 | +0.04 (+0.1%) | -0.20 (-0.7%) | +7.11 (+4.4%) |
| off_grid_ramp | n1000 | 30 | +0.04 (+0.0%) | -0.11 (-0.2%) | +17.63 (+2.5%) |
| off_grid_ramp | clknet_2_1__leaf_clk | 30 | +0.06 (+0.0%) | -0.17 (-0.3%) | +65.07 (+12.3%) |
| off_grid_ramp | net197 | 30 | +0.06 (+0.0%) | -0.08 (-0.1%) | +123.21 (+11.9%) |
| off_grid_ramp | n020 | 30 | +0.07 (+0.2%) | -0.20 (-0.7%) | +7.32 (+7.1%) |
| off_grid_ramp | n050 | 30 | +0.03 (+0.1%) | -0.21 (-0.8%) | +11.20 (+8.2%) |
| off_grid_ramp | n100 | 30 | +0.04 (+0.0%) | -0.22 (-0.6%) | +25.90 (+11.2%) |
| off_grid_ramp | n200 | 30 | +0.03 (+0.0%) | -0.21 (-0.6%) | +19.56 (+7.2%) |
| off_grid_ramp | n500 | 30 | +0.03 (+0.0%) | -0.15 (-0.3%) | +13.07 (+3.0%) |
| off_grid_ramp | n2000 | 30 | +0.05 (+0.0%) | -0.04 (-0.1%) | +24.65 (+1.8%) |
| off_grid_ramp | net242 | 30 | +0.05 (+0.0%) | -0.19 (-0.3%) | +59.90 (+11.5%) |
| off_grid_ramp | net277 | 30 | +0.05 (+0.0%) | -0.18 (-0.4%) | +42.87 (+10.5%) |
| off_grid_ramp | net152 | 30 | +0.05 (+0.0%) | -0.18 (-0.4%) | +34.76 (+9.0%) |
| off_grid_ramp | _119___011_ | 30 | +0.06 (+0.1%) | -0.22 (-0.6%) | +39.63 (+13.5%) |
| slow_tail | lumped | 30 | +0.17 (+0.3%) | -0.12 (-0.4%) | +7.17 (+4.7%) |
| slow_tail | n1000 | 30 | +0.16 (+0.1%) | -0.06 (-0.1%) | +17.68 (+2.5%) |
| slow_tail | clknet_2_1__leaf_clk | 30 | +0.19 (+0.1%) | -0.10 (-0.2%) | +65.15 (+12.5%) |
| slow_tail | net197 | 30 | +0.20 (+0.1%) | -0.08 (-0.1%) | +123.26 (+12.0%) |
| slow_tail | n020 | 30 | +0.18 (+0.5%) | -0.13 (-0.5%) | +7.41 (+7.8%) |
| slow_tail | n050 | 30 | +0.16 (+0.4%) | -0.12 (-0.4%) | +11.25 (+8.6%) |
| slow_tail | n100 | 30 | +0.17 (+0.3%) | -0.14 (-0.4%) | +25.91 (+11.6%) |
| slow_tail | n200 | 30 | +0.15 (+0.2%) | -0.17 (-0.4%) | +19.61 (+7.4%) |
| slow_tail | n500 | 30 | +0.16 (+0.2%) | -0.09 (-0.2%) | +13.17 (+3.1%) |
| slow_tail | n2000 | 30 | +0.16 (+0.1%) | -0.07 (-0.1%) | +24.77 (+1.8%) |
| slow_tail | net242 | 30 | +0.18 (+0.1%) | -0.12 (-0.2%) | +59.96 (+11.7%) |
| slow_tail | net277 | 30 | +0.18 (+0.2%) | -0.12 (-0.3%) | +42.92 (+10.7%) |
| slow_tail | net152 | 30 | +0.18 (+0.2%) | -0.13 (-0.3%) | +34.79 (+9.2%) |
| slow_tail | _119___011_ | 30 | +0.18 (+0.2%) | -0.15 (-0.4%) | +39.63 (+13.8%) |
| glitch_remains | lumped | 30 | +0.26 (+0.7%) | -0.19 (-0.7%) | +7.28 (+5.3%) |
| glitch_remains | n1000 | 30 | +0.29 (+0.2%) | -0.05 (-0.1%) | +3.59 (+2.8%) |
| glitch_remains | clknet_2_1__leaf_clk | 30 | +0.32 (+0.3%) | -0.14 (-0.3%) | +14.46 (+13.1%) |
| glitch_remains | net197 | 30 | +0.25 (+0.2%) | -0.07 (-0.1%) | +26.73 (+12.5%) |
| glitch_remains | n020 | 30 | +0.25 (+1.1%) | -0.23 (-1.0%) | +7.41 (+9.3%) |
| glitch_remains | n050 | 30 | +0.23 (+0.7%) | -0.20 (-0.8%) | +11.35 (+10.0%) |
| glitch_remains | n100 | 30 | +0.27 (+0.6%) | -0.20 (-0.6%) | +5.99 (+12.7%) |
| glitch_remains | n200 | 30 | +0.28 (+0.5%) | -0.20 (-0.6%) | +4.55 (+8.2%) |
| glitch_remains | n500 | 30 | +0.28 (+0.3%) | -0.15 (-0.3%) | +2.88 (+3.4%) |
| glitch_remains | n2000 | 30 | +0.22 (+0.2%) | +0.53 (+0.0%) | +4.11 (+2.0%) |
| glitch_remains | net242 | 30 | +0.32 (+0.3%) | -0.15 (-0.3%) | +13.28 (+12.4%) |
| glitch_remains | net277 | 30 | +0.31 (+0.4%) | -0.17 (-0.4%) | +9.56 (+11.3%) |
| glitch_remains | net152 | 30 | +0.31 (+0.4%) | -0.17 (-0.4%) | +7.85 (+9.7%) |
| glitch_remains | _119___011_ | 30 | +0.30 (+0.5%) | -0.18 (-0.5%) | +39.80 (+14.7%) |
| two_slopes | lumped | 30 | +0.02 (+0.0%) | -0.16 (-0.5%) | +7.05 (+3.9%) |
| two_slopes | n1000 | 30 | -0.04 (-0.0%) | -0.07 (-0.1%) | +17.61 (+2.4%) |
| two_slopes | clknet_2_1__leaf_clk | 30 | +0.05 (+0.0%) | -0.15 (-0.3%) | +65.19 (+11.9%) |
| two_slopes | net197 | 30 | +0.04 (+0.0%) | -0.08 (-0.1%) | +123.32 (+11.7%) |
| two_slopes | n020 | 30 | +0.07 (+0.1%) | -0.24 (-1.0%) | +3.46 (+6.6%) |
| two_slopes | n050 | 30 | +0.03 (+0.0%) | -0.20 (-0.8%) | +11.06 (+7.1%) |
| two_slopes | n100 | 30 | +0.03 (+0.0%) | -0.24 (-0.7%) | +25.87 (+10.4%) |
| two_slopes | n200 | 30 | -0.05 (-0.0%) | -0.23 (-0.7%) | +19.55 (+6.8%) |
| two_slopes | n500 | 30 | -0.03 (-0.0%) | -0.16 (-0.3%) | +13.10 (+2.9%) |
| two_slopes | n2000 | 30 | +0.03 (+0.0%) | -0.03 (-0.0%) | +24.63 (+1.8%) |
| two_slopes | net242 | 30 | +0.05 (+0.0%) | -0.16 (-0.3%) | +60.00 (+11.1%) |
| two_slopes | net277 | 30 | +0.04 (+0.0%) | -0.19 (-0.4%) | +42.92 (+10.1%) |
| two_slopes | net152 | 30 | -0.03 (-0.0%) | -0.18 (-0.4%) | +34.79 (+8.6%) |
| two_slopes | _119___011_ | 30 | +0.04 (+0.0%) | -0.19 (-0.5%) | +39.66 (+12.7%) |
| upstream_net | lumped | 30 | +0.06 (+0.0%) | -0.06 (-0.1%) | +6.93 (+5.0%) |
| upstream_net | n1000 | 30 | +0.03 (+0.0%) | -0.06 (-0.1%) | +18.48 (+1.9%) |
| upstream_net | clknet_2_1__leaf_clk | 30 | +0.06 (+0.0%) | -0.11 (-0.2%) | +70.90 (+9.1%) |
| upstream_net | net197 | 30 | +0.06 (+0.0%) | -0.06 (-0.1%) | +126.19 (+9.6%) |
| upstream_net | n020 | 30 | +0.04 (+0.1%) | -0.09 (-0.2%) | +9.81 (+14.4%) |
| upstream_net | n050 | 30 | +0.05 (+0.0%) | -0.08 (-0.2%) | +12.14 (+10.8%) |
| upstream_net | n100 | 30 | +0.05 (+0.0%) | -0.12 (-0.2%) | +19.96 (+9.9%) |
| upstream_net | n200 | 30 | +0.04 (+0.0%) | -0.14 (-0.3%) | +13.78 (+5.9%) |
| upstream_net | n500 | 30 | +0.04 (+0.0%) | -0.12 (-0.2%) | +14.71 (+2.2%) |
| upstream_net | n2000 | 30 | +0.04 (+0.0%) | +0.59 (+0.0%) | +24.81 (+1.5%) |
| upstream_net | net242 | 30 | +0.04 (+0.0%) | -0.10 (-0.2%) | +65.41 (+8.5%) |
| upstream_net | net277 | 30 | +0.06 (+0.0%) | -0.09 (-0.2%) | +48.68 (+7.5%) |
| upstream_net | net152 | 30 | +0.06 (+0.0%) | -0.09 (-0.2%) | +19.90 (+6.5%) |
| upstream_net | _119___011_ | 30 | +0.05 (+0.0%) | -0.13 (-0.2%) | +26.24 (+10.6%) |
| switches_twice | lumped | 30 | +0.35 (+1.0%) | -0.30 (-0.6%) | +2.49 (+7.1%) |
| switches_twice | n1000 | 30 | +0.51 (+0.6%) | +0.38 (+0.2%) | +3.64 (+4.4%) |
| switches_twice | clknet_2_1__leaf_clk | 30 | +0.52 (+0.8%) | -0.16 (-0.3%) | +13.54 (+20.8%) |
| switches_twice | net197 | 30 | +0.56 (+0.3%) | -0.09 (-0.1%) | +26.13 (+16.0%) |
| switches_twice | n020 | 30 | +1.25 (+1.6%) | -0.33 (-1.7%) | +4.33 (+10.1%) |
| switches_twice | n050 | 30 | +1.16 (+1.0%) | -0.55 (-1.5%) | +9.12 (+9.6%) |
| switches_twice | n100 | 30 | +1.09 (+12.9%) | -0.33 (-0.7%) | +8.31 (+18.5%) |
| switches_twice | n200 | 30 | +0.51 (+2.9%) | -0.40 (-0.7%) | +6.36 (+11.2%) |
| switches_twice | n500 | 30 | +0.48 (+1.2%) | -0.51 (-0.6%) | +2.82 (+6.8%) |
| switches_twice | n2000 | 30 | +0.55 (+0.4%) | +0.42 (+0.1%) | +4.25 (+2.8%) |
| switches_twice | net242 | 30 | +0.52 (+0.8%) | -0.17 (-0.3%) | +12.44 (+19.9%) |
| switches_twice | net277 | 30 | +0.50 (+1.2%) | -0.40 (-0.5%) | +8.84 (+21.5%) |
| switches_twice | net152 | 30 | +0.49 (+1.3%) | -0.38 (-0.5%) | +7.35 (+18.6%) |
| switches_twice | _119___011_ | 30 | +0.47 (+2.2%) | -0.36 (-0.6%) | +12.83 (+19.7%) |

### OpenSTA beside, worst delay and slew error by waveform kind

OpenSTA is given each input's slew at the library's thresholds as its input transition. It times an *R_NET pi for rising outputs only, so falling outputs have no *R_NET figures.

| Calculator | SPEF | off_grid_ramp | slow_tail | glitch_remains | two_slopes | upstream_net | switches_twice |
|---|---|---|---|---|---|---|---|
| arnoldi | D_NET | +62.34 (+20.0%); +53.44 (+70.2%) | -24.25 (-17.8%); +49.74 (+63.4%) | +62.45 (+21.9%); +52.72 (+69.9%) | +98.93 (+87.6%); +50.99 (+116.5%) | -89.52 (-14.0%); +45.16 (+48.1%) | +58.59 (+142.3%); -158.19 (-85.9%) |
| arnoldi | R_NET | -1353.72 (-84.3%); -1893.10 (-90.7%) | -1392.41 (-87.9%); -992.66 (-90.9%) | -715.66 (-89.6%); -992.04 (-90.9%) | -1387.78 (-87.3%); -990.74 (-90.8%) | -1477.10 (-79.8%); -1890.83 (-90.6%) | -1272.01 (-88.8%); -992.06 (-90.9%) |
| ccs_ceff | D_NET | +39.68 (+13.5%); +59.76 (+24.1%) | -24.25 (-17.8%); -30.13 (-31.3%) | +9.31 (+15.3%); +59.73 (+24.2%) | +98.67 (+87.3%); +47.37 (+108.2%) | -84.61 (-13.2%); -96.27 (-27.5%) | +59.10 (+143.5%); -159.24 (-86.5%) |
| ccs_ceff | R_NET | +93.69 (+56.7%); -59.00 (-17.1%) | +85.33 (+55.1%); -30.11 (-31.3%) | +94.71 (+68.1%); -59.14 (-17.1%) | +150.12 (+81.4%); +9.49 (+37.1%) | +84.77 (+29.6%); -96.61 (-27.6%) | +141.31 (+147.2%); -93.08 (-49.7%) |
| dmp_ceff_elmore | D_NET | +39.68 (+13.5%); +59.76 (+24.1%) | -24.25 (-17.8%); -30.13 (-31.3%) | +9.31 (+15.3%); +59.73 (+24.2%) | +98.67 (+87.3%); +47.37 (+108.2%) | -84.61 (-13.2%); -96.27 (-27.5%) | +59.10 (+143.5%); -159.24 (-86.5%) |
| dmp_ceff_elmore | R_NET | +93.69 (+56.7%); -59.00 (-17.1%) | +85.33 (+55.1%); -30.11 (-31.3%) | +94.71 (+68.1%); -59.14 (-17.1%) | +150.12 (+81.4%); +9.49 (+37.1%) | +84.77 (+29.6%); -96.61 (-27.6%) | +141.31 (+147.2%); -93.08 (-49.7%) |
| dmp_ceff_two_pole | D_NET | +39.68 (+13.5%); -105.92 (-28.3%) | -24.25 (-17.8%); -30.13 (-31.3%) | +9.31 (+15.3%); -106.17 (-28.4%) | +98.67 (+87.3%); +47.37 (+108.2%) | -84.61 (-13.2%); -106.20 (-28.2%) | +59.10 (+143.5%); -159.27 (-86.5%) |
| dmp_ceff_two_pole | R_NET | +93.69 (+56.7%); -118.13 (-31.6%) | +85.33 (+55.1%); -118.24 (-31.6%) | +94.71 (+68.1%); -118.22 (-31.6%) | +150.12 (+81.4%); -117.31 (-31.4%) | +84.77 (+29.6%); -118.59 (-31.5%) | +141.31 (+147.2%); -93.08 (-49.7%) |
| lumped_cap | D_NET | +96.33 (+58.3%); -134.63 (-54.4%) | +87.97 (+56.8%); -135.42 (-54.6%) | +97.35 (+70.0%); -134.89 (-54.6%) | +259.73 (+100.4%); +50.54 (+115.5%) | +87.37 (+30.6%); -133.89 (-53.4%) | +143.94 (+150.0%); -158.37 (-86.0%) |
| lumped_cap | R_NET | +96.33 (+58.3%); -114.46 (-30.6%) | +87.97 (+56.8%); -114.49 (-30.6%) | +97.35 (+70.0%); -114.46 (-30.6%) | +152.76 (+82.9%); -113.42 (-30.3%) | +87.37 (+30.6%); -114.14 (-30.3%) | +143.94 (+150.0%); -90.09 (-48.1%) |
| prima | D_NET | +39.68 (+13.5%); +59.76 (+24.1%) | -24.25 (-17.8%); -30.13 (-31.3%) | +9.31 (+15.3%); +59.73 (+24.2%) | +98.67 (+87.3%); +47.37 (+108.2%) | -84.61 (-13.2%); -96.27 (-27.5%) | +59.10 (+143.5%); -159.24 (-86.5%) |
| prima | R_NET | +93.69 (+56.7%); -59.00 (-17.1%) | +85.33 (+55.1%); -30.11 (-31.3%) | +94.71 (+68.1%); -59.14 (-17.1%) | +150.12 (+81.4%); +9.49 (+37.1%) | +84.77 (+29.6%); -96.61 (-27.6%) | +141.31 (+147.2%); -93.08 (-49.7%) |

Each cell gives the delay error, then the slew error.

### Split of each arc's worst case

The worst figure of each arc's worst case, from each run against the reference. The engine's runs split the error into the reduction (full RC against PRIMA) and the receivers (pin capacitances against receivers). The transistor runs put the pi and PRIMA in place of the full RC. The converged run is the reference's own error.

| Arc | Figure | model, PRIMA and receivers | model, full RC and receivers | model, PRIMA and pin capacitances | transistors, PRIMA subcircuit | transistors, pi and Elmore poles | reference at reltol 1e-5, 8000 steps |
|---|---|---|---|---|---|---|---|
| a21oi_2/A1 | delay at node 0 on lumped, switches_twice | +0.35 (+1.0%) | +0.35 (+1.0%) | +2.49 (+7.1%) | not run | not run | +0.33 (+0.9%) |
| a21oi_2/A2 | slew at node 2 on n050, switches_twice | +0.39 (+0.8%) | +0.40 (+0.8%) | +4.58 (+9.5%) | +0.00 (+0.0%) | +4.25 (+8.8%) | +0.39 (+0.8%) |
| a21oi_2/B1 | delay at node 3 on n100, switches_twice | +1.09 (+12.9%) | +1.08 (+12.8%) | +7.10 (+84.4%) | +0.00 (+0.0%) | +6.44 (+76.5%) | +1.08 (+12.8%) |
| buf_8/A | slew at node 0 on n200, switches_twice | -0.40 (-0.7%) | -0.37 (-0.7%) | +4.64 (+8.5%) | +0.00 (+0.0%) | +5.20 (+9.5%) | -0.35 (-0.6%) |
| inv_2/A | delay at node 2 on _119___011_, switches_twice | +0.37 (+1.1%) | +0.37 (+1.1%) | +7.15 (+22.2%) | -0.00 (-0.0%) | +6.80 (+21.1%) | +0.35 (+1.1%) |
| mux2_1/A0 | delay at node 0 on n020, switches_twice | +1.25 (+1.6%) | +1.27 (+1.6%) | +4.00 (+5.0%) | +0.00 (+0.0%) | +2.76 (+3.4%) | +1.22 (+1.5%) |
| mux2_1/A1 | delay at node 0 on n020, switches_twice | +1.28 (+1.5%) | +1.30 (+1.5%) | +4.04 (+4.8%) | +0.00 (+0.0%) | +2.76 (+3.2%) | +1.24 (+1.5%) |
| mux2_1/S | delay at node 0 on n020, switches_twice | +1.01 (+1.2%) | +1.02 (+1.2%) | +3.71 (+4.3%) | +0.00 (+0.0%) | +2.70 (+3.1%) | +0.97 (+1.1%) |
| nand3_1/A | delay at node 0 on n020, switches_twice | +0.32 (+0.5%) | +0.32 (+0.5%) | +3.43 (+5.8%) | +0.00 (+0.0%) | +3.12 (+5.2%) | +0.28 (+0.5%) |
| nand3_1/B | delay at node 0 on n020, switches_twice | +0.35 (+0.5%) | +0.36 (+0.5%) | +3.02 (+4.3%) | +0.00 (+0.0%) | +2.69 (+3.8%) | +0.32 (+0.5%) |
| nand3_1/C | delay at node 0 on n020, switches_twice | +0.32 (+0.4%) | +0.33 (+0.4%) | +2.55 (+3.2%) | +0.00 (+0.0%) | +2.25 (+2.8%) | +0.30 (+0.4%) |
| o21ai_2/A1 | slew at node 1 on n050, switches_twice | -0.27 (-0.6%) | -0.28 (-0.6%) | +3.82 (+8.4%) | +0.00 (+0.0%) | +4.07 (+8.9%) | -0.28 (-0.6%) |
| o21ai_2/A2 | slew at node 0 on n050, switches_twice | -0.55 (-1.5%) | -0.55 (-1.5%) | +3.05 (+8.5%) | +0.00 (+0.0%) | +3.53 (+9.8%) | -0.55 (-1.5%) |
| o21ai_2/B1 | delay at node 0 on n020, glitch_remains | +0.22 (+0.5%) | +0.21 (+0.5%) | +2.96 (+7.0%) | -0.00 (-0.0%) | +2.76 (+6.6%) | +0.19 (+0.4%) |

No solved node read a table past its grid.

## hdll

Histogram: proof_hdll.png.

### Arcs

| Arc | Cases | Worst share | Worst case | Passes |
|---|---|---|---|---|
| a21oi_2/A1 | 168 | 0.23 | slew at node 0 off by +0.52 ps (+1.2%) against 44.45 ps, 0.23 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| a21oi_2/A2 | 168 | 0.12 | peak at node 1 off by +0.6% of the swing, 0.12 times the bound, on n020 with the switches_twice input (falling, draw 0) | yes |
| a21oi_2/B1 | 168 | 1.00 | delay at node 3 off by +2.00 ps (+43.5%) against 4.60 ps, 1.00 times the bound, on n100 with the switches_twice input (rising, draw 0) | yes |
| buf_8/A | 168 | 0.42 | slew at node 0 off by -1.01 ps (-2.1%) against 47.71 ps, 0.42 times the bound, on n050 with the switches_twice input (rising, draw 0) | yes |
| inv_2/A | 168 | 0.26 | slew at node 0 off by -0.51 ps (-1.3%) against 39.35 ps, 0.26 times the bound, on n050 with the switches_twice input (rising, draw 0) | yes |
| mux2_1/A0 | 168 | 0.24 | delay at node 0 off by +1.34 ps (+1.2%) against 110.18 ps, 0.24 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| mux2_1/A1 | 168 | 0.22 | delay at node 0 off by +1.30 ps (+1.1%) against 120.29 ps, 0.22 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| mux2_1/S | 336 | 0.14 | delay at node 0 off by +0.80 ps (+0.7%) against 117.67 ps, 0.14 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| nand3_1/A | 168 | 0.13 | delay at node 0 off by +0.46 ps (+0.6%) against 70.79 ps, 0.13 times the bound, on n020 with the switches_twice input (falling, draw 0) | yes |
| nand3_1/B | 168 | 0.11 | delay at node 0 off by +0.45 ps (+0.5%) against 82.95 ps, 0.11 times the bound, on n020 with the switches_twice input (falling, draw 0) | yes |
| nand3_1/C | 168 | 0.09 | delay at node 0 off by +0.41 ps (+0.4%) against 92.24 ps, 0.09 times the bound, on n020 with the switches_twice input (falling, draw 0) | yes |
| o21ai_2/A1 | 168 | 0.22 | slew at node 1 off by -0.43 ps (-1.1%) against 37.98 ps, 0.22 times the bound, on n020 with the switches_twice input (rising, draw 0) | yes |
| o21ai_2/A2 | 168 | 0.37 | delay at node 0 off by +0.74 ps (+5.2%) against 14.17 ps, 0.37 times the bound, on n050 with the switches_twice input (rising, draw 0) | yes |
| o21ai_2/B1 | 168 | 0.13 | delay at node 1 off by +0.37 ps (+0.7%) against 55.85 ps, 0.13 times the bound, on n020 with the glitch_remains input (falling, draw 0) | yes |

### Worst error by waveform kind and net

| Kind | Net | Cases | Delay | Slew | Delay, receivers as pin capacitances |
|---|---|---|---|---|---|
| off_grid_ramp | lumped | 30 | +0.04 (+0.1%) | -0.20 (-0.5%) | +8.35 (+5.3%) |
| off_grid_ramp | n1000 | 30 | +0.06 (+0.0%) | -0.12 (-0.1%) | +20.64 (+2.9%) |
| off_grid_ramp | clknet_2_1__leaf_clk | 30 | +0.08 (+0.1%) | -0.17 (-0.2%) | +77.21 (+14.3%) |
| off_grid_ramp | net197 | 30 | +0.09 (+0.0%) | -0.09 (-0.1%) | +145.70 (+13.8%) |
| off_grid_ramp | n020 | 30 | +0.08 (+0.2%) | -0.26 (-0.8%) | +8.56 (+8.6%) |
| off_grid_ramp | n050 | 30 | +0.04 (+0.1%) | -0.26 (-0.7%) | +12.91 (+9.6%) |
| off_grid_ramp | n100 | 30 | +0.06 (+0.1%) | -0.25 (-0.5%) | +29.75 (+12.9%) |
| off_grid_ramp | n200 | 30 | +0.04 (+0.1%) | -0.27 (-0.5%) | +22.79 (+8.4%) |
| off_grid_ramp | n500 | 30 | +0.05 (+0.1%) | -0.20 (-0.3%) | +14.89 (+3.5%) |
| off_grid_ramp | n2000 | 30 | +0.06 (+0.0%) | +0.96 (+0.0%) | +28.54 (+2.1%) |
| off_grid_ramp | net242 | 30 | +0.08 (+0.1%) | -0.19 (-0.2%) | +70.79 (+13.4%) |
| off_grid_ramp | net277 | 30 | +0.07 (+0.1%) | -0.23 (-0.4%) | +50.38 (+12.2%) |
| off_grid_ramp | net152 | 30 | +0.07 (+0.1%) | -0.20 (-0.3%) | +40.93 (+10.5%) |
| off_grid_ramp | _119___011_ | 30 | +0.08 (+0.1%) | -0.24 (-0.5%) | +46.37 (+15.5%) |
| slow_tail | lumped | 30 | +0.20 (+0.4%) | -0.10 (-0.3%) | +8.41 (+5.5%) |
| slow_tail | n1000 | 30 | +0.19 (+0.1%) | -0.09 (-0.1%) | +20.74 (+2.9%) |
| slow_tail | clknet_2_1__leaf_clk | 30 | +0.23 (+0.2%) | -0.16 (-0.2%) | +77.26 (+14.5%) |
| slow_tail | net197 | 30 | +0.24 (+0.1%) | -0.08 (-0.1%) | +145.83 (+13.8%) |
| slow_tail | n020 | 30 | +0.21 (+0.6%) | -0.20 (-0.6%) | +8.59 (+9.0%) |
| slow_tail | n050 | 30 | +0.18 (+0.4%) | -0.22 (-0.6%) | +12.94 (+10.0%) |
| slow_tail | n100 | 30 | +0.20 (+0.3%) | -0.25 (-0.5%) | +29.80 (+13.2%) |
| slow_tail | n200 | 30 | +0.18 (+0.3%) | -0.25 (-0.5%) | +22.87 (+8.6%) |
| slow_tail | n500 | 30 | +0.20 (+0.2%) | -0.15 (-0.2%) | +14.98 (+3.5%) |
| slow_tail | n2000 | 30 | +0.21 (+0.1%) | -0.07 (-0.1%) | +28.62 (+2.1%) |
| slow_tail | net242 | 30 | +0.23 (+0.2%) | -0.17 (-0.2%) | +70.88 (+13.5%) |
| slow_tail | net277 | 30 | +0.22 (+0.2%) | -0.19 (-0.3%) | +50.48 (+12.4%) |
| slow_tail | net152 | 30 | +0.21 (+0.2%) | -0.15 (-0.2%) | +41.01 (+10.6%) |
| slow_tail | _119___011_ | 30 | +0.22 (+0.3%) | -0.18 (-0.3%) | +46.44 (+15.9%) |
| glitch_remains | lumped | 30 | +0.32 (+0.9%) | -0.18 (-0.5%) | +8.56 (+6.1%) |
| glitch_remains | n1000 | 30 | +0.36 (+0.3%) | -0.11 (-0.1%) | +4.11 (+3.2%) |
| glitch_remains | clknet_2_1__leaf_clk | 30 | +0.40 (+0.3%) | -0.16 (-0.2%) | +16.98 (+15.0%) |
| glitch_remains | net197 | 30 | +0.33 (+0.2%) | -0.10 (-0.1%) | +31.26 (+14.3%) |
| glitch_remains | n020 | 30 | +0.29 (+1.4%) | -0.28 (-0.9%) | +8.69 (+10.6%) |
| glitch_remains | n050 | 30 | +0.31 (+1.0%) | -0.28 (-0.8%) | +13.09 (+11.1%) |
| glitch_remains | n100 | 30 | +0.34 (+0.7%) | -0.24 (-0.5%) | +6.83 (+14.3%) |
| glitch_remains | n200 | 30 | +0.34 (+0.6%) | -0.26 (-0.5%) | +5.27 (+9.5%) |
| glitch_remains | n500 | 30 | +0.36 (+0.4%) | -0.18 (-0.3%) | +3.65 (+3.8%) |
| glitch_remains | n2000 | 30 | +0.29 (+0.2%) | +0.95 (+0.0%) | +4.61 (+2.3%) |
| glitch_remains | net242 | 30 | +0.39 (+0.3%) | -0.18 (-0.2%) | +15.54 (+14.2%) |
| glitch_remains | net277 | 30 | +0.38 (+0.4%) | -0.22 (-0.4%) | +11.16 (+13.0%) |
| glitch_remains | net152 | 30 | +0.38 (+0.5%) | -0.20 (-0.3%) | +9.18 (+11.2%) |
| glitch_remains | _119___011_ | 30 | +0.38 (+0.6%) | -0.23 (-0.4%) | +10.43 (+16.7%) |
| two_slopes | lumped | 30 | +0.04 (+0.1%) | -0.21 (-0.6%) | +8.32 (+4.9%) |
| two_slopes | n1000 | 30 | +0.02 (+0.0%) | -0.13 (-0.1%) | +20.63 (+2.8%) |
| two_slopes | clknet_2_1__leaf_clk | 30 | +0.06 (+0.0%) | -0.18 (-0.2%) | +77.34 (+14.0%) |
| two_slopes | net197 | 30 | +0.06 (+0.0%) | -0.10 (-0.1%) | +145.81 (+13.6%) |
| two_slopes | n020 | 30 | +0.08 (+0.2%) | -0.33 (-0.9%) | +8.42 (+7.5%) |
| two_slopes | n050 | 30 | +0.04 (+0.1%) | -0.22 (-0.6%) | +12.84 (+8.7%) |
| two_slopes | n100 | 30 | +0.04 (+0.1%) | -0.26 (-0.6%) | +29.81 (+12.2%) |
| two_slopes | n200 | 30 | -0.04 (-0.0%) | -0.27 (-0.6%) | +22.85 (+8.1%) |
| two_slopes | n500 | 30 | +0.02 (+0.0%) | -0.22 (-0.3%) | +14.90 (+3.4%) |
| two_slopes | n2000 | 30 | +0.04 (+0.0%) | +0.89 (+0.0%) | +28.48 (+2.1%) |
| two_slopes | net242 | 30 | +0.05 (+0.0%) | -0.20 (-0.3%) | +70.92 (+13.1%) |
| two_slopes | net277 | 30 | +0.04 (+0.0%) | -0.21 (-0.3%) | +50.53 (+11.9%) |
| two_slopes | net152 | 30 | +0.03 (+0.0%) | -0.20 (-0.3%) | +41.04 (+10.2%) |
| two_slopes | _119___011_ | 30 | +0.04 (+0.0%) | -0.25 (-0.5%) | +46.52 (+15.0%) |
| upstream_net | lumped | 30 | +0.08 (+0.0%) | +0.58 (+0.2%) | +8.51 (+6.1%) |
| upstream_net | n1000 | 30 | +0.04 (+0.0%) | -0.07 (-0.1%) | +21.80 (+2.2%) |
| upstream_net | clknet_2_1__leaf_clk | 30 | +0.05 (+0.0%) | -0.11 (-0.1%) | +84.31 (+10.4%) |
| upstream_net | net197 | 30 | +0.06 (+0.0%) | +1.97 (+0.1%) | +149.43 (+11.0%) |
| upstream_net | n020 | 30 | +0.06 (+0.1%) | -0.21 (-0.3%) | +11.97 (+18.0%) |
| upstream_net | n050 | 30 | +0.08 (+0.0%) | -0.14 (-0.2%) | +14.49 (+12.8%) |
| upstream_net | n100 | 30 | +0.06 (+0.0%) | -0.15 (-0.2%) | +23.28 (+11.2%) |
| upstream_net | n200 | 30 | +0.04 (+0.0%) | -0.17 (-0.2%) | +16.40 (+6.9%) |
| upstream_net | n500 | 30 | +0.05 (+0.0%) | -0.12 (-0.1%) | +17.27 (+2.4%) |
| upstream_net | n2000 | 30 | +0.05 (+0.0%) | +0.93 (+0.0%) | +28.74 (+1.7%) |
| upstream_net | net242 | 30 | +0.06 (+0.0%) | -0.15 (-0.2%) | +77.53 (+9.7%) |
| upstream_net | net277 | 30 | +0.05 (+0.0%) | -0.13 (-0.2%) | +57.47 (+8.6%) |
| upstream_net | net152 | 30 | +0.05 (+0.0%) | -0.10 (-0.1%) | +23.74 (+7.5%) |
| upstream_net | _119___011_ | 30 | +0.05 (+0.0%) | -0.19 (-0.2%) | +31.03 (+12.0%) |
| switches_twice | lumped | 30 | +0.40 (+1.2%) | -1.08 (-1.9%) | +3.03 (+8.9%) |
| switches_twice | n1000 | 30 | +0.58 (+0.7%) | +0.62 (+0.3%) | +4.16 (+5.1%) |
| switches_twice | clknet_2_1__leaf_clk | 30 | +0.56 (+0.8%) | +0.62 (+0.4%) | +16.01 (+24.0%) |
| switches_twice | net197 | 30 | +0.61 (+0.4%) | -0.11 (-0.1%) | +30.64 (+18.3%) |
| switches_twice | n020 | 30 | +1.34 (+1.2%) | -0.63 (-1.7%) | +5.27 (+11.0%) |
| switches_twice | n050 | 30 | +0.74 (+5.2%) | -1.01 (-2.1%) | +5.10 (+34.6%) |
| switches_twice | n100 | 30 | +2.00 (+43.5%) | -1.50 (-2.4%) | +10.88 (+214.4%) |
| switches_twice | n200 | 30 | +0.56 (+3.3%) | +0.49 (+0.7%) | +7.53 (+13.2%) |
| switches_twice | n500 | 30 | +0.53 (+1.3%) | +0.54 (+0.4%) | +3.19 (+7.9%) |
| switches_twice | n2000 | 30 | +0.60 (+0.4%) | +0.64 (+0.1%) | +4.81 (+3.1%) |
| switches_twice | net242 | 30 | +0.55 (+0.9%) | +0.57 (+0.3%) | +14.65 (+23.0%) |
| switches_twice | net277 | 30 | +0.53 (+1.3%) | +0.48 (+0.4%) | +10.38 (+25.0%) |
| switches_twice | net152 | 30 | +0.52 (+1.3%) | +0.56 (+0.4%) | +8.69 (+22.0%) |
| switches_twice | _119___011_ | 30 | +0.50 (+2.3%) | +0.36 (+0.4%) | +15.22 (+22.8%) |

### OpenSTA beside, worst delay and slew error by waveform kind

OpenSTA is given each input's slew at the library's thresholds as its input transition. It times an *R_NET pi for rising outputs only, so falling outputs have no *R_NET figures.

| Calculator | SPEF | off_grid_ramp | slow_tail | glitch_remains | two_slopes | upstream_net | switches_twice |
|---|---|---|---|---|---|---|---|
| arnoldi | D_NET | +63.50 (+20.8%); +65.61 (+62.0%) | -20.05 (-19.5%); +63.49 (+58.9%) | +63.69 (+22.3%); +65.54 (+62.0%) | +93.12 (+91.5%); +57.21 (+114.8%) | +131.35 (+17.7%); +49.39 (+38.4%) | +59.82 (+151.4%); -205.26 (-85.0%) |
| arnoldi | R_NET | -1468.16 (-84.6%); -2680.58 (-90.1%) | -1499.72 (-87.7%); -1398.65 (-90.3%) | -768.84 (-89.0%); -1398.47 (-90.3%) | -1493.76 (-87.3%); -1398.48 (-90.3%) | -1682.41 (-79.4%); -2677.91 (-90.0%) | -1383.03 (-88.2%); -1398.49 (-90.3%) |
| ccs_ceff | D_NET | +46.45 (+15.6%); +83.58 (+25.2%) | -20.09 (-19.5%); -33.37 (-26.5%) | +10.70 (+17.2%); +83.46 (+25.2%) | +92.79 (+91.2%); +53.04 (+106.4%) | -102.54 (-15.3%); -129.28 (-30.5%) | +62.42 (+150.4%); -206.65 (-85.6%) |
| ccs_ceff | R_NET | +97.96 (+55.2%); -76.85 (-15.8%) | +90.74 (+53.2%); -33.31 (-26.4%) | +98.95 (+62.9%); -76.98 (-15.8%) | +155.15 (+80.2%); +8.12 (+22.7%) | +91.21 (+28.8%); -129.43 (-30.6%) | +155.74 (+148.7%); -8.73 (-15.2%) |
| dmp_ceff_elmore | D_NET | +46.45 (+15.6%); +83.58 (+25.2%) | -20.09 (-19.5%); -33.37 (-26.5%) | +10.70 (+17.2%); +83.46 (+25.2%) | +92.79 (+91.2%); +53.04 (+106.4%) | -102.54 (-15.3%); -129.28 (-30.5%) | +62.42 (+150.4%); -206.65 (-85.6%) |
| dmp_ceff_elmore | R_NET | +97.96 (+55.2%); -76.85 (-15.8%) | +90.74 (+53.2%); -33.31 (-26.4%) | +98.95 (+62.9%); -76.98 (-15.8%) | +155.15 (+80.2%); +8.12 (+22.7%) | +91.21 (+28.8%); -129.43 (-30.6%) | +155.74 (+148.7%); -8.73 (-15.2%) |
| dmp_ceff_two_pole | D_NET | +46.45 (+15.6%); -139.09 (-26.7%) | -20.09 (-19.5%); -138.24 (-26.5%) | +10.70 (+17.2%); -139.38 (-26.8%) | +92.79 (+91.2%); +53.04 (+106.4%) | -102.54 (-15.3%); -129.31 (-30.6%) | +62.42 (+150.4%); -206.74 (-85.6%) |
| dmp_ceff_two_pole | R_NET | +97.96 (+55.2%); -151.18 (-29.0%) | +90.74 (+53.2%); -151.29 (-29.0%) | +98.95 (+62.9%); -151.29 (-29.0%) | +155.15 (+80.2%); -150.40 (-28.8%) | +91.21 (+28.8%); -129.46 (-30.6%) | +155.74 (+148.7%); -159.16 (-30.1%) |
| lumped_cap | D_NET | +100.84 (+56.8%); -178.03 (-53.7%) | +93.61 (+54.9%); -178.46 (-53.8%) | +101.82 (+64.7%); -178.08 (-53.7%) | +242.69 (+98.5%); +56.49 (+113.3%) | +94.03 (+29.7%); -178.87 (-53.2%) | +63.21 (+157.0%); -205.49 (-85.1%) |
| lumped_cap | R_NET | +100.84 (+56.8%); -148.91 (-28.6%) | +93.61 (+54.9%); -148.92 (-28.6%) | +101.82 (+64.7%); -148.91 (-28.6%) | +158.02 (+81.7%); -148.09 (-28.4%) | +94.03 (+29.7%); -148.76 (-28.3%) | +158.61 (+151.4%); -156.79 (-29.6%) |
| prima | D_NET | +46.45 (+15.6%); +83.58 (+25.2%) | -20.09 (-19.5%); -33.37 (-26.5%) | +10.70 (+17.2%); +83.46 (+25.2%) | +92.79 (+91.2%); +53.04 (+106.4%) | -102.54 (-15.3%); -129.28 (-30.5%) | +62.42 (+150.4%); -206.65 (-85.6%) |
| prima | R_NET | +97.96 (+55.2%); -76.85 (-15.8%) | +90.74 (+53.2%); -33.31 (-26.4%) | +98.95 (+62.9%); -76.98 (-15.8%) | +155.15 (+80.2%); +8.12 (+22.7%) | +91.21 (+28.8%); -129.43 (-30.6%) | +155.74 (+148.7%); -8.73 (-15.2%) |

Each cell gives the delay error, then the slew error.

### Split of each arc's worst case

The worst figure of each arc's worst case, from each run against the reference. The engine's runs split the error into the reduction (full RC against PRIMA) and the receivers (pin capacitances against receivers). The transistor runs put the pi and PRIMA in place of the full RC. The converged run is the reference's own error.

| Arc | Figure | model, PRIMA and receivers | model, full RC and receivers | model, PRIMA and pin capacitances | transistors, PRIMA subcircuit | transistors, pi and Elmore poles | reference at reltol 1e-5, 8000 steps |
|---|---|---|---|---|---|---|---|
| a21oi_2/A1 | slew at node 0 on n020, switches_twice | +0.52 (+1.2%) | +0.57 (+1.3%) | +2.63 (+5.9%) | +0.00 (+0.0%) | +2.27 (+5.1%) | +0.51 (+1.2%) |
| a21oi_2/A2 | peak at node 1 on n020, switches_twice | +0.6% of the swing | +0.6% of the swing | -0.4% of the swing | +0.0% of the swing | -0.9% of the swing | +0.6% of the swing |
| a21oi_2/B1 | delay at node 3 on n100, switches_twice | +2.00 (+43.5%) | +1.99 (+43.3%) | +10.79 (+234.7%) | +0.00 (+0.1%) | +10.17 (+221.2%) | +1.99 (+43.2%) |
| buf_8/A | slew at node 0 on n050, switches_twice | -1.01 (-2.1%) | -1.00 (-2.1%) | +4.46 (+9.4%) | -0.00 (-0.0%) | +6.27 (+13.1%) | -0.91 (-1.9%) |
| inv_2/A | slew at node 0 on n050, switches_twice | -0.51 (-1.3%) | -0.49 (-1.3%) | -1.51 (-3.8%) | -0.32 (-0.8%) | -1.14 (-2.9%) | -0.62 (-1.6%) |
| mux2_1/A0 | delay at node 0 on n020, switches_twice | +1.34 (+1.2%) | +1.35 (+1.2%) | +3.85 (+3.5%) | -0.00 (-0.0%) | +2.53 (+2.3%) | +1.29 (+1.2%) |
| mux2_1/A1 | delay at node 0 on n020, switches_twice | +1.30 (+1.1%) | +1.32 (+1.1%) | +3.85 (+3.2%) | -0.00 (-0.0%) | +2.56 (+2.1%) | +1.25 (+1.0%) |
| mux2_1/S | delay at node 0 on n020, switches_twice | +0.80 (+0.7%) | +0.81 (+0.7%) | +3.32 (+2.8%) | -0.00 (-0.0%) | +2.54 (+2.2%) | +0.76 (+0.6%) |
| nand3_1/A | delay at node 0 on n020, switches_twice | +0.46 (+0.6%) | +0.46 (+0.7%) | +3.14 (+4.4%) | -0.00 (-0.0%) | +2.72 (+3.8%) | +0.41 (+0.6%) |
| nand3_1/B | delay at node 0 on n020, switches_twice | +0.45 (+0.5%) | +0.46 (+0.6%) | +2.54 (+3.1%) | -0.00 (-0.0%) | +2.12 (+2.6%) | +0.41 (+0.5%) |
| nand3_1/C | delay at node 0 on n020, switches_twice | +0.41 (+0.4%) | +0.42 (+0.5%) | +2.12 (+2.3%) | -0.00 (-0.0%) | +1.75 (+1.9%) | +0.36 (+0.4%) |
| o21ai_2/A1 | slew at node 1 on n020, switches_twice | -0.43 (-1.1%) | -0.41 (-1.1%) | +1.94 (+5.1%) | -0.00 (-0.0%) | +2.18 (+5.7%) | -0.42 (-1.1%) |
| o21ai_2/A2 | delay at node 0 on n050, switches_twice | +0.74 (+5.2%) | +0.74 (+5.2%) | +5.09 (+36.0%) | +0.01 (+0.0%) | +4.71 (+33.3%) | +0.74 (+5.2%) |
| o21ai_2/B1 | delay at node 1 on n020, glitch_remains | +0.37 (+0.7%) | +0.38 (+0.7%) | +2.20 (+3.9%) | +0.01 (+0.0%) | +1.87 (+3.4%) | +0.31 (+0.6%) |

No solved node read a table past its grid.
