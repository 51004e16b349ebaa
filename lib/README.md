# Liberty samples

These files are generated. `ciwave build` wrote them, and `ciwave check` then took no cell out. They are copies of build/lib/ from that run. signoff's rebuilt check holds each of them to the file a fresh build writes.

| File | Library | Corner | Cells |
|---|---|---|---|
| ciwave_sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd | tt_025C_1v80 | inv_2, nand3_1, a21oi_2, o21ai_2, mux2_1, buf_8 |
| ciwave_sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll | tt_025C_1v80 | inv_2, nand3_1, a21oi_2, o21ai_2, mux2_1, buf_8 |

The build also writes ss_n40C_1v44 and ff_100C_1v95. Their kit median exceeds 10% in both libraries (reports/kit_median.md), so they are dropped and not kept here. signoff/pending lists them with their medians.

To renew them after a change to the method:

```
make build check && cp build/lib/ciwave_*__tt_025C_1v80.lib lib/
```
