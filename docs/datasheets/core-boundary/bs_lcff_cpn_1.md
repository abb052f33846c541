# bs_lcff_cpn_1 (core-boundary)

Clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 1x output driver.

![bs_lcff_cpn_1 layout](bs_lcff_cpn_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 25.44 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 25.44 x 4.07 um = 103.5408 um^2 |
| width | 53 sites of 0.48 um |
| LEF class | CORE |
| transistors | 27 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| CLK | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| D | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| Q | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.25 V |

## Function

| CLK | Q next |
|---|---|
| no edge | Q |
| rising edge | D |
| falling edge | Q |

Q is the stored state before the event and D the data input's level at the event (an output equal to Q, or to !Q for an inverted output, keeps its value). Found by running the Verilog model in Icarus over every case.

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.66724 | 0.85407 | 0.57438 | 0.70884 | 0.10512 | 0.12075 | 0.10017 | 0.11735 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VDDL | -0.0014092 | -0.0015493 | 0.0015995 | 0.0013722 |
| CLK (input) | VPWR | 0.036091 | 0.036741 | 0.056503 | 0.058571 |
| CLK -> Q | VDDL | -1.0984e-05 | 0.00013858 | -5.1838e-05 | 5.6911e-05 |
| CLK -> Q | VPWR | 0.095354 | 0.098266 | 0.053755 | 0.054273 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.087049 | -0.11247 | 0.188 | 0.23128 |
| hold_rising | D | CLK | 0.16333 | 0.21466 | 0.5126 | 0.6499 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.32987 | 0.45369 |
| CLK | low | 0.33716 | 0.45369 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.026224 | 0.026531 |
| D | 0.012942 | 0.012974 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.66369 | 0.1016 |
| VDDL, min over 8 states | -4.3368e-09 | -4.3368e-09 |
| VDDL, max over 8 states | 4.3368e-09 | 0 |
| VPWR, min over 8 states | 0.12949 | 0.059021 |
| VPWR, max over 8 states | 1.198 | 0.1443 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
