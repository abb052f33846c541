"""Level-converting flip-flops on their extracted netlists.

Conditional discharge of the CPN-LCFF: with D held high and the clock running, the precharged node X
falls once (the first capture), recovers through the weak P1 and then never falls again, because N5
(gate QFB = !QI) cuts the discharge path.  A copy with N5's gate on VPWR must fail the same check
(`check_conditional_discharge`).

Every LCFF: no VDDL-swing net (D, CLK and whatever only VDDL pulls up) gates a PMOS on VDDH
(`seqsim.vddh_pmos_on_vddl_swing`); a PHL copy with its VDDL inverter I1 moved to VPWR must fail it.
Transistor and clocked-transistor counts are read from the extracted netlists.

Q may change only after its clock edge (`seqsim.check_before_edge`, applied to every flop by the
extracted sign-off): a hand-written transparent-low latch (tests/cases/seqsim/latch_low.spice) passes
the end-of-cycle samples of a flip-flop but must fail it."""
from __future__ import annotations

from pathlib import Path

import pytest

from border_shift import rules
from border_shift.cells.flops import lcff_cpn, lcff_phl
from border_shift.signoff import seqsim, sim
from border_shift.signoff.extract import extract_rc
from border_shift.signoff.views import views

CASES = Path(__file__).parent / "cases" / "seqsim"
CELL = "bs_lcff_cpn_1"
#: cycles with D = 1 after one cycle with D = 0
HIGH_CYCLES = 10
#: X counts as low / high below / above these fractions of VDDH (hysteresis)
X_LOW, X_HIGH = 0.3, 0.7


def precharge_node(netlist_text: str) -> str:
    """The node X of an extracted CPN-LCFF: the non-VPWR terminal of the pfet whose gate is VGND (P1)."""
    found = set()
    for line in netlist_text.splitlines():
        w = line.split()
        if not w or w[0][0] not in "Xx":
            continue
        plain = [t for t in w[1:] if "=" not in t]
        if len(plain) < 5 or "pfet" not in plain[4]:
            continue
        d, g, s = plain[0], plain[1], plain[2]
        if g.split(".")[0] == "VGND":
            found |= {n for n in (d, s) if n.split(".")[0] != "VPWR"}
    if len(found) != 1:
        raise AssertionError(f"expected one P1 drain node, found {sorted(found)}")
    return found.pop()


def test_precharge_node_parser():
    text = ("X0 VPWR.t3 VGND.t9 a_15_63.t1 VPWR.t2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5\n"
            "X1 a_15_63.t0 D a_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15\n"
            "X2 Q a_9_9 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")
    assert precharge_node(text) == "a_15_63.t1"
    with pytest.raises(AssertionError):
        precharge_node("X2 Q a_9_9 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")


def x_falls(cell, config: str, workdir: Path) -> tuple[int, int, list]:
    """(falls of X in the first-capture cycle, falls of X afterwards, sequence failures) at tt."""
    rs = rules.config(config)
    v = views(CELL, config)
    net = extract_rc(cell.write_gds(workdir / f"{CELL}.gds"), CELL, workdir)
    text = net.read_text()
    x = precharge_node(text)
    pins = sim.subckt_pins(text, CELL)
    stim = [{"D": 0}] + [{"D": 1}] * HIGH_CYCLES
    exp = seqsim.expected_sequence(v.verilog_path, CELL, list(v.inputs), list(v.outputs), stim, workdir / "iv")
    job = seqsim.SeqJob(net, CELL, pins, list(v.inputs), list(v.outputs), stim, exp)
    out = seqsim.run_sequence([job], "tt", rs.vddh, workdir, vddl=rs.vddl, input_swing=rs.vddl,
                              name="discharge", probes=[f"xc0.{x}"])
    fails = seqsim.check_sequence(seqsim.parse_seq_levels(out).get(CELL, {}), exp, rs.vddh)
    rows = seqsim.parse_wrdata((workdir / "probes.dat").read_text(), 1)
    T = seqsim.PERIOD_PS * 1e-12
    first = [r[1] for r in rows if T <= r[0] < 2 * T]          # cycle 1: the first capture of D = 1
    later = [r[1] for r in rows if r[0] >= 2 * T]
    lo, hi = X_LOW * rs.vddh, X_HIGH * rs.vddh
    return seqsim.count_edges(first, lo, hi)[1], seqsim.count_edges(later, lo, hi)[1], fails


def check_conditional_discharge(first: int, later: int, fails: list) -> list[str]:
    """Failures: Q must follow the model, X must fall exactly once at the first capture and never after."""
    out = list(fails)
    if first != 1:
        out.append(f"X fell {first} times at the first capture of D = 1 (expected once)")
    if later:
        out.append(f"X fell {later} more times with D held high (expected none)")
    return out


@pytest.mark.tools
@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_x_stops_toggling_after_first_capture(config, tmp_path):
    res = x_falls(lcff_cpn(CELL, rules.config(config)), config, tmp_path)
    assert check_conditional_discharge(*res) == []


@pytest.mark.tools
@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_n5_gate_on_vpwr_is_caught(config, tmp_path):
    """The planted copy (N5 always on) discharges X on every pulse: the same check must fail."""
    first, later, fails = x_falls(lcff_cpn(CELL, rules.config(config), n5_gate="VPWR"), config, tmp_path)
    problems = check_conditional_discharge(first, later, fails)
    assert any("more times with D held high" in p for p in problems), problems
    assert later == HIGH_CYCLES - 1


#: (cell, config): (transistors, clocked transistors), as the hand-written CDL headers state them
COUNTS = {
    ("bs_lcff_cpn_1", "core-boundary"): (28, 12), ("bs_lcff_cpn_1", "io-boundary"): (36, 16),
    ("bs_lcff_cpn_2", "core-boundary"): (30, 12), ("bs_lcff_cpn_2", "io-boundary"): (38, 16),
    ("bs_lcff_phl_1", "core-boundary"): (28, 15), ("bs_lcff_phl_1", "io-boundary"): (33, 17),
    ("bs_lcff_slls_1", "core-boundary"): (19, 7), ("bs_lcff_slls_1", "io-boundary"): (28, 10),
    ("bs_dfrtp_1", "core-boundary"): (30, 12), ("bs_dfrtp_1", "io-boundary"): (30, 12),
}
LCFFS = ("bs_lcff_cpn_1", "bs_lcff_cpn_2", "bs_lcff_phl_1", "bs_lcff_slls_1")


def _lvs_netlist(cell, workdir: Path) -> str:
    from border_shift.signoff.extract import extract_lvs
    return extract_lvs(cell.write_gds(workdir / f"{cell.name}.gds"), cell.name, workdir).read_text()


@pytest.mark.tools
@pytest.mark.parametrize("name,config", sorted(COUNTS))
def test_transistor_counts_of_the_extracted_cells(name, config, tmp_path):
    """Counted on the extracted netlist; the CPN-LCFF has the paper's 10 clocked devices (N3, N4, N6,
    N7 and the three pulse inverters) plus the fingers of its stacks (see the CDL headers)."""
    from border_shift.cells import build
    text = _lvs_netlist(build(name, rules.config(config)), tmp_path)
    total, clocked = COUNTS[(name, config)]
    assert len(seqsim.mos_devices(text)) == total
    assert len(seqsim.clocked_devices(text, inputs=["D", "RESET_B"])) == clocked


@pytest.mark.tools
@pytest.mark.parametrize("config", list(rules.CONFIGS))
@pytest.mark.parametrize("name", LCFFS)
def test_vddl_swing_never_gates_a_vddh_pmos(name, config, tmp_path):
    from border_shift.cells import build
    text = _lvs_netlist(build(name, rules.config(config)), tmp_path)
    assert seqsim.vddh_pmos_on_vddl_swing(text, ["D", "CLK"]) == []


@pytest.mark.tools
@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_phl_with_i1_on_vpwr_is_caught(config, tmp_path):
    """The planted copy: I1's PMOS (gate D, VDDL swing) on VPWR never turns off."""
    text = _lvs_netlist(lcff_phl("bs_lcff_phl_1", rules.config(config), i1_rail="VPWR"), tmp_path)
    bad = seqsim.vddh_pmos_on_vddl_swing(text, ["D", "CLK"])
    assert bad and all(dv[2] == "D" and "VPWR" in (dv[1], dv[3]) for dv in bad), bad


@pytest.mark.tools
def test_latch_changing_q_before_the_edge_is_caught(tmp_path):
    """The latch's Q follows D from the start of each cycle: right at every cycle end, wrong before
    every clock edge that moves D."""
    net = CASES / "latch_low.spice"
    stim = seqsim.make_stimulus(["CLK", "D"])
    expected = [{"Q": c["D"]} for c in stim]            # a rising-edge D flip-flop, written out
    job = seqsim.SeqJob(net, "latch_low", sim.subckt_pins(net.read_text(), "latch_low"), ["CLK", "D"], ["Q"],
                        stim, expected)
    vddh = rules.config("core-boundary").vddh
    out = seqsim.run_sequence([job], "tt", vddh, tmp_path, name="latch")
    assert seqsim.check_sequence(seqsim.parse_seq_levels(out)["latch_low"], expected, vddh) == []
    fails = seqsim.check_before_edge(seqsim.parse_pre_edge(out)["latch_low"], expected, stim, vddh)
    moves = [k for k in range(1, len(stim)) if stim[k]["D"] != stim[k - 1]["D"]]
    assert [int(f.split()[1]) for f in fails] == moves, fails
    assert all("changed before the clock edge" in f for f in fails)
