# bs_dcvsl_mux2_1 (core-boundary)

DCVSL MUX2, X = S ? A1 : A0, X_N = !X.

![bs_dcvsl_mux2_1 layout](bs_dcvsl_mux2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 8.16 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 8.16 x 4.07 um = 33.2112 um^2 |
| width | 17 sites of 0.48 um |
| LEF class | CORE |
| transistors | 12 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A0 | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A0_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A1 | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A1_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| S | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| S_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A0 | A1 | S | X | X_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

Differential inputs: A0_N = !A0, A1_N = !A1, S_N = !S; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib` does not exist); no ss numbers are given.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X (worst of 2 states) | combinational | 0.32475 | - | 0.86237 | - | 0.12704 | - | 0.1038 | - |
| A0_N -> X (worst of 2 states) | combinational | 0.32475 | - | 0.86237 | - | 0.12704 | - | 0.1038 | - |
| A1 -> X (worst of 2 states) | combinational | 0.32535 | - | 0.85292 | - | 0.12729 | - | 0.10388 | - |
| A1_N -> X (worst of 2 states) | combinational | 0.32535 | - | 0.85292 | - | 0.12729 | - | 0.10388 | - |
| S -> X (worst of 2 states) | combinational | 0.34185 | - | 0.87722 | - | 0.11532 | - | 0.10379 | - |
| S_N -> X (worst of 2 states) | combinational | 0.34185 | - | 0.87722 | - | 0.11532 | - | 0.10379 | - |
| A0 -> X_N (worst of 2 states) | combinational | 0.32452 | - | 0.86458 | - | 0.12529 | - | 0.10402 | - |
| A0_N -> X_N (worst of 2 states) | combinational | 0.32452 | - | 0.86458 | - | 0.12529 | - | 0.10402 | - |
| A1 -> X_N (worst of 2 states) | combinational | 0.31648 | - | 0.87007 | - | 0.12255 | - | 0.10422 | - |
| A1_N -> X_N (worst of 2 states) | combinational | 0.31648 | - | 0.87007 | - | 0.12255 | - | 0.10422 | - |
| S -> X_N (worst of 2 states) | combinational | 0.33731 | - | 0.88934 | - | 0.11512 | - | 0.10416 | - |
| S_N -> X_N (worst of 2 states) | combinational | 0.33731 | - | 0.88934 | - | 0.11512 | - | 0.10416 | - |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A0 -> X (worst of 2 states) | VPWR | 0.025424 | - | 0.025416 | - |
| A1 -> X (worst of 2 states) | VPWR | 0.025889 | - | 0.024953 | - |
| S -> X (worst of 2 states) | VPWR | 0.02533 | - | 0.025071 | - |
| A0 -> X_N (worst of 2 states) | VPWR | 0.025416 | - | 0.025424 | - |
| A1 -> X_N (worst of 2 states) | VPWR | 0.024953 | - | 0.025889 | - |
| S -> X_N (worst of 2 states) | VPWR | 0.025071 | - | 0.02533 | - |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A0 | 0.0024192 | - |
| A0_N | 0.0024084 | - |
| A1 | 0.0023174 | - |
| A1_N | 0.0034456 | - |
| S | 0.002218 | - |
| S_N | 0.0020256 | - |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.52402 | - |
| VPWR, min over 8 states | 0.50641 | - |
| VPWR, max over 8 states | 0.53543 | - |

## Level conversion (proofs)

No level-shifting proof result for this cell yet.
