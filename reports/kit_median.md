# Kit median

Made by `ciwave median --library hd hdll --report reports/kit_median.md` (ciwave/median.py) at commit e83c887, from the report.json that signoff writes for each library under build/signoff. `make signoff` judges tt alone, so the figures of the dropped corners come from a signoff run whose configuration lists every corner's Liberty.

Signoff's reference check takes the median error of our delays and slews against the kit's tables of each corner. The specification bounds it by [limits] reference_extracted_pct, and a corner over that bound is dropped from the Liberty.

The arcs column counts signoff's items of that corner that agree with its own ngspice runs within [limits] arc_error_pct or arc_error_ps.

| Library | Corner | Kit median (%) | Limit (%) | Verdict | Arcs items passed |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 5.4628 | 10 | within the limit | 134 of 134 |
| hd | ss_n40C_1v44 | 12.1079 | 10 | over the limit: dropped from the Liberty | 90 of 90 |
| hd | ff_100C_1v95 | 19.7093 | 10 | over the limit: dropped from the Liberty | 125 of 125 |
| hdll | tt_025C_1v80 | 5.0796 | 10 | within the limit | 134 of 134 |
| hdll | ss_n40C_1v44 | 12.7453 | 10 | over the limit: dropped from the Liberty | 125 of 125 |
| hdll | ff_100C_1v95 | 11.9204 | 10 | over the limit: dropped from the Liberty | 134 of 134 |

Signoff's own verdict on each library:

- hd: FAIL
- hdll: FAIL
