"""Kit-model checks (milestone part e): the pnp's V_BE(T) and the xhigh_po resistor's R(T).

Every figure here is measured by an ngspice bench on the kit (one library load per bench; the
temperature sweep is a single `dc temp` inside that run), never typed from a textbook:

* ``pnp_bench``: sky130_fd_pr__pnp_05v5_W3p40L3p40 (c b e, collector = substrate), diode-connected
  (base and collector at ground), emitter fed by a current source.  Two kinds of bias in one deck:
  constant currents (the unit-current check) and PTAT currents I0*T/T0 (what Q1 of a Banba core sees,
  used by dovetail.analysis.banba).  Also one unit against ``m=8`` and against eight instances.
* ``res_bench``: a 30 um sky130_fd_pr__res_xhigh_po_0p35 strip over -40..125 C plus strips of several
  lengths at 27 C (resistance per um of length and the fixed head/offset part).

The resistor check compares the measured R(T) with the kit model card's tc1/tc2 (read by
dovetail.kit.res_tc_from_kit) evaluated at the corner's sheet resistance
sw_sky130_fd_pr__res_xhigh_po_rs (read from the corner's parameter file).
"""
from __future__ import annotations

import math
import re
from functools import lru_cache

import numpy as np

from .. import kit
from ..sim import run_deck, SimError

T0_C = 27.0                      # ngspice TNOM and the design temperature
T_LO, T_HI, T_STEP = -40.0, 125.0, 5.0
K_Q = 1.380649e-23 / 1.602176634e-19   # k/q in V/K
I_UNIT = 2e-6                    # unit (branch) current of the core, A
PTAT_GRID = (0.4e-6, 0.6e-6, 0.8e-6, 1.0e-6, 1.2e-6, 1.6e-6, 2.0e-6)   # Q1 emitter currents at T0
RES_L_TC = 30.0                  # um, the strip of the R(T) check
RES_L_GRID = (2.0, 5.0, 10.0, 30.0, 60.0)   # um, strips for the per-um figure
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RES = "sky130_fd_pr__res_xhigh_po_0p35"


def vt(t_c: float) -> float:
    return K_Q * (t_c + 273.15)


def temps() -> np.ndarray:
    return np.arange(T_LO, T_HI + T_STEP / 2, T_STEP)


def _read_wrdata(path) -> dict[str, np.ndarray]:
    lines = [l.split() for l in path.read_text().splitlines() if l.strip()]
    head, rows = lines[0], np.array([[float(x) for x in r] for r in lines[1:]])
    return {h.lower(): rows[:, i] for i, h in enumerate(head)}


def _fmt(x: float) -> str:
    return f"{x:.6g}"


# ---------------------------------------------------------------------------------------------
# pnp bench
# ---------------------------------------------------------------------------------------------
def pnp_deck(corner: str = "tt", res_tc: bool = True, i_unit: float = I_UNIT,
             ptat_grid=PTAT_GRID) -> str:
    lines = [f"* pnp_05v5 V_BE(T) bench, corner {corner}", kit.model_header(corner, res_tc=res_tc).rstrip()]
    # constant unit current into one unit
    lines += [f"iu 0 mu {_fmt(i_unit)}", "vmu mu eu 0", f"xqu 0 0 eu {PNP}"]
    # m=8 and eight instances at 8x the unit current: both must give the unit's V_BE
    lines += [f"i8m 0 e8m {_fmt(8 * i_unit)}", f"xq8m 0 0 e8m {PNP} m=8"]
    lines += [f"i8i 0 e8i {_fmt(8 * i_unit)}"] + [f"xq8i{k} 0 0 e8i {PNP}" for k in range(8)]
    # Core-like currents I0*(T/T0)/(R(T)/R(T0)) into one unit and into an m=8 device each: in a Banba
    # core Q1 and Q2 carry dV_BE/R1, PTAT over a resistor whose TC is the kit card's (see kit_r_ratio).
    tk0 = T0_C + 273.15
    shape = ptat_over_r_expr(corner)
    for k, i0 in enumerate(ptat_grid):
        lines += [f"bp{k} 0 mp{k} i = {_fmt(i0)}*{shape}", f"vmp{k} mp{k} ep{k} 0",
                  f"xqp{k} 0 0 ep{k} {PNP}",
                  f"bq{k} 0 eq{k} i = {_fmt(i0)}*{shape}", f"xqq{k} 0 0 eq{k} {PNP} m=8"]
    vecs = ["v(eu)", "v(e8m)", "v(e8i)"] + [f"v(ep{k})" for k in range(len(ptat_grid))] \
        + [f"v(eq{k})" for k in range(len(ptat_grid))] + [f"i(vmp{k})" for k in range(len(ptat_grid))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "print v(eu) v(e8m) v(e8i)",
              f"dc temp {T_LO} {T_HI} {T_STEP}", "wrdata pnp_t.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@lru_cache(maxsize=None)
def pnp_bench(corner: str = "tt", res_tc: bool = True, i_unit: float = I_UNIT,
              ptat_grid: tuple = PTAT_GRID) -> dict:
    """V_BE of one pnp unit vs temperature at the unit current and at PTAT currents (one ngspice run)."""
    ctx = {"block": "analysis", "bench": "pnp_vbe", "corner": corner}
    r = run_deck(pnp_deck(corner, res_tc, i_unit, ptat_grid), "pnp_vbe", context=ctx)
    d = _read_wrdata(r.workdir / "pnp_t.txt")
    t = d["temp-sweep"]
    return {
        "corner": corner, "T": t, "i_unit": i_unit, "ptat_grid": tuple(ptat_grid),
        "vbe_unit": d["v(eu)"],
        "vbe_ptat": np.array([d[f"v(ep{k})"] for k in range(len(ptat_grid))]),
        "vbe8_ptat": np.array([d[f"v(eq{k})"] for k in range(len(ptat_grid))]),
        "i_ptat": np.array([d[f"i(vmp{k})"] for k in range(len(ptat_grid))]),
        "vbe_op_unit": r["v(eu)"], "vbe_op_m8": r["v(e8m)"], "vbe_op_8inst": r["v(e8i)"],
        "workdir": str(r.workdir),
    }


def _at(t: np.ndarray, y: np.ndarray, t_c: float) -> float:
    return float(np.interp(t_c, t, y))


def slope_at(t: np.ndarray, y: np.ndarray, t_c: float, half: float = 5.0) -> float:
    """Central-difference slope of y(T) around t_c (per K)."""
    return (_at(t, y, t_c + half) - _at(t, y, t_c - half)) / (2 * half)


def chord_slope(t: np.ndarray, y: np.ndarray) -> float:
    """Slope of the chord between the ends of the sweep (-40 and 125 C), per K."""
    return float((y[-1] - y[0]) / (t[-1] - t[0]))


def pnp_summary(corner: str = "tt") -> dict:
    b = pnp_bench(corner)
    t, v = b["T"], b["vbe_unit"]
    return {
        "vbe_27": _at(t, v, T0_C), "dvbe_dT_27": slope_at(t, v, T0_C), "dvbe_dT_chord": chord_slope(t, v),
        "vbe_m40": float(v[0]), "vbe_125": float(v[-1]),
        "vbe_op_unit": b["vbe_op_unit"], "vbe_op_m8": b["vbe_op_m8"], "vbe_op_8inst": b["vbe_op_8inst"],
        "i_unit": b["i_unit"],
    }


# ---------------------------------------------------------------------------------------------
# resistor bench
# ---------------------------------------------------------------------------------------------
RES_V = 0.1     # V across each strip: small, so the voltage coefficient hardly enters


def res_deck(corner: str = "tt", res_tc: bool = True) -> str:
    lines = [f"* xhigh_po_0p35 R(T) bench, corner {corner}, res_tc={res_tc}",
             kit.model_header(corner, res_tc=res_tc).rstrip(),
             f"vt rt 0 {RES_V}", f"xrt rt 0 0 {RES} l={RES_L_TC}"]
    for k, l in enumerate(RES_L_GRID):
        lines += [f"vl{k} rl{k} 0 {RES_V}", f"xrl{k} rl{k} 0 0 {RES} l={l}"]
    prints = [f"let rl{k} = -{RES_V}/i(vl{k})" for k in range(len(RES_L_GRID))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"let r30 = -{RES_V}/i(vt)", "print r30",
              *prints, *[f"print rl{k}" for k in range(len(RES_L_GRID))],
              f"dc temp {T_LO} {T_HI} {T_STEP}", f"let rtemp = -{RES_V}/i(vt)",
              "wrdata res_t.txt rtemp", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@lru_cache(maxsize=None)
def res_bench(corner: str = "tt", res_tc: bool = True) -> dict:
    ctx = {"block": "analysis", "bench": "res_xhigh_po", "corner": corner, "res_tc": res_tc}
    r = run_deck(res_deck(corner, res_tc), "res_xhigh", context=ctx)
    d = _read_wrdata(r.workdir / "res_t.txt")
    lens = np.array(RES_L_GRID)
    rl = np.array([r[f"rl{k}"] for k in range(len(RES_L_GRID))])
    slope, icpt = np.polyfit(lens, rl, 1)
    return {"corner": corner, "res_tc": res_tc, "T": d["temp-sweep"], "R": d["rtemp"],
            "R30_27": r["r30"], "lengths": lens, "R_len": rl,
            "r_per_um": float(slope), "r_offset": float(icpt), "workdir": str(r.workdir),
            "log": r.log}


FIELD_L = 28.0          # um: the 0.35 um strip length the blocks draw most


@lru_cache(maxsize=None)
def res_field(volts: float, res_tc: bool = True, corner: str = "tt") -> float:
    """The resistance (V/I, ohm) of one 0.35 x FIELD_L um strip with `volts` across it, at 25 C (where the copy's
    temperature factor is 1): the kit's own subcircuit (res_tc=False) or the generated copy with its field floor."""
    deck = "\n".join([f"* xhigh_po_0p35 strip at {volts:g} V, corner {corner}, res_tc={res_tc}",
                      kit.model_header(corner, res_tc=res_tc).rstrip(),
                      f"vs p 0 dc {volts!r}", f"xr p 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={FIELD_L:g}",
                      ".control", "option temp=25", "op", f"let rfield = -{volts!r}/i(vs)", "print rfield",
                      ".endc", ".end"]) + "\n"
    ctx = {"block": "analysis", "bench": "res_field", "corner": corner, "res_tc": res_tc, "volts": volts}
    return float(run_deck(deck, "res_field", context=ctx)["rfield"])


def res_noise_deck(corner: str = "tt", res_tc: bool = True, temp_c: float = 27.0) -> str:
    """One 1.41 x 14 um strip fed by a small bench current: its resistance (op) and its noise density at 1 kHz."""
    return "\n".join([f"* xhigh_po_1p41 thermal noise bench, corner {corner}, res_tc={res_tc}",
                      kit.model_header(corner, res_tc=res_tc, noise=True).rstrip(),
                      "in 0 rn dc 1u ac 1", "xrn rn 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=14",
                      ".control", f"option temp={temp_c}", "op", "let rdc = v(rn)/1u", "print rdc",
                      "noise v(rn) in lin 3 900 1.1k", "setplot previous", "let vn = onoise_spectrum[1]",
                      "print vn", ".endc", ".end"]) + "\n"


@lru_cache(maxsize=None)
def res_noise(corner: str = "tt", res_tc: bool = True, temp_c: float = 27.0) -> dict:
    """A strip's measured noise density against 4kTR of its measured resistance (ratio 1 = right)."""
    ctx = {"block": "analysis", "bench": "res_noise", "corner": corner, "res_tc": res_tc, "temp": temp_c}
    r = run_deck(res_noise_deck(corner, res_tc, temp_c), "res_noise", context=ctx)
    k_b = 1.380649e-23
    due = math.sqrt(4 * k_b * (temp_c + 273.15) * r["rdc"])
    return {"r": r["rdc"], "vn": r["vn"], "vn_4ktr": due, "ratio": r["vn"] / due}


def strip_length(r_target: float, corner: str = "tt") -> float:
    """Length (um) of one xhigh_po_0p35 strip of resistance r_target at 27 C (linear fit of the bench)."""
    b = res_bench(corner)
    return (r_target - b["r_offset"]) / b["r_per_um"]


def kit_sheet_rs(corner: str = "tt") -> float:
    """sw_sky130_fd_pr__res_xhigh_po_rs of the corner, read from the parameter file the corner includes.

    The statistical term (process_mc_factor*MC_PR_SWITCH*GAUSS) is zero outside `mc` since the corner
    sets MC_PR_SWITCH=0."""
    lib = kit.combined_lib()
    sec = kit.lib_section(corner)
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{sec}\s*$(.*?)^\.endl", text, re.M | re.S)
    body = m.group(1)
    cf = float(re.search(r"corner_factor\s*=\s*([-\d.eE+]+)", body).group(1))
    inc = re.search(r"^\.include\s+(\S*parameters_res_\w+\.spice)", body, re.M).group(1)
    ptext = (lib.parent / inc).read_text()
    pm = re.search(r"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([-\d.eE+]+)\s*\+\s*corner_factor\s*\*\s*"
                   r"([-\d.eE+]+)\s*\}", ptext, re.M)
    if not pm:
        raise kit.KitError(f"sw_sky130_fd_pr__res_xhigh_po_rs not found in {inc}")
    return float(pm.group(1)) + cf * float(pm.group(2))


def kit_body_tc(corner: str = "tt") -> tuple[float, float]:
    """(tc1, tc2) of the resbody model card evaluated at the corner's sheet resistance (tnom 25 C)."""
    t1, t2 = kit.res_tc_from_kit()["resbody"]
    env = {"sw_sky130_fd_pr__res_xhigh_po_rs": kit_sheet_rs(corner)}
    ok = re.compile(r"^[\w\s.+\-*/()eE]+$")
    for e in (t1, t2):
        if not ok.match(e):
            raise kit.KitError(f"unexpected tc expression {e!r}")
    return float(eval(t1, {"__builtins__": {}}, env)), float(eval(t2, {"__builtins__": {}}, env))


def ptat_over_r_expr(corner: str = "tt") -> str:
    """ngspice expression (of temper) for (T/T0) / (R(T)/R(T0)) with the card's body tc at the corner."""
    tc1, tc2 = kit_body_tc(corner)
    f = lambda t: f"(1+({tc1:.8g})*({t}-25)+({tc2:.8g})*({t}-25)*({t}-25))"
    return f"((temper+273.15)/{T0_C + 273.15})*{f(T0_C)}/{f('temper')}"


def kit_r_ratio(t_c, corner: str = "tt", t_ref: float = T0_C):
    """R(T)/R(t_ref) the model card predicts for the body (the heads are ~0.1 % of a 30 um strip)."""
    tc1, tc2 = kit_body_tc(corner)
    f = lambda t: 1 + tc1 * (np.asarray(t) - 25.0) + tc2 * (np.asarray(t) - 25.0) ** 2
    return f(t_c) / f(t_ref)


def res_summary(corner: str = "tt", res_tc: bool = True) -> dict:
    b = res_bench(corner, res_tc)
    t, r = b["T"], b["R"]
    r27 = _at(t, r, T0_C)
    pred = kit_r_ratio(t, corner)
    err = r / r27 / pred - 1
    # average linear TC over the range, ppm/K
    tc_avg = (r[-1] - r[0]) / (t[-1] - t[0]) / r27 * 1e6
    return {"R_m40": float(r[0]), "R_27": r27, "R_125": float(r[-1]), "ratio_m40_125": float(r[0] / r[-1]),
            "tc_avg_ppm": float(tc_avg), "max_rel_err_vs_card": float(np.max(np.abs(err))),
            "r_per_um": b["r_per_um"], "r_offset": b["r_offset"], "R30_27": b["R30_27"]}


def report_sections() -> str:
    p = pnp_summary()
    rs = res_summary(res_tc=True)
    rr = res_summary(res_tc=False)
    tc1, tc2 = kit_body_tc()
    out = [
        "## Kit-model checks (part e)", "",
        f"### pnp_05v5_W3p40L3p40, diode-connected, {p['i_unit']*1e6:.2f} uA emitter current, tt", "",
        "| quantity | value |", "|---|---|",
        f"| V_BE at -40 C | {p['vbe_m40']*1e3:.1f} mV |",
        f"| V_BE at 27 C | {p['vbe_27']*1e3:.1f} mV |",
        f"| V_BE at 125 C | {p['vbe_125']*1e3:.1f} mV |",
        f"| dV_BE/dT at 27 C | {p['dvbe_dT_27']*1e3:.3f} mV/K |",
        f"| dV_BE/dT, chord -40..125 C | {p['dvbe_dT_chord']*1e3:.3f} mV/K |",
        f"| V_BE of m=8 at 8x current (27 C) | {p['vbe_op_m8']*1e3:.2f} mV (unit: {p['vbe_op_unit']*1e3:.2f} mV) |",
        f"| V_BE of 8 instances at 8x current | {p['vbe_op_8inst']*1e3:.2f} mV |", "",
        "`m=8` on the pnp makes eight devices in parallel (same V_BE as eight instances).", "",
        "### res_xhigh_po_0p35, 30 um strip, tt", "",
        f"Kit model card (resbody) at sw_sky130_fd_pr__res_xhigh_po_rs = {kit_sheet_rs():.0f}: "
        f"tc1 = {tc1:.4g}/K, tc2 = {tc2:.3g}/K^2 (tnom 25 C).", "",
        "| header | R(-40) | R(27) | R(125) | R(-40)/R(125) | mean TC | max dev. from card |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, s in (("default (tc treatment)", rs), ("res_tc=False (raw kit)", rr)):
        out.append(f"| {name} | {s['R_m40']/1e3:.1f} k | {s['R_27']/1e3:.1f} k | {s['R_125']/1e3:.1f} k | "
                   f"{s['ratio_m40_125']:.3f} | {s['tc_avg_ppm']:+.0f} ppm/K | {s['max_rel_err_vs_card']*100:.2f} % |")
    out += ["", "With the treatment the strip follows the card's tc1/tc2; the raw combined kit gives an almost "
            f"flat R(T) ({rr['tc_avg_ppm']:+.0f} ppm/K at 0.1 V across the strip, body and substrate at 0 V; "
            "flow-facts reports about +65 ppm/K from another bench), i.e. the card's TC is dropped.", "",
            f"Resistance per um of length at 27 C: {rs['r_per_um']/1e3:.3f} kohm/um, "
            f"offset {rs['r_offset']/1e3:.2f} kohm (heads and length correction).  "
            "`m=` on this resistor is not usable: with the default header (tc copy) ngspice stops with "
            "\"Undefined parameter [m]\"; flow-facts reports it silently ignored in the raw kit.  Draw "
            "parallel or series strips as separate instances.", ""]
    return "\n".join(out)


def report() -> str:
    return report_sections()
