# Liberty samples

These files are generated. `ciwave build` wrote them, and `ciwave check` found no cell to take out at tt. They are copies of build/lib/ from that run. signoff's rebuilt check holds each of them to the file a fresh build writes.

| File | Library | Corner | Cells |
|---|---|---|---|
| ciwave_sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd | tt_025C_1v80 | inv_2, nand3_1 |
| ciwave_sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll | tt_025C_1v80 | inv_2, nand3_1 |

To renew them after a change to the method:

```
make build check && cp build/lib/ciwave_*.lib lib/
```
