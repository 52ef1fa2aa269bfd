"""Milestone hand analysis: design-space search for the matched devices of the bias tile.

Benches (every number below comes from them):

* `cell_bench(corner)`: one ngspice start per corner, VDD 1.0 V.  Every candidate *cell* (a kit MOSFET,
  optionally with a source-degeneration resistor of res_xhigh_po_5p73 strips) is biased at its current:
  a diode-connected copy at I and at 1.1 I (-> effective transconductance G/I = ln 1.1 / dV_G at 27 C
  and -40 C) and a replica sharing the diode's gate whose drain is swept 0..0.6 V from its rail (-> the
  cell's compliance: the lowest rail-to-drain voltage carrying 95 % of the saturation-line current, and
  its g_ds at 0.2 V and 0.5 V from the rail).  Input-pair cells sit like the amp's pair: gate at a fixed
  common mode, source on a current sink, body on substrate (-> V_GS at -40 C and 125 C).
* `mc_bench()`: one ngspice process, tt_mm, 27 C, VDD 1.2 V, `setseed k / reset / op` loop: the gate
  voltage of each diode-connected cell at fixed current; sigma(I)/I = (G/I) sigma(V_G) to first order
  (covers V_T and beta mismatch and, for degenerated cells, the resistor).  For the core cells a second
  op with the replica drain moved by 50 mV gives the g_ds of each sample (g_ds mismatch).
* `noise_bench()`: one ngspice process, tt, 27 C: drain-current noise of each cell at 1 kHz (`noise`,
  the reference diode's gate AC-shorted so only the cell under test is noisy).

`search()` then enumerates (core mirror cell, pair cell, load cell, tap k) and picks the least matched
area meeting the Vref spread, with the headroom filters applied at every corner.
"""
from __future__ import annotations

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .. import BUILD
from ..kit import CORNERS, model_header
from ..sim import run_deck, SimError
from . import headroom as hd

RES = "sky130_fd_pr__res_xhigh_po_5p73"
R_PER_UM_5P73 = 7339.6 * 0.35 / 5.73     # ohm/um: the 0p35 strip's measured 7.34 k/um scaled by width
MAX_STRIP = 40.0                         # um per degeneration strip
AMP_OUT_LOW = 0.15                       # V: the amp output's low swing (gate can reach VDD - 0.15)
VSD_MARGIN = 0.02                        # V of margin required on every compliance check


@dataclass(frozen=True)
class Cell:
    kind: str        # "mir" (core PMOS at I_unit), "load" (PMOS at I_tail/2), "lvt"/"nat" (pair at I_tail/2)
    w: float
    l: float
    vr: float = 0.0  # degeneration drop at the design current (V), 0 = none

    @property
    def model(self):
        return {"mir": hd.P, "load": hd.P, "lvt": hd.N, "nat": hd.NAT}[self.kind]

    @property
    def name(self):
        return f"{self.kind}_{self.w:g}x{self.l:g}" + (f"_r{int(round(self.vr * 1000))}" if self.vr else "")

    def res_len(self, i: float) -> float:
        return self.vr / i / R_PER_UM_5P73 if self.vr else 0.0

    def n_strips(self, i: float) -> int:
        return max(1, math.ceil(self.res_len(i) / MAX_STRIP)) if self.vr else 0

    def area(self, i: float) -> float:
        """Drawn device area (gate W L plus resistor body W L), um^2."""
        return self.w * self.l + 5.73 * self.res_len(i)


def candidates(i_unit: float, i_half: float) -> list[Cell]:
    c = []
    for l in (1.0, 2.0, 4.0, 8.0):
        for wl in (1, 2, 4, 8, 16):
            for vr in (0.0, 0.06):
                c.append(Cell("mir", wl * l, l, vr))
    for l in (2.0, 4.0, 8.0, 16.0):
        for wl in (0.25, 0.5, 1, 2, 4):
            if wl * l >= 0.5:
                for vr in (0.0, 0.1, 0.2):
                    c.append(Cell("load", wl * l, l, vr))
    for w, l in ((10, 10), (20, 10), (40, 10), (40, 20), (80, 20)):
        c.append(Cell("lvt", w, l))
    for w, l in ((40, 0.9), (10, 0.9), (20, 0.6), (80, 0.9)):
        c.append(Cell("nat", w, l))
    return c


def _cur(cell: Cell, d: dict, sz: hd.Sizing) -> float:
    return d["I_unit"] if cell.kind == "mir" else sz.i_tail / 2


def _pcell(tag, cell, d_node, g_node, i, rail="vdd"):
    """PMOS cell from `rail`: resistor strips rail -> source, device source -> d_node."""
    L, s = [], rail
    n = cell.n_strips(i)
    if n:
        lseg = cell.res_len(i) / n
        for j in range(n):
            nxt = f"{tag}_r{j + 1}" if j < n - 1 else f"{tag}_s"
            L.append(f"x{tag}_res{j} {s} {nxt} vdd {RES} l={lseg:.3f}")
            s = nxt
    L += hd._dev(tag, d_node, g_node, s, "vdd", cell.model, (cell.w, cell.l))
    return L


# ---------------------------------------------------------------- nominal bench (per corner)
def cell_deck(corner: str, cells, d: dict, sz: hd.Sizing, vcm: float = 0.6) -> str:
    L = [f"* sizing cells, {corner}", model_header(corner).rstrip(), ".temp 27",
         f"vdd vdd 0 {hd.VDD_MIN}", "vsw sw 0 0.6", "esw psw 0 vdd sw 1", f"vcm cm 0 {vcm}"]
    ptags, ntags = [], []
    for k, c in enumerate(cells):
        i = _cur(c, d, sz)
        if c.kind in ("mir", "load"):
            L += _pcell(f"a{k}", c, f"g{k}", f"g{k}", i) + [f"ia{k} g{k} 0 {i}"]
            L += _pcell(f"b{k}", c, f"h{k}", f"h{k}", 1.1 * i) + [f"ib{k} h{k} 0 {1.1 * i}"]
            L += _pcell(f"c{k}", c, f"d{k}", f"g{k}", i) + [f"vr{k} d{k} psw 0"]
            ptags.append(k)
        else:  # pair device: gate at cm, source on a sink, drain at vdd, body on substrate
            L += hd._dev(f"a{k}", "vdd", "cm", f"s{k}", "0", c.model, (c.w, c.l)) + [f"ia{k} s{k} 0 {i}"]
            L += hd._dev(f"b{k}", "vdd", "cm", f"t{k}", "0", c.model, (c.w, c.l)) + [f"ib{k} t{k} 0 {1.1 * i}"]
            ntags.append(k)
    lg = math.log(1.1)

    def ops(tag):
        out = ["op"]
        for k in ptags:
            out.append(f'echo "{tag} {k} $&v(g{k}) $&v(h{k})"')
        for k in ntags:
            out.append(f'echo "{tag} {k} $&v(s{k}) $&v(t{k})"')
            mdl = cells[k].model
            out.append(f'echo "GM{tag} {k} $&@m.xa{k}.m{mdl}[gm] $&@m.xa{k}.m{mdl}[gmbs]"')
        return out
    C = [".control"] + ops("T27") + ["option temp=125"] + ops("T125") + ["option temp=-40"] + ops("TM40")
    C += ["dc vsw 0 0.6 0.01", "let nn = length(sw) - 1"]
    for k in ptags:
        C += [f"let gd = abs(i(vr{k})[nn] - i(vr{k})[nn - 2]) / 0.02",
              f"let rr = abs(i(vr{k})) / (abs(i(vr{k})[nn]) - gd * (sw[nn] - sw))",
              "let kk = 1", "while rr[kk] < 0.95", "let kk = kk + 1", "end",
              "let vsat = sw[kk - 1] + (0.95 - rr[kk - 1]) * 0.01 / (rr[kk] - rr[kk - 1])",
              f"let g2 = abs(i(vr{k})[21] - i(vr{k})[19]) / 0.02",
              f"let g5 = abs(i(vr{k})[51] - i(vr{k})[49]) / 0.02",
              f'echo "SAT {k} $&vsat $&g2 $&g5"']
    C += [".endc", ".end"]
    del lg
    return "\n".join(L + C) + "\n"


def _parse_cells(log: str, cells) -> dict:
    out = {c.name: {} for c in cells}
    for m in re.finditer(r"^(T27|T125|TM40|SAT)[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+))?", log, re.M):
        c = cells[int(m.group(2))]
        a, b = float(m.group(3)), float(m.group(4))
        r = out[c.name]
        if m.group(1) == "SAT":
            r["vsat"], r["gds02"], r["gds05"] = a, b, float(m.group(5))
            continue
        t = m.group(1)
        if c.kind in ("mir", "load"):
            r[f"vg_{t}"] = hd.VDD_MIN - a                 # rail-to-gate voltage at I
            r[f"gi_{t}"] = math.log(1.1) / (a - b)         # G/I
        else:
            r[f"vgs_{t}"] = 0.6 - a
            r[f"gi_{t}"] = math.log(1.1) / (a - b)
    for m in re.finditer(r"^GM(T27|T125|TM40)[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)", log, re.M):
        c = cells[int(m.group(2))]
        r = out[c.name]
        # the follower bench gives (gm + gmb)/I; the pair is driven at the gate: gm/I = that / (1 + gmb/gm)
        r[f"gmbgm_{m.group(1)}"] = float(m.group(4)) / float(m.group(3))
        r[f"gmid_{m.group(1)}"] = r[f"gi_{m.group(1)}"] / (1 + r[f"gmbgm_{m.group(1)}"])
    return out


def cell_bench(corner: str, cells, d: dict, sz: hd.Sizing) -> dict:
    r = run_deck(cell_deck(corner, cells, d, sz), f"sizing_{corner}",
                 context=dict(bench="sizing cells", corner=corner, vdd=hd.VDD_MIN))
    out = _parse_cells(r.log, cells)
    for c in cells:
        need = ("vg_T27", "gi_T27", "vg_TM40", "vsat") if c.kind in ("mir", "load") else ("vgs_T27", "gi_T27", "vgs_TM40", "vgs_T125")
        for key in need:
            v = out[c.name].get(key)
            if v is None or not math.isfinite(v):
                raise SimError(f"sizing bench: {c.name} {key} missing", r.context, r.log)
    return out


# ---------------------------------------------------------------- mismatch MC (tt_mm, 27 C)
def mc_deck(cells, d: dict, sz: hd.Sizing, n: int) -> str:
    L = ["* sizing MC, tt_mm 27 C", model_header("tt", mismatch=True).rstrip(), ".temp 27", "vdd vdd 0 1.2",
         "vcm cm 0 0.6"]
    P = []
    for k, c in enumerate(cells):
        i = _cur(c, d, sz)
        if c.kind in ("mir", "load"):
            L += _pcell(f"a{k}", c, f"g{k}", f"g{k}", i) + [f"ia{k} g{k} 0 {i}"]
            P.append(f"v(g{k})")
            if c.kind == "mir":   # replica for g_ds (drain 0.2 V then 0.25 V below VDD)
                L += _pcell(f"c{k}", c, f"d{k}", f"g{k}", i) + [f"vr{k} d{k} dd 0"]
        else:
            L += hd._dev(f"a{k}", "vdd", "cm", f"s{k}", "0", c.model, (c.w, c.l)) + [f"ia{k} s{k} 0 {i}"]
            P.append(f"v(s{k})")
    L += ["vdd2 dd 0 1.0"]
    mir = [k for k, c in enumerate(cells) if c.kind == "mir"]
    C = [".control", "let k = 1", f"while k <= {n}", "setseed $&k", "reset", "alter vdd2 dc = 1.0", "op"]
    # echo in chunks to keep lines short
    for j in range(0, len(P), 20):
        C.append(f'echo "MC $&k {j} ' + " ".join(f"$&{p}" for p in P[j:j + 20]) + '"')
    for j in range(0, len(mir), 20):
        C.append(f'echo "GA $&k {j} ' + " ".join(f"$&i(vr{k})" for k in mir[j:j + 20]) + '"')
    C += ["alter vdd2 dc = 0.95", "op"]
    for j in range(0, len(mir), 20):
        C.append(f'echo "GB $&k {j} ' + " ".join(f"$&i(vr{k})" for k in mir[j:j + 20]) + '"')
    C += ["let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(L + C) + "\n"


def mc_bench(cells, d: dict, sz: hd.Sizing, n: int = 60) -> dict:
    r = run_deck(mc_deck(cells, d, sz, n), "sizing_mc", context=dict(bench="sizing MC", corner="tt_mm", n=n),
                 strict=False)
    vals = np.full((n, len(cells)), np.nan)
    for m in re.finditer(r"^MC[ \t]+(\d+)[ \t]+(\d+)[ \t]+(.*)$", r.log, re.M):
        s, j = int(m.group(1)) - 1, int(m.group(2))
        xs = [float(x) for x in m.group(3).split()]
        vals[s, j:j + len(xs)] = xs
    mir = [k for k, c in enumerate(cells) if c.kind == "mir"]
    ga = np.full((n, len(mir)), np.nan)
    gb = np.full((n, len(mir)), np.nan)
    for m in re.finditer(r"^(GA|GB)[ \t]+(\d+)[ \t]+(\d+)[ \t]+(.*)$", r.log, re.M):
        s, j = int(m.group(2)) - 1, int(m.group(3))
        xs = [float(x) for x in m.group(4).split()]
        (ga if m.group(1) == "GA" else gb)[s, j:j + len(xs)] = xs
    g = np.abs(ga - gb) / 0.05
    if np.isnan(vals).any() or np.isnan(g).any():
        raise SimError("sizing MC: missing samples", r.context, r.log)
    out = {}
    for k, c in enumerate(cells):
        out[c.name] = {"sigma_vg": float(vals[:, k].std(ddof=1))}
    for q, k in enumerate(mir):
        out[cells[k].name]["gds_mean"] = float(g[:, q].mean())
        out[cells[k].name]["gds_relsig"] = float(g[:, q].std(ddof=1) / g[:, q].mean())
    return out


# ---------------------------------------------------------------- noise (tt, 27 C)
def noise_deck(cells, d: dict, sz: hd.Sizing) -> str:
    L = ["* sizing cell noise 1 kHz, tt 27 C", model_header("tt").rstrip(), ".temp 27", "vdd vdd 0 1.2",
         "vcm cm 0 0.6"]
    for k, c in enumerate(cells):
        i = _cur(c, d, sz)
        if c.kind in ("mir", "load"):
            L += _pcell(f"a{k}", c, f"g{k}", f"g{k}", i) + [f"ia{k} g{k} 0 {i}", f"cg{k} g{k} vdd 1",
                                                           f"e{k} h{k} 0 g{k} 0 1", f"vin{k} t{k} h{k} dc 0 ac 1"]
            L += _pcell(f"c{k}", c, f"d{k}", f"t{k}", i) + [f"vs{k} d{k} 0 0.6"]
        else:  # like the pair: gate at cm, source on a sink (reference); the test copy's source is held
            # at the reference's source voltage by an ideal source, its gate at cm + the AC input
            L += hd._dev(f"a{k}", "vdd", "cm", f"s{k}", "0", c.model, (c.w, c.l)) + [f"ia{k} s{k} 0 {i}",
                                                                                 f"cs{k} s{k} 0 1"]
            L += [f"e{k} u{k} 0 s{k} 0 1", f"vin{k} t{k} cm dc 0 ac 1"]
            L += hd._dev(f"c{k}", f"d{k}", f"t{k}", f"u{k}", "0", c.model, (c.w, c.l)) + [f"vs{k} vdd d{k} 0"]
        L += [f"hh{k} o{k} 0 vs{k} 1"]
    C = [".control"]
    for k, _ in enumerate(cells):
        C += [f"noise v(o{k}) vin{k} lin 1 1k 1k", "let on = onoise_spectrum", "let ins = inoise_spectrum",
              'echo "NZ ' + str(k) + ' $&on $&ins"', "destroy all"]
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


def noise_bench(cells, d: dict, sz: hd.Sizing) -> dict:
    r = run_deck(noise_deck(cells, d, sz), "sizing_noise", context=dict(bench="sizing noise", corner="tt"))
    out = {}
    for m in re.finditer(r"^NZ[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)", r.log, re.M):
        out[cells[int(m.group(1))].name] = dict(in_1k=abs(float(m.group(2))), vn_1k=abs(float(m.group(3))))
    if len(out) != len(cells):
        raise SimError(f"sizing noise: {len(out)} of {len(cells)} cells", r.context, r.log)
    return out


# ---------------------------------------------------------------- all benches, cached per run
def measure(d: dict | None = None, sz: hd.Sizing = hd.SIZES, n_mc: int = 60, cache: bool = False,
            cells=None) -> dict:
    d = d or hd.core_design()
    cells = cells or candidates(d["I_unit"], sz.i_tail / 2)
    key = f"sizing_{len(cells)}_{n_mc}_{d['I_unit']:.4e}"
    path = BUILD / "results" / f"{key}.json"
    if cache and path.exists():
        raw = json.loads(path.read_text())
        return dict(cells=cells, **raw)
    jobs = [("c", c) for c in CORNERS] + [("mc", None), ("nz", None), ("hr", None)]

    def run(job):
        kind, c = job
        if kind == "c":
            return cell_bench(c, cells, d, sz)
        if kind == "mc":
            return mc_bench(cells, d, sz, n_mc)
        if kind == "nz":
            return noise_bench(cells, d, sz)
        return hd.measure(("tt", "ss", "ff", "sf", "fs"), d, sz, workers=1)
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(run, jobs))
    raw = dict(corner={c: res[i] for i, c in enumerate(CORNERS)}, mc=res[-3], nz=res[-2], hr=res[-1])
    if cache:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(raw))
    return dict(cells=cells, **raw)


# ---------------------------------------------------------------- search
def _k_window(pair: Cell, load: Cell, m: dict, hr: dict) -> tuple[float, float]:
    lo, hi = 0.0, 1.0
    for c in CORNERS:
        p, ld, h = m["corner"][c][pair.name], m["corner"][c][load.name], hr[c]
        cm_min_h = p["vgs_T125"] + h["vdsat_tl"]
        cm_min_c = p["vgs_TM40"] + h["vdsat_tl"]
        cm_max_c = hd.VDD_MIN - ld["vg_TM40"] + p["vgs_TM40"] - 4 * hd.vt(-40)
        cm_max_h = hd.VDD_MIN - ld["vg_T125"] + p["vgs_T125"] - 4 * hd.vt(125)
        lo = max(lo, cm_min_h / h["vbe_h"], cm_min_c / h["vbe_c"])
        hi = min(hi, cm_max_c / h["vbe_c"], cm_max_h / h["vbe_h"])
    return lo, hi


def search(m: dict, d: dict, spread_target_pct: float = 1.8, sz: hd.Sizing = hd.SIZES) -> dict:
    """Least-area (core mirror, pair, load, k, resistor area) meeting the Vref spread target."""
    from . import budgets as bd
    cells, hr = m["cells"], m["hr"]
    tt = m["corner"]["tt"]
    vref = bd.solve_core(d)
    target = spread_target_pct / 300 * vref
    # resistors: 1-sigma Vref error of the present strips (kit card-checked) scales 1/sqrt(area)
    s_strip = 0.0464 / math.sqrt(0.35 * d["L_unit"])
    sens1 = bd.sensitivities(d, 1.0)
    n1, n2, n3 = d["n1"], d["n2"], d["n3"]
    var_r_now = (sens1["d_r1"] * s_strip / math.sqrt(n1)) ** 2 + (sens1["d_r3"] * s_strip / math.sqrt(n3)) ** 2 \
        + (sens1["d_r2a"] ** 2 + sens1["d_r2b"] ** 2) * s_strip ** 2 / n2
    a_r_now = float(d["res_strip_area_um2"])
    c_r = var_r_now * a_r_now                      # var_R = c_r / A_R
    rows = []
    # mirror cells passing headroom
    mirs = []
    for c in cells:
        if c.kind != "mir":
            continue
        comp = min(hd.VDD_MIN - hr[k]["vbe_c"] - m["corner"][k][c.name]["vsat"] for k in CORNERS)
        gate = min(hd.VDD_MIN - AMP_OUT_LOW - m["corner"][k][c.name]["vg_TM40"] for k in CORNERS)
        s_i = tt[c.name]["gi_T27"] * m["mc"][c.name]["sigma_vg"]
        mirs.append(dict(cell=c, comp=comp, gate=gate, s_i=s_i, ok=comp >= VSD_MARGIN and gate >= VSD_MARGIN))
    amps = []
    for p in (c for c in cells if c.kind in ("lvt", "nat")):
        s_p = m["mc"][p.name]["sigma_vg"] * (1 + tt[p.name]["gmbgm_T27"])
        for ld in (c for c in cells if c.kind == "load"):
            lo, hi = _k_window(p, ld, m, hr)
            if hi - lo < 0.04:
                continue
            k = hi - 0.02
            ref = tt[ld.name]["gi_T27"] / tt[p.name]["gmid_T27"]
            s_vos = math.sqrt(2) * math.hypot(s_p, ref * m["mc"][ld.name]["sigma_vg"])
            gain = abs(bd.sensitivities(d, k)["vos"]) if False else abs(bd.offset_gain_hand(d, k)) * abs(sens1["vos"]) / bd.offset_gain_hand(d, 1.0)
            vn = math.sqrt(2 * m["nz"][p.name]["vn_1k"] ** 2 + 2 * (m["nz"][ld.name]["in_1k"] / (tt[p.name]["gmid_T27"] * sz.i_tail / 2)) ** 2)
            amps.append(dict(pair=p, load=ld, k=k, k_lo=lo, k_hi=hi, s_vos=s_vos, gain=gain, ref=ref, vn=vn,
                             area=2 * p.area(sz.i_tail / 2) + 2 * ld.area(sz.i_tail / 2)))
    for mi in (x for x in mirs if x["ok"]):
        s_mir = math.sqrt(2) * mi["s_i"]
        var_m = (sens1["d_mir_b"] * s_mir) ** 2 + (sens1["d_mir_out"] * mi["s_i"] * math.sqrt(1.5)) ** 2
        a_m = 3 * mi["cell"].area(d["I_unit"])
        for am in amps:
            var_a = (am["gain"] * am["s_vos"]) ** 2
            room = target ** 2 - var_m - var_a
            if room <= 0:
                continue
            a_r = c_r / room
            rows.append(dict(mir=mi, amp=am, a_r=a_r, area=a_m + am["area"] + a_r,
                             sig=dict(mirror=math.sqrt(var_m), amp=math.sqrt(var_a), res=math.sqrt(room))))
    rows.sort(key=lambda r: r["area"])
    return dict(rows=rows, mirs=mirs, amps=amps, vref=vref, target=target, c_r=c_r, a_r_now=a_r_now,
                var_r_now=var_r_now, sens1=sens1)


def report(m: dict | None = None, d: dict | None = None) -> str:
    d = d or hd.core_design()
    m = m or measure(d, cache=True)
    r = search(m, d)
    tt, cells = m["corner"]["tt"], m["cells"]
    L = ["## Sizing search (benches: 5 corners at VDD 1.0 V; tt_mm MC at 27 C; tt noise at 1 kHz)", "",
         f"Vref spread target 1.8 % (3 sigma, 0.2 % kept for MC uncertainty) = {r['target']*1e3:.2f} mV 1 sigma.", "",
         "### Core mirror cells (pfet_01v8_lvt at I_unit; r = source degeneration drop in mV)", "",
         "| cell | area um2 | compliance margin (worst corner, -40 C) mV | gate margin mV | G/I 27 C | sigma(I)/I % |",
         "|---|---|---|---|---|---|"]
    for x in sorted(r["mirs"], key=lambda x: x["s_i"])[:12]:
        c = x["cell"]
        L.append(f"| {c.name} | {c.area(d['I_unit']):.0f} | {x['comp']*1e3:.0f} | {x['gate']*1e3:.0f} | "
                 f"{tt[c.name]['gi_T27']:.1f} | {100*x['s_i']:.2f} |")
    best = min((x for x in r["mirs"] if x["ok"]), key=lambda x: x["s_i"])
    s1 = r["sens1"]
    need = r["target"] / math.hypot(s1["d_mir_b"] * math.sqrt(2), s1["d_mir_out"] * math.sqrt(1.5))
    a_need = best["cell"].area(d["I_unit"]) * (best["s_i"] / need) ** 2
    L += ["", f"Best cell passing headroom: {best['cell'].name}, sigma(I)/I {100*best['s_i']:.2f} %. The mirror alone "
          f"uses the whole spread budget at sigma(I)/I = {100*need:.2f} %: Pelgrom extrapolation of that cell gives "
          f"{a_need:.0f} um^2 per device, {3*a_need:.0f} um^2 for three ({100*3*a_need/0.04e6:.0f} % of the tile).", "",
          "### Input pair cross-check and CM window (inputs at k V_BE, NMOS pair, PMOS load, worst corner)", "",
          "| pair | sigma V_GS mV (MC, body corrected) | A_VT mV um | gm/Id 27 C | best k window | noise nV/rtHz |",
          "|---|---|---|---|---|---|"]
    for p in (c for c in cells if c.kind in ("lvt", "nat")):
        s_p = m["mc"][p.name]["sigma_vg"] * (1 + tt[p.name]["gmbgm_T27"])
        w = max((_k_window(p, ld, m, m["hr"]) for ld in cells if ld.kind == "load"), key=lambda x: x[1] - x[0])
        L.append(f"| {p.name} | {s_p*1e3:.2f} | {s_p*1e3*math.sqrt(p.w*p.l):.1f} | {tt[p.name]['gmid_T27']:.1f} | "
                 f"[{w[0]:.2f}, {w[1]:.2f}] | {m['nz'][p.name]['vn_1k']*1e9:.0f} |")
    L += ["", f"Candidate designs meeting the target: {len(r['rows'])}."]
    if r["rows"]:
        b = r["rows"][0]
        L.append(f"Least area: mirror {b['mir']['cell'].name}, pair {b['amp']['pair'].name}, load {b['amp']['load'].name}, "
                 f"k {b['amp']['k']:.2f}, resistors {b['a_r']:.0f} um^2; total {b['area']:.0f} um^2.")
    else:
        L.append("No (mirror, pair, load, k) in the benched space meets it: no NMOS-input pair has a common k window "
                 "at all corners except the native one at k ~0.2 (offset gain ~20), and no mirror cell within the "
                 "drain-side headroom reaches the needed sigma(I)/I at tile-compatible area.")
    return "\n".join(L) + "\n"
