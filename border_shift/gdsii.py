"""Our GDSII stream writer.

Database unit 1 nm, user unit 1 um.  Output is deterministic: timestamps are
fixed, structures are written children first and shapes in drawing order.
Files are written to a temporary name and renamed, so a failed run leaves
nothing half-written.
"""
from __future__ import annotations

import math
import struct
from pathlib import Path as FsPath

from .fileio import atomic_write_bytes
from .geometry import Cell
from .layers import layer as _layer

_FIXED_TIME = (2000, 1, 1, 0, 0, 0)

# record type, data type
HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR = 0x0502, 0x0606, 0x0700
BOUNDARY, PATH, SREF, TEXT, ENDEL = 0x0800, 0x0900, 0x0A00, 0x0C00, 0x1100
LAYER, DATATYPE, WIDTH, XY, SNAME = 0x0D02, 0x0E02, 0x0F03, 0x1003, 0x1206
TEXTTYPE, PRESENTATION, STRING, STRANS = 0x1602, 0x1701, 0x1906, 0x1A01
ANGLE, PATHTYPE = 0x1C05, 0x2102

_ORIENT = {"R0": (0, 0.0), "MX": (0x8000, 0.0), "MY": (0x8000, 180.0), "R180": (0, 180.0)}


def real8(value: float) -> bytes:
    """Encode a float as a GDSII 8-byte excess-64 base-16 real."""
    if value == 0:
        return b"\0" * 8
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64 + math.ceil(math.log(value, 16) + 1e-12)
    mantissa = value / 16 ** (exponent - 64)
    if mantissa >= 1:
        mantissa /= 16
        exponent += 1
    m = round(mantissa * 2 ** 56)
    if m >= 2 ** 56:
        m //= 16
        exponent += 1
    return bytes([sign | exponent]) + m.to_bytes(7, "big")


def _record(rtype: int, payload: bytes = b"") -> bytes:
    if len(payload) % 2:
        payload += b"\0"
    return struct.pack(">HH", 4 + len(payload), rtype) + payload


def _ints16(*values: int) -> bytes:
    return struct.pack(f">{len(values)}h", *values)


def _ints32(*values: int) -> bytes:
    return struct.pack(f">{len(values)}i", *values)


def _ascii(text: str) -> bytes:
    return text.encode("ascii")


def _layer_records(name: str, dtype_record: int) -> bytes:
    lay = _layer(name)
    return _record(LAYER, _ints16(lay.gds_layer)) + _record(dtype_record, _ints16(lay.gds_datatype))


def _structure(cell: Cell) -> bytes:
    out = [_record(BGNSTR, _ints16(*_FIXED_TIME, *_FIXED_TIME)), _record(STRNAME, _ascii(cell.name))]
    for r in cell.rects:
        out += [_record(BOUNDARY), _layer_records(r.layer, DATATYPE),
                _record(XY, _ints32(r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0)),
                _record(ENDEL)]
    for p in cell.paths:
        xy = [c for point in p.points for c in point]
        out += [_record(PATH), _layer_records(p.layer, DATATYPE), _record(PATHTYPE, _ints16(2)),
                _record(WIDTH, _ints32(p.width)), _record(XY, _ints32(*xy)), _record(ENDEL)]
    for lab in cell.labels:
        out += [_record(TEXT), _layer_records(lab.layer, TEXTTYPE),
                _record(PRESENTATION, _ints16(0x0005)),  # centre/middle
                _record(XY, _ints32(lab.x, lab.y)), _record(STRING, _ascii(lab.text)), _record(ENDEL)]
    for inst in cell.instances:
        flags, angle = _ORIENT[inst.transform.orient]
        out += [_record(SREF), _record(SNAME, _ascii(inst.cell.name))]
        if flags or angle:
            out.append(_record(STRANS, struct.pack(">H", flags)))
            if angle:
                out.append(_record(ANGLE, real8(angle)))
        out += [_record(XY, _ints32(inst.transform.dx, inst.transform.dy)), _record(ENDEL)]
    out.append(_record(ENDSTR))
    return b"".join(out)


def gds_bytes(top: Cell, library: str = "border_shift") -> bytes:
    """The whole GDSII stream for `top` and its descendants."""
    out = [_record(HEADER, _ints16(600)), _record(BGNLIB, _ints16(*_FIXED_TIME, *_FIXED_TIME)),
           _record(LIBNAME, _ascii(library)), _record(UNITS, real8(1e-3) + real8(1e-9))]
    out += [_structure(c) for c in top.cells()]
    out.append(_record(ENDLIB))
    return b"".join(out)


def write_gds(top: Cell, path: FsPath) -> None:
    """Write `top` to `path` atomically."""
    atomic_write_bytes(FsPath(path), gds_bytes(top))
