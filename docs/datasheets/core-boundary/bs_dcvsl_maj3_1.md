# bs_dcvsl_maj3_1 (core-boundary)

DCVSL majority, X = A&B | A&C | B&C, X_N = !X.

![bs_dcvsl_maj3_1 layout](bs_dcvsl_maj3_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 11.04 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 11.04 x 4.07 um = 44.9328 um^2 |
| width | 23 sites of 0.48 um |
| LEF class | CORE |
| transistors | 16 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| C | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| C_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A | B | C | X | X_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

Differential inputs: A_N = !A, B_N = !B, C_N = !C; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib` does not exist); no ss numbers are given.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X (worst of 2 states) | combinational | 0.36474 | - | 1.0496 | - | 0.13395 | - | 0.11491 | - |
| A_N -> X (worst of 2 states) | combinational | 0.36474 | - | 1.0496 | - | 0.13395 | - | 0.11491 | - |
| B -> X (worst of 2 states) | combinational | 0.35724 | - | 1.0297 | - | 0.1376 | - | 0.11385 | - |
| B_N -> X (worst of 2 states) | combinational | 0.35724 | - | 1.0297 | - | 0.1376 | - | 0.11385 | - |
| C -> X (worst of 2 states) | combinational | 0.36925 | - | 1.0135 | - | 0.12574 | - | 0.11492 | - |
| C_N -> X (worst of 2 states) | combinational | 0.36925 | - | 1.0135 | - | 0.12574 | - | 0.11492 | - |
| A -> X_N (worst of 2 states) | combinational | 0.35907 | - | 1.0632 | - | 0.13096 | - | 0.11422 | - |
| A_N -> X_N (worst of 2 states) | combinational | 0.35907 | - | 1.0632 | - | 0.13096 | - | 0.11422 | - |
| B -> X_N (worst of 2 states) | combinational | 0.35266 | - | 1.0092 | - | 0.13445 | - | 0.11304 | - |
| B_N -> X_N (worst of 2 states) | combinational | 0.35266 | - | 1.0092 | - | 0.13445 | - | 0.11304 | - |
| C -> X_N (worst of 2 states) | combinational | 0.36627 | - | 1.0295 | - | 0.12783 | - | 0.1144 | - |
| C_N -> X_N (worst of 2 states) | combinational | 0.36627 | - | 1.0295 | - | 0.12783 | - | 0.1144 | - |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X (worst of 2 states) | VPWR | 0.032002 | - | 0.031855 | - |
| B -> X (worst of 2 states) | VPWR | 0.029963 | - | 0.031683 | - |
| C -> X (worst of 2 states) | VPWR | 0.029414 | - | 0.029483 | - |
| A -> X_N (worst of 2 states) | VPWR | 0.031855 | - | 0.032002 | - |
| B -> X_N (worst of 2 states) | VPWR | 0.031683 | - | 0.029963 | - |
| C -> X_N (worst of 2 states) | VPWR | 0.029483 | - | 0.029414 | - |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0048756 | - |
| A_N | 0.0064493 | - |
| B | 0.0073386 | - |
| B_N | 0.0072227 | - |
| C | 0.0022813 | - |
| C_N | 0.002234 | - |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.52866 | - |
| VPWR, min over 8 states | 0.52513 | - |
| VPWR, max over 8 states | 0.53363 | - |

## Level conversion (proofs)

No level-shifting proof result for this cell yet.
