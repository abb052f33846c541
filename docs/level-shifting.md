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
combinational (a cell whose model leaves an output undefined for some inputs holds state, like the
`bs_lcff_cpn_*` flip-flops, and is left to its clocked sign-off). At the time of writing that is
`bs_lsbuf_dcvsl_1`, `bs_lsbuf_dcvsl_4`, `bs_lsbufiso_1`; the `bs_dcvsl_*` gates are picked up as soon
as they are in the registry. Five hand-written cells in `tests/cases/shifting/` go through the same
benches: three good ones must pass; `t_pseudo_nmos` (grounded-gate PMOS load) must fail the contention
proof and `t_lowswing` (output stage on VDDL) must fail the full-swing proof.

## The bench

* Inputs: each VDDL-domain input is driven by the extracted `bs_inv_1` of the same configuration,
  powered from VDDL (so the cell input swings 0..VDDL); a complement input `A_N` gets its own inverter
  with the inverse pattern; `SLEEP` (VDDH domain) is driven by a `bs_inv_1` on VDDH.
* Inputs step through all vectors in cyclic Gray order (one input changes per step, back to the first
  vector at the end, so every output edge occurs). A step lasts 2 ns (core-boundary) or 25 ns
  (io-boundary; see the io finding below). Levels are sampled at the end of each step.
* Loads, each output: 21 fF, and separately 14 instances of the extracted `bs_inv_1` on VDDH (no
  multiplier: ngspice ignored `m=` on a subckt instance in our runs).
* The cell's own VPWR/VPB and VDDL currents go through zero-volt ammeters; drivers and loads are on
  other ammeters.
* One operating-point deck and one transient deck per configuration and corner (tt, ss), run in
  parallel; Gear integration (`.option method=gear`).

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
leaks most); the limit is about 4x that, which leaves room for the wider DCVSL gates still to come,
and is four orders of magnitude below a real contention path (the `t_pseudo_nmos` case draws 60-75 uA).
The same number bounds the VDDH current during power sequencing; the worst measured there is 4.8 nA
(`bs_lsbufiso_1` core tt, first run with a 2-ns settle window; 1.3 nA with the second-half window now
used), which is why the window is the settled second half of each phase.

## Minimum VDDL

Swept per corner from the nominal VDDL down in 0.05 V steps (floor 0.40 V core, 0.60 V io; the deck
stops at the first VDDL at which no cell converts any more). The minimum VDDL is the lowest point down
to which, at every point from nominal, each output edge comes within 2x its delay at nominal VDDL
and the output reaches full swing (0.95/0.05 VDDH) by the end of the step; load 21 fF.

| cell | core tt | core ss | io tt | io ss |
|---|---|---|---|---|
| bs_lsbuf_dcvsl_1 | 1.15 V | 1.15 V | 1.80 V (= nominal) | see report |
| bs_lsbuf_dcvsl_4 | 1.10 V | 1.15 V | 1.75 V | see report |
| bs_lsbufiso_1 | 1.15 V | 1.15 V | 1.80 V (= nominal) | see report |

Nominal VDDL: 1.25 V (core), 1.80 V (io). Run `pytest -k minimum_vddl -rP tests/test_level_shifting.py`
to print them; they are also written to `build/shifting/min_vddl_<config>_<corner>.json`.

## Measured numbers (extracted R+C, nominal supplies)

core-boundary (VDDH 1.8 V, VDDL 1.25 V):

| cell | corner | t_rise / t_fall 21 fF (ps) | t_rise / t_fall 14 inv (ps) | worst static VDDH current | sequencing: X max, \|I(VDDH)\| max |
|---|---|---|---|---|---|
| bs_lsbuf_dcvsl_1 | tt | 276 / 596 | 443 / 695 | 325 pA | - |
| bs_lsbuf_dcvsl_1 | ss | 336 / 735 | 520 / 843 | 36 pA | - |
| bs_lsbuf_dcvsl_4 | tt | 254 / 795 | 299 / 853 | 1.28 nA | - |
| bs_lsbuf_dcvsl_4 | ss | 315 / 960 | 366 / 1024 | 131 pA | - |
| bs_lsbufiso_1 | tt | 229 / 640 | 457 / 741 | 375 pA | 0.2 mV, 1.3 nA |
| bs_lsbufiso_1 | ss | 267 / 784 | 520 / 893 | 32 pA | 0.2 mV, 1.1 nA |

(delays: input pin at VDDL/2 to output at VDDH/2; the falling output is the slow edge: the complement
side is pulled down through the NMOS whose gate is VDDL and whose source is A.)

io-boundary (VDDH 3.3 V, VDDL 1.8 V), tt: `bs_lsbuf_dcvsl_1` 589 / 3079 ps, `bs_lsbuf_dcvsl_4`
804 / 4394 ps, `bs_lsbufiso_1` 433 / 3094 ps (21 fF); worst static VDDH current 14-36 pA; sequencing
X max 0.6 mV. At ss the falling edge takes 11 ns or more.

### Finding for the cell owners (io-boundary)

The io-boundary shifters are marginal at the falling output edge: the complement node is pulled down
by an HV NMOS whose gate is only VDDL = 1.8 V against the cross-coupled PMOS. The fall delay is 3-4.4
ns at tt and grows past 2x already at VDDL = 1.75 V (3.08 -> 6.24 ns for `bs_lsbuf_dcvsl_1`; 20 ns at
1.70 V), so their minimum VDDL equals the nominal and `test_minimum_vddl[io-boundary-*]` fails. That
is a property of the cells, not of the bench: a wider pull-down NMOS or a weaker (longer) cross-coupled
PMOS would fix it. The step length of 25 ns in io-boundary exists only so that the full-swing proof
measures levels rather than this delay.

## Comparison with the kit

`reports/lsbuf_vs_kit.md` (regenerate: `.venv/bin/python benchmarks/lsbuf_vs_kit.py`) puts
`bs_lsbuf_dcvsl_1/_4` beside the kit's `lpflow_lsbuf_lh_isowell_tap_1/_4` on the same bench (delay,
energy per transition per supply, leakage per supply, area), and explains how the kit's
`lpflow_lsbuf_lh_isowell_4` netlist leaves one ground rail on an internal net.

## Test time

`tests/test_level_shifting.py`: 10 tests (4 full-swing/contention/sequencing, 2 bad-cell, 4 sweeps),
each running one or two ngspice decks; see the report of the issue for the measured wall time.
