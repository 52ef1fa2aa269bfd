"""A row's typical figure: the same figure at tt, 1.2 V, 27 C, where the row's grid has that point (the blocks'
characterize.py put it beside the worst one as "typ"; the reports and the datasheet print it)."""
from __future__ import annotations

import math

TYP = {"corner": "tt", "vdd": 1.2, "temp": 27.0}    # the point of every row's typical figure ("typ")


def is_typ(p) -> bool:
    """The point is tt, 1.2 V, 27 C."""
    return (p.get("corner") == TYP["corner"] and p.get("vdd") is not None and p.get("temp") is not None
            and math.isclose(float(p["vdd"]), TYP["vdd"]) and math.isclose(float(p["temp"]), TYP["temp"]))


def typ_point(points):
    """The point at tt, 1.2 V, 27 C among `points`, or None."""
    return next((p for p in points if is_typ(p)), None)


def set_typ(entry: dict, value, why: str = "the grid has no tt, 1.2 V, 27 C point", **swept) -> dict:
    """A row entry's typical figure: typ = `value` (the same figure at tt, 1.2 V, 27 C) and typ_at = that point,
    with None for a swept quantity (swept = {"temp": None}, ...).  No figure (None, not finite): typ_note says
    why, no typ.  An error entry stays as it is."""
    if "error" in entry:
        return entry
    if value is None or not math.isfinite(float(value)):
        entry["typ_note"] = why if value is None else f"the figure at tt, 1.2 V, 27 C is not finite ({value})"
        return entry
    entry["typ"] = float(value)
    entry["typ_at"] = {**TYP, **swept}
    return entry
