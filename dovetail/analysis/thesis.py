"""Recompute the thesis's bandgap equation (B.1)/(B.3) with Appendix B.1.2's numbers (milestone part a).

    V_ptat = 2 VT (R2/R1) ln(A_E,Q2 / A_E,Q1)          (B.1)
    V_ref  = V_BE,Q1 + V_ptat                           (B.2, B.3)  ->  V_BE = V_ref - V_ptat

The numbers (R1, R2, the 13:1 ratio, V_ref) are read from the document's text (found by its title) by the code; `SOURCE_LINES`
records the 1-based line of the document's text where each stands (the tests check the text there).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .. import ROOT

TITLE = "Broadband Circuits for High-Speed Short Reach Optical Transceivers"
SEEDS = ROOT.parent / "shared" / "seeds"


def seed_file(title: str = TITLE, seeds: Path = SEEDS) -> Path:
    """The reference document's text, found by its title in the seeds' index (INDEX.md: a `## <title>`
    heading followed by a line naming its file).  A missing index, title or file is an error, never a skip."""
    index = seeds / "INDEX.md"
    if not index.is_file():
        raise FileNotFoundError(f"no index of the reference documents: {index}")
    text = index.read_text(encoding="utf-8")
    m = re.search(r"^## " + re.escape(title) + r"\s*$.*?^File `([^`]+)`", text, re.M | re.S)
    if not m:
        raise FileNotFoundError(f"{title!r} is not in {index}")
    f = seeds / m.group(1)
    if not f.is_file():
        raise FileNotFoundError(f"{title!r}: {f} named by the index does not exist")
    return f

K_Q = 1.380649e-23 / 1.602176634e-19
T_C = 25.0
SOURCE_LINES = {"eq_B1": 1420, "R1": 1438, "R2": 1438, "ratio": 1438, "vref": 1438}


def _lines(path: Path | None = None) -> list[str]:
    return (path or seed_file()).read_text(encoding="utf-8").splitlines()


def read_numbers(path: Path | None = None) -> dict:
    """Find Appendix B.1.2's paragraph and pull R1, R2, the ratio and V_ref out of it."""
    lines = _lines(path)
    head = next(i for i, l in enumerate(lines) if l.strip().startswith("B.1.2") and "Design" in l
                and i > 1000)
    for i in range(head + 1, min(head + 6, len(lines))):
        l = lines[i]
        m1 = re.search(r"R_1\s*=\s*(\d+(?:\.\d+)?)\s*\\?Omega", l)
        m2 = re.search(r"R_2\s*=\s*(\d+(?:\.\d+)?)\s*\\?Omega", l)
        mr = re.search(r"ratio is here chosen to be\s*(\d+):(\d+)", l)
        mv = re.search(r"V_\{?ref\}?\s*=\s*(\d+\.\d+)\s*\\text\{\s*V\}", l)
        if m1 and m2 and mr and mv:
            return {"R1": float(m1.group(1)), "R2": float(m2.group(1)),
                    "ratio": float(mr.group(1)) / float(mr.group(2)), "vref": float(mv.group(1)),
                    "line": i + 1}
    raise ValueError(f"Appendix B.1.2 numbers not found after line {head + 1} of {path or seed_file()}")


def vt(t_c: float = T_C) -> float:
    return K_Q * (t_c + 273.15)


def compute(t_c: float = T_C, path: Path | None = None) -> dict:
    n = read_numbers(path)
    vptat = 2 * vt(t_c) * n["R2"] / n["R1"] * math.log(n["ratio"])
    return {**n, "T": t_c, "VT": vt(t_c), "vptat": vptat, "vbe": n["vref"] - vptat,
            "vptat_slope": vptat / (t_c + 273.15)}


def report_sections() -> str:
    c = compute()
    return "\n".join([
        "## Thesis bandgap recomputed (part a)", "",
        f"Appendix B.1.2 (line {c['line']} of the text): R1 = {c['R1']:.0f} ohm, R2 = {c['R2']:.0f} ohm, "
        f"A_E ratio {c['ratio']:.0f}:1, V_ref = {c['vref']:.3f} V.", "",
        "| quantity | value |", "|---|---|",
        f"| VT at {c['T']:.0f} C | {c['VT']*1e3:.3f} mV |",
        f"| V_ptat = 2 VT (R2/R1) ln 13 (B.1) | {c['vptat']*1e3:.1f} mV |",
        f"| dV_ptat/dT | {c['vptat_slope']*1e3:.3f} mV/K |",
        f"| implied V_BE = V_ref - V_ptat (B.3) | {c['vbe']*1e3:.1f} mV |", "",
        "The implied V_BE (about 0.82 V) is plausible for an SiGe HBT at the thesis's current density; the "
        "PTAT slope (+0.88 mV/K) is about half a typical -dV_BE/dT, which agrees with the curvature maximum "
        "being placed at 50 C rather than a flat first-order cancellation.", ""])


def report() -> str:
    return report_sections()
