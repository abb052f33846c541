# Level-converting cells: stated limits and measured numbers

The per-cell datasheets (`docs/datasheets/<config>/`) carry each cell's full-swing verdict and minimum VDDL
from these proofs (via `docs/datasheets/<config>/proofs.json`, which the proofs check against their fresh
results); this page states the method, limits and findings.
The proofs live in `tests/test_level_shifting.py` (tools-marked) on top of
`border_shift/signoff/shifting.py`; the deck builders, parsers and checks are unit-tested without
tools in `tests/test_shifting_units.py`. Numbers below are from the extracted (Magic R+C) netlists.

## Which cells are proved

Every cell of the registry (`border_shift.cells.CELLS`) whose hand-written views have a VDDL pin or a
differential input pair (`A` and `A_N`), in both configurations, as long as its Verilog model is
combinational over its legal inputs (the truth table is first reduced to the vectors with `A_N = !A`
for every differential pair, since the DCVSL models give x elsewhere; a cell whose model still leaves
an output undefined holds state, like the `bs_lcff_cpn_*` flip-flops, and is left to its clocked
sign-off). That is all seven level-converting cells: `bs_lsbuf_dcvsl_1`, `bs_lsbuf_dcvsl_4`,
`bs_lsbufiso_1`, `bs_dcvsl_nand2_1`, `bs_dcvsl_xor2_1`, `bs_dcvsl_mux2_1`, `bs_dcvsl_maj3_1`, in both
configurations. Five hand-written cells in `tests/cases/shifting/` go through the same
benches: three good ones must pass; `t_pseudo_nmos` (grounded-gate PMOS load) must fail the contention
proof and `t_lowswing` (output stage on VDDL) must fail the full-swing proof.

## The bench

* Inputs: each VDDL-domain input is driven by the extracted `bs_inv_1` of the same configuration,
  powered from VDDL (so the cell input swings 0..VDDL); a complement input `A_N` gets its own inverter
  with the inverse pattern; `SLEEP` (VDDH domain) is driven by a `bs_inv_1` on VDDH.
* Inputs step through all vectors in cyclic Gray order (one input changes per step, back to the first
  vector at the end, so every output edge occurs). A step lasts 4 ns (core-boundary:
  `bs_dcvsl_maj3_1` at ss with 14 inverters was still at 0.25 V after 2 ns) or 25 ns (io-boundary).
  Levels are sampled at the end of each step.
* Loads, each output: 21 fF, and separately 14 instances of the extracted `bs_inv_1` on VDDH (no
  multiplier: ngspice ignored `m=` on a subckt instance in our runs).
* The cell's own VPWR/VPB and VDDL currents go through zero-volt ammeters; drivers and loads are on
  other ammeters.
* Per configuration and corner (tt, ss): one operating-point deck for all cells, and one transient
  deck and one sweep deck per cell (a deck's time steps follow the edges of every block in it, so one
  deck for all cells costs about cells^2), run in parallel.
* Gear integration (`.option method=gear`), time step at most 500 ps (`TRAN_MAX_STEP_PS`; without a
  bound the last step onto tstop of a one-cell io deck collapsed into "Timestep too small"), and
  ngspice's default sparse solver rather than KLU (`shifting.SPICEINIT`: under KLU the io DCVSL
  transients crawled past a 30-minute timeout or aborted at VDDL 1.7 V; without it
  `tests/test_level_shifting.py` takes 8 min instead of over an hour).

## Stated limits (asserted)

| proof | limit | constant in `shifting.py` |
|---|---|---|
| full swing, tt and ss, 21 fF and 14 x bs_inv_1 | high >= 0.95 VDDH, low <= 0.05 VDDH at the end of each step | `SWING_HIGH_FRAC`, `SWING_LOW_FRAC` |
| static levels (operating point, every input state) | same fractions | same |
| no static contention: VDDH current of the cell in every input state, operating point | <= **5 nA** (both configs) | `CONTENTION_LIMIT_A` |
| power sequencing, cells with `SLEEP`: SLEEP = 1, A held 0 and 1, VDDL on, ramped to 0 in 1 ns, off 10 ns (core) / 20 ns (io), ramped back on, VDDH on all the time | X stays <= 0.05 VDDH (stated value 0) over the whole run; \|VDDH current\| <= **5 nA** in the second half of each phase (on, off, on again) | `ISO_VALUE`, `CONTENTION_LIMIT_A`, `SEQ_OFF_PS` |
| minimum VDDL | reported; asserted only to exist and lie below the nominal VDDL | `DELAY_FACTOR` = 2 |

How the 5 nA contention limit was set (state margin): the worst measured static VDDH current of a
good cell is 1.28 nA (`bs_lsbuf_dcvsl_4` core-boundary, tt, A = 0; the hvt-free wide output stage
leaks most); the limit is about 4x that. The DCVSL gates, proved since, stay below 0.34 nA (core) and
60 pA (io). The limit is four orders of magnitude below a real contention path (the `t_pseudo_nmos`
case draws 69-75 uA). The same number bounds the VDDH current during power sequencing; the worst
measured there is 2.55 nA (`bs_lsbufiso_1` io-boundary tt, A = 0 run; 4.8 nA on a first core run with a
2-ns settle window, 1.2 nA with the second-half window now used), which is why the window is the
settled second half of each phase.

## Minimum VDDL

Swept per corner from the nominal VDDL down in 0.05 V steps (floor 0.40 V core, 0.60 V io; each cell's
deck stops at the first VDDL at which it no longer converts; a point whose transient aborts counts as
not converting). The minimum VDDL is the lowest point down to which, at every point from nominal, each
output edge comes within 2x its delay at nominal VDDL and the output reaches full swing (0.95/0.05
VDDH) by the end of the step; load 21 fF.

| cell | core tt | core ss | io tt | io ss |
|---|---|---|---|---|
| bs_lsbuf_dcvsl_1 | 1.10 V | 1.15 V | 1.40 V | 1.45 V |
| bs_lsbuf_dcvsl_4 | 1.10 V | 1.15 V | 1.40 V | 1.45 V |
| bs_lsbufiso_1 | 1.10 V | 1.15 V | 1.40 V | 1.45 V |
| bs_dcvsl_nand2_1 | 1.10 V | 1.15 V | 1.60 V | 1.65 V |
| bs_dcvsl_xor2_1 | 1.10 V | 1.10 V | 1.60 V | 1.65 V |
| bs_dcvsl_mux2_1 | 1.10 V | 1.15 V | 1.60 V | 1.65 V |
| bs_dcvsl_maj3_1 | 1.10 V | 1.15 V | 1.60 V | 1.65 V |

Nominal VDDL: 1.25 V (core), 1.80 V (io). Run `pytest -k minimum_vddl -rP tests/test_level_shifting.py`
to print them; they are also written to `build/shifting/min_vddl_<config>_<corner>.json`. The test
asserts that every cell has a minimum below its nominal VDDL in both configurations (no xfail).

## Measured numbers (extracted R+C, nominal supplies)

Delays: input pin at VDDL/2 to output at VDDH/2. For the buffers the falling output is the slow edge:
the complement node nt is pulled down through MN2, whose gate is VDDL and whose source is A.
"static I(VDDH)": worst VDDH current of the cell over all input states (operating point). DCVSL
gates: worst over both outputs X and X_N.

core-boundary (VDDH 1.8 V, VDDL 1.25 V):

| cell | corner | t_rise / t_fall 21 fF (ps) | t_rise / t_fall 14 inv (ps) | static I(VDDH) | sequencing: X max, \|I(VDDH)\| max |
|---|---|---|---|---|---|
| bs_lsbuf_dcvsl_1 | tt | 281 / 589 | 454 / 694 | 325 pA | - |
| bs_lsbuf_dcvsl_1 | ss | 342 / 707 | 536 / 825 | 36 pA | - |
| bs_lsbuf_dcvsl_4 | tt | 251 / 786 | 300 / 849 | 1.28 nA | - |
| bs_lsbuf_dcvsl_4 | ss | 320 / 924 | 374 / 1001 | 131 pA | - |
| bs_lsbufiso_1 | tt | 236 / 634 | 473 / 743 | 375 pA | 0.2 mV, 1.2 nA |
| bs_lsbufiso_1 | ss | 273 / 759 | 537 / 882 | 32 pA | 0.2 mV, 1.0 nA |
| bs_dcvsl_nand2_1 | tt | 406 / 827 | 591 / 945 | 328 pA | - |
| bs_dcvsl_nand2_1 | ss | 516 / 1011 | 725 / 1139 | 39 pA | - |
| bs_dcvsl_xor2_1 | tt | 474 / 977 | 655 / 1097 | 331 pA | - |
| bs_dcvsl_xor2_1 | ss | 597 / 1199 | 807 / 1327 | 42 pA | - |
| bs_dcvsl_mux2_1 | tt | 461 / 984 | 653 / 1102 | 331 pA | - |
| bs_dcvsl_mux2_1 | ss | 591 / 1204 | 802 / 1338 | 42 pA | - |
| bs_dcvsl_maj3_1 | tt | 522 / 1156 | 723 / 1285 | 334 pA | - |
| bs_dcvsl_maj3_1 | ss | 658 / 1406 | 883 / 1548 | 46 pA | - |

io-boundary (VDDH 3.3 V, VDDL 1.8 V):

| cell | corner | t_rise / t_fall 21 fF (ps) | t_rise / t_fall 14 inv (ps) | static I(VDDH) | sequencing: X max, \|I(VDDH)\| max |
|---|---|---|---|---|---|
| bs_lsbuf_dcvsl_1 | tt | 531 / 2128 | 1014 / 2581 | 21 pA | - |
| bs_lsbuf_dcvsl_1 | ss | 629 / 2498 | 1137 / 3009 | 16 pA | - |
| bs_lsbuf_dcvsl_4 | tt | 563 / 3243 | 704 / 3473 | 39 pA | - |
| bs_lsbuf_dcvsl_4 | ss | 680 / 3787 | 832 / 4042 | 28 pA | - |
| bs_lsbufiso_1 | tt | 437 / 2133 | 1419 / 2592 | 25 pA | 0.6 mV, 2.55 nA |
| bs_lsbufiso_1 | ss | 484 / 2505 | 1532 / 3021 | 19 pA | 0.6 mV, 2.1 nA |
| bs_dcvsl_nand2_1 | tt | 922 / 1263 | 1425 / 1569 | 44 pA | - |
| bs_dcvsl_nand2_1 | ss | 1160 / 1562 | 1692 / 1897 | 30 pA | - |
| bs_dcvsl_xor2_1 | tt | 1128 / 1597 | 1661 / 1915 | 51 pA | - |
| bs_dcvsl_xor2_1 | ss | 1404 / 1950 | 1981 / 2298 | 37 pA | - |
| bs_dcvsl_mux2_1 | tt | 1140 / 1621 | 1687 / 1936 | 51 pA | - |
| bs_dcvsl_mux2_1 | ss | 1437 / 1982 | 2022 / 2330 | 37 pA | - |
| bs_dcvsl_maj3_1 | tt | 1407 / 1898 | 1995 / 2232 | 59 pA | - |
| bs_dcvsl_maj3_1 | ss | 1800 / 2380 | 2442 / 2749 | 49 pA | - |

Full swing, both loads, end of every step: high = VDDH, low below 0.3 mV (core) and 8 uV (io).

## Areas (um^2, one 4.07 um row; LEF SIZE)

| cell | core-boundary | io-boundary |
|---|---|---|
| bs_lsbuf_dcvsl_1 | 11.72 (2.88 wide) | 27.35 (6.72 wide) |
| bs_lsbuf_dcvsl_4 | 17.58 (4.32) | 37.12 (9.12) |
| bs_lsbufiso_1 | 15.63 (3.84) | 31.26 (7.68) |
| bs_dcvsl_nand2_1 | 29.30 (7.20) | 56.65 (13.92) |
| bs_dcvsl_xor2_1 | 31.26 (7.68) | 76.19 (18.72) |
| bs_dcvsl_mux2_1 | 33.21 (8.16) | 76.19 (18.72) |
| bs_dcvsl_maj3_1 | 44.93 (11.04) | 119.17 (29.28) |

For scale: the kit's `lpflow_lsbuf_lh_isowell_tap_1` is 35.03 um^2 and its 3.3 V `lsbuflv2hv_1`
85.96 um^2, both double height.

## io-boundary: how the converters got margin

The first io-boundary shifters (MN1/MN2 one 0.75 um finger each, loads 0.42/0.6) converted only at the
nominal VDDL: the fall took 3.1-4.4 ns at tt and 11 ns or more at ss, and at VDDL 1.75 V it was already
past 2x (3.08 -> 6.24 ns for `bs_lsbuf_dcvsl_1`). MN2's current also flows through the VDDL inverter
that drives A, so a wider MN2 alone helps little (pre-layout, three fingers instead of two shortened
the fall at VDDL 1.4 V only from 2.71 to 2.51 ns); the load has to be weak. Now MN1 and MN2 have two fingers each (the inner drains join
nb/nt on met1 in the n band) and the loads are 0.42/2.0 (the kit's `lsbuflv2hv` uses 0.42/1.0 against
5 x 1.5/0.5): minimum VDDL 1.40 V (tt) / 1.45 V (ss), for 2.4 um more width.

The io DCVSL gates (inputs on NMOS gates with grounded sources, so no driver in the pull-down path)
convert down to 1.60 V (tt) / 1.65 V (ss) with their loads at the minimum L 0.5, and keep them there:
with 0.42/1.0 loads they reached 1.55 V at both corners, but the slower rising internal node made
`bs_dcvsl_maj3_1` and `bs_dcvsl_mux2_1` miss the 2 ns vectors of the extracted ss sign-off
(`test_extracted_simulation[io-boundary-ss]`).

io, 21 fF, t_rise / t_fall (ps), before -> after: `bs_lsbuf_dcvsl_1` tt 589 / 3079 -> 531 / 2128;
`bs_lsbuf_dcvsl_4` tt 804 / 4394 -> 563 / 3243; `bs_lsbufiso_1` tt 433 / 3094 -> 437 / 2133; at ss the
fall went from 11 ns or more to 2.5-3.8 ns. The core-boundary cells are unchanged.

## Comparison with the kit

`reports/lsbuf_vs_kit.md` (regenerate: `.venv/bin/python benchmarks/lsbuf_vs_kit.py`) puts
`bs_lsbuf_dcvsl_1/_4` beside the kit's `lpflow_lsbuf_lh_isowell_tap_1/_4` on the same bench (delay,
energy per transition per supply, leakage per supply, area), and explains how the kit's
`lpflow_lsbuf_lh_isowell_4` netlist leaves one ground rail on an internal net.

## Test time

`tests/test_level_shifting.py`: 10 tests (4 full-swing/contention/sequencing, 2 bad-cell, 4 sweeps),
each running one deck per cell plus an operating-point deck; 8 min wall time with `-n 3` on the
8 shared cores (all seven cells, both configurations).
