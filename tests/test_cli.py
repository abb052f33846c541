"""The `border-shift` command: build writes GDS and .mag, bad input gives a clear error."""
from pathlib import Path

import pytest

from border_shift.cli import main


def test_build_writes_gds_and_mag(tmp_path):
    assert main(["build", "bs_inv_1", "--config", "io-boundary", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "io-boundary" / "bs_inv_1.gds").stat().st_size > 0
    assert (tmp_path / "io-boundary" / "bs_inv_1.mag").read_text().startswith("magic\n")
    assert not list(tmp_path.rglob("*.tmp")), "no half-written files are left"


def test_unknown_cell_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as exc:
        main(["build", "bs_nope", "--out", str(tmp_path)])
    assert "unknown cell bs_nope" in str(exc.value)
    assert not (tmp_path / "core-boundary").exists()


def test_unknown_config_is_refused(capsys):
    with pytest.raises(SystemExit):
        main(["build", "--all", "--config", "noconfig"])
    assert "invalid choice: 'noconfig'" in capsys.readouterr().err


def test_lef_prints_committed_lef(capsys):
    assert main(["lef", "bs_buf_2", "--config", "core-boundary"]) == 0
    assert capsys.readouterr().out == (Path(__file__).parents[1] / "lef/core-boundary/bs_buf_2.lef").read_text()


def test_datasheet_refuses_unknown_cell():
    with pytest.raises(SystemExit) as exc:
        main(["datasheet", "bs_nope"])
    assert "unknown cell bs_nope" in str(exc.value)


def test_datasheet_without_pdk_root_is_a_clear_error(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["datasheet", "bs_inv_1", "--work", str(tmp_path)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
