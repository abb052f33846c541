"""The committed datasheets (docs/datasheets/<config>/<cell>.md) against independent sources.

* every registered cell has a page in every configuration;
* a page's pins are the ports of the hand-written CDL, in order (read here with a regex);
* a page's Liberty numbers are the committed Liberty values (lib/<config>/, read here by a small
  reader of its own, not border_shift's parser): middle table point, worst over `when` states;
  a corner without Liberty (or without the cell) must be stated plainly and show no number;
* the committed pages, pictures and proof summary equal the regenerated ones (KLayout + Icarus),
  and a committed picture is under 100 kB.
Every check also runs on hand-damaged copies in tests/cases/datasheet/, which it must reject.
"""
import re
import shutil
from pathlib import Path

import pytest

from border_shift import rules
from border_shift.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
PAGES = ROOT / "docs" / "datasheets"
CASES = Path(__file__).parent / "cases" / "datasheet"
CONFIGS = list(rules.CONFIGS)
CORNER_TAGS = {"tt": "tt_025C", "ss": "ss_025C"}
PICTURE_LIMIT = 100_000
DASH = "-"


# ---- independent readers --------------------------------------------------------------------------------
def cdl_ports(cdl_text: str, cell: str) -> list:
    """Ports of `.subckt cell` in a CDL text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", cdl_text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {cell}"
    return m.group(1).split()


def _clean(text: str) -> str:
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")


def blocks(text: str, kind: str):
    """(argument, body) of every `kind (arg) { ... }` group in `text`."""
    for m in re.finditer(rf'\b{kind}\s*\(\s*"?([^")]*?)"?\s*\)\s*\{{', text):
        i, depth = m.end(), 1
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        yield m.group(1), text[m.end():i - 1]


def top(body: str) -> str:
    """The text of a group without its subgroups."""
    out, depth = [], 0
    for ch in body:
        depth += ch == "{"
        if depth == 0:
            out.append(ch)
        depth -= ch == "}"
    return "".join(out)


def attr(body: str, name: str):
    m = re.search(rf'\b{name}\s*:\s*"?([^";]*?)"?\s*;', top(body))
    return m.group(1).strip() if m else None


def middle(body: str, table: str):
    """The text of the middle value of table group `table` in `body` (None if absent)."""
    found = list(blocks(body, table))
    if not found:
        return None
    tbody = found[0][1]
    i1 = re.search(r'index_1\s*\(\s*"([^"]*)"', tbody).group(1).split(",")
    i2 = re.search(r'index_2\s*\(\s*"([^"]*)"', tbody)
    rows = [r.split(",") for r in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", tbody, re.S).group(1))]
    if i2 is None:
        flat = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        return flat[len(i1) // 2].strip()
    return rows[len(i1) // 2][len(i2.group(1).split(",")) // 2].strip()


def worst(texts):
    texts = [t for t in texts if t is not None]
    return max(texts, key=float) if texts else DASH


def expected_numbers(lib_text: str, cell: str):
    """{(table title, row key, column name): text} the page must show for `cell`, or None if absent."""
    lib = _clean(lib_text)
    cells = [b for a, b in blocks(lib, "cell") if a == cell]
    if not cells:
        return None
    body = cells[0]
    out = {}
    pins = list(blocks(body, "pin"))
    for name, pin in pins:
        direction = attr(pin, "direction")
        if direction == "input" and attr(pin, "capacitance") is not None:
            out[("Input capacitance", name, "")] = attr(pin, "capacitance")
        timings = [t for _, t in blocks(pin, "timing")]
        for t in timings:
            if attr(t, "timing_type") == "min_pulse_width":
                for tab, kind in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    if middle(t, tab) is not None:
                        out[("Minimum pulse width", f"{name} {kind}", "")] = middle(t, tab)
        timings = [t for t in timings if attr(t, "timing_type") != "min_pulse_width"]
        groups = {}
        for t in timings:
            key = (attr(t, "related_pin"), attr(t, "timing_type") or "combinational")
            groups.setdefault(key, []).append(t)
        for (related, ttype), ts in groups.items():
            if direction == "input":
                for tab in ("rise_constraint", "fall_constraint"):
                    out[("Timing checks", f"{ttype} {name} {related}", tab)] = worst(middle(t, tab) for t in ts)
            else:
                for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    out[("Delay and output transition", f"{related} -> {name} {ttype}", tab)] = \
                        worst(middle(t, tab) for t in ts)
        powers = {}
        for _, p in blocks(pin, "internal_power"):
            label = f"{attr(p, 'related_pin')} -> {name}" if direction == "output" else f"{name} (input)"
            powers.setdefault((label, attr(p, "related_pg_pin")), []).append(p)
        for (label, supply), ps in powers.items():
            for tab in ("rise_power", "fall_power"):
                out[("Internal energy per transition", f"{label} {supply}", tab)] = worst(middle(p, tab) for p in ps)
    out[("Leakage", "cell_leakage_power (mean over states)", "")] = attr(body, "cell_leakage_power") or DASH
    leak = {}
    for _, lk in blocks(body, "leakage_power"):
        leak.setdefault(attr(lk, "related_pg_pin"), []).append(attr(lk, "value"))
    for supply, values in leak.items():
        out[("Leakage", f"{supply}, min over {len(values)} states", "")] = min(values, key=float)
        out[("Leakage", f"{supply}, max over {len(values)} states", "")] = max(values, key=float)
    return out


def page_tables(text: str):
    """{heading: (columns, rows)} of the Markdown tables of a page (heading = the last ## / ### line)."""
    out, heading, lines = {}, "", text.splitlines()
    k = 0
    while k < len(lines):
        ln = lines[k]
        if ln.startswith("#"):
            heading = ln.lstrip("#").strip()
        elif ln.startswith("|") and k + 1 < len(lines) and lines[k + 1].startswith("|---"):
            cols = [c.strip() for c in ln.strip("|").split("|")]
            rows, k = [], k + 2
            while k < len(lines) and lines[k].startswith("|"):
                rows.append([c.strip() for c in lines[k].strip("|").split("|")])
                k += 1
            out[heading] = (cols, rows)
            continue
        k += 1
    return out


def page_numbers(text: str, corner: str):
    """{(table title, row key, column name): text} of one corner's columns on a page."""
    out = {}
    for title, (cols, rows) in page_tables(text).items():
        if title in ("Delay and output transition", "Internal energy per transition"):
            for r in rows:
                key = f"{re.sub(r' [(]worst of .*$', '', r[0])} {r[1]}"
                for c, v in zip(cols[2:], r[2:]):
                    if c.startswith(corner + " "):
                        out[(title, key, c.split(" ", 1)[1])] = v
        elif title == "Timing checks":
            for r in rows:
                key = " ".join(r[:3])
                for c, v in zip(cols[3:], r[3:]):
                    if c.startswith(corner + " "):
                        out[(title, key, c.split(" ", 1)[1])] = v
        elif title == "Minimum pulse width":
            for r in rows:
                out[(title, f"{r[0]} {r[1]}", "")] = r[cols.index(corner)]
        elif title in ("Input capacitance", "Leakage"):
            for r in rows:
                out[(title, r[0], "")] = r[cols.index(corner)]
    return out


# ---- checks (each returns problems; empty = good) ---------------------------------------------------------
def check_pins(page: str, cdl_text: str, cell: str) -> list:
    cols, rows = page_tables(page).get("Pins and supplies", ([], []))
    shown = [r[0] for r in rows]
    ports = cdl_ports(cdl_text, cell)
    return [] if shown == ports else [f"{cell}: page pins {shown} != CDL ports {ports}"]


def check_liberty(page: str, cell: str, libs: dict) -> list:
    """libs: {corner: (path text, Liberty text or None)}."""
    problems = []
    for corner, (path, lib_text) in libs.items():
        want = expected_numbers(lib_text, cell) if lib_text is not None else None
        have = page_numbers(page, corner)
        if want is None:
            if f"- {corner}: **no Liberty yet**" not in page:
                problems.append(f"{cell} {corner}: no Liberty, and the page does not say so")
            problems += [f"{cell} {corner}: number {v} shown without Liberty ({k})" for k, v in have.items() if v != DASH]
            continue
        if f"- {corner}: `{path}`" not in page:
            problems.append(f"{cell} {corner}: the page does not name {path}")
        for k in sorted(set(want) | set(have)):
            if want.get(k, DASH) != have.get(k, DASH):
                problems.append(f"{cell} {corner} {k}: page {have.get(k, 'missing')}, Liberty {want.get(k, 'none')}")
    return problems


def lib_files(config: str) -> dict:
    """{corner: (repository path, text or None)} of the committed Liberty at tt and ss (25 C, nominal rails)."""
    r = rules.config(config)
    tag = f"_{r.vddh:.2f}".replace(".", "v") + f"_lv{r.vddl:.2f}".replace(".", "v")
    out = {}
    for corner, prefix in CORNER_TAGS.items():
        found = sorted((ROOT / "lib" / config).glob(f"*__{prefix}{tag}.lib"))
        path = found[0] if found else None
        out[corner] = (str(path.relative_to(ROOT)) if path else "", path.read_text() if path else None)
    return out


def compare_trees(committed: Path, regenerated: Path) -> list:
    """Files that differ or exist on one side only (names relative to the folders)."""
    a = {p.relative_to(committed) for p in committed.rglob("*") if p.is_file()}
    b = {p.relative_to(regenerated) for p in regenerated.rglob("*") if p.is_file()}
    out = [f"only committed: {p}" for p in sorted(a - b)] + [f"not committed: {p}" for p in sorted(b - a)]
    out += [f"differs: {p}" for p in sorted(a & b) if (committed / p).read_bytes() != (regenerated / p).read_bytes()]
    return out


def missing_pages(config: str, pages: Path) -> list:
    return [c for c in sorted(CELLS) if not (pages / config / f"{c}.md").is_file()]


# ---- the repository's pages ---------------------------------------------------------------------------------
@pytest.mark.parametrize("config", CONFIGS)
def test_every_cell_has_a_page(config):
    missing = missing_pages(config, PAGES)
    assert not missing, f"no datasheet for {missing} ({config}); run border-shift datasheet --all --config {config}"


@pytest.mark.parametrize("config", CONFIGS)
def test_page_pins_are_cdl_ports(config):
    bad = []
    for cell in sorted(CELLS):
        cdl = ROOT / "cells" / cell / f"{cell}.{config}.cdl"
        bad += check_pins((PAGES / config / f"{cell}.md").read_text(), cdl.read_text(), cell)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("config", CONFIGS)
def test_page_numbers_are_liberty_values(config):
    libs = lib_files(config)
    bad = []
    for cell in sorted(CELLS):
        bad += check_liberty((PAGES / config / f"{cell}.md").read_text(), cell, libs)
    assert not bad, "\n".join(bad[:40])


@pytest.mark.tools
@pytest.mark.parametrize("config", CONFIGS)
def test_pages_regenerate_identically(config, tmp_path):
    from border_shift.datasheet.collect import write_pages
    pages, build = tmp_path / "pages", tmp_path / "build"
    (pages / config).mkdir(parents=True)
    shutil.copy(PAGES / config / "proofs.json", pages / config / "proofs.json")
    write_pages(sorted(CELLS), config, tmp_path / "work", pages_dir=pages, build_dir=build, shifting_dir=None)
    diff = compare_trees(PAGES / config, pages / config)
    assert not diff, f"committed datasheets differ from regenerated ones (border-shift datasheet --all --config {config}):\n" + "\n".join(diff)
    big = [p.name for p in (PAGES / config).glob("*.png") if p.stat().st_size >= PICTURE_LIMIT]
    assert not big, f"pictures of 100 kB or more are committed: {big}"
    for cell in sorted(CELLS):
        link = re.search(r"!\[[^\]]*\]\(([^)]+)\)", (PAGES / config / f"{cell}.md").read_text()).group(1)
        where = (pages / config / link) if not link.startswith("../") else build / config / Path(link).name
        assert where.is_file(), f"{cell}: picture {link} was not made"


# ---- the checks reject damaged copies --------------------------------------------------------------------------
def _case_libs():
    return {"tt": ("tests/cases/datasheet/t_lib.lib", (CASES / "t_lib.lib").read_text()), "ss": ("", None)}


def test_checks_accept_good_case():
    page = (CASES / "t_xor2.md").read_text()
    assert check_pins(page, (CASES / "t_xor2.cdl").read_text(), "t_xor2") == []
    assert check_liberty(page, "t_xor2", _case_libs()) == []


@pytest.mark.parametrize("damaged, check", [("t_xor2_bad_delay.md", "liberty"), ("t_xor2_bad_when.md", "liberty"),
                                            ("t_xor2_bad_pins.md", "pins")])
def test_checks_reject_damaged_pages(damaged, check):
    page = (CASES / damaged).read_text()
    if check == "pins":
        assert check_pins(page, (CASES / "t_xor2.cdl").read_text(), "t_xor2")
    else:
        assert check_liberty(page, "t_xor2", _case_libs())


def test_check_rejects_numbers_without_liberty():
    page = (CASES / "t_xor2.md").read_text()
    assert any("no Liberty, and the page does not say so" in p or "shown without Liberty" in p
               for p in check_liberty(page, "t_xor2", {"tt": ("", None)}))


def test_compare_trees_finds_a_stale_page(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    for d in (a, b):
        d.mkdir()
        (d / "x.md").write_text("same\n")
    (b / "y.md").write_text("new\n")
    (a / "x.md").write_text("stale\n")
    assert compare_trees(a, b) == ["not committed: y.md", "differs: x.md"]


def test_missing_page_is_found(tmp_path):
    shutil.copytree(PAGES / "core-boundary", tmp_path / "core-boundary")
    first = sorted(CELLS)[0]
    (tmp_path / "core-boundary" / f"{first}.md").unlink()
    assert missing_pages("core-boundary", tmp_path) == [first]
