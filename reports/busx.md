# busx: utilisation sweep

`border-shift block busx --sweep`: each point is a full run (synthesis, floorplan, placement, CTS, routing, fill, merge) with NUM_CORES=2, 2 points at a time on a 8-core machine; clean = 0 detailed-routing DRC violations and the merged GDS clean in Magic (full) and the kit's KLayout deck. Runtime is the wall time of the point, including those checks (points ran in parallel, so they share the machine).

## core-boundary

Liberty: bs_core_boundary__tt_025C_1v80_lv1v25.lib, bs_core_boundary__ss_025C_1v80_lv1v25.lib.

Highest clean utilisation: **0.75** (82 s).

| utilisation | result | runtime (s) |
|---|---|---|
| 0.55 | clean: 0 route DRC, Magic and KLayout clean | 134 |
| 0.6 | clean: 0 route DRC, Magic and KLayout clean | 134 |
| 0.65 | clean: 0 route DRC, Magic and KLayout clean | 89 |
| 0.7 | clean: 0 route DRC, Magic and KLayout clean | 102 |
| 0.75 | clean: 0 route DRC, Magic and KLayout clean | 82 |
| 0.8 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/core-boundary/block/busx-u80.failed.log) | 13 |
| 0.85 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/core-boundary/block/busx-u85.failed.log) | 14 |
| 0.9 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/core-boundary/block/busx-u90.failed.log) | 14 |

## io-boundary

Liberty: bs_io_boundary__tt_025C_3v30_lv1v80.lib, bs_io_boundary__ss_025C_3v30_lv1v80.lib.

Highest clean utilisation: **0.7** (103 s).

| utilisation | result | runtime (s) |
|---|---|---|
| 0.55 | clean: 0 route DRC, Magic and KLayout clean | 91 |
| 0.6 | clean: 0 route DRC, Magic and KLayout clean | 87 |
| 0.65 | clean: 0 route DRC, Magic and KLayout clean | 64 |
| 0.7 | clean: 0 route DRC, Magic and KLayout clean | 103 |
| 0.75 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u75.failed.log) | 16 |
| 0.8 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u80.failed.log) | 41 |
| 0.85 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u85.failed.log) | 33 |
| 0.9 | FAIL: flow failed: ORFS place failed: [ERROR DPL-0036] Detailed placement failed. (log build/io-boundary/block/busx-u90.failed.log) | 34 |
