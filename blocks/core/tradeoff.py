"""Measured trade-offs of the core: device area against Vref spread, and what moves line
regulation.  `make tradeoff` -> blocks/core/tradeoff.md.  `make tradeoff-area` (--area) -> tradeoff_area.md:
the matched devices of the core and its amplifier scaled together (area x1, x0.5, x0.25), with the drawn
device area of each variant (dovetail.area) beside the Vref spread it gives, the 40-sample tt Monte Carlo.

Each variant is a copy of the blocks tree with sizes scaled on the copy (W and L both by sqrt(k), so the
area scales by k at the same W/L and bias); the sources are never touched.  Every variant runs the same
benches as the core's characterisation: the op grid at the five corners (13 temperatures x 3 VDD) for
line regulation and TC, and the 40-sample tt mismatch MC at 27 C, 1.2 V for the spread.
"""
from __future__ import annotations

import importlib.util
import math
import re
import shutil
import statistics
import sys
import time
from pathlib import Path

HERE = Path(__file__).parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from dovetail import BUILD  # noqa: E402
from dovetail import area as area_mod  # noqa: E402
from dovetail import floorplan  # noqa: E402
from dovetail.harness import run_mc  # noqa: E402

_s = importlib.util.spec_from_file_location("core_characterize", HERE / "characterize.py")
core = importlib.util.module_from_spec(_s)
_s.loader.exec_module(core)

VARIANTS = (  # (label, {block: (instance regex, area factor)})
    ("as drawn", {}),
    ("core mirror area x0.5", {"core": (r"MM[0-2]", 0.5)}),
    ("core mirror area x2", {"core": (r"MM[0-2]", 2.0)}),
    ("core mirror area x4", {"core": (r"MM[0-2]", 4.0)}),
    ("amp pair + fold area x4", {"amp": (r"M[12]|MF[12]", 4.0)}),
    ("mirror x2 and amp pair + fold x4", {"core": (r"MM[0-2]", 2.0), "amp": (r"M[12]|MF[12]", 4.0)}),
)


MATCHED = {"core": r"MM[0-2]|MPN|MPB", "amp": r"M[12]|MF[12]|MN[12]|MP3"}
AREA_VARIANTS = (("as drawn", 1.0), ("matched devices x0.5", 0.5), ("matched devices x2", 2.0))   # x4 puts the fold sources past L = 20 um, the kit model's longest bin


AMP_PARAMS = {"M[12]": ("WPR", "LPR"), "MF[12]": ("WFO", "LFO"), "MN[12]": ("WMI", "LMI"), "MP3": ("WLD", "LLD")}


def _scale_amp(sym: Path, pat: str, f: float) -> None:
    """Scale W and L of the amplifier's device groups named in `pat` (alternatives of AMP_PARAMS' keys) by f in the
    cell's parameter defaults (the symbol's template, which the core's instance takes)."""
    text = sym.read_text()
    for group in pat.split("|"):
        for name in AMP_PARAMS[group]:
            text, n = re.subn(rf"(template=\"[^\"]*\b{name}=)([\d.]+)",
                              lambda m: f"{m.group(1)}{float(m.group(2)) * f:.4g}", text)
            if n != 1:
                raise RuntimeError(f"parameter {name} not in the template of {sym}")
    sym.write_text(text)


def scaled_copy(dest: Path, changes: dict) -> tuple[Path, float]:
    """Copy blocks/ to dest and scale the named devices; return the copy and the FET gate area (um2)."""
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(ROOT / "blocks", dest)
    for block, (pat, k) in changes.items():
        sch = dest / block / f"{block}.sch"
        f = math.sqrt(k)
        if block == "amp":                  # the amplifier's sizes are its cell parameters (template defaults)
            _scale_amp(dest / "amp" / "amp.sym", pat, f)
            continue
        text, n = re.subn(rf"(name=(?:{pat}) W=)([\d.]+)( L=)([\d.]+)",
                          lambda m: f"{m.group(1)}{float(m.group(2)) * f:.4g}{m.group(3)}{float(m.group(4)) * f:.4g}",
                          sch.read_text())
        if n == 0:
            raise RuntimeError(f"no device matched {pat} in {sch}")
        sch.write_text(text)
    # FET gate area of the core with its amplifier instance, from the copy's netlist (dovetail.area)
    return dest, area_mod.block_area("core", dest)["mos"]


def spread_tt(blocks_dir, n=40) -> tuple[float, float, float]:
    """(Vref sigma in mV, 3 sigma in % of Vref, the amplifier's input offset |mean| + 3 sigma in mV) from the
    40-sample mismatch Monte Carlo at tt, 27 C, 1.2 V; nan when a sample left the working point."""
    core.powerup_states(("tt",), blocks_dir=blocks_dir, vdds=(1.2,))      # the state each sample's op starts from
    mc = run_mc(core.op_bench(blocks_dir), n=n, corner="tt", vdds=(1.2,), temps=(27.0,),
                run=f"mc_tradeoff_{blocks_dir.parent.name}", progress=False)
    vals, vids = [], []
    for s in mc.samples:
        pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
        if pv is None or core.physical(pv):
            return math.nan, math.nan, math.nan
        vals.append(pv["vref"])
        vids.append(pv["vid"])
    mu, sd = statistics.fmean(vals), statistics.stdev(vals)
    return sd * 1e3, 3 * sd / mu * 100, (abs(statistics.fmean(vids)) + 3 * statistics.stdev(vids)) * 1e3


def noise_tt(blocks_dir) -> float:
    """noise_1k at tt, 1.2 V, the worse of 27 and 125 C (uV/rtHz), from the core's ac bench."""
    a = core.ac_grid(("tt",), blocks_dir=blocks_dir)
    return max(p["values"]["noise_1k"] for p in a.points if p["vdd"] == 1.2 and p["temp"] in (27.0, 125.0))


def placed(blocks_dir) -> tuple[float, float]:
    """(placed area = placement factor x generator footprints of the core with its amplifier, strips and pnp units
    as arrays; MIM footprint), as `make area` counts them against the floorplan budget."""
    from dovetail.netlist import block_netlist
    p = area_mod.plan(block_netlist("core", lvs=True, blocks_dir=blocks_dir).read_text(), "core")
    f = area_mod.footprints(p, area_mod.measure(p.all_calls()))
    return floorplan.load().factor * (f["mos"] + f["pnp"] + f["xhigh_po_arrays"]), f["mim"]


def area_main() -> int:
    """Placed area against Vref spread, amplifier offset and noise: the matched devices of core and amplifier scaled
    by k (W and L by sqrt(k))."""
    t0 = time.monotonic()
    fl = floorplan.load()
    line = fl.line("core").budget_um2
    lines = ["# core: placed area against Vref spread, amplifier offset and noise (generated by `make tradeoff-area`; "
             "do not edit)", "",
             "The matched devices (core mirror MA/MB/MO, bias lines MPN/MPB; amplifier pair M1/M2, fold sources "
             "MF1/MF2, NMOS mirror MN1/MN2, output source MP3) of the core and its amplifier scaled by k, W and L "
             "each by sqrt(k) (same W/L and bias), on a copy of the blocks tree; strips, pnps and MIMs as drawn. "
             f"Placed area: {fl.factor:g} x the kit generators' footprints of the core with its amplifier "
             f"(strips and pnp units as arrays), as `make area` holds it against the core's line of {line:.0f} um2 "
             "(blocks/tile/floorplan.toml). Spread and offset: 40-sample mismatch Monte Carlo at tt, 27 C, 1.2 V "
             "(fixed seeds from 1): 3 sigma of Vref over its mean; the amplifier's input offset |mean| + 3 sigma "
             "(the `amp_offset_3s` row's figure, limit 1 mV). Noise: `noise_1k` at tt, 1.2 V, the worse of 27 and "
             "125 C.", "",
             "| variant | placed (um2) | against the core's line | MIM (um2) | Vref sigma (mV) | 3 sigma (% of Vref) "
             "| amp offset (mV) | noise at 1 kHz (uV/rtHz) |", "|---|---|---|---|---|---|---|---|"]
    for i, (label, k) in enumerate(AREA_VARIANTS):
        changes = {} if k == 1.0 else {b: (pat, k) for b, pat in MATCHED.items()}
        bd, _ = scaled_copy(BUILD / "tradeoff" / f"a{i}" / "blocks", changes)
        area, mim = placed(bd)
        sd, s3, off = spread_tt(bd)
        lines.append(f"| {label} | {area:.0f} | {100 * area / line:.0f} % | {mim:.0f} | {sd:.2f} | {s3:.2f} | "
                     f"{off:.2f} | {noise_tt(bd):.3f} |")
        print(lines[-1], file=sys.stderr, flush=True)
    lines += ["", "A figure of nan means a Monte Carlo sample did not reach a physical working point (counted as "
              "failed, never dropped).", "", f"Run time {time.monotonic() - t0:.0f} s.", ""]
    (HERE / "tradeoff_area.md").write_text("\n".join(lines))
    return 0


def main() -> int:
    if "--area" in sys.argv[1:]:
        return area_main()
    t0 = time.monotonic()
    lines = ["# core: measured trade-offs (generated by `make tradeoff`; do not edit)", "",
             __doc__.split("\n\n")[1].replace("\n", " "), "",
             "| variant | FET gate area core+amp (um2) | Vref sigma tt (mV) | 3 sigma (% of Vref) | line regulation worst (mV/V, where) | TC worst (ppm/C, where) | Vref tt 27 C 1.2 V |",
             "|---|---|---|---|---|---|---|"]
    for i, (label, changes) in enumerate(VARIANTS):
        bd, area = scaled_copy(BUILD / "tradeoff" / f"v{i}" / "blocks", changes)
        rows = core.op_rows(core.ALL_CORNERS, blocks_dir=bd)
        sd, s3, _off = spread_tt(bd)

        def fmt(r):
            e = rows.get(r, {})
            if "error" in e:
                return "not physical: " + e["error"][:60]
            where = ", ".join(f"{k} {e[k]}" for k in ("corner", "vdd", "temp") if e.get(k) is not None)
            return f"{e['value']:.3g} ({where})"
        vref = rows.get("vref_nom", {}).get("value", math.nan)
        lines.append(f"| {label} | {area:.0f} | {sd:.2f} | {s3:.2f} | {fmt('vref_line_reg')} | {fmt('vref_tc_box')} | {vref:.4f} |")
        print(lines[-1], file=sys.stderr)
    lines += ["", f"Run time {time.monotonic() - t0:.0f} s.", ""]
    (HERE / "tradeoff.md").write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
