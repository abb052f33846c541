"""Our geometry core: Rect, Path, Label, Instance and Cell.

Coordinates are given in um and stored as integer nanometres.  Every
coordinate must lie on the SKY130 manufacturing grid (0.005 um); an
off-grid value raises `OffGridError` when the shape is made.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path as FsPath

from .layers import layer as _layer

GRID_NM = 5
"""Manufacturing grid, nm (0.005 um)."""

ORIENTATIONS = ("R0", "MX", "MY", "R180")


class OffGridError(ValueError):
    """A coordinate that is not a multiple of the 0.005 um grid."""


def to_nm(value_um: float) -> int:
    """Convert um to integer nm, insisting on the 0.005 um grid."""
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID_NM:
        raise OffGridError(f"{value_um} um is off the {GRID_NM / 1000} um grid")
    return nm


@dataclass(frozen=True, order=True)
class Rect:
    """An axis-aligned rectangle on one layer; corners in nm (x0<x1, y0<y1)."""

    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        _layer(self.layer)
        if not (self.x0 < self.x1 and self.y0 < self.y1):
            raise ValueError(f"empty or inverted rectangle on {self.layer}: {self}")
        for v in (self.x0, self.y0, self.x1, self.y1):
            if v % GRID_NM:
                raise OffGridError(f"{v} nm is off the {GRID_NM} nm grid")

    def transformed(self, tf: "Transform") -> "Rect":
        (ax, ay), (bx, by) = tf.apply(self.x0, self.y0), tf.apply(self.x1, self.y1)
        return Rect(self.layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))


@dataclass(frozen=True)
class Path:
    """A Manhattan wire of constant width (nm) with square ends extended by width/2."""

    layer: str
    points: tuple[tuple[int, int], ...]
    width: int

    def __post_init__(self):
        _layer(self.layer)
        if len(self.points) < 2:
            raise ValueError("a path needs at least two points")
        if self.width % (2 * GRID_NM):
            raise OffGridError(f"path width {self.width} nm: half-width would be off grid")
        for (ax, ay), (bx, by) in zip(self.points, self.points[1:]):
            if ax != bx and ay != by:
                raise ValueError(f"path segment {(ax, ay)}->{(bx, by)} is not Manhattan")
        for x, y in self.points:
            if x % GRID_NM or y % GRID_NM:
                raise OffGridError(f"path point {(x, y)} nm is off the grid")

    def rects(self) -> list[Rect]:
        """The path as one rectangle per segment (GDS pathtype 2)."""
        h = self.width // 2
        return [Rect(self.layer, min(ax, bx) - h, min(ay, by) - h, max(ax, bx) + h, max(ay, by) + h)
                for (ax, ay), (bx, by) in zip(self.points, self.points[1:])]


@dataclass(frozen=True)
class Label:
    """A text label at a point (nm) on a label layer (e.g. `li1.label`)."""

    layer: str
    text: str
    x: int
    y: int

    def __post_init__(self):
        _layer(self.layer)
        if self.x % GRID_NM or self.y % GRID_NM:
            raise OffGridError(f"label {self.text!r} at {(self.x, self.y)} nm is off the grid")

    def transformed(self, tf: "Transform") -> "Label":
        x, y = tf.apply(self.x, self.y)
        return Label(self.layer, self.text, x, y)


@dataclass(frozen=True)
class Transform:
    """Placement of a child: orientation then translation (nm)."""

    orient: str = "R0"
    dx: int = 0
    dy: int = 0

    def apply(self, x: int, y: int) -> tuple[int, int]:
        if self.orient == "MX":
            y = -y
        elif self.orient == "MY":
            x = -x
        elif self.orient == "R180":
            x, y = -x, -y
        return x + self.dx, y + self.dy

    def then(self, outer: "Transform") -> "Transform":
        """This transform followed by `outer`."""
        flips = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}
        sx, sy = flips[self.orient]
        ox, oy = flips[outer.orient]
        orient = {v: k for k, v in flips.items()}[(sx * ox, sy * oy)]
        dx, dy = outer.apply(self.dx, self.dy)
        return Transform(orient, dx, dy)


@dataclass(frozen=True)
class Instance:
    """A placed child cell."""

    cell: "Cell"
    name: str
    transform: Transform


@dataclass
class Cell:
    """A layout cell: rectangles, paths, labels and instances of other cells.

    `rules` is the RuleSet of the configuration (its `.name` picks the build folder).
    """

    name: str
    rules: object = None
    rects: list[Rect] = field(default_factory=list)
    paths: list[Path] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    # -- drawing -----------------------------------------------------------
    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        """Add a rectangle given by two corners in um."""
        xs, ys = sorted((to_nm(x0), to_nm(x1))), sorted((to_nm(y0), to_nm(y1)))
        shape = Rect(layer, xs[0], ys[0], xs[1], ys[1])
        self.rects.append(shape)
        return shape

    def path(self, layer: str, points, width: float) -> Path:
        """Add a Manhattan path; points and width in um."""
        shape = Path(layer, tuple((to_nm(x), to_nm(y)) for x, y in points), to_nm(width))
        self.paths.append(shape)
        return shape

    def label(self, layer: str, text: str, x: float, y: float) -> Label:
        """Add a text label at (x, y) um on a `.label` layer."""
        lab = Label(layer, text, to_nm(x), to_nm(y))
        self.labels.append(lab)
        return lab

    def pin(self, metal: str, text: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        """Draw a pin: drawing shape, `.pin` shape and a label at its centre (um)."""
        shape = self.rect(metal, x0, y0, x1, y1)
        self.rect(metal + ".pin", x0, y0, x1, y1)
        cx, cy = (shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2
        cx -= cx % GRID_NM
        cy -= cy % GRID_NM
        self.labels.append(Label(metal + ".label", text, cx, cy))
        return shape

    def instance(self, cell: "Cell", x: float = 0, y: float = 0, orient: str = "R0",
                 name: str | None = None) -> Instance:
        """Place `cell` with orientation R0/MX/MY/R180, then translate by (x, y) um."""
        if orient not in ORIENTATIONS:
            raise ValueError(f"orientation {orient!r} not in {ORIENTATIONS}")
        inst = Instance(cell, name or f"{cell.name}_{len(self.instances)}",
                        Transform(orient, to_nm(x), to_nm(y)))
        self.instances.append(inst)
        return inst

    # -- queries -----------------------------------------------------------
    def flat_rects(self, tf: Transform = Transform()) -> list[Rect]:
        """Every rectangle (paths split to rectangles), flattened through instances."""
        out = [r.transformed(tf) for r in self.rects]
        out += [r.transformed(tf) for p in self.paths for r in p.rects()]
        for inst in self.instances:
            out += inst.cell.flat_rects(inst.transform.then(tf))
        return out

    def flat_labels(self, tf: Transform = Transform()) -> list[Label]:
        """Every label, flattened through instances."""
        out = [lab.transformed(tf) for lab in self.labels]
        for inst in self.instances:
            out += inst.cell.flat_labels(inst.transform.then(tf))
        return out

    def cells(self) -> list["Cell"]:
        """This cell and every distinct descendant, children first."""
        seen: dict[str, Cell] = {}

        def visit(c: Cell):
            for inst in c.instances:
                visit(inst.cell)
            if c.name in seen and seen[c.name] is not c:
                raise ValueError(f"two different cells are named {c.name!r}")
            seen[c.name] = c
        visit(self)
        return list(seen.values())

    def bbox(self, layer: str | None = None) -> tuple[int, int, int, int]:
        """Bounding box (nm) of all shapes, or of one layer."""
        rs = [r for r in self.flat_rects() if layer is None or r.layer == layer]
        if not rs:
            raise ValueError(f"cell {self.name} has no shapes" + (f" on {layer}" if layer else ""))
        return (min(r.x0 for r in rs), min(r.y0 for r in rs),
                max(r.x1 for r in rs), max(r.y1 for r in rs))

    # -- output ------------------------------------------------------------
    def default_path(self, suffix: str) -> FsPath:
        config = getattr(self.rules, "name", "misc")
        return FsPath("build") / config / f"{self.name}{suffix}"

    def write_gds(self, path=None) -> FsPath:
        """Write this cell and its children as a GDSII stream (default build/<config>/<name>.gds)."""
        from .gdsii import write_gds
        path = FsPath(path) if path else self.default_path(".gds")
        write_gds(self, path)
        return path

    def write_mag(self, path=None) -> FsPath:
        """Write this cell (and children beside it) as Magic .mag (default build/<config>/<name>.mag)."""
        from .magic import write_mag
        path = FsPath(path) if path else self.default_path(".mag")
        write_mag(self, path)
        return path
