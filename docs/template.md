# The border-shift row template

All cells of both configurations (`core-boundary`, `io-boundary`) share one row
template. Its numbers live in `border_shift/rules.py` (`RowTemplate`, `rules.TEMPLATE`);
the drawing helpers (rails, wells, implants, taps) are in `border_shift/template.py`.
The LEF view is written by `border_shift/lef.py`.

![template](template.png)

The figure is a real built cell with the template's tracks and dimensions drawn on it
(by default `bs_buf_2`, or the first level shifter once one exists; without a cell registry a
template-only demo cell is drawn and the title says so). The two vertical lines under the "VDDL met2 strap" label mark where the VDDL
met2 strap of a level shifter lies.
To make it again:

```sh
.venv/bin/python -m border_shift.docs_figure                 # first level shifter of the registry, core-boundary
.venv/bin/python -m border_shift.docs_figure --cell bs_inv_1 --config io-boundary --out build/inv_io.png
```

## Row, site, tracks

| quantity | value | where |
|---|---|---|
| row height | **4.07 um** = 11 x 0.37 | `TEMPLATE.height` |
| site | **`bs_site` 0.48 x 4.07**, CLASS CORE, SYMMETRY Y | `TEMPLATE.site`, LEF |
| met1 tracks (horizontal) | pitch **0.37**, first at y = **0.185**: 0.185, 0.555, ..., 3.885 (11 per row) | `met1_pitch`, `met1_offset` |
| li1 and met2 tracks (vertical) | pitch **0.48**, at x = **0.24 + 0.48k** (site centres) | `li1_pitch`, `li1_offset` |
| rails | met1 **0.48** wide, centred on y = 0 (**VGND**) and y = 4.07 (**VPWR**), full cell width; a li1 rail under each | `rail_width` |

Because 4.07 = 11 x 0.37, the met1 tracks sit at the same in-cell y in every row (ORFS snaps the core
origin to 0.48 i, 4.07 j), and the vertical tracks fall on site centres. The tracks at y = 0.185 and
y = 3.885 lie under the rails, so **9 met1 tracks per row are free** for routing (0.555 ... 3.515).
These tracks match the sky130 hs tech LEF (li1 V 0.48, met1 H 0.37, met2 V 0.48), which the flow
reuses by reference.

Cell widths are multiples of the 0.48 site. The cell origin is the lower-left corner (`ORIGIN 0 0`),
and the cell is `SYMMETRY X Y`: odd rows are flipped (MX), so two abutting rows **share a rail**
(row 0's VPWR at 4.07 is row 1's VPWR; row 1's VGND is at 8.14), and the nwell bands of two rows
that meet at a VPWR rail merge.

## Pins

- Signal pins are **li1 vertical strips centred on a track x = 0.24 + 0.48k**, at least 0.17 wide
  (`li.1`, and an mcon `ct.1` 0.17 centred on the track fits inside), spanning **at least two free
  met1 tracks** (so at least 0.37 + 0.17 = 0.54 long). Each such crossing is an access point:
  the router drops an mcon centred on it. `tests/test_lef.py` checks that every signal pin of every
  cell has at least two on-grid access points, reading the LEF with its own parser.
- Power: VPWR and VGND are met1 pins on the rails (`SHAPE ABUTMENT`); VPB is an nwell pin and
  VNB a pwell pin, as in the kit hd LEF. VDDL (level shifters only) is the met2 strap below.
- A pin in the layout is a `<layer>.pin` rectangle carrying a label (on `<layer>.label`);
  `.pin` rectangles that touch a labelled one belong to the same port. Drawn li1/met1/met2 not
  covered by pin shapes becomes `OBS`.

## met2 and the VDDL strap

**No met2 inside cells**, except the VDDL pin of level shifters. That pin is a **met2 bar 0.34 wide,
centred at x = 1.68 from the cell origin, full cell height** (`vddl_strap_x`, `vddl_strap_width`).
1.68 = 0.24 + 3 x 0.48, so the bar sits on a met2 track. The width is the track pitch 0.48 minus the
met2 spacing 0.14 (`m2.2`): two level shifters in neighbouring rows whose straps are one track apart
would otherwise touch corner to corner at the shared rail (a met2 width/spacing error in Magic and
KLayout, found by the abutment arrays); aligned straps still merge into one line across rows.

In a block, pdngen draws met2 VDDL straps at a pitch of **13.44 um** (28 sites) with the strap
centre at an offset **== 0.24 mod 0.48** from the core origin (for example `-offset 20.4`). The strap
then lies on a met2 track, and a level shifter placed on a site under it has its VDDL pin exactly
on the strap (cell x = strap centre - 1.68). The platform's `platform/common/pdn.tcl` draws
the straps and `platform/common/vddl_snap.tcl` snaps the converters onto them (docs/block.md). A strap costs one met2 track in 28.

## Wells, implants, taps

All cells of a configuration draw the same full-width bands at the same y
(`border_shift/template.py`, `row(rules)`, derived from the rule values; the nmos band height
`rules.ROW_BANDS` is a design choice). y in um from the row origin (VGND rail centre);
`tests/test_lef.py::test_template_doc_numbers` checks this table against `template.row()`.

| field | meaning | core-boundary | io-boundary |
|---|---|---|---|
| `tap_half` | p tap / n tap half-height about its rail (tap cell) | 0.205 | 0.205 |
| `imp_lo` | psdm (p tap) / nsdm boundary; psdm from -imp_lo | 0.34 | 0.39 |
| `n_lo` | nmos diffusion band bottom | 0.475 | 0.575 |
| `n_hi` | nmos diffusion band top | 1.275 | 1.325 |
| `pc_y` | poly-contact licon row bottom (npc over it) | 1.465 | 1.515 |
| `nwell_lo` | nwell bottom, and nsdm / psdm boundary | 1.615 | 1.755 |
| `p_lo` | pmos diffusion band bottom | 1.87 | 2.085 |
| `p_hi` | pmos diffusion band top | 3.595 | 3.595 |
| `imp_hi` | psdm (pmos) / nsdm (n tap) boundary | 3.73 | 3.73 |
| `nwell_top_ext` | nwell top above the VPWR rail centre (4.07 + this) | 0.385 | 0.535 |
| `x_ext` | nwell (and hvi, hvntm) beyond the cell's left/right edges | 0.18 | 0.33 |

io-boundary also draws hvi over the whole cell (y -0.535 .. 4.605) and hvntm over the nmos band
(`n_lo - hvntm.3` .. `n_hi + hvntm.3`). Flipping a row about its VPWR rail puts the two nwell
bands back to back, so they merge into one well across the shared rail; across a shared VGND
rail the two nwells are 2 x `nwell_lo` apart (3.23 / 3.51 um >= `nwell.2a` 1.27).

Rules the bands must meet (values in `rules.py`): `nwell.1` 0.84 width, `nwell.2a` 1.27 spacing,
`difftap.8` 0.18 nwell enclosure of p diff, `difftap.9` 0.34 n diff to nwell,
`hvdifftap.17`/`.18` 0.33/0.43 for the 5 V devices. In the flipped row the nwell band meets the
next row's band across the shared VPWR rail.

Cells carry no well taps of their own. **Taps: `bs_tap_1`** (LEF `CLASS CORE WELLTAP`) ties nwell
to VPWR and the p-substrate to VGND; the flow places them **at most 14 um apart**
(`TEMPLATE.tap_pitch_max`; ORFS `tapcell -distance 14`). Latch-up rules LU.2/LU.3 allow 15 um
from any diffusion to the nearest tap, which leaves 1 um of margin.

## LEF

- `border_shift.lef.library_lef(cells, rules)` is the library LEF for ORFS `SC_LEF`: the
  `SITE bs_site` comes first, then every MACRO (ORFS reads TECH_LEF, then SC_LEF; a SITE read
  after the macros fails with ODB-0186, so the SITE cannot live in ADDITIONAL_LEFS).
- `lef_text(cell, rules)` is a standalone LEF of one cell, also with the SITE, so it can be read
  on its own (OpenROAD reports `ODB-0394 Duplicate site` as INFO when several are read).
- MACRO CLASS: `cell.lef_class` if set, else by name: `bs_tap_*` CORE WELLTAP, `bs_fill_*` and
  `bs_decap_*` CORE SPACER, else CORE. DIRECTION: VPWR/VGND/VPB/VNB/VDDL INOUT, Y X HI LO Q QN Q_N Z
  OUTPUT, others INPUT; `cell.pin_directions = {name: dir}` overrides. USE: VPWR VPB VDDL POWER,
  VGND VNB GROUND, others SIGNAL. SIZE: `cell.width`, else the prBoundary, else the VGND rail.
- The hs tech LEF defines no nwell/pwell layers, so OpenROAD warns `ODB-0176 undefined layer
  (nwell)` when reading our VPB/VNB ports; this is harmless (the pins exist, connected by
  `add_global_connection`).
- Seen to work: the core-boundary library LEF read with the hs tech LEF, four cells
  (inv_1, buf_2, inv_4, buf_8) placed on `bs_site` rows, `pin_access` for all 24 pins without a
  DRT-0073 warning, and `detailed_route` converged to 0 violations (OpenROAD 26Q2).
- Committed copies: `lef/<config>/<cell>.lef`, rewritten by
  `.venv/bin/python -m border_shift.lef [--config C] [cells...]`. `tests/test_lef.py` fails when a
  committed file differs from the regenerated text (`lef.check_committed`) and when a LEF pin
  rectangle differs from the labelled `.pin` shapes read back from the GDS with gdstk
  (hand-damaged case: `tests/cases/lef/fakeinv_pin_moved.lef`).
