# busx: utilisation sweep

`border-shift block busx --sweep`: each point is a full run (synthesis, floorplan, placement, CTS, routing, fill, merge) with NUM_CORES=2, 2 points at a time on a 8-core machine; clean = 0 detailed-routing DRC violations and the merged GDS clean in Magic (full) and the kit's KLayout deck. Runtime is the wall time of the point, including those checks (points ran in parallel, so they share the machine).

## core-boundary

Liberty: bs_core_boundary__tt_025C_1v80_lv1v25.lib, bs_core_boundary__ss_025C_1v80_lv1v25.lib.

Highest clean utilisation: **0.8** (222 s).

| utilisation | result | runtime (s) |
|---|---|---|
| 0.55 | clean: 0 route DRC, Magic and KLayout clean | 166 |
| 0.6 | clean: 0 route DRC, Magic and KLayout clean | 159 |
| 0.65 | clean: 0 route DRC, Magic and KLayout clean | 204 |
| 0.7 | clean: 0 route DRC, Magic and KLayout clean | 201 |
| 0.75 | clean: 0 route DRC, Magic and KLayout clean | 317 |
| 0.8 | clean: 0 route DRC, Magic and KLayout clean | 222 |
| 0.85 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/core-boundary/block/busx-u85.failed.log) | 36 |
| 0.9 | FAIL: flow failed: ORFS place failed: [ERROR GPL-0301] Utilization 101.095 % exceeds 100%. (log build/core-boundary/block/busx-u90.failed.log) | 21 |

## io-boundary

Liberty: bs_io_boundary__tt_025C_3v30_lv1v80.lib, bs_io_boundary__ss_025C_3v30_lv1v80.lib.

Highest clean utilisation: **0.65** (196 s).

| utilisation | result | runtime (s) |
|---|---|---|
| 0.55 | clean: 0 route DRC, Magic and KLayout clean | 181 |
| 0.6 | clean: 0 route DRC, Magic and KLayout clean | 194 |
| 0.65 | clean: 0 route DRC, Magic and KLayout clean | 196 |
| 0.7 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u70.failed.log) | 38 |
| 0.75 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u75.failed.log) | 40 |
| 0.8 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u80.failed.log) | 35 |
| 0.85 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u85.failed.log) | 33 |
| 0.9 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u90.failed.log) | 26 |

Note (branch `block`, this run): char's Liberty had no `bs_lcff_phl_1` / `bs_lcff_slls_1` yet, so
placeholder entries for those two cells (not from simulation) were appended to copies of the four
files outside the repository. Placement, routing and DRC do not read those numbers; rerun the sweep
once `lib/` has them.
