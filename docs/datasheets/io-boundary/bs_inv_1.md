# bs_inv_1 (io-boundary)

Inverter, Y = !A.

![bs_inv_1 layout](bs_inv_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 1.44 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V |
| size | 1.44 x 4.07 um = 5.8608 um^2 |
| width | 3 sites of 0.48 um |
| LEF class | CORE |
| transistors | 2 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| Y | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.22958 | 0.24525 | 0.15956 | 0.18132 | 0.18501 | 0.19498 | 0.16999 | 0.177 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> Y | VPWR | 0.060216 | 0.061764 | -0.0010074 | -0.011231 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0055093 | 0.0054607 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.016814 | 0.012725 |
| VPWR, min over 2 states | 0.01091 | 0.010895 |
| VPWR, max over 2 states | 0.022717 | 0.014556 |
