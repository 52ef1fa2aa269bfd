"""The datasheet: reports/datasheet.md and its plots in reports/datasheet/, built from the published block reports.

    python -m dovetail.datasheet          (make datasheet; `make characterize` ends with it)

Every figure comes from a block's published report (blocks/<block>/report.json, written with its report.md by a
complete `make characterize` run, dovetail.characterize) and names the run that made it (command, commit, date);
nothing is measured or typed here.  The sheet holds:
- a block diagram (from the schematics: which block holds which, the nets the top-level blocks share),
- each block's pinout (its symbol's pins and directions) and `.subckt` line with an instance to copy, the tile's
  while it is not drawn said so,
- supply current and area per block (the floorplan budget's line, the drawn layout's box where there is one),
- the specification table: typical (tt, 1.2 V, 27 C) and worst figure with its point, schematic and extracted
  side by side, the limit and the verdict, and the report each row comes from,
- the plots a designer reads first, each with its run: Vref against temperature per corner with the box, PSRR
  against frequency with both rows' limits and the worst points of both rows, the noise spectrum, the start-up
  waveform with the +-1 % band and the limit, the Monte Carlo histogram with the +-2 % window.
A figure a published report does not hold is said to be missing, with the report named; nothing is invented.
tests/test_datasheet.py holds every figure of the sheet equal to the report it comes from.
"""
from __future__ import annotations

import json
import math
import re
import sys
import tomllib
from pathlib import Path

from . import BLOCKS, ROOT, spec

OUT = ROOT / "reports" / "datasheet.md"
PLOTS = ROOT / "reports" / "datasheet"
TYP_AT = {"corner": "tt", "vdd": 1.2, "temp": 27.0}


class DatasheetError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------- inputs

def load_reports(root: Path = ROOT) -> dict[str, dict]:
    """{block: report data} of every published block report (blocks/<block>/report.json); a report that does not
    read is an error, never a block without figures."""
    out = {}
    for b in BLOCKS:
        f = root / "blocks" / b / "report.json"
        if not f.is_file():
            continue
        try:
            d = json.loads(f.read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise DatasheetError(f"{f}: unreadable ({e})") from None
        if not isinstance(d, dict) or d.get("block") != b or not isinstance(d.get("views"), dict) or \
                not isinstance(d.get("run"), dict):
            raise DatasheetError(f"{f}: not a block report (block, run, views)")
        out[b] = d
    return out


def run_text(run: dict) -> str:
    return f"`{run['command']}` at {run['commit']}, {run['date']}"


def symbol(block: str, root: Path = ROOT) -> tuple[list[tuple[str, str]], list[str]]:
    """([(pin, direction)], [parameter=default]) of blocks/<block>/<block>.sym, pins in the order of the cell's
    `.subckt` line (the flow's LVS step holds the netlist to it)."""
    sym = root / "blocks" / block / f"{block}.sym"
    text = sym.read_text()
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+?)\s+dir=(\w+)", text, re.M)
    m = re.search(r'^K \{.*?template="((?:[^"\\]|\\.)*)"', text, re.M | re.S) or \
        re.search(r'template="((?:[^"\\]|\\.)*)"', text)
    params = [t for t in (m.group(1).split() if m else []) if "=" in t and not t.lower().startswith("name=")]
    return pins, params


def hierarchy(root: Path = ROOT) -> dict[str, list[str]]:
    """{block: [blocks its schematic instantiates]} for every block with a schematic."""
    out = {}
    for b in BLOCKS:
        sch = root / "blocks" / b / f"{b}.sch"
        if sch.is_file():
            out[b] = sorted({s for s in re.findall(r"^C \{(\w+)/\1\.sym\}", sch.read_text(), re.M)
                             if (root / "blocks" / s).is_dir() and s != b})
    return out


# --------------------------------------------------------------------------------------------- sections

def block_diagram(root: Path = ROOT) -> list[str]:
    """A mermaid diagram: the blocks with a schematic (those held inside another drawn inside it), the nets the
    top-level ones share (from their symbols' pins, less the rails), and the blocks not drawn yet, dashed."""
    h = hierarchy(root)
    inner = {s for subs in h.values() for s in subs}
    top = [b for b in h if b not in inner]
    pins = {b: [p for p, _ in symbol(b, root)[0]] for b in h}
    lines = ["```mermaid", "flowchart LR"]
    for b in top:
        subs = h[b]
        if subs:
            lines.append(f'  subgraph {b}["{b}"]')
            lines += [f'    {s}_in["{s} (inside {b})"]' for s in subs]
            lines.append("  end")
        else:
            lines.append(f'  {b}["{b}"]')
    for i, a in enumerate(top):
        for b in top[i + 1:]:
            shared = [p for p in pins[a] if p in pins[b] and p.upper() not in ("VDD", "VSS")]
            if shared:
                lines.append(f'  {a} ---|"{" ".join(shared)}"| {b}')
    for b in BLOCKS:
        if b not in h and b != "tile":
            lines.append(f'  {b}["{b} (not drawn yet)"]:::todo')
    lines += ["  classDef todo stroke-dasharray: 5 5", "```", "",
              "All blocks share VDD and VSS.  "
              + "; ".join(f"{b} holds {', '.join(h[b])}" for b in h if h[b]) + "."]
    return lines


def pinout(root: Path = ROOT) -> list[str]:
    lines = []
    for b in BLOCKS:
        sym = root / "blocks" / b / f"{b}.sym"
        if not sym.is_file():
            lines += [f"### {b}", "", f"Not drawn yet (no `blocks/{b}/{b}.sym`): no pins to list.", ""]
            continue
        pins, params = symbol(b, root)
        lines += [f"### {b}", "", "| pin | direction |", "|---|---|"]
        lines += [f"| {p} | {d} |" for p, d in pins]
        names = [p for p, _ in pins]
        lines += ["", "```spice", f".subckt {b} {' '.join(names)}" + (f"  {' '.join(params)}" if params else ""),
                  f"* an instance (nodes named after the pins, as the benches do):",
                  f"X{b} {' '.join('0' if n in ('VSS', 'GND') else n.lower() for n in names)} {b}", "```", ""]
    return lines


def supply_and_area(reports: dict, root: Path = ROOT) -> list[str]:
    fp = tomllib.loads((root / "blocks" / "tile" / "floorplan.toml").read_text())
    budget = {ln["block"]: ln["budget_um2"] for ln in fp.get("line", [])}
    current_rows = {"core": "core_current", "startup": "startup_off_current"}
    lines = ["| block | supply current (worst, point) | floorplan line (um2) | drawn layout box | from |",
             "|---|---|---|---|---|"]
    for b in BLOCKS:
        d = reports.get(b)
        cur, lay, src = "-", "not drawn yet", "-"
        if d is not None:
            src = run_text(d["run"])
            rid = current_rows.get(b)
            e = d["views"].get("schematic", {}).get(rid) if rid else None
            if e is not None and "value" in e:
                row = next(r for r in spec.load()[1] if r.id == rid)
                cur = f"{e['value']:.4g} {row.unit} ({_where(e)})"
            elif rid:
                cur = f"no figure ({(e or {}).get('error', 'not in the report')[:80]})"
            la = d.get("layout")
            if la:
                lay = f"{la['w_um']:.2f} x {la['h_um']:.2f} um = {la['w_um'] * la['h_um']:.0f} um2"
        if b == "amp":
            cur = "inside the core's current"
        line = budget.get(b, "within the core's line" if b == "amp" else "-")
        lines.append(f"| {b} | {cur} | {line} | {lay} | {src} |")
    area_row = next(r for r in spec.load()[1] if r.id == "tile_area")
    lines += ["", f"The floorplan's lines (`blocks/tile/floorplan.toml`) add up to {sum(budget.values()):.0f} um2 against "
                  f"the specification's tile area, {area_row.limit_text()} ({area_row.hi * 1e6:.0f} um2)."]
    return lines


def _where(e: dict) -> str:
    parts = [f"{e['corner']}" if e.get("corner") else None,
             f"{e['vdd']:g} V" if isinstance(e.get("vdd"), (int, float)) else None,
             f"{e['temp']:g} C" if isinstance(e.get("temp"), (int, float)) else None]
    return " ".join(p for p in parts if p) or "-"


def fig(e: dict | None, unit: str, key: str = "value") -> str:
    """A figure as the datasheet prints it (the same text for the same entry everywhere)."""
    if e is None:
        return "-"
    if "error" in e and key == "value":
        return "ERROR"
    v = e.get(key)
    if not isinstance(v, (int, float)) or not math.isfinite(v):
        return "-"
    return f"{v:.4g}" + (f" {unit}" if unit else "")


def source_block(row, reports: dict) -> str | None:
    """The block whose published report a row's figure comes from: the first of the row's blocks whose report
    measured it."""
    return next((b for b in row.blocks if row.id in reports.get(b, {}).get("views", {}).get("schematic", {})), None)


def spec_table(reports: dict) -> tuple[list[str], list[dict]]:
    """The specification table's lines and the figures in it ({row, block, view, key, text}) for the test that holds
    them to the block reports; each row names the report and the commit of the run its figures come from."""
    _, rows = spec.load()
    lines = ["| parameter | typical (tt, 1.2 V, 27 C) | worst, schematic | worst point | worst, extracted | "
             "worst point | limit | result sch / ext | from |", "|---|---|---|---|---|---|---|---|---|"]
    figures = []
    n_pass = 0
    for r in rows:
        b = source_block(r, reports)
        if b is None:
            lines.append(f"| {r.parameter} (`{r.id}`) | - | - | - | - | - | {r.limit_text()} | NO MEASUREMENT | "
                         f"no published report measured it |")
            continue
        d = reports[b]
        e = d["views"]["schematic"].get(r.id)
        x = d["views"].get("extracted", {}).get(r.id) if "extracted" in d["views"] else None
        v = spec.check_row(r, e)
        vx = spec.check_row(r, x) if x is not None else None
        n_pass += v.passed
        typ, worst, xw = fig(e, r.unit, "typ"), fig(e, r.unit), fig(x, r.unit)
        for view, key, text in (("schematic", "typ", typ), ("schematic", "value", worst), ("extracted", "value", xw)):
            if text not in ("-", "ERROR"):
                figures.append({"row": r.id, "block": b, "view": view, "key": key, "text": text})
        res = v.status + (f" / {vx.status}" if vx is not None else "")
        lines.append(f"| {r.parameter} (`{r.id}`) | {typ} | {worst} | {_where(e) if e else '-'} | {xw} | "
                     f"{_where(x) if x else '-'} | {r.limit_text()} | {res} | {b} report, {d['run']['commit']} |")
    lines += ["", f"{n_pass}/{len(rows)} rows pass in the published reports (schematic)."]
    return lines, figures


# --------------------------------------------------------------------------------------------- plots

def _info(reports, block, key):
    d = reports.get(block)
    e = d["views"].get("schematic", {}).get(key) if d else None
    return (e, d) if isinstance(e, dict) and isinstance(e.get("data"), dict) else (None, d)


def _axes(title: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig_, ax = plt.subplots(figsize=(7.5, 4.0))
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    return plt, fig_, ax


def _save(plt, fig_, name: str, out_dir: Path) -> str:
    out_dir.mkdir(parents=True, exist_ok=True)
    fig_.tight_layout()
    fig_.savefig(out_dir / name, dpi=80)
    plt.close(fig_)
    return name


def plot_vref_temp(reports, out_dir) -> tuple[str | None, str]:
    e, d = _info(reports, "core", "info_vref_curves")
    if e is None:
        return None, "core: no Vref-temperature data in the published report"
    data = e["data"]
    plt, f, ax = _axes(f"Vref against temperature, VDD {data['vdd']:g} V, per corner; the box of the worst TC")
    for c in data["curves"]:
        ax.plot(c["temp"], c["vref"], marker=".", lw=1, label=c["corner"])
    wc = data.get("worst_curve")
    if wc:
        ax.plot(wc["temp"], wc["vref"], "k--", lw=1, label=f"{wc['corner']} {wc['vdd']:g} V (worst)")
    bx = data["box"]
    ax.add_patch(__import__("matplotlib.patches", fromlist=["Rectangle"]).Rectangle(
        (bx["tmin"], bx["vmin"]), bx["tmax"] - bx["tmin"], bx["vmax"] - bx["vmin"], fill=False, ec="red", lw=1))
    ax.text(bx["tmin"], bx["vmax"], f" box: {bx['corner']} {bx['vdd']:g} V, {bx['tc_ppm']:.3g} ppm/C",
            color="red", fontsize=7, va="bottom")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("Vref (V)")
    ax.legend(fontsize=7, ncol=3)
    return _save(plt, f, "vref_temperature.png", out_dir), run_text(d["run"])


def plot_psrr(reports, out_dir) -> tuple[str | None, str]:
    e, d = _info(reports, "core", "info_psrr_curves")
    if e is None:
        return None, "core: no PSRR curves in the published report"
    limits = {r.id: r for r in spec.load()[1] if r.id in ("psrr_dc", "psrr_1meg")}
    plt, f, ax = _axes("PSRR against frequency: the two rows' worst points and tt 1.2 V 27 C; red: the rows' limits")
    for c in e["data"]["curves"]:
        ax.semilogx(c["f"], c["psrr_db"], lw=1.2, label=f"{c['label']}: {c['corner']} {c['vdd']:g} V {c['temp']:g} C")
    rows_ = reports["core"]["views"]["schematic"]
    for rid, f0 in (("psrr_dc", 1.0), ("psrr_1meg", 1e6)):
        r = limits[rid]
        ax.plot([f0], [r.lo], "^", color="red", ms=8)
        ax.annotate(f"{rid} >= {r.lo:g} dB", (f0, r.lo), textcoords="offset points", xytext=(4, -12), fontsize=7,
                    color="red")
        w = rows_.get(rid, {})
        if isinstance(w.get("value"), (int, float)):
            ax.plot([f0], [w["value"]], "o", color="black", ms=5)
            ax.annotate(f"worst {w['value']:.3g} dB ({_where(w)})", (f0, w["value"]), textcoords="offset points",
                        xytext=(4, 4), fontsize=7)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.legend(fontsize=7, loc="lower left")
    return _save(plt, f, "psrr.png", out_dir), run_text(d["run"])


def plot_noise(reports, out_dir) -> tuple[str | None, str]:
    e, d = _info(reports, "core", "info_noise_spectrum")
    if e is None:
        return None, "core: no noise spectrum in the published report"
    lim = next(r for r in spec.load()[1] if r.id == "noise_1k")
    plt, f, ax = _axes("Vref noise density: the noise_1k row's worst point and tt 1.2 V 27 C; red: the limit at 1 kHz")
    for c in e["data"]["curves"]:
        ax.loglog(c["f"], c["uv_rthz"], lw=1.2, label=f"{c['label']}: {c['corner']} {c['vdd']:g} V {c['temp']:g} C")
    ax.plot([1e3], [lim.hi], "v", color="red", ms=8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density (uV/rtHz)")
    ax.legend(fontsize=7)
    return _save(plt, f, "noise.png", out_dir), run_text(d["run"])


def plot_startup(reports, out_dir) -> tuple[str | None, str]:
    e, d = _info(reports, "startup", "info_startup_wave")
    if e is None:
        return None, "startup: no start-up waveform in the published report"
    data = e["data"]
    plt, f, ax = _axes("Start-up: Vref after a 10 us supply ramp; the +-1 % band and the limit (red)")
    for c in data["curves"]:
        line, = ax.plot(c["t_us"], c["vref"], lw=1.2, label=f"{c['label']}: {c['corner']} {c['vdd']:g} V "
                        f"{c['temp']:g} C, within 1 % {c['t_settle_us']:.3g} us after the ramp")
        ax.axhspan(0.99 * c["vfinal"], 1.01 * c["vfinal"], color=line.get_color(), alpha=0.12)
    ax.axvline(data["ramp_end_us"], color="grey", lw=0.6)
    ax.axvline(data["ramp_end_us"] + data["limit_us"], color="red", lw=1, label="ramp end + limit")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("Vref (V)")
    ax.legend(fontsize=7)
    return _save(plt, f, "startup.png", out_dir), run_text(d["run"])


def plot_mc(reports, out_dir) -> tuple[str | None, str]:
    e, d = _info(reports, "core", "info_spread_samples")
    if e is None:
        return None, "core: no Monte Carlo samples in the published report"
    data = e["data"]
    vtt, w = data["vtt"], data["window_pct"] / 100
    plt, f, ax = _axes(f"Monte Carlo Vref at 27 C, 1.2 V; red: the +-{data['window_pct']:g} % window around "
                       f"Vref(tt) = {vtt:.4g} V")
    for c, vals in data["samples"].items():
        ax.hist(vals, bins=15, alpha=0.5, label=f"{c} ({len(vals)} samples)"
                + (" worst corner" if c == data.get("worst_corner") else ""))
    for x in (vtt * (1 - w), vtt * (1 + w)):
        ax.axvline(x, color="red", lw=1)
    ax.set_xlabel("Vref (V)")
    ax.set_ylabel("samples (count)")
    ax.legend(fontsize=7)
    return _save(plt, f, "mc_histogram.png", out_dir), run_text(d["run"])


PLOTTERS = (("Vref against temperature", plot_vref_temp), ("PSRR against frequency", plot_psrr),
            ("Noise spectrum", plot_noise), ("Start-up waveform", plot_startup), ("Monte Carlo histogram", plot_mc))


# --------------------------------------------------------------------------------------------- the sheet

def build(root: Path = ROOT, plots_dir: Path | None = None) -> tuple[str, list[dict]]:
    """The datasheet's text and its figures (spec_table); plots are written into plots_dir (None: not drawn, their
    file names still given)."""
    reports = load_reports(root)
    table, figures = spec_table(reports)
    runs = "\n".join(f"- {b}: {run_text(d['run'])}; mode {d['run']['mode']}; views "
                     f"{', '.join(d['views'])}; the block's run took {d['run']['seconds']} s" for b, d in reports.items())
    md = ["# dovetail-bias datasheet (generated by `make characterize` / `make datasheet`; do not edit)", "",
          "A bias tile for low-speed photoreceiver test front ends on SKY130: a current-mode (Banba) sub-1 V "
          "reference (Vref about 0.5 V), its two-stage Miller amplifier and start-up; eight 10 uA mirror outputs and a "
          "DC photocurrent sink are planned.  Supply 1.0-1.3 V (1.2 V nominal), -40..125 C, corners tt ss ff sf fs.", "",
          "Every figure below is copied by `python -m dovetail.datasheet` from a published block report "
          "(`blocks/<block>/report.md`, `report.json`); the runs that made them:", "", runs or "- none published", "",
          "## Block diagram", ""] + block_diagram(root) + ["", "## Pinout and instances", ""] + pinout(root) + \
         ["## Supply current and area", ""] + supply_and_area(reports, root) + \
         ["", "## Specification", "",
          "Typical: tt, 1.2 V, 27 C.  Worst: over the corners, supplies and temperatures of the row's condition, with "
          "the point.  Extracted: the block's layout (R+C extraction) where it has one.", ""] + table + ["", "## Plots", ""]
    for title, fn in PLOTTERS:
        if plots_dir is not None:
            name, src = fn(reports, plots_dir)
        else:
            name, src = None, "(not drawn)"
        md += [f"### {title}", ""]
        md += [f"![{title}](datasheet/{name})", "", f"From {src}.", ""] if name else [f"Not available: {src}.", ""]
    return "\n".join(md) + "\n", figures


def write(root: Path = ROOT) -> Path:
    text, _ = build(root, plots_dir=root / "reports" / "datasheet")
    out = root / "reports" / "datasheet.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None) -> int:
    try:
        out = write()
    except (DatasheetError, OSError, KeyError, ValueError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 2
    print(f"datasheet written: {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
