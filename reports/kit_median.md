# Kit median

Made by `ciwave median --library hd hdll --report reports/kit_median.md` (ciwave/median.py) at commit 262a157, from the report.json that `make signoff` writes for each library under build/signoff.

Signoff's reference check takes the median error of our delays and slews against the kit's tables of each corner. The specification bounds it by [limits] reference_extracted_pct, and a corner over that bound is dropped from the Liberty.

The arcs column counts signoff's items of that corner that agree with its own ngspice runs within [limits] arc_error_pct or arc_error_ps.

| Library | Corner | Kit median (%) | Limit (%) | Verdict | Arcs items passed |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 5.0576 | 10 | within the limit | 90 of 90 |
| hd | ss_n40C_1v44 | 11.9135 | 10 | over the limit: dropped from the Liberty | 73 of 73 |
| hd | ff_100C_1v95 | 20.6848 | 10 | over the limit: dropped from the Liberty | 81 of 81 |
| hdll | tt_025C_1v80 | 4.4945 | 10 | within the limit | 90 of 90 |
| hdll | ss_n40C_1v44 | 13.0804 | 10 | over the limit: dropped from the Liberty | 65 of 65 |
| hdll | ff_100C_1v95 | 11.8358 | 10 | over the limit: dropped from the Liberty | 82 of 82 |

Signoff's own verdict on each library:

- hd: FAIL
- hdll: FAIL
