"""Named constants of the independent Liberty checker (times in ns, loads in pF as Liberty, energies in pJ).

One table per configuration for the bench timing; tolerances are shared.  Nothing here is taken
from border_shift.char: the checker must stay independent of the characterization it judges.
"""
from __future__ import annotations

from typing import Dict

# ---- judging ---------------------------------------------------------------------------------
#: push-out allowed by the constraint definition: clock-to-Q at most (1 + PUSHOUT) x relaxed
PUSHOUT = 0.10
#: our tolerance on top of PUSHOUT (relative).  2 % is about 8-20 ps of a 0.4-1 ns clock-to-Q; a
#: hold 11 % under its table pushes Q out far more or loses the data (tests/test_libcheck.py)
PUSHOUT_TOL = 0.02
#: absolute floor of the push-out tolerance (ns): the timing resolution of the benches, 1 ps
PUSHOUT_ABS_NS = 0.001
#: a level counts as settled at a rail if within this fraction of the swing
SETTLED_FRAC = 0.10
#: clear arc: the unconditional table must be >= (1 - CLEAR_LOW_TOL) x the worst simulated state; the
#: characterization's transitions at the lightest load are within 4-6 % (io dfrtp fall_transition at
#: 0.5 fF, ff: 0.1228 ns in the table, 0.1299 ns here), and the fast state is 40 % under
CLEAR_LOW_TOL = 0.08
#: ... and <= (1 + CLEAR_HIGH_TOL) x it
CLEAR_HIGH_TOL = 0.15
#: a `when` table must match its own state within this fraction: the characterization states 4 % for
#: transitions at the lightest loads, this bench's own steps add a few ps (io dfrtp fall_transition at
#: 0.5 fF: 0.123 ns in the table, 0.130 ns here)
CLEAR_WHEN_TOL = 0.08
#: absolute floor of the clear-arc tolerances (ns): tiny values compare within 5 ps
CLEAR_ABS_NS = 0.005
#: input-pin internal energy: within +-POWER_TOL of the simulation ...
POWER_TOL = 0.30
#: ... or within this absolute floor (pJ) = 2 fJ on a 1.8 V rail, scaled with V^2 (6.7 fJ at 3.3 V)
POWER_ABS_PJ = 0.002
POWER_ABS_VOLTS = 1.8

# ---- which index points ------------------------------------------------------------------------
#: positions in the 7-point delay index that a scalar min_pulse_width applies at (1st, 4th, 7th)
SCALAR_MPW_SLEW_POSITIONS = (0, 3, 6)
#: positions of the 7 x 7 clear table simulated: (first, first), (middle, middle), (last, last)
CLEAR_POINT_POSITIONS = (0, 3, 6)

# ---- bench timing per configuration (ns) -----------------------------------------------------
#: keys of BENCH: lead = time before the first edge; prep_high = clock high time of the preparing
#: capture; prep_hold = preparing clock edge to the start of the next data ramp (Q settled at the
#: largest load by then); state_settle = after the preparation before the tested event may begin;
#: relax = extra margin of a relaxed constraint beyond its table value and both ramps; test_high =
#: clock high time after a tested edge beyond its ramp; settle = time after the last event for Q to
#: settle; q_settle = time after a capturing clock edge's ramp for the slowest Q at the largest load;
#: hold_margin = D's return after a pulse-width capture when the cell has no hold table; power_settle =
#: how long an input-power bench (flip-flop or combinational) lets the state settle before the
#: measured edge and after it (an io SLLS D edge at CLK low still draws VPWR current 1 ns later: 44 fJ
#: of one edge were read on the next); max_step =
#: ngspice's maximum time step (timing within 1 ps of 2 ps steps on the dfrtp clock-to-Q)
BENCH: Dict[str, Dict[str, float]] = {
    "core-boundary": {"lead": 0.1, "prep_high": 1.0, "prep_hold": 2.0, "state_settle": 0.5,
                      "relax": 1.0, "test_high": 1.0, "settle": 1.5, "q_settle": 2.5,
                      "hold_margin": 2.5, "power_settle": 5.0, "max_step": 0.02},
    "io-boundary": {"lead": 0.2, "prep_high": 2.0, "prep_hold": 5.0, "state_settle": 1.0,
                    "relax": 2.5, "test_high": 2.5, "settle": 4.0, "q_settle": 7.0,
                    "hold_margin": 8.0, "power_settle": 30.0, "max_step": 0.05},
}
#: the waits for Q (prep_hold, q_settle) are at least this many times the library's largest
#: clock-to-Q (bs_lcff_cpn_2 core ss at 150 fF: Q at 90 % only 2.1 ns after the preparing edge)
Q_WAIT_FACTOR = 2.0
#: the first output step of each transient (ns); ngspice refines below it at every edge
TRAN_STEP_NS = 0.001
#: ngspice options of every bench deck
SPICE_OPTIONS = ".option reltol=1e-4"

#: supplies named in voltage_map that a bench drives, and the node names of all pins
SUPPLY_PINS = ("VPWR", "VDDL", "VGND", "VPB", "VNB")
#: the rail each supply-like pin follows
RAIL_OF = {"VPWR": "VPWR", "VPB": "VPWR", "VDDL": "VDDL", "VGND": "VGND", "VNB": "VGND"}
