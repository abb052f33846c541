# io-boundary row template: DRC-clean dimensions (prototype findings)

Research prototype for the `io-boundary` configuration (g5v0d10v5 devices, L = 0.5 um, VDDH 3.3 V) on the
shared 4.07 um row (0.48 site, met1 rails 0.48 wide on y = 0 VGND / y = 4.07 VPWR, li1 rail under each,
li1 signal strips on x = 0.24 + 0.48k, no met2). The real generators in `border_shift/template.py` and
`border_shift/cells/` should take the numbers below. All values are um, cell origin at lower left, row in R0.

The prototype script and its check scripts were throw-away work and are not kept; what they found is
below, and the library's generators and sign-off (`border_shift/template.py`, `border_shift/cells/`,
`border_shift/signoff/`: Magic drc(full) counted with `drc listall why`, KLayout `sky130A_mr.drc` with
feol=1 beol=1 offgrid=1 floating_met=1, Magic extraction, netgen) now check the same things on every cell.

## Result

| layout | Magic drc(full) | KLayout mr deck | notes |
|---|---|---|---|
| `io_tap` (1 site) | **0** | **0** | alone |
| `io_row` = tap, inv, inv2, fill, tap | **0** | **0** | |
| `io_array` = io_row MX at y=0 (shares VGND) + R0 + MX at y=8.14 (shares VPWR) | **0** | **0** | |
| `io_pairs` (17 cells `TFFJFIFTJJIJTIITT`, every ordered pair of the 4 cells once, Euler walk) | **0** | **0** | 19.68 um |
| `io_pairs_my` (same, every cell MY) | **0** | **0** | |
| `io_pairs_array` (io_pairs MX below, io_pairs R0, io_pairs_my MX above) | **0** | **0** | |
| `io_inv`, `io_inv2`, `io_fill` alone (untapped) | 5 / 7 / 1 | 0 | only nwell.4, LU.2, LU.3: the tap-dependent rules, expected for untapped cells (see toolchain notes); 0 once beside a tap |

Extraction (Magic, `port makeall`): `sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5` and
`sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5` (6 of each over the three netlists below).
netgen LVS against hand-written netlists: `io_inv` (A Y VPWR VGND VPB VNB), `io_inv2` (2 fingers each side)
and the flattened row `io_row_flat` (pins renamed per instance, bodies tied to the rails through the taps):
all **"Circuits match uniquely."** and no property errors. Control: the same inverter netlist with nfet w=0.8
gives "Property errors were found.", so the comparison does catch a mismatch.

## y bands (row in R0; a row flipped about X mirrors them)

| item | y0 | y1 | set by |
|---|---|---|---|
| met1 rails | -0.24 / 3.83 | 0.24 / 4.31 | template (0.48 centred on 0 / 4.07) |
| li1 rails | -0.17 / 3.90 | 0.17 / 4.24 | chosen 0.34; the li1 then clears signal li1 at 0.34 / 3.73 (li.3 0.17) |
| rail mcons | 0.17 squares centred on (0.24+0.48k, 0) and (0.24+0.48k, 4.07), every site of every cell | | ct.1; pitch 0.48 gives 0.31 spacing across cell edges (ct.2 0.19) |
| p tap (tap cell) | -0.13 | 0.13 | licon 0.17 + 0.045 each side; area 0.48 x 0.26 = 0.125 > 0.0701 (psd.10b) |
| n tap (tap cell) | 3.94 | 4.20 | same, centred on 4.07 |
| tap licons | centred (0.24+0.48k, 0) and (0.24+0.48k, 4.07) | | x enclosure by tap 0.155 >= licon.7 0.12 |
| psdm (p-tap band) | -0.30 | 0.30 | psd.5a 0.125 around the tap (0.255) rounded to 0.30; width 0.60 >= psd.1 0.38 |
| nsdm (n-device band) | 0.30 | 1.72 | abuts psdm below and the nwell edge above; encloses n diff by 0.235 / 0.435 (nsd.5a 0.125) |
| psdm (p-device band) | 1.72 | 3.77 | encloses p diff (2.12..3.62) by 0.40 / 0.15 |
| nsdm (n-tap band) | 3.77 | 4.37 | nsd.5a around the n tap, symmetric about 4.07 (so MX rows merge) |
| **hvntm** | **0.35** | **1.475** | bottom = hvntm.2 / 2 (0.70/2): two rows mirrored about VGND leave exactly 0.70 between bands; top = max n-diff top 1.29 + hvntm.3 0.185 |
| n diff (transistor region) | **0.535** | <= **1.29** | bottom = hvntm 0.35 + hvntm.3 0.185 (this is tighter than hvdifftap.15b 0.37 from the p tap, which would give 0.50); top = nwell 1.72 - hvdifftap.18 0.43 |
| n diff, Wn 0.75 | 0.535 | 1.285 | max Wn in one row = **0.755** |
| **nwell** | **1.72** | **4.53** | top = n tap 4.20 + hvdifftap.19 0.33; bottom chosen to split n:p room about 1:2 |
| p diff (transistor region) | >= 2.05 | <= 3.67 | bottom = nwell + hvdifftap.17 0.33; top = n tap 3.94 - 0.27 (Magic "MV diffusion to MV tap", diff/tap.3) |
| p diff, Wp 1.5 | 2.12 | 3.62 | top held 0.05 below the limit; max Wp in one row = **1.62** |
| **hvi** | **-0.46** | **4.53** | covers every nwell (hvnwell.9/nwell.9 "HV nwell must be enclosed by hv marker") and all diff/tap by >= 0.18 (hvdifftap.22); bottom mirrors the top overhang; full width |
| areaid.standardc (81/4), prBoundary | 0 | 4.07 | cell outline |

x extents: nwell, hvi and hvntm run from **-0.33 to W + 0.33** in every cell (an x overhang of
hvdifftap.19 = 0.33, see traps); nsdm/psdm, the rails, the taps and 81/4 run exactly 0..W. Bands that cross
the row edge (nwell and nsdm above 4.07, hvi above 4.07 and below 0, psdm below 0) lie inside the same band
of the MX neighbour row, so abutment both ways merges them: measured in `io_pairs_array`, nwell is one
polygon from 1.72 to 6.42 across the shared VPWR, hvi one polygon from -4.53 to 8.60, hvntm bands sit 0.70
apart across the shared VGND.

## Device geometry (x, one finger, from the cell edge)

| item | value | set by |
|---|---|---|
| diff to cell edge | **0.15** | hvdifftap.15a 0.30 / 2 (mv diff spacing across an abutment) |
| diff enclosure of licon (x) | 0.06 | licon.5c |
| **diff contact to gate** | **0.055** both sides | licon.11 for mvnfet/mvpfet (Magic "Diffusion contact to gate"; the relaxed 0.05 of areaid.standardc applies only to LV scnfet/scpfet) |
| gate | 0.50 | hvpoly.13 / Magic poly.13 (MV length 0.5) |
| **gate poly extension past diff** | **0.13** (poly 0.405 .. 3.75) | poly.8 |
| diff contacts in y | n: 0.655, 0.995; p: 2.275, 2.615, 2.955, 3.295 (lower edges, 0.34 pitch) | licon.2 0.17, enclosure >= 0.06 |
| gate contact (pc) | y 1.48 .. 1.65, x centred on an li1 track inside the gate (0.72 for gate 0.435..0.935) | licon.14 0.19 from n diff (1.29 + 0.19); 0.47 from p diff (licon.9 + psdm.5a 0.235); the 0.5 gate already encloses the pc by >= 0.08 (licon.8/8a), so no poly pad |
| npc | pc + 0.10 all round (x 0.535..0.905, y 1.38..1.75) | licon.15; width 0.37 >= npc.1 0.27 |
| 2-finger gate bar | poly y 1.40 .. 1.73 joining the gates | licon.8a 0.08 around the pc row; 0.115 from n diff >= poly.4 0.075 |
| A pin | li1 on the track over the gate, y 1.21..1.75 | covers met1 tracks 1.295 and 1.665 (template: two access points) |
| Y pin | li1 on a track, y 0.575..3.545; widened to reach the drain licon column when it is off-track (inv: 0.155..0.38) | li.5 0.08 beyond the end licons |

## Minimum cell widths (sites of 0.48)

| cell | width | why |
|---|---|---|
| tap | **1 site (0.48)** | one licon per tap (0.17 + 2 x licon.7 0.12 = 0.41); clean alone because nwell/hvi/hvntm overhang to 0.48 + 0.66 = 1.14 >= nwell.1 0.84, hvi.1 0.6, hvntm.1 0.7 |
| fill | **1 site** | same overhang argument |
| inverter, 1 finger (D G S) | **3 sites (1.44)**, diff 0.15..1.22 | 0.15 + 0.06 + 0.17 + 0.055 + 0.5 + 0.055 + 0.17 + 0.06 + 0.15 = 1.37. Only with the drain on the left and the Y strip on x=0.24 widened to the licon at 0.21..0.38; a drain centred on a track pushes it to 4 sites |
| inverter, 2 fingers (S G D G S) | **5 sites (2.40)**, diff 0.15..2.00 | 2.15 needed > 4 sites (1.92) |

## Traps hit

1. **Tap inset from the cell edge fails tap|tap abutment**: with the tap 0.035..0.445 two abutting taps are
   0.07 apart (Magic "MV diffusion to MV tap" diff/tap.3 0.27 and KLayout difftap.3). Fix: taps run edge to
   edge (0..W) and merge.
2. **Edge-to-edge n tap needs nwell 0.33 beyond the cell in x** at row ends (hvdifftap.19, Magic "N-well overlap
   of MV N-tap"). With a 0.18 overhang (the LV habit) it failed at the row ends. Overhang 0.33 for nwell, hvi
   and hvntm also makes 1-site cells clean alone (nwell.1, hvi.1, hvntm.1).
3. **hvntm.2 across the shared VGND**: with hvntm at n diff - 0.185 = 0.315 (ndiff at 0.50), two rows mirrored
   about VGND had hvntm 0.63 apart (Magic and KLayout both flag it, but only in the 2-row array, never in
   one row). Fix: hvntm bottom at 0.35, which moves the n diff to 0.535 and the nwell to 1.72 to keep
   Wn = 0.75.
4. hvi/hvntm "as the kit does": Magic's generator (`gencell sky130::sky130_fd_pr__nfet_g5v0d10v5`, then
   `gds write`) emits hvntm = n diff grown by 0.185 (hvntm.3) and bridged at 0.70, hvi = diff grown by 0.185
   plus the nwell, bridged; no hvntm on the pfet. Reading our flat row into Magic and writing it back, the
   hvi and hvntm Magic regenerates from the devices (hvntm 0.445..4.105 x 0.35..1.47) lie entirely inside our
   drawn bands (difference empty). Magic ignores drawn hvntm on read and checks its own regenerated one;
   KLayout only checks hvntm width/spacing, so a missing hvntm is still invisible to both decks.
5. **KLayout `sky130A_mr.drc` has almost no HV rules** (hvi.1/2a, hvntm.1/2, nwell.9, no diff/tap.17-20, no
   nwell.8): every HV enclosure/spacing finding above came from Magic drc(full). Keep Magic DRC as the gate.
6. (Superseded 2026-12-16: netgen 1.5.321's `lvs` reads our `cells/<cell>/<cell>.<config>.cdl` files by
   that name, "Reading netlist file ...cdl", and the library's LVS hands them over as committed, see
   docs/cdl.md. The prototype had seen "ReadNetlist: don't know type of file" for a `.cdl` name.)
7. Lone untapped logic/fill cells always show nwell.4 and LU.2/LU.3 in Magic; check them between tap cells.
8. The A pin must reach two met1 tracks; a pin just around the pc (0.43 long) covers only one.

## Open points for the real generator

- Wn above 0.755 or Wp above 1.62 needs more fingers, not taller diff (band limits above).
- The pdiff top is held at 3.62 (limit 3.67); the Y li1 ends at 3.545, 0.355 below the VPWR li1 rail.
- Rules used but missing from `rules.io`: 0.37 (mv n diff to mv p tap, "diff/tap.15b"), 0.76 (mv p diff/n tap
  in nwell to p tap), 0.27 (mv diff to mv tap), 0.055 (mv licon to gate), 0.235 (pc to p diff). Add them with
  these names before the generator uses them.
- KLayout LVS was not run on these cells (netgen only).
