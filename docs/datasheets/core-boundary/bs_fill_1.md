# bs_fill_1 (core-boundary)

Filler (no logic).

![bs_fill_1 layout](bs_fill_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 0.48 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V |
| size | 0.48 x 4.07 um = 1.9536 um^2 |
| width | 1 sites of 0.48 um |
| LEF class | CORE SPACER |
| transistors | 0 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

No logic function: a physical cell without signal pins (the model has none).

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0 | 0 |
| VPWR, min over 1 states | 0 | 0 |
| VPWR, max over 1 states | 0 | 0 |
