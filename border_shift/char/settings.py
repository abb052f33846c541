"""Characterization settings: table indices, thresholds, bench timing and simulator options.

Tables are 7 x 7 (input slew x output load) for every delay, transition and internal-power table;
constraint tables (setup, hold, recovery, removal) are 3 x 3 (related-pin slew x constrained-pin
slew) on the 1st, 4th and 7th slew points.  Times are in ns, capacitances in fF (Liberty gets pF).
"""
from __future__ import annotations

from typing import Dict, Tuple

from ..signoff import sim

#: input slew index (ns, 20-80 %) per configuration: the io devices are slower and drive slower edges
SLEWS_NS: Dict[str, Tuple[float, ...]] = {
    "core-boundary": (0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5),
    "io-boundary": (0.03, 0.08, 0.2, 0.5, 1.2, 2.8, 6.0),
}
#: output load index (fF) of a 1x output; an output of drive k (spec.drive_multiple) gets k times these
LOADS_FF_PER_DRIVE: Dict[str, Tuple[float, ...]] = {
    "core-boundary": (0.5, 1.2, 3.0, 7.0, 16.0, 35.0, 75.0),
    "io-boundary": (0.5, 1.2, 3.0, 7.0, 16.0, 35.0, 75.0),
}
#: slew indices of the 3 x 3 constraint tables
CONSTRAINT_SLEW_INDEX = (0, 3, 6)
#: load indices (of Q's table) at which every constraint and pulse width is searched; the table takes
#: the larger value (a pulsed flip-flop's capture window closes later under a large load: CPN core hold
#: at (0.15, 0.15) ns of 0.640 ns holds D at 1.2 fF and loses it at 75 fF)
CONSTRAINT_LOAD_INDEX = (0, 6)
#: slew index used for pin capacitance, clock-pin power of flops and the fixed data slew of the clock bench
MID_SLEW_INDEX = 3

#: a state-dependent arc (side inputs, `when`) gets per-state timing groups beside its worst-state
#: unconditional one when some state's delay or transition is more than this fraction (and more than
#: STATE_FLOOR_NS) under the worst state's
STATE_TOLERANCE = 0.02
STATE_FLOOR_NS = 0.001

#: thresholds (% of the pin's own swing): delays 50 % -> 50 %, transitions 20 % -> 80 %
DELAY_PCT = 50.0
SLEW_LOW_PCT = 20.0
SLEW_HIGH_PCT = 80.0
#: an output counts as settled at the end of a window when within this fraction of its rail
SETTLED_FRAC = 0.01

#: first time window (ns) per edge of a bench; doubled (up to MAX_WINDOW_DOUBLINGS times) while an
#: output has not settled at its end
WINDOW_NS = {"core-boundary": 5.0, "io-boundary": 30.0}
MAX_WINDOW_DOUBLINGS = 3
#: time before the first edge of a bench (ns)
LEAD_NS = 0.05

#: transient: the largest internal step is the run's length / STEPS_PER_RUN (ngspice's default); the
#: tightened tolerances and cubic crossing interpolation (measure.py) keep a 7 x 7 table of bs_dcvsl_nand2_1
#: (core-boundary tt) within 0.8 % (delays), 4 % (transitions, lightest loads) and 2 % (supply charge)
#: of a run with 2 ps steps and reltol 1e-5, at a quarter of the cost of 20 ps steps
STEPS_PER_RUN = 50
SPICE_OPTIONS = ".option reltol=1e-4 trtol=1"
#: how long (ns) the clock stays high after the ramp of the capturing edge in the constraint searches
#: (a 50 % duty clock of 500 MHz core, 200 MHz io): a pulsed latch's hold depends on it (CPN core at a
#: 1.5 ns data slew holds D from -0.16 ns with the clock high for 15 ns, from -0.13 ns with it high
#: for 1 ns, when the falling edge finds the pseudo-NMOS node half discharged)
CAPTURE_CLOCK_HIGH_NS = {"core-boundary": 1.0, "io-boundary": 2.5}
#: setup and hold trials capture the old value one short clock period before the tested edge (a pulsed
#: latch's feedback settles for nanoseconds: CPN core holds D at a 1.5 ns slew from -0.153 ns with the
#: previous capture 45 ns before, from -0.12 ns with it 5.5 ns before): the clock stays low at least
#: CLOCK_LOW_NS, the data pin stays PREP_HOLD_NS after the preparing edge (beyond every hold), and a
#: hold trial's new data arrives SETUP_RELAX_NS before the edge (beyond every setup)
CLOCK_LOW_NS = {"core-boundary": 0.5, "io-boundary": 2.0}
PREP_HOLD_NS = {"core-boundary": 2.5, "io-boundary": 10.0}
SETUP_RELAX_NS = {"core-boundary": 2.0, "io-boundary": 8.0}
#: the constraint and pulse-width searches put a breakpoint this often (ns) along every input ramp: a
#: slow data ramp that half-opens a pulsed latch is decided by the steps through it (CPN core hold at a
#: 1.5 ns data slew passed at -0.158 ns with the run's 1.8 ns steps, and loses the data with 0.2 ns
#: steps, 0.1 ns ramp points or finer, as another bench finds); ramp points cost a tenth of a global cap
SEARCH_RAMP_STEP_NS = {"core-boundary": 0.1, "io-boundary": 0.25}
#: input-pin internal power: the static current taken out of each edge's window is the average over
#: the window's last quarter (an input edge's energy is a few fJ; one sampled point of the io windows
#: was off by up to 10 fJ)
PIN_POWER_QUIET_FRAC = 0.25
#: the settling transient of flip-flop leakage integrates with Gear (see decks.leakage_bench)
LEAKAGE_OPTIONS = ".option reltol=1e-4 trtol=1 method=gear"
#: ngspice start-up: the kit's compatibility mode, KLU, and one thread per run (this ngspice evaluates
#: BSIM4 devices in OpenMP threads by default: twice the CPU time for 10 % less wall time on one deck,
#: and the runs already fill every core); the same file as every other bench's
SPICEINIT = sim.SPICEINIT

#: sequential constraints: a setup/hold/recovery point passes when Q reaches its new value no later than
#: (1 + PUSHOUT) x its clock-to-Q at a relaxed timing (the upper end of the search range)
PUSHOUT = 0.10
#: a search also ends when its passing trial's clock-to-Q lies within this of the limit, in terms of
#: g = 1/(1 + PUSHOUT) - tcq_ref/tcq (0.002: clock-to-Q within 1.1 +- 0.0027 x the reference)
PUSHOUT_TOL = 0.002
#: search range of constraint offsets and pulse widths (ns), and the resolution the search stops at (ns)
#: (the pulsed flip-flops hold D for up to about 2 ns after a slow 1.5 ns clock edge at core tt; io
#: constraints span -7.5 .. 7.8 ns at ss and pulse widths reach the 10 ns ramp of the slowest slew)
SEARCH_RANGE_NS = {"core-boundary": (-3.0, 6.0), "io-boundary": (-10.0, 14.0)}
PULSE_RANGE_NS = {"core-boundary": 6.0, "io-boundary": 16.0}
SEARCH_RESOLUTION_NS = {"core-boundary": 0.002, "io-boundary": 0.008}
#: guard band (ns) added to every searched constraint and pulse width in the tables: a search ends
#: within its resolution of a cliff (dfrtp core hold at a 1.5 ns clock slew goes from 1.10 x push-out to
#: 1.16 x within 2 ps), and another bench's time steps move a cliff by a few ps
CONSTRAINT_GUARD_NS = {"core-boundary": 0.005, "io-boundary": 0.02}
#: leakage of flip-flops: the state is set by edges LEAKAGE_STATE_NS apart, then the run goes on to
#: LEAKAGE_SETTLE_NS (ns) and the supply current at its end is taken (steps are then microseconds long,
#: so no capacitive current is left: bs_inv_1 gives its operating-point leakage this way)
LEAKAGE_STATE_NS = {"core-boundary": 2.0, "io-boundary": 10.0}
LEAKAGE_SETTLE_NS = {"core-boundary": 1e5, "io-boundary": 1e5}


def loads_ff(config: str, drive: int) -> Tuple[float, ...]:
    """Load index (fF) of an output with drive multiple `drive`."""
    return tuple(round(c * drive, 6) for c in LOADS_FF_PER_DRIVE[config])


def full_ramp_ns(slew_ns: float) -> float:
    """0-100 % ramp time of a linear edge whose 20-80 % time is `slew_ns`."""
    return slew_ns / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100.0)

#: level shifters: the VDDL range their data input is characterized for (V).  Lower end: the highest
#: measured minimum VDDL of the level-converting cells at ss (docs/datasheets/<config>/proofs.json:
#: core 1.15 V, io 1.65 V for the DCVSL gates, 1.45 V for the buffers), also the `tt_lvlow` corner's
#: VDDL.  Upper end: VDDH.
INPUT_VOLTAGE_RANGE = {"core-boundary": (1.15, 1.8), "io-boundary": (1.65, 3.3)}
#: VDDH range of the outputs (V): nominal +- 10 %
OUTPUT_VOLTAGE_RANGE = {"core-boundary": (1.62, 1.98), "io-boundary": (2.97, 3.63)}
#: significant digits of every number in the Liberty files (committed files compare at this precision)
DIGITS = 5
