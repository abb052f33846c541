# bs_dcvsl_mux2_1 (io-boundary)

DCVSL MUX2, X = S ? A1 : A0, X_N = !X.

![bs_dcvsl_mux2_1 layout](bs_dcvsl_mux2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 18.72 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 18.72 x 4.07 um = 76.1904 um^2 |
| width | 39 sites of 0.48 um |
| LEF class | CORE |
| transistors | 18 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A0 | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A0_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A1 | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A1_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| S | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| S_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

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

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X (worst of 2 states) | combinational | 0.97221 | 1.2146 | 1.4579 | 1.7972 | 0.25584 | 0.31509 | 0.1681 | 0.18732 |
| A0_N -> X (worst of 2 states) | combinational | 0.97221 | 1.2146 | 1.4579 | 1.7972 | 0.25584 | 0.31509 | 0.1681 | 0.18732 |
| A1 -> X (worst of 2 states) | combinational | 0.96962 | 1.2106 | 1.4603 | 1.7996 | 0.25469 | 0.314 | 0.16858 | 0.18772 |
| A1_N -> X (worst of 2 states) | combinational | 0.96962 | 1.2106 | 1.4603 | 1.7996 | 0.25469 | 0.314 | 0.16858 | 0.18772 |
| S -> X | combinational | 1.0027 | 1.2559 | 1.4912 | 1.8411 | 0.2553 | 0.31354 | 0.16377 | 0.18197 |
| S_N -> X | combinational | 1.0027 | 1.2559 | 1.4912 | 1.8411 | 0.2553 | 0.31354 | 0.16377 | 0.18197 |
| A0 -> X_N (worst of 2 states) | combinational | 0.95039 | 1.1847 | 1.478 | 1.8258 | 0.25228 | 0.31122 | 0.17022 | 0.18977 |
| A0_N -> X_N (worst of 2 states) | combinational | 0.95039 | 1.1847 | 1.478 | 1.8258 | 0.25228 | 0.31122 | 0.17022 | 0.18977 |
| A1 -> X_N (worst of 2 states) | combinational | 0.9533 | 1.1874 | 1.4759 | 1.8213 | 0.25324 | 0.31211 | 0.1698 | 0.18947 |
| A1_N -> X_N (worst of 2 states) | combinational | 0.9533 | 1.1874 | 1.4759 | 1.8213 | 0.25324 | 0.31211 | 0.1698 | 0.18947 |
| S -> X_N | combinational | 0.98466 | 1.2319 | 1.5077 | 1.8639 | 0.25273 | 0.31026 | 0.16402 | 0.18252 |
| S_N -> X_N | combinational | 0.98466 | 1.2319 | 1.5077 | 1.8639 | 0.25273 | 0.31026 | 0.16402 | 0.18252 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A0 (input) (worst of 2 states) | VPWR | 0.0062323 | 0.0058256 | 0.0064166 | 0.0059557 |
| A0_N (input) (worst of 2 states) | VPWR | 0.0064166 | 0.0059557 | 0.0062323 | 0.0058256 |
| A1 (input) (worst of 2 states) | VPWR | 0.00642 | 0.0059505 | 0.0061972 | 0.0058788 |
| A1_N (input) (worst of 2 states) | VPWR | 0.0061972 | 0.0058788 | 0.00642 | 0.0059505 |
| S (input) (worst of 2 states) | VPWR | 0.00024306 | 0.00023316 | -0.00019112 | -0.00018972 |
| S_N (input) (worst of 2 states) | VPWR | -0.00019112 | -0.00018972 | 0.00024306 | 0.00023316 |
| A0 -> X (worst of 2 states) | VPWR | 0.18762 | 0.19399 | 0.18685 | 0.1942 |
| A1 -> X (worst of 2 states) | VPWR | 0.18754 | 0.19437 | 0.18698 | 0.19373 |
| S -> X (worst of 2 states) | VPWR | 0.18478 | 0.19317 | 0.18494 | 0.19087 |
| A0 -> X_N (worst of 2 states) | VPWR | 0.18685 | 0.1942 | 0.18762 | 0.19399 |
| A1 -> X_N (worst of 2 states) | VPWR | 0.18698 | 0.19373 | 0.18754 | 0.19437 |
| S -> X_N (worst of 2 states) | VPWR | 0.18494 | 0.19087 | 0.18478 | 0.19317 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A0 | 0.0046991 | 0.0046315 |
| A0_N | 0.0046643 | 0.0045829 |
| A1 | 0.0046275 | 0.0045499 |
| A1_N | 0.0047402 | 0.004674 |
| S | 0.0041452 | 0.004047 |
| S_N | 0.0043715 | 0.0042706 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.14804 | 0.10738 |
| VPWR, min over 8 states | 0.13561 | 0.094759 |
| VPWR, max over 8 states | 0.16047 | 0.12 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.00 mV | 1.60 V |
| ss | pass | 3.300 V | 0.00 mV | 1.65 V |

Nominal VDDL 1.8 V, VDDH 3.3 V.
