"""Our GDS and our .mag describe the same layout: Magic's GDS of our .mag XORs empty against ours."""
import pytest

from border_shift import rules
from border_shift.cells import CELLS, build
from border_shift.signoff.extract import extract_lvs
from border_shift.signoff.roundtrip import XOR_LAYERS, labels, mag_to_gds, xor_areas

pytestmark = pytest.mark.tools
CASES = [(name, cfg) for cfg in rules.CONFIGS for name in sorted(CELLS)]


def roundtrip(cell, tmp_path):
    ours = cell.write_gds(tmp_path / f"{cell.name}.gds")
    cell.write_mag(tmp_path / "mag" / f"{cell.name}.mag")
    theirs = mag_to_gds(tmp_path / "mag", cell.name, tmp_path / f"{cell.name}.magic.gds")
    return ours, theirs


@pytest.mark.parametrize("name,config", CASES)
def test_mag_and_gds_agree(name, config, tmp_path):
    cell = build(name, rules.config(config))
    ours, theirs = roundtrip(cell, tmp_path)
    assert xor_areas(ours, theirs, name) == {layer: 0 for layer in XOR_LAYERS}
    assert labels(ours, name) == labels(theirs, name) != set()
    # implants, npc, hvi: Magic derives them, so compare what they decide (device types and sizes)
    nets = [sorted(line for line in extract_lvs(gds, name, tmp_path / tag).read_text().splitlines()
                   if not line.startswith("*"))
            for gds, tag in ((ours, "ours"), (theirs, "magic"))]
    assert nets[0] == nets[1]


def test_roundtrip_catches_a_moved_shape(tmp_path):
    cell = build("bs_inv_1", rules.core)
    ours = cell.write_gds(tmp_path / "bs_inv_1.gds")
    moved = next(i for i, r in enumerate(cell.rects) if r.layer == "poly")
    r = cell.rects[moved]
    cell.rects[moved] = type(r)(r.layer, r.x0 + 10, r.y0, r.x1 + 10, r.y1)
    cell.write_mag(tmp_path / "mag" / "bs_inv_1.mag")
    theirs = mag_to_gds(tmp_path / "mag", "bs_inv_1", tmp_path / "magic.gds")
    assert xor_areas(ours, theirs, "bs_inv_1")["poly"] > 0
