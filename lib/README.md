# Liberty samples

These files are generated. `ciwave build` wrote them, and `ciwave check` then took no cell out. They are copies of build/lib/ from that run. signoff's rebuilt check holds each of them to the file a fresh build writes.

| File | Library | Corner | Cells | Arcs left out |
|---|---|---|---|---|
| ciwave_sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd | tt_025C_1v80 | inv_2, nand3_1, a21oi_2, o21ai_2 | |
| ciwave_sky130_fd_sc_hd__ss_n40C_1v44.lib | sky130_fd_sc_hd | ss_n40C_1v44 | nand3_1, a21oi_2, o21ai_2 | o21ai_2 B1 |
| ciwave_sky130_fd_sc_hd__ff_100C_1v95.lib | sky130_fd_sc_hd | ff_100C_1v95 | nand3_1, a21oi_2, o21ai_2 | |
| ciwave_sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll | tt_025C_1v80 | inv_2, nand3_1, a21oi_2, o21ai_2 | |
| ciwave_sky130_fd_sc_hdll__ss_n40C_1v44.lib | sky130_fd_sc_hdll | ss_n40C_1v44 | nand3_1, a21oi_2, o21ai_2 | a21oi_2 B1, o21ai_2 B1 |
| ciwave_sky130_fd_sc_hdll__ff_100C_1v95.lib | sky130_fd_sc_hdll | ff_100C_1v95 | inv_2, nand3_1, a21oi_2, o21ai_2 | o21ai_2 A2 |

The cells and arcs left out stand in signoff/pending with their measured figures.

To renew them after a change to the method:

```
make build check && cp build/lib/ciwave_*.lib lib/
```
