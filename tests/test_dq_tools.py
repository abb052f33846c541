"""`border-shift dq` on the extracted bs_lcff_cpn_1 (core-boundary, tt): Magic, Icarus and ngspice run."""
import math

import pytest

from border_shift import dq


@pytest.mark.tools
def test_dq_of_the_cpn_lcff_is_sane(tmp_path, capsys):
    code, results = dq.command(["bs_lcff_cpn_1"], "core-boundary", "tt", tmp_path, workers=2)
    assert code == 0
    out = capsys.readouterr()
    assert "| bs_lcff_cpn_1 | paper PHL | paper CPN-LCFF |" in out.out
    assert "dq: [1/2]" in out.err                               # progress is shown
    assert (tmp_path / "dq_core-boundary_tt.png").read_bytes()[:4] == b"\x89PNG"
    (r,) = results
    for direction in ("rise", "fall"):
        best = r.best(direction)
        assert best is not None, f"no {direction} capture in the sweep"
        assert 0 < best[1] < dq.PERIOD_PS["core-boundary"] and math.isfinite(best[1])
        # the minimum lies inside the swept range, not at its early end
        assert best[0] < max(p[0] for p in r.curves[direction])
    # VDDL powers the paper's VDDL inverters (I1 and the pulse chain CK1-CK3), which switch every cycle
    assert r.power_uw["VPWR"] > 0 and r.power_uw["DRIVERS"] > 0 and r.power_uw["VDDL"] > 0
    assert r.q_fails == []                                       # Q toggles as the Verilog model says
    assert 0 < r.pdp_fj < math.inf
