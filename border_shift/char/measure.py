"""Measurements on simulated waveforms, done in Python instead of ngspice `meas`.

ngspice writes the saved vectors of a transient once (binary raw file, `read_raw`); every delay,
transition, charge and level is then computed here with linear interpolation between the simulator's
time points, as `meas` would (one `meas` costs about 7 ms of ngspice time; a 7 x 7 table needs
hundreds).  Times in the measure descriptions are in ns, results in SI units (s, C, V, A).
"""
from __future__ import annotations

import bisect
from array import array
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Union


class RawError(ValueError):
    """A raw file that cannot be read."""


def read_raw(data: bytes) -> Dict[str, List[float]]:
    """Vectors of an ngspice binary raw file (real data), by lower-case name ('time', 'v(x)', 'i(vy)')."""
    marker = b"Binary:\n"
    pos = data.find(marker)
    if pos < 0:
        raise RawError("no 'Binary:' section (not a binary raw file)")
    header = data[:pos].decode(errors="replace").splitlines()
    nvars = npoints = None
    names: List[str] = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise RawError("complex data is not supported")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise RawError(f"bad raw header: {nvars} variables, {len(names)} names, {npoints} points")
    values = array("d")
    values.frombytes(data[pos + len(marker): pos + len(marker) + 8 * nvars * npoints])
    if len(values) != nvars * npoints:
        raise RawError(f"raw file truncated: {len(values)} of {nvars * npoints} values")
    return {name: list(values[k::nvars]) for k, name in enumerate(names)}


def read_raw_file(path: Path) -> Dict[str, List[float]]:
    return read_raw(Path(path).read_bytes())


# ---- primitives -----------------------------------------------------------------------------------
def value_at(t: Sequence[float], y: Sequence[float], x: float) -> Optional[float]:
    """y at time x (s), linear between points; None outside the simulated time (a rounding error's
    worth beyond either end counts as the end)."""
    if not t:
        return None
    slack = 1e-9 * max(abs(t[0]), abs(t[-1]), 1e-30)
    if x < t[0] - slack or x > t[-1] + slack:
        return None
    x = min(max(x, t[0]), t[-1])
    k = bisect.bisect_left(t, x)
    if t[k] == x:
        return y[k]
    t0, t1 = t[k - 1], t[k]
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t0) / (t1 - t0)


def _slopes(t: Sequence[float], y: Sequence[float], k: int) -> float:
    """PCHIP (Fritsch-Carlson) slope at point k: weighted harmonic mean of the neighbouring secants,
    zero at an extremum, one-sided at the ends; keeps the interpolant monotone between points."""
    n = len(t)
    if n < 2:
        return 0.0
    if k == 0:
        return (y[1] - y[0]) / (t[1] - t[0])
    if k == n - 1:
        return (y[-1] - y[-2]) / (t[-1] - t[-2])
    h0, h1 = t[k] - t[k - 1], t[k + 1] - t[k]
    d0, d1 = (y[k] - y[k - 1]) / h0, (y[k + 1] - y[k]) / h1
    if d0 * d1 <= 0:
        return 0.0
    w0, w1 = 2 * h1 + h0, h1 + 2 * h0
    return (w0 + w1) / (w0 / d0 + w1 / d1)


def _hermite(t0, t1, y0, y1, m0, m1, x):
    h = t1 - t0
    s = (x - t0) / h
    h00, h10 = 2 * s ** 3 - 3 * s ** 2 + 1, s ** 3 - 2 * s ** 2 + s
    h01, h11 = -2 * s ** 3 + 3 * s ** 2, s ** 3 - s ** 2
    return h00 * y0 + h10 * h * m0 + h01 * y1 + h11 * h * m1


def crossing(t: Sequence[float], y: Sequence[float], level: float, rise: bool, after: float) -> Optional[float]:
    """Time (s) of the first crossing of `level` in the given direction at or after `after` (s).

    The segment holding the crossing is found on the samples; inside it the waveform is the monotone
    cubic (PCHIP) through the samples, which follows a simulator's adaptive steps far better than a
    straight line when an edge spans only a few steps."""
    k = max(1, bisect.bisect_left(t, after))
    start = value_at(t, y, after)
    prev_y = start if start is not None else y[k - 1]
    for i in range(k, len(t)):
        yi = y[i]
        if (rise and prev_y < level <= yi) or (not rise and prev_y > level >= yi):
            t0, t1, y0 = t[i - 1], t[i], y[i - 1]
            m0, m1 = _slopes(t, y, i - 1), _slopes(t, y, i)
            lo = max(t0, after)
            hi = t1
            for _ in range(60):
                mid = (lo + hi) / 2
                v = _hermite(t0, t1, y0, yi, m0, m1, mid)
                if (v < level) == rise:
                    lo = mid
                else:
                    hi = mid
            return (lo + hi) / 2
        prev_y = yi
    return None


def integral(t: Sequence[float], y: Sequence[float], a: float, b: float) -> Optional[float]:
    """Trapezoidal integral of y over [a, b] (s), with interpolated end points."""
    ya, yb = value_at(t, y, a), value_at(t, y, b)
    if ya is None or yb is None or b < a:
        return None
    a, b = max(a, t[0]), min(b, t[-1])
    i, j = bisect.bisect_right(t, a), bisect.bisect_left(t, b)
    pts_t = [a] + list(t[i:j]) + [b]
    pts_y = [ya] + list(y[i:j]) + [yb]
    return sum((pts_t[k + 1] - pts_t[k]) * (pts_y[k + 1] + pts_y[k]) / 2 for k in range(len(pts_t) - 1))


def crossings(t: Sequence[float], y: Sequence[float], level: float, a: float, b: float) -> Optional[int]:
    """How many times y crosses `level` (either way) in [a, b] (s); None outside the simulated time."""
    ya, yb = value_at(t, y, a), value_at(t, y, b)
    if ya is None or yb is None or b < a:
        return None
    i, j = bisect.bisect_right(t, a), bisect.bisect_left(t, b)
    side = [v > level for v in [ya] + list(y[i:j]) + [yb]]
    return sum(1 for k in range(1, len(side)) if side[k] != side[k - 1])


# ---- measurement descriptions ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Cross:
    """First crossing of `level` (V) by vector `vec` in direction `rise` at or after `after_ns`."""
    vec: str
    level: float
    rise: bool
    after_ns: float


@dataclass(frozen=True)
class Between:
    """Time from crossing `trig` to crossing `targ` (s): delays and transitions."""
    trig: Cross
    targ: Cross


@dataclass(frozen=True)
class Integral:
    vec: str
    start_ns: float
    end_ns: float


@dataclass(frozen=True)
class At:
    vec: str
    at_ns: float


@dataclass(frozen=True)
class Average:
    vec: str
    start_ns: float
    end_ns: float


@dataclass(frozen=True)
class Crossings:
    """Number of crossings of `level` (V) by `vec` in [start, end] (ns)."""
    vec: str
    level: float
    start_ns: float
    end_ns: float


Measure = Union[Between, Integral, At, Average, Crossings]


def vectors(m: Measure) -> List[str]:
    """Vector names a measurement needs."""
    if isinstance(m, Between):
        return [m.trig.vec, m.targ.vec]
    return [m.vec]


def evaluate(m: Measure, waves: Dict[str, List[float]]) -> Optional[float]:
    """Value of one measurement on the waveforms (None if it cannot be made, like a failed `meas`)."""
    t = waves["time"]
    for v in vectors(m):
        if v not in waves:
            raise RawError(f"vector {v} was not saved")
    if isinstance(m, Between):
        a = crossing(t, waves[m.trig.vec], m.trig.level, m.trig.rise, m.trig.after_ns * 1e-9)
        b = crossing(t, waves[m.targ.vec], m.targ.level, m.targ.rise, m.targ.after_ns * 1e-9)
        return None if a is None or b is None else b - a
    if isinstance(m, Integral):
        return integral(t, waves[m.vec], m.start_ns * 1e-9, m.end_ns * 1e-9)
    if isinstance(m, At):
        return value_at(t, waves[m.vec], m.at_ns * 1e-9)
    if isinstance(m, Crossings):
        n = crossings(t, waves[m.vec], m.level, m.start_ns * 1e-9, m.end_ns * 1e-9)
        return None if n is None else float(n)
    if isinstance(m, Average):
        total = integral(t, waves[m.vec], m.start_ns * 1e-9, m.end_ns * 1e-9)
        return None if total is None else total / ((m.end_ns - m.start_ns) * 1e-9)
    raise TypeError(f"unknown measurement {m!r}")
