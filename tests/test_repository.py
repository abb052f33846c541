"""The repository itself: every test input committed, no skipped or expected-to-fail test, and the
list of figures not yet met (reports/unmet.md) well formed, with commands that exist."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from border_shift import unmet

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "unmet"


def test_every_test_input_is_committed():
    """A clean clone has every file that a test reads from tests/cases and tests/fixtures."""
    tracked = set(subprocess.run(["git", "ls-files", "tests/cases", "tests/fixtures"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.split())
    present = {str(p.relative_to(ROOT)) for folder in ("cases", "fixtures")
               for p in (ROOT / "tests" / folder).rglob("*") if p.is_file()}
    assert present and present - tracked == set()


def test_no_test_is_skipped_or_expected_to_fail():
    """A figure not met is a row in reports/unmet.md; everything else passes or fails."""
    banned = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")
    found = [f"{p.name}:{n}" for p in sorted((ROOT / "tests").glob("*.py"))
             for n, line in enumerate(p.read_text().splitlines(), 1) if banned.search(line)
             and p.name != Path(__file__).name]
    assert found == []


def test_unmet_rows_have_commands_that_exist():
    rows = unmet.parse_unmet(unmet.UNMET.read_text())
    assert rows, "an empty list: `make release` may tag"
    assert {r.command: unmet.missing_command(r.command) for r in rows} == {r.command: None for r in rows}


@pytest.mark.parametrize("command, why", [
    ("border-shift dq bs_nope --config core-boundary", "unknown cell"),
    ("border-shift dq bs_lcff_cpn_1 --config noconfig", "does not take"),
    ("border-shift nocommand", "does not take"),
    ("make nothing_such", "no Makefile target"),
    (".venv/bin/python benchmarks/no_such.py", "no script"),
    ("taskset -c 0,1 .ci/no_such_run", "no file"),
    ("no_such_program --flag", "not on PATH"),
])
def test_a_command_that_does_not_exist_is_named(command, why):
    assert why in (unmet.missing_command(command) or "")


@pytest.mark.parametrize("case, where", [
    ("no_table.md", "no | figure"), ("bad_header.md", ":3: table header"),
    ("short_row.md", ":5: a row needs 4"), ("bare_command.md", ":5: the command must be"),
])
def test_malformed_unmet_file_names_the_line(case, where):
    with pytest.raises(unmet.UnmetError, match=re.escape(where)):
        unmet.parse_unmet((CASES / case).read_text(), case)


def test_release_refuses_while_a_figure_is_unmet(tmp_path):
    one_row = CASES / "one_row.md"
    empty = CASES / "empty.md"
    assert unmet.main(["release-check", "--file", str(empty)]) == 0
    assert unmet.main(["release-check", "--file", str(one_row)]) == 1
    tags = subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout
    run = subprocess.run(["make", "--no-print-directory", "release", f"UNMET={one_row}"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0 and "release refused" in run.stderr
    assert subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout == tags


def test_every_python_package_is_pinned():
    """.venv holds exactly the packages of requirements.lock, at its versions (pip freeze)."""
    import sys
    frozen = subprocess.run([sys.executable, "-m", "pip", "freeze", "--all", "--exclude-editable"], check=True,
                            capture_output=True, text=True).stdout.split()
    lock = [ln.strip() for ln in (ROOT / "requirements.lock").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    assert sorted(frozen, key=str.lower) == sorted(lock, key=str.lower)


def test_ci_setup_names_each_missing_tool_and_kit(tmp_path):
    """Without the machine's tools on PATH and without the kits, .ci/setup stops before installing
    anything, with one line per missing item naming where it looked."""
    env = {"PATH": str(tmp_path), "HOME": str(tmp_path)}
    run = subprocess.run(["/bin/bash", str(ROOT / ".ci" / "setup")], env=env, capture_output=True, text=True)
    lines = run.stderr.splitlines()
    assert run.returncode == 2 and run.stdout == ""
    for tool in ("magic", "netgen", "klayout", "ngspice", "openroad", "yosys", "sta", "iverilog"):
        assert f"ci/setup: {tool} not found on PATH ({tmp_path})" in lines
    assert "ci/setup: PDK_ROOT is not set (the folder that holds sky130A)" in lines
    assert any(ln.startswith("ci/setup: FLOW_HOME is not set") for ln in lines)
    bad_kit = subprocess.run(["/bin/bash", str(ROOT / ".ci" / "setup")], capture_output=True, text=True,
                             env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert f"ci/setup: PDK_ROOT={tmp_path / 'nokit'} has no sky130A/libs.tech" in bad_kit.stderr.splitlines()
