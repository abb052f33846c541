"""SKY130 layer table: drawing layers with their GDS (layer, datatype) pairs.

Names follow the kit (`met1`, `li1`, `nwell`, `hvi`, ...).  Pin and label
purposes are separate entries (`met1.pin`, `met1.label`).  `magic` is the
Magic tech type a .mag holds for plain (non-device) paint on that layer, or
None when Magic derives the layer itself (implants, npc, hvi, hvntm) or when
the layer only exists in GDS.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    """One GDS layer/datatype pair and its Magic type (if any)."""

    name: str
    gds_layer: int
    gds_datatype: int
    magic: str | None = None


_TABLE = [
    # name           layer dt  magic type for plain paint
    Layer("nwell", 64, 20, "nwell"),
    Layer("nwell.pin", 64, 16),
    Layer("nwell.label", 64, 5),
    Layer("pwell.pin", 122, 16),
    Layer("pwell.label", 64, 59),
    Layer("diff", 65, 20),
    Layer("tap", 65, 44),
    Layer("poly", 66, 20, "poly"),
    Layer("licon1", 66, 44),
    Layer("npc", 95, 20),
    Layer("nsdm", 93, 44),
    Layer("psdm", 94, 20),
    Layer("hvi", 75, 20),
    Layer("hvntm", 125, 20),
    Layer("li1", 67, 20, "locali"),
    Layer("li1.pin", 67, 16),
    Layer("li1.label", 67, 5),
    Layer("mcon", 67, 44),
    Layer("met1", 68, 20, "metal1"),
    Layer("met1.pin", 68, 16),
    Layer("met1.label", 68, 5),
    Layer("via", 68, 44),
    Layer("met2", 69, 20, "metal2"),
    Layer("met2.pin", 69, 16),
    Layer("met2.label", 69, 5),
    Layer("areaid.standardc", 81, 4),
    Layer("prBoundary", 235, 4),
]

LAYERS: dict[str, Layer] = {layer.name: layer for layer in _TABLE}


def layer(name: str) -> Layer:
    """Look a layer up by its kit name; unknown names raise a clear error."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"unknown SKY130 layer {name!r}; known: {', '.join(LAYERS)}") from None
