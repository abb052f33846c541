# bs_lsbufiso_1 (io-boundary)

Level-shifting buffer with isolation, X = A & !SLEEP.

![bs_lsbufiso_1 layout](bs_lsbufiso_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 7.68 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 7.68 x 4.07 um = 31.2576 um^2 |
| width | 16 sites of 0.48 um |
| LEF class | CORE |
| transistors | 10 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| SLEEP | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.8 V |

## Function

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.53635 | 0.60184 | 1.787 | 2.0598 | 0.22705 | 0.24841 | 0.32404 | 0.35564 |
| SLEEP -> X | combinational | 0.29293 | 0.31791 | 0.19039 | 0.21577 | 0.26449 | 0.28143 | 0.1939 | 0.19919 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A (input) | VPWR | 0.063661 | 0.064359 | 0.14686 | 0.14507 |
| A (input) | VDDL | -0.0073347 | -0.0071404 | 0.0072608 | 0.0072266 |
| SLEEP (input) | VPWR | -0.026142 | -0.025634 | 0.02505 | 0.025391 |
| SLEEP (input) | VDDL | -0.00021133 | -0.00019792 | 0.00017608 | 0.00019275 |
| A -> X | VDDL | -0.0063793 | -0.0088308 | 0.0084787 | 0.0071306 |
| A -> X | VPWR | 0.10314 | 0.10131 | 0.21118 | 0.20052 |
| SLEEP -> X | VDDL | -0.00031997 | -0.00020995 | 0.00010933 | 0.00016629 |
| SLEEP -> X | VPWR | 0.068872 | 0.065468 | 0.0037219 | -0.0036671 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.018317 | 0.017945 |
| SLEEP | 0.00546 | 0.0053511 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.067985 | 0.055635 |
| VDDL, min over 4 states | 6.245e-09 | 6.245e-09 |
| VDDL, max over 4 states | 6.245e-09 | 6.245e-09 |
| VPWR, min over 4 states | 0.059356 | 0.0509 |
| VPWR, max over 4 states | 0.078111 | 0.061782 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.01 mV | 1.40 V |
| ss | pass | 3.300 V | 0.01 mV | 1.45 V |

Nominal VDDL 1.8 V, VDDH 3.3 V.
