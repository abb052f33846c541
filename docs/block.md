# Blocks: OpenROAD platform, busx, `border-shift block`

A design of `designs/` goes through OpenROAD-flow-scripts (ORFS, `$FLOW_HOME`) on our own
platform, and the routed block is then signed off with the same tools as the cells.

```
border-shift block busx                                   # core-boundary, utilisation 0.55
border-shift block busx --config io-boundary --util 0.6
border-shift block busx --sweep                           # both configurations -> reports/busx.md
```

The run works in a hidden folder and is published as `build/<config>/block/busx-u55/` when the
flow and every check have run; a run that breaks leaves only `busx-u55.failed.log` (the log of
the failing stage). The command prints one line per check with where its report is, the path of
the picture, and a one-line verdict (`VERDICT PASS|FAIL: ...`); the exit code is 0 only if
every check passes.

## Platform (`platform/`)

`platform/<config>/config.mk` names the configuration and includes `platform/common/platform.mk`.
Everything kit-side is used where it lies in `$FLOW_HOME`, by reference: the sky130hs tech LEF,
`make_tracks.tcl`, `fastroute.tcl`, RC rules, fill config and `setRC.tcl` (our `setRC.tcl` is one
line that sources it, because `detail_place.tcl` reads `$PLATFORM_DIR/setRC.tcl` by a fixed path);
the GDS layer map is sky130hd's `.lyt` (the hs one puts routing on the wrong GDS layers with
KLayout 0.30). Cell views come from the repository: the committed `lef/<config>/*.lef` (each
starts with `SITE bs_site`, so the first one read declares the site), the GDS built into
`build/<config>/`, and Liberty from `lib/<config>/` (`*tt*` and `*ss*`; `$BS_LIB_ROOT` points at
another root with `<config>/` folders).

| file | what it does |
|---|---|
| `common/grid.tcl` | VDDL strap offset 20.4 um and pitch 13.44 um (28 sites) from the core origin, shared by PDN and taps |
| `common/pdn.tcl` | met1 follow-pin rails (VDD = VDDH, VSS), met4 VDD/VSS 13.44 um apart, met5 VDD/VSS/VDDL, met2 VDDL straps midway between met4 straps, tied to met5 |
| `common/tapcell.tcl` | `bs_tap_1` just left of every n-th VDDL strap slot, rows alternately shifted, both phases in the first and last row, a tap at each row end |
| `common/vddl_snap.tcl` | after global placement, every cell with a VDDL pin is moved to the nearest free (row, strap) slot so its met2 bar lies on the strap; R0/MX only, then FIRM |
| `common/keep.tcl` | after synthesis: hand-placed buffers, `bs_inv_4` and ties (`u_*`) dont-touch; nets of `*_l` ports dont-touch (no VDDH buffer on a VDDL net) |
| `common/dont_use.tcl` | applies `DONT_USE_CELLS` before floorplan's timing repair |

Tap plan (`border_shift/block/platform.py`): the same-row tap spacing is the smallest whole
number of strap pitches that holds the widest cell between two taps; rows that share a well carry
their taps shifted, so in the shared well a tap comes at most `max(shift, n - shift)` pitches
after the previous one. The plan is refused if a point could be farther than LU.2/LU.3 (15 um)
from a tap; Magic's full DRC then checks the placed block again.

| config | widest cell | taps every | free between taps | worst distance to a tap |
|---|---|---|---|---|
| core-boundary | 26.40 um (`bs_lcff_cpn_2`) | 2 straps (26.88 um) | 26.40 um | 7.9 um |
| io-boundary | 36.48 um (`bs_lcff_cpn_2`) | 3 straps (40.32 um) | 39.84 um | 14.0 um |

Other settings: no port buffering (a VDDH buffer on a VDDL input would be wrong), CTS only on
`clk_h` (`CTS_ARGS -clk_nets`), the tie cell kept as placed, `CORNERS = tt ss` so that
placement, CTS and routing repair setup and hold at both corners, dont-use for the physical,
tie, level-converting and DCVSL cells.

## busx (`designs/busx/`)

A 32-bit bus with valid/ready crossing from the VDDL domain into VDDH, every cell placed by hand
in `busx.v` (the library's logic is dual-rail DCVSL, which synthesis cannot map; Yosys only reads
and flattens):

- capture on `clk_l`'s rising edge in level-converting flip-flops: data[7:0] `bs_lcff_phl_1`,
  data[15:8] `bs_lcff_slls_1`, data[31:16] `bs_lcff_cpn_1`, valid `bs_lcff_cpn_2`;
- even parity of the captured word: a tree of 31 `bs_dcvsl_xor2_1`, dual rail (`bs_inv_1` makes
  each bit's complement);
- one-entry holding register of `bs_dfrtp_1` (reset `rst_n`), loaded through a `bs_dcvsl_mux2_1`
  per bit; `load = valid & !full` and `full' = load | (full & !take)` in `bs_dcvsl_nand2_1`;
  `ready_h = !full` back to the sender;
- `mode_l[2:0]`, a triplicated static setting: three `bs_lsbuf_dcvsl_1`, voted by
  `bs_dcvsl_maj3_1`, selects even/odd parity on `parity_h` (one more MUX2);
- `irq_l` (asynchronous) through `bs_lsbufiso_1` with `SLEEP = iso_h`;
- the clock: `clk_l` -> `bs_lsbuf_dcvsl_4` -> `clk_h`, a clock tree of `bs_buf_8`/`bs_buf_2`,
  to the VDDH register (same rising edge as the LCFFs; `clk_l` itself reaches only LCFF clock
  pins and the level shifter). A falling-edge register was tried first: it only moves the problem
  (the parity tree of five DCVSL XOR2 plus the mux takes about 5.5 ns at tt, too long for half a
  period); hold between an LCFF and the register is repaired by the flow at tt and ss;
- outputs buffered (`bs_buf_2`, `bs_buf_8`, `bs_inv_4`), block ID from `bs_conb_1`; taps, fill
  (`bs_fill_1/2`) and decap (`bs_decap_4`, first in `FILL_CELLS`) come from the flow.

`constraint.sdc`: one clock on `clk_l`, I/O delays of 20 % of the period from its rising edge;
`mode_l`, `irq_l`, `iso_h` are static or asynchronous (false paths). The period per
configuration is in `config.mk` (`BUSX_CLOCK_PERIOD`).

## Checks (`border_shift/block/checks.py`)

| check | how | damaged copy that CI shows it catches |
|---|---|---|
| route DRC | the router's own report `5_route_drc.rpt` (one `violation type:` per entry, empty when clean), which must agree with the last `Number of violations` of `5_2_route.log` | a met1 segment across the routed core, checked by `drt::check_drc` (`tests/cases/block/short_met1.tcl`); a hand-written report; a log/report disagreement |
| cells used | every library cell placed at least once (routed DEF) | a hand-written DEF |
| VDDL domain | every load of a `*_l` input is an input pin of a cell with a VDDL pin | `tests/cases/block/domain_bad.def` (mode_l into a VDDH inverter) |
| Magic DRC | `drc(full)` on the merged GDS (ORFS merge + the block's pin shapes drawn, `flow/block_pins_drawn.py`) | a 0.10 um met1 wire added to the merged GDS |
| KLayout DRC | the kit's `sky130A_mr.drc`, all groups on | the same wire (m1.1) |
| LVS | Magic extraction of the merged GDS vs `write_verilog -include_pwr_gnd` (supplies reconnected first), cells from our hand-written CDL; netgen's JSON and report | the inputs of two output buffers swapped in the netlist |
| power grid | `check_power_grid` on VDDL, VDD, VSS; VDDL must carry one pin per level-converting cell | the routed block with the VDDL strap under the most converters removed (`remove_vddl_strap.tcl`); hand-written logs |
| STA tt / ss | OpenSTA with our Liberty of the corner, the routed netlist, its SPEF, propagated clocks: worst setup and hold slack >= 0 at the period | a 0.2 ns clock (`tight_clock.sdc`) |

The picture is `signoff/busx.png` (KLayout `LayoutView`, li1..met5 and vias).

## Results (main, Liberty of every cell from char)

At utilisation 0.55 (die 139 x 139 um core-boundary, 173 x 173 um io-boundary; 38 level-converting
cells on VDDL straps, 21 library cells all used): 0 route DRC, Magic and KLayout DRC 0, LVS match
with VDDL, every VDDL pin connected.

| config | period | tt worst setup / hold slack | ss worst setup / hold slack | run (s) |
|---|---|---|---|---|
| core-boundary | 7.5 ns | 1.967 / 0.340 ns | 0.766 / 0.479 ns | 119 |
| io-boundary | 12 ns | 2.952 / 0.799 ns | 0.667 / 1.117 ns | 163 |

The longest path is the parity tree: LCFF, five DCVSL XOR2 (0.8-1.0 ns each at core ss,
1.3-1.8 ns at io ss), the DCVSL mux. The input ports are timed at 0.2 x period from the clock edge,
so the LCFFs' hold must stay below that: the io CPN's first pulse chain held D rising for 2.53 ns at
ss (`bs_lcff_cpn_2`, fastest slews) and failed hold at `u_valid_ff` by 0.155 ns; its shortened chain
holds 0.96 ns and the slack is now 1.117 ns.

Sweep (`reports/busx.md`): highest clean utilisation 0.75 (core-boundary, 82 s) and 0.70
(io-boundary, 103 s), two points at a time on 2 threads each. Both limits are detailed
placement (`DPL-0036`), not routing: the wide cells (io LCFFs up to 44.2 um, DCVSL 18.7-29.3 um,
`bs_dfrtp_1` 23.5 um) pack badly between taps 40.3 um apart and around the snapped converters.

`tests/test_block.py` (both configurations and every damaged copy) took 3 min 54 s with
`-n 2` on 2 cores (`taskset`, machine shared with other jobs).

## Traps found on the way

- The DCVSL gates' `X_N` was `DIRECTION INPUT` in the committed LEF (the LEF writer knew only
  `Q_N`); Yosys then saw the net undriven and tied it to a conb. Now OUTPUT, and
  `tests/test_lef.py` checks every LEF signal direction against the hand-written Verilog model.
- ORFS's GDS merge writes the block's pins on `<metal>.pin` only, so a pin stub shorter than the
  pin is below met3 minimum area in the KLayout deck (m3.6 at the die edge). The pin is real
  metal: `block_pins_drawn.py` draws it.
- `global_connect` skips dont-touch instances, and cells added after the PDN step (CTS, hold and
  tie buffers) have no supply connections in the db; the LVS netlist is written after clearing
  dont-touch and connecting again (in a copy).
- `floorplan.tcl` repairs timing (size up, swap) without applying `DONT_USE_CELLS`: it swapped
  the hand-placed CPN flip-flops for PHL/SLLS ones (same Liberty function), and `cells used`
  failed. `dont_use.tcl` applies the list first.
- A dont-touch instance as a load makes hold repair abort (`RSZ-3009 insert_buffer failed`,
  after `insertBufferBeforeLoads: no loads specified`) instead of skipping the net, so only the
  cells that the resizer could remove or size down are dont-touch.
- `repair_tie_fanout` replaced the hand-placed tie by copies named after the top module (`busx`);
  it is off for busx.
- With cells wider than 27 um (io-boundary LCFF 36.5 um) a tap checkerboard of 14 um cannot hold
  them; the taps follow the VDDL straps instead. Magic found LU.2/LU.3 errors in the first and
  last rows until those rows got taps of both phases (their outer well has no neighbour row).
- Magic's LVS extraction spent 2 minutes on coupling capacitance in a routed block; the LVS
  script now turns parasitics off (same netlist, 4 s).
