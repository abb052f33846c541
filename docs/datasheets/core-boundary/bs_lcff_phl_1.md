# bs_lcff_phl_1 (core-boundary)

Pulsed half-latch level-converting flip-flop (Ishihara, Sheikh, Nikolic 2004; the PHL

![bs_lcff_phl_1 layout](bs_lcff_phl_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 26.88 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 26.88 x 4.07 um = 109.4016 um^2 |
| width | 56 sites of 0.48 um |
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
| CLK -> Q | rising_edge | 0.73623 | 0.89987 | 0.64693 | 0.80286 | 0.097385 | 0.11109 | 0.057075 | 0.066068 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | 0.070313 | 0.070073 | 0.043169 | 0.04265 |
| CLK (input) | VDDL | -0.00048976 | -0.0006426 | 0.0056767 | 0.0056483 |
| D (input) (worst of 4 states) | VPWR | 0.00069886 | 0.00080514 | -0.00063533 | -0.00078112 |
| D (input) (worst of 4 states) | VDDL | -0.001332 | -0.0012086 | 0.012833 | 0.012901 |
| CLK -> Q | VDDL | -0.0001453 | 2.0301e-05 | 0.013 | 0.013383 |
| CLK -> Q | VPWR | 0.063691 | 0.065045 | 0.043864 | 0.042051 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.21658 | -0.26846 | -0.10454 | -0.10393 |
| hold_rising | D | CLK | 0.61401 | 0.75134 | 0.53205 | 0.63583 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.32123 | 0.36474 |
| CLK | low | 0.76762 | 0.96835 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.0053823 | 0.0053028 |
| D | 0.0078256 | 0.0077301 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 1.0164 | 0.13704 |
| VDDL, min over 8 states | 0.00069979 | -0.0014057 |
| VDDL, max over 8 states | 0.0085119 | 0.00060403 |
| VPWR, min over 8 states | 0.76641 | 0.11554 |
| VPWR, max over 8 states | 1.2576 | 0.15948 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
