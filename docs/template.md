# The border-shift row template

All cells of both configurations (`core-boundary`, `io-boundary`) share one row
template. Its numbers live in `border_shift/rules.py` (`RowTemplate`, `rules.TEMPLATE`);
the drawing helpers (rails, wells, implants, taps) are in `border_shift/template.py`.
The LEF view is written by `border_shift/lef.py`.

![template](template.png)

The figure is a real built cell with the template's tracks and dimensions drawn on it
(before `border_shift/cells` existed, a template-only demo cell stood in, and the figure's title said so).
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

**No met2 inside cells**, except the VDDL pin of level shifters. That pin is a **met2 bar 0.48 wide,
centred at x = 1.68 from the cell origin, full cell height** (`vddl_strap_x`, `vddl_strap_width`).
1.68 = 0.24 + 3 x 0.48, so the bar sits on a met2 track.

In a block, pdngen draws met2 VDDL straps at a pitch of **13.44 um** (28 sites) with the strap
centre at an offset **== 0.24 mod 0.48** from the core origin (for example `-offset 20.4`). The strap
then lies on a met2 track, and a level shifter placed on a site under it has its VDDL pin exactly
on the strap (cell x = strap centre - 1.68). See `/work/shared/notes/openroad.md` §3 for the
pdn.tcl and the post-placement snap script. A strap costs one met2 track in 28.

## Wells, implants, taps

| band | y (um, from the row origin) | source |
|---|---|---|
| nwell (core-boundary) | **TODO** (from `border_shift/template.py`, not written yet) | `template.py` |
| nwell (io-boundary, 5 V devices; hvi over it) | **TODO** | `template.py`, `hvdifftap.*` in `rules.py` |
| psdm / nsdm bands | **TODO** | `template.py`, `psd.*`, `nsd.*` |
| pwell / p-tap region | **TODO** | `template.py` |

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
- Committed copies: `lef/<config>/<cell>.lef`, rewritten by
  `.venv/bin/python -m border_shift.lef [--config C] [cells...]`. `tests/test_lef.py` fails when a
  committed file differs from the regenerated text (`lef.check_committed`) and when a LEF pin
  rectangle differs from the labelled `.pin` shapes read back from the GDS with gdstk
  (hand-damaged case: `tests/cases/lef/fakeinv_pin_moved.lef`).
