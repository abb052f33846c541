# bs_lcff_phl_1 (io-boundary)

Pulsed half-latch level-converting flip-flop (Ishihara, Sheikh, Nikolic 2004; the PHL

![bs_lcff_phl_1 layout](bs_lcff_phl_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 37.92 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 37.92 x 4.07 um = 154.3344 um^2 |
| width | 79 sites of 0.48 um |
| LEF class | CORE |
| transistors | 33 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| CLK | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| D | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| Q | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.8 V |

## Function

| CLK | Q next |
|---|---|
| no edge | Q |
| rising edge | D |
| falling edge | Q |

Q is the stored state before the event and D the data input's level at the event (an output equal to Q, or to !Q for an inverted output, keeps its value). Found by running the Verilog model in Icarus over every case.

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 1.5975 | 1.8436 | 1.2121 | 1.4079 | 0.13088 | 0.14275 | 0.12088 | 0.13429 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | 0.29829 | 0.28875 | 0.23123 | 0.23307 |
| CLK (input) | VDDL | -0.0057024 | -0.0043032 | 0.017732 | 0.016527 |
| D (input) (worst of 4 states) | VPWR | 0.011821 | 0.012601 | -0.011486 | -0.012545 |
| D (input) (worst of 4 states) | VDDL | -0.010084 | -0.009029 | 0.057129 | 0.05683 |
| CLK -> Q | VDDL | 0.0021754 | 0.00029131 | 0.036376 | 0.035552 |
| CLK -> Q | VPWR | 0.30469 | 0.31259 | 0.19547 | 0.19786 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.13953 | -0.14902 | -0.069526 | -0.050741 |
| hold_rising | D | CLK | 1.0987 | 1.2467 | 1.2751 | 1.4424 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.85417 | 0.85417 |
| CLK | low | 1.2615 | 1.5206 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.0096319 | 0.0093399 |
| D | 0.014789 | 0.014765 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.22978 | 0.18875 |
| VDDL, min over 8 states | -0.014095 | -0.016644 |
| VDDL, max over 8 states | -0.0061829 | -0.011946 |
| VPWR, min over 8 states | 0.19558 | 0.16894 |
| VPWR, max over 8 states | 0.27453 | 0.22847 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
