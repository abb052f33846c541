"""Proofs of the level-converting cells (issue 3) on their extracted (R+C) netlists, both configs,
tt and ss: full swing with 21 fF and with 14 bs_inv_1 inputs, no static contention (VDDH current in
every input state <= CONTENTION_LIMIT_A), power sequencing of cells with an isolation input, and the
minimum VDDL. Every level-converting cell of the registry is proved (a VDDL pin or A/A_N inputs).

The hand-written cells in tests/cases/shifting/ go through the same benches (tt): the good ones must
pass, and the bad ones must fail the proof they were made to fail (so no check here is toothless).
Per config and corner: one operating-point deck for all cells, and one transient deck and one
sweep deck per cell (the sweep stops at the first VDDL where the cell no longer converts), run in
parallel. Numbers are printed (pytest -rP) and written to build/shifting/<xdist worker>/.
"""
import json
from pathlib import Path

import pytest

from conftest import worker_folder

from border_shift import rules
from border_shift.datasheet import proofs as datasheet_proofs
from border_shift.signoff import shifting as S

pytestmark = pytest.mark.tools
CASES = Path(__file__).parent / "cases" / "shifting"
OUT = worker_folder(Path(__file__).resolve().parents[1] / "build" / "shifting")
CORNERS = ("tt", "ss")

BUF = {(0,): {"X": 0}, (1,): {"X": 1}}
#: hand-written cells: name -> (inputs, outputs, table over the independent inputs, proof it must fail)
CASE_CELLS = {
    "t_lsbuf": (["A"], ["X"], BUF, None),
    "t_dcvsl_nand2": (["A", "A_N", "B", "B_N"], ["X"],
                      {(a, b): {"X": int(not (a and b))} for a in (0, 1) for b in (0, 1)}, None),
    "t_lsbufiso": (["A", "SLEEP"], ["X"], {(a, s): {"X": int(a and not s)} for a in (0, 1) for s in (0, 1)}, None),
    "t_pseudo_nmos": (["A"], ["X"], BUF, "contention"),
    "t_lowswing": (["A"], ["X"], BUF, "swing/c21f"),
}


def case_duts(config):
    net = CASES / f"cases.{config}.spice"
    text = net.read_text()
    return [S.Dut(name, S.sim.subckt_pins(text, name), ins, outs, table, name, net)
            for name, (ins, outs, table, _) in CASE_CELLS.items()]


_PREPARED = {}


def prepared(config, workdir):
    """(driver, registry DUTs, case DUTs, includes) for `config`, extracted once per process."""
    if config not in _PREPARED:
        skipped = []
        driver, duts = S.registry_duts(config, workdir / config, skipped=skipped)
        if skipped:
            print(f"{config}: state-holding cells left to their clocked sign-off: {skipped}")
        cases = case_duts(config)
        includes = [driver.netlist] + [d.netlist for d in duts + cases]
        _PREPARED[config] = (driver, duts, cases, includes)
    return _PREPARED[config]


def _dump(name, data):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / name).write_text(json.dumps(data, indent=1, sort_keys=True))


def _verdicts(config, corner, duts, work, tmp_path_factory):
    r = rules.config(config)
    driver, _, _, includes = prepared(config, tmp_path_factory.getbasetemp() / "shift_prep")
    # one transient deck per cell: a deck's time steps follow the edges of every block in it, so
    # one deck for all cells costs ~ cells^2; per-cell decks cost a model load (~5 s) each
    jobs = [(S.static_deck(duts, driver, includes, config, corner, r.vddh, r.vddl), work, "static")]
    jobs += [(S.swing_deck([d], driver, includes, config, corner, r.vddh, r.vddl), work, f"swing_{d.label}")
             for d in duts]
    outs = S.run_benches(jobs)
    verdicts = S.judge(duts, "\n".join(outs[1:]), outs[0], config, r.vddh)
    for label, v in sorted(verdicts.items()):
        print(f"{config} {corner} {label}: " + ", ".join(f"{k}={x:.4g}" for k, x in sorted(v.numbers.items())))
    return verdicts


def _failures(v):
    return {k: f for k, f in v.fails.items() if f}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_swing_contention_sequencing(config, corner, tmp_path_factory):
    """Every level-converting cell of the registry: full swing (21 fF, 14 x bs_inv_1), static
    VDDH current <= CONTENTION_LIMIT_A in every state, power sequencing if it has SLEEP."""
    _, duts, _, _ = prepared(config, tmp_path_factory.getbasetemp() / "shift_prep")
    assert duts, f"no level-converting cell in the registry for {config}"
    verdicts = _verdicts(config, corner, duts, tmp_path_factory.mktemp(f"shift_{config}_{corner}"), tmp_path_factory)
    raw = {k: {"fails": v.fails, "numbers": v.numbers} for k, v in verdicts.items()}
    _dump(f"proofs_{config}_{corner}.json", raw)
    datasheet_proofs.check_fresh(config, corner, "proofs", json.loads(json.dumps(raw)))
    for d in duts:
        if S.has_isolation(d):
            assert "seq1_ivpwr_max_A" in verdicts[d.label].numbers, f"{d.label}: not sequenced"
    bad = {d.label: _failures(verdicts[d.label]) for d in duts if not verdicts[d.label].ok}
    assert not bad, bad


@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_bench_rejects_bad_cells(config, tmp_path_factory):
    """The same benches on hand-written cells (tt): the good ones pass, each bad one fails its proof."""
    _, _, cases, _ = prepared(config, tmp_path_factory.getbasetemp() / "shift_prep")
    verdicts = _verdicts(config, "tt", cases, tmp_path_factory.mktemp(f"cases_{config}"), tmp_path_factory)
    bad = {}
    for name, (_, _, _, must_fail) in CASE_CELLS.items():
        v = verdicts[name]
        if must_fail is None and not v.ok:
            bad[name] = _failures(v)
        if must_fail is not None and not v.fails.get(must_fail):
            bad[name] = f"bad test cell passed the {must_fail} proof"
    assert "seq1_X_max_V" in verdicts["t_lsbufiso"].numbers
    assert not bad, bad


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_minimum_vddl(config, corner, tmp_path_factory):
    """Lowest VDDL at which each cell still converts within DELAY_FACTOR x its nominal delay
    (reported; asserted only to exist and lie below the nominal VDDL)."""
    r = rules.config(config)
    driver, duts, _, includes = prepared(config, tmp_path_factory.getbasetemp() / "shift_prep")
    assert duts, f"no level-converting cell in the registry for {config}"
    work = tmp_path_factory.mktemp(f"sweep_{config}_{corner}")
    outs = S.run_benches([(S.sweep_deck([d], driver, includes, config, corner, r.vddh, r.vddl), work,
                           f"sweep_{d.label}", 1800, True) for d in duts])
    mins = {}
    for d, out in zip(duts, outs):
        mins.update(S.sweep_min_vddl([d], out, r.vddh, r.vddl, S.SWEEP_FLOOR_V[config]))
    _dump(f"min_vddl_{config}_{corner}.json", mins)
    datasheet_proofs.check_fresh(config, corner, "min_vddl", mins)  # the datasheets' copy; not an AssertionError
    for label, v in sorted(mins.items()):
        print(f"{config} {corner} {label}: minimum VDDL {v} V (nominal {r.vddl} V)")
    bad = {k: v for k, v in mins.items() if v is None or not v < r.vddl}
    assert not bad, f"no VDDL below nominal converts within {S.DELAY_FACTOR}x nominal delay: {bad}"
