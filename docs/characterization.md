# Characterization: `border-shift char`

Liberty for every cell of the registry from our own ngspice runs on the Magic R+C extracted
netlist of each cell (`border_shift/char/`).

```
border-shift char --corners tt,ss [--config core-boundary|io-boundary] [--cells bs_inv_1,...] [--jobs N]
make lib        # the CI corners (tt, ss) of both configurations, into lib/<config>/
make corners    # ff, tt at -40 C and 100 C, tt at low VDDL (outside CI), into lib/<config>/ beside them
```
`make corners` runs with `--keep-going`: a cell that does not work at a corner (an io shifter at low
VDDL, say) is left out of that corner's file, and the file's header names it with the reason. The CI
corners stop at the first failure.

## Files

`lib/<config>/bs_<config>__<corner>.lib` with `-` as `_`, the corner named with both rails in the
kit's manner (`tt_025C_3v30_lv1v80` for the hvl shifters): process, temperature, VPWR, VDDL.

| key | corner | core-boundary file | io-boundary file |
|---|---|---|---|
| tt (CI) | tt, 25 C, nominal | `bs_core_boundary__tt_025C_1v80_lv1v25.lib` | `bs_io_boundary__tt_025C_3v30_lv1v80.lib` |
| ss (CI) | ss, 25 C, nominal | `..._ss_025C_1v80_lv1v25.lib` | `..._ss_025C_3v30_lv1v80.lib` |
| ff | ff, 25 C, nominal | `..._ff_025C_1v80_lv1v25.lib` | `..._ff_025C_3v30_lv1v80.lib` |
| tt_n40C, tt_100C | tt at -40 C / 100 C | `..._tt_n040C_...`, `..._tt_100C_...` | same |
| tt_lvlow | tt, VDDL low | `..._tt_025C_1v80_lv1v15.lib` | `..._tt_025C_3v30_lv1v65.lib` |

Each file's header states how it was made: ngspice and Magic versions, the model library (path under
`$PDK_ROOT`, its sha256, open_pdks and sky130_fd_pr versions), the corner; each cell group carries the
sha256 of the extracted netlist it was characterized from. No date, so a rerun compares equal.

## What a cell declares

Nothing beyond its hand-written views (`border_shift/char/spec.py`): the Verilog model's ports and
**specify block are the arc declaration** (`(A => Y)`, `(A *> X, X_N)`, `(posedge CLK => (Q +: D))`,
`(negedge RESET_B => (Q +: 1'b0))`, `$setup`, `$hold`, `$recovery`, `$removal`), the function is the
model's truth table (Icarus), the supplies are the CDL ports, the output drive (which sets the load
index) is the CDL's output width over bs_inv_1's. Inputs of a cell with a VDDL pin or a differential
pair (`P`, `P_N`) swing to VDDL unless the model marks them `(* domain = "VDDH" *)` (SLEEP).
A new cell joins by being in the registry with these views; `border-shift char` is then rerun.
A path the function does not have, or a dependence without a path, is an error.

## Tables and thresholds (`settings.py`)

* **7 x 7** NLDM (input slew x output load) for every delay, transition and internal-power table;
  constraints **3 x 3** (related-pin slew x constrained-pin slew, slew points 1, 4, 7).
* Slews (20-80 %, ns): core 0.01 ... 1.5, io 0.03 ... 6. Loads: 0.5 ... 75 fF times the output drive.
* Delays 50 % -> 50 % of each pin's own swing; transitions 20-80 %; inputs are linear ramps.
* max_transition = the largest slew, max_capacitance = the largest load.

## Benches (`decks.py`)

Each deck holds one instance of the cell with its own supply sources; every table point is a separate
transient of the same circuit (`alter` of the input PWLs and loads), so the models load once per deck
and each point has its own time steps. Waveforms are written once and measured in Python
(`measure.py`: crossings on a monotone cubic through the simulator's points, trapezoidal charge).
Accuracy against 2 ps steps / reltol 1e-5 (bs_dcvsl_nand2_1 7 x 7): delays within 0.8 %, transitions
within 4 % (lightest loads), supply charge within 2 %.

* **Combinational arcs**: per related input and sensitizing side state, the input rises then falls;
  a complement pin moves the other way at the same time, so an arc from `A_N` has `A`'s numbers with
  the opposite sense. Pin pairs with more than one sensitizing state get one arc per state (`when`).
* **Internal energy** per pg pin: the rail's charge over the edge's window times its voltage, less its
  static current over the window; on VPWR less `C_load x VPWR^2` for a rising output (STA books that
  as switching power, 1/2 C V^2 per toggle). Outputs switching together (X, X_N) share it equally.
  The arc from a complement pin carries no power (the true pin's arc has it).
* **Flip-flops**: clock-to-Q (Q rises, falls, then a clock cycle without change; the clock-only
  energy goes to the clock pin and is taken out of the arc); clear/preset arcs in every side state
  (clock low/high x data 0/1, Q stored at the opposite value first).
* **Constraints are what the cell must do** (setup, hold, recovery, removal, minimum pulse widths).
  A trial passes only when the right data is captured and held:
  - *right data*: Q ends at the value it must (setup: the new D; hold: the D present at the edge,
    with the opposite value arriving at the hold time; recovery: the D the edge after the release
    captures; removal: the edge is still ignored, Q stays cleared; a clock pulse: the D it must capture;
    a clear pulse: Q cleared);
  - *and stays there*: Q crosses 50 % of VDDH exactly once (never, for removal) from before the tested
    edge to the end of the run, which includes the inactive clock edge after the capture, so a Q that
    moves and comes back (a pulsed latch that takes the next D) fails;
  - *push-out on top* (setup, hold, recovery): clock-to-Q at most 1.1 x the clock-to-Q at the relaxed end
    of the range (10 % push-out).

  Every constraint and pulse width is searched at the smallest and the largest load of Q and the table
  takes the larger value (the larger load is searched from the smaller one's result, which usually
  passes at once). The bench is a running clock's, not an idle one's: the old value is captured one
  short clock period before the tested edge (a pulsed latch's slow feedback, CPN's long-L I4, is then
  still settling: CPN core holds D at a 1.5 ns slew from -0.15 ns with the previous capture 45 ns
  before, from -0.12 ns with it 5.5 ns before), the clock falls 1 ns (io 2.5 ns) after the capturing
  ramp (a half-discharged pseudo-NMOS node decides the data then), and a pulse-width trial's data pin
  returns one hold time (the largest of the cell's hold table) after the capturing edge. Slow input
  ramps get a breakpoint every 0.1 ns (io 0.25 ns): the run's own 1.8 ns steps passed a CPN hold
  30 ps too early.
  Search: bisection until the failing end has a finite push-out, then false position (Illinois), to
  2 ps (io 8 ps) or a clock-to-Q within 0.3 % of the limit. The tables add a guard band of 5 ps
  (io 20 ps) to every searched value: a search ends within its resolution of a cliff, and another
  bench's time steps move a cliff by a few ps (dfrtp core hold at a 1.5 ns clock slew: 1.10 x
  push-out to 1.16 x within 2 ps).
  Minimum pulse widths: clock high and clock low pulses, each capturing 1 and capturing 0 (the low pulse
  must let a master latch take the new D before the next edge), and the clear pulse, at each constraint
  slew of the pulsed pin (kit style `timing_type : min_pulse_width`, `rise_constraint` = high pulse,
  `fall_constraint` = low pulse, indexed by the pin's own transition); the narrowest pulse tried is the
  pin's full 0-100 % ramp, so at a slow slew the width is at least the ramp.
* **State-dependent arcs** (a clear/preset arc's clock and data levels; a DCVSL gate's side inputs): the
  unconditional timing group carries the worst state (entry-wise maximum of delay and transition), and
  the per-state groups under `when` are written where some state is more than 2 % (and 1 ps) under the
  worst; internal power is always per state under `when`.
* **Input-pin internal power** per pg pin, under `when`, for every input edge that moves no output: a
  flip-flop's D at either clock level and stored Q, a clear pin at either clock level with Q already
  cleared (assert and release), a combinational input under each side state that does not sensitize it
  (a differential pair's energy shared equally by its true and complement pins; the complement's rise
  is the true pin's fall). A combinational pin toggles once before its measured edges: a DCVSL node
  holds the operating point's charge only until the first edge (io maj3 A: +3.1 fJ on the first rise,
  -10.5 fJ on every later one). Inputs whose every edge moves an output (an inverter's A) carry their
  energy on the arcs only, as in the kit.
* **Leakage** per input state (flip-flops: and per stored Q) and pg pin: an operating point; for
  flip-flops a transient clocks the state in, then runs to 100 us with Gear integration and takes
  the current at the end (checked against the operating point on bs_inv_1 in the tests).
* **Pin capacitance**: the charge each input source delivers per edge at the middle slew, rise and fall.
* A bench whose outputs have not settled at the end of a window is rerun with the window doubled.

## Liberty attributes

pg_pin groups for every supply port (`primary_power`, `primary_ground`, `nwell`, `pwell` with
`physical_connection : device_layer`), `voltage_map` for VPWR, VPB, VDDL, VGND, VNB, `related_bias_pin`
on VPWR/VGND where the cell has VPB/VNB (kit defect skywater-pdk #183), `std_cell_main_rail` on VPWR
(and false on VDDL) of every VDDL cell, `related_power_pin` VDDL on VDDL-level inputs of VDDL cells,
`input_signal_level : VDDL` on every VDDL-level input. Level shifters (combinational, VDDL pin, VDDL
input): `is_level_shifter`, `level_shifter_type : LH`, `level_shifter_data_pin`,
`input_voltage_range`, `output_voltage_range`, `power_down_function` (`!VDDL + !VPWR + VGND`);
bs_lsbufiso_1 is also `is_isolation_cell` with SLEEP as enable pin, and its output keeps
`!VPWR + VGND` (the isolation holds X while VDDL is off). Differential (DCVSL) cells have a
`contention_condition` on their non-complementary input pairs (kit defect skywater-pdk #58).
Fill, tap and decap cells: area, pg pins, leakage, `dont_use`, `dont_touch`, `is_filler_cell` /
`is_tap_cell` / `is_decap_cell`. The tie cell has `function : "1"` / `"0"` and no arcs.

## Checks in `make test` (`tests/test_char.py`, pure parts in `tests/test_char_units.py`)

| check | damaged copy it must catch |
|---|---|
| committed Liberty equals a fresh `char` of tt and ss, both configs, value by value as printed (`make char-ci`, which `make test` runs before pytest, writes it to build/char-ci/; the test refuses a copy older than border_shift/ or cells/) | one delay changed |
| OpenSTA reads every file without a warning | a table row one value short |
| OpenSTA reports a path through every output of every timed cell (one instance each) | - (tie/physical cells have no arcs) |
| one arc per cell re-simulated at 1/4 of the way between table points (3,3) and (4,4): within 10 % | that table with the (3,3) delay halved |
| energy the load adds, smallest to largest table load: 0.5 <= (dE_rise + dE_fall + dC V^2) / dC V^2 <= 1.5 for every arc and slew (a larger load lowers the short-circuit share: 0.65 at 6 ns io slews); the whole cycle at the largest load 0.9 <= (E_rise + E_fall + C V^2) / C V^2 <= 3 (2.3 seen) | internal power x 1000 (a unit error) |
| Verilog model and Liberty agree on pins, supplies, function (truth table, ff on a clocked sequence), arcs; every flip-flop has min_pulse_width on its clock (high, low) and clear pin | - |
| every committed file (all corners): each flip-flop's D and clear pin, and each combinational input with an edge that moves no output (from the file's own functions) and its complement, has internal_power on every power pg pin of its cell | the D pin's groups removed |
| expanded model section gives the same delay as `.lib`; Gear-transient leakage equals the operating point | - |
| the independent check below (`tests/test_libcheck.py`) | its six damaged copies |

## Independent check (`border-shift libcheck`, `border_shift/libcheck/`)

A second bench, written apart from `border_shift/char` (it imports nothing from it: its own Liberty
reader, stimulus, decks and measurement), reads a Liberty file and simulates every sequential cell,
and every combinational cell with input-pin internal power (Magic R+C extraction, the model section,
temperature and supplies the file's header and `voltage_map` name), at the file's own values:

| entry | passes when |
|---|---|
| setup, hold, recovery, removal (rise and fall, 3 x 3 points) | at the Liberty value, at Q's smallest and largest load: the right data is captured and stays through the clock's falling edge; clock-to-Q <= (1.10 + 0.02) x the relaxed clock-to-Q |
| min_pulse_width (clock high and low pulses, clear pulse; each constraint slew) | a pulse of the Liberty width captures 1 and captures 0 (or clears) at both loads, Q stays |
| clear arc (cell_fall, fall_transition at 3 table points) | unconditional table within -8 % / +15 % of the worst of the four clock/data states; each `when` table within 8 % of its state (5 ps floor; the tables' transitions at the lightest load are within 4-6 %) |
| D and RESET_B internal power (per pg pin and `when` state, middle slew) | within 30 % (or 2 fJ x (V/1.8 V)^2) of the edge's energy with everything else held |
| combinational input-pin internal power (per pg pin and `when` state, rise and fall, middle slew) | the other inputs at the state (a complement `P_N` opposite its `P`), the pin (with its complement, the other way) takes the state's level in a preparing edge, then after the settle time (5 ns, io 30 ns) makes the measured edge; no output crosses 50 % and the function says none moves; within 30 % (or 2 fJ x (V/1.8 V)^2) of the edge's energy, half of it on a pin with a complement |

`make test` runs it on every flip-flop and every combinational cell with input-pin power of both
configurations at tt (`tests/test_libcheck.py`) with damaged copies that must fail: a hold 11 % under
its table, a halved clock low pulse, the clear arc at the fast state (x 0.6), setup and hold tables
swapped, bs_lsbufiso_1 A's VPWR fall power doubled, its rise and fall power swapped (the DCVSL gates'
values are within about one floor of zero, so a factor of 2 there is not a failure). `make corners` runs it on every Liberty file it
writes and lists the counts in `reports/libcheck.md`.

What it found on the files before issue 12 (149 failing entries at tt), and why the characterization
changed: pulse widths were one number at the fastest slew for one data value (capturing 0 needs longer;
at a slow slew the pulse is the ramp); the clear arc held the clock-low state (0.417 ns where clock
high takes 0.69 ns); the pulsed flip-flops' holds were searched at one light load with the clock high
for 15 ns and 1.8 ns time steps through slow data ramps (a half-discharged pseudo-NMOS node decides
the data when the clock falls 1 ns after the edge, and only fine steps see it); no input pin had power.

What it found on the combinational input-pin power at tt (2 of 128 entries failing, io
bs_dcvsl_maj3_1 A / A_N at B = C = 0), fixed in the characterization since: the rising edge was the
first edge after the operating point, where a DCVSL internal node sits at a level it never has again
once the pin has toggled (it keeps its charge for more than 100 us): io maj3 A rising at B = C = 0
took 3.11 fJ for the pair from the operating point (the table's 1.531 fJ x 2) and -10.4 to -10.5 fJ on
every later rise; and a complement pin's rise_power held its true pin's rise share, which is the
complement's fall (core mux2 A0_N at !A1&S: 1.192 fJ in the table, 0.227 fJ when A0_N rises). Now the
characterization toggles the pin once first and swaps the complement's edges; the two benches agree
within 2 % on every DCVSL entry above 1 fJ (io maj3 A rise -5.20 / -5.20 fJ, io mux2 A0 rise 6.23 /
6.14 fJ). The DCVSL entries are all within about one floor of zero (2 fJ core, 6.7 fJ io), so this
check would not see them doubled; bs_lsbufiso_1's are well above it (its damaged copies).

## Run time

`benchmarks/char_time.md` (2 cores, `taskset -c 4,5` beside a 2-core CI run on cores 0,1, load
3.4-5.6 on 8 cores): core-boundary tt 180 s, ss 166 s; io-boundary tt 234 s, ss 250 s, so the four
CI files take about 14 minutes; the five flip-flops take most of it (their constraint searches).
Model loading is 3-4 % of the ngspice time (0.13-0.14 s per deck, about 100 decks per corner).

## Findings for the cell owners (from the numbers)

* Every cell characterizes at every corner of both configurations (no file leaves a cell out): the
  CPN's long-L CK1_MN keeps its pulse open at slow clock edges (core ff and VDDL 1.15 V lost D = 1 at
  a 1.5 ns clock slew before), PHL io's wider I1_MP and N3-N2 hold D = 0 at -40 C and VDDL 1.65 V.
* The pulsed flip-flops hold D long after a slow clock edge: hold up to 1.92 ns (CPN) / 2.13 ns (PHL)
  at core tt and 5.28 / 7.13 ns at io ss for the slowest slews, against 0.23 ns for bs_dfrtp_1. At
  the fastest slews the io CPN holds 0.96 ns at ss since its pulse chain was shortened (2.39 ns before:
  busx io failed hold at ss with a 2.4 ns input delay).
* io-boundary: bs_lcff_cpn_1's whole cycle energy at the largest load and a 2.8-6 ns clock slew is
  2.0-2.1 x C V^2 (tt, ss, ff): the pseudo-NMOS stage fights its P1 while a slow clock edge holds the
  pulse open. That share does not depend on the load, so the energy check measures what the load adds.
