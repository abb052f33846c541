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
| CLK -> Q | rising_edge | 0.61114 | 0.75008 | 0.39663 | 0.4846 | 0.094236 | 0.10732 | 0.061122 | 0.070312 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | -7.7195e-05 | -0.00023645 | 0.0004643 | -9.5639e-06 |
| CLK (input) | VDDL | 0.0061591 | 0.0063458 | 0.019058 | 0.018936 |
| D (input) (worst of 4 states) | VPWR | 0.0024572 | 0.002563 | 0.00070914 | 0.00062158 |
| D (input) (worst of 4 states) | VDDL | -0.00080907 | -0.00076623 | 0.01185 | 0.01175 |
| CLK -> Q | VDDL | -0.0011493 | -0.0014284 | 0.0013011 | 0.00075004 |
| CLK -> Q | VPWR | 0.10349 | 0.10506 | 0.057448 | 0.056362 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.070203 | -0.087526 | 0.21551 | 0.27776 |
| hold_rising | D | CLK | 0.64587 | 0.76342 | 0.48767 | 0.60083 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.43072 | 0.53038 |
| CLK | low | 0.43774 | 0.62022 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.013329 | 0.013115 |
| D | 0.0057886 | 0.0057721 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.88799 | 0.103 |
| VDDL, min over 8 states | 0.00059584 | -0.0014241 |
| VDDL, max over 8 states | 0.0059366 | 0.001343 |
| VPWR, min over 8 states | 0.63835 | 0.077487 |
| VPWR, max over 8 states | 1.1293 | 0.12742 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
