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
| transistors | 28 (hand-written CDL) |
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
| CLK -> Q | rising_edge | 0.60936 | 0.75253 | 0.39339 | 0.48315 | 0.094308 | 0.10732 | 0.060914 | 0.070184 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VDDL | 0.0081511 | 0.0079997 | 0.016002 | 0.016243 |
| CLK (input) | VPWR | -0.00048278 | -0.00017104 | 0.00031015 | 1.4448e-05 |
| CLK -> Q | VDDL | -0.00054772 | -0.00038865 | -0.00055146 | -0.0003315 |
| CLK -> Q | VPWR | 0.10304 | 0.10455 | 0.057745 | 0.057237 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.079316 | -0.10021 | 0.21237 | 0.28613 |
| hold_rising | D | CLK | 0.12951 | 0.16602 | 0.46359 | 0.57022 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.28472 | 0.38231 |
| CLK | low | 0.49448 | 0.74649 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.0089151 | 0.0089223 |
| D | 0.005915 | 0.0058274 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.8879 | 0.10295 |
| VDDL, min over 8 states | 0.0005107 | -0.0014241 |
| VDDL, max over 8 states | 0.005738 | 0.0013325 |
| VPWR, min over 8 states | 0.63833 | 0.077511 |
| VPWR, max over 8 states | 1.1292 | 0.1274 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
