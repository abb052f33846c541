# bs_dcvsl_nand2_1 (core-boundary)

DCVSL NAND2, X = !(A & B), X_N = A & B.

![bs_dcvsl_nand2_1 layout](bs_dcvsl_nand2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 7.20 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 7.20 x 4.07 um = 29.3040 um^2 |
| width | 15 sites of 0.48 um |
| LEF class | CORE |
| transistors | 10 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A | B | X | X_N |
|---|---|---|---|
| 0 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

Differential inputs: A_N = !A, B_N = !B; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.22093 | 0.25568 | 0.75111 | 0.90265 | 0.087467 | 0.10078 | 0.09975 | 0.11402 |
| A_N -> X | combinational | 0.22093 | 0.25568 | 0.75111 | 0.90265 | 0.087467 | 0.10078 | 0.09975 | 0.11402 |
| B -> X | combinational | 0.2231 | 0.2583 | 0.7385 | 0.88644 | 0.088141 | 0.10158 | 0.099756 | 0.11396 |
| B_N -> X | combinational | 0.2231 | 0.2583 | 0.7385 | 0.88644 | 0.088141 | 0.10158 | 0.099756 | 0.11396 |
| A -> X_N | combinational | 0.30967 | 0.3804 | 0.64594 | 0.75483 | 0.10942 | 0.12982 | 0.096118 | 0.1096 |
| A_N -> X_N | combinational | 0.30967 | 0.3804 | 0.64594 | 0.75483 | 0.10942 | 0.12982 | 0.096118 | 0.1096 |
| B -> X_N | combinational | 0.29643 | 0.36331 | 0.60059 | 0.70242 | 0.1095 | 0.1299 | 0.094808 | 0.10812 |
| B_N -> X_N | combinational | 0.29643 | 0.36331 | 0.60059 | 0.70242 | 0.1095 | 0.1299 | 0.094808 | 0.10812 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A (input) | VPWR | 6.9444e-06 | 3.6709e-06 | -1.1855e-05 | -2.3325e-05 |
| A_N (input) | VPWR | -1.1855e-05 | -2.3325e-05 | 6.9444e-06 | 3.6709e-06 |
| B (input) | VPWR | 0.00015981 | 0.00016227 | -0.00015627 | -0.00015978 |
| B_N (input) | VPWR | -0.00015627 | -0.00015978 | 0.00015981 | 0.00016227 |
| A -> X | VPWR | 0.020393 | 0.020286 | 0.02181 | 0.022146 |
| B -> X | VPWR | 0.018735 | 0.018617 | 0.022345 | 0.022609 |
| A -> X_N | VPWR | 0.02181 | 0.022146 | 0.020393 | 0.020286 |
| B -> X_N | VPWR | 0.022345 | 0.022609 | 0.018735 | 0.018617 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0022565 | 0.0022242 |
| A_N | 0.002403 | 0.0023727 |
| B | 0.0023011 | 0.0022816 |
| B_N | 0.0032659 | 0.0032406 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.52029 | 0.061519 |
| VPWR, min over 4 states | 0.51846 | 0.059851 |
| VPWR, max over 4 states | 0.52215 | 0.063168 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.800 V | 0.03 mV | 1.10 V |
| ss | pass | 1.800 V | 0.12 mV | 1.15 V |

Nominal VDDL 1.25 V, VDDH 1.8 V.
