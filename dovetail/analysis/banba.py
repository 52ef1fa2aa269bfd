"""Current-mode (Banba) bandgap core: hand design from measured kit data (milestone part b).

Core (one amplifier forces node A = node B; a PMOS mirror gives three equal currents I):

    branch A:  I -> node A -> Q1 (1 unit, emitter)            and  R2 (A to ground)
    branch B:  I -> node B -> R1 -> Q2 (8 units, m=8)          and  R2 (B to ground)
    output:    I -> node OUT -> R3 to ground                   Vref = R3 * I

    I = V_BE1 / R2 + dV_BE / R1,   dV_BE = V_BE1 - V_BE2 ~ VT ln 8        (per branch)
    Vref = (R3/R2) V_BE1 + (R3/R1) dV_BE

All resistors are the same xhigh_po_0p35 strips, so their TC cancels in Vref (not in I).  Zero TC of
Vref over -40..125 C: R2/R1 = -[V_BE1(125) - V_BE1(-40)] / [dV_BE(125) - dV_BE(-40)], the chord
(box-method) condition, with V_BE1(T) and dV_BE(T) MEASURED by dovetail.analysis.kitchecks.pnp_bench on
the kit's pnp_05v5 at tt, biased the way the core biases them: emitter current x(T) = x0 (T/T0) /
(R(T)/R(T0)) (PTAT over the resistor's card TC).  With the specification's textbook form dV_BE = VT ln 8 the ratio
is -dV_BE1/dT / ((k/q) ln 8); both are reported.

Unit current I_unit = the branch current (3 branches -> 3 I_unit in the core; budget 10 uA with the amp).
"""
from __future__ import annotations

import math
import re
from functools import lru_cache

import numpy as np

from .. import kit
from ..sim import run_deck, SimError
from . import kitchecks as kc

T0 = kc.T0_C
N_RATIO = 8
I_UNIT = kc.I_UNIT          # A per branch at T0
VREF_TARGET = 0.5           # V
MAX_N1 = 4                  # R1 is made of n1 unit strips, R2 of n2, R3 of n3 (all equal length)
RATIO_TOL = 0.005           # accept the first n1 whose n2/n1 is within this of the ideal ratio
MIN_SEG_L = 2.0             # um, shortest unit strip we accept
W_RES = 0.35                # um, xhigh_po_0p35
# Layout estimate for the area (NOT from a drawn cell; replace by the layout's figures):
PITCH_UM = W_RES + 1.38     # strip pitch in an array: width + spacing between xhigh_po strips (estimate)
HEAD_UM = 2.2               # each end: contact head + implant overlap (estimate)
DUMMIES = 2                 # one dummy strip at each side of the array
CORE_TOL_VREF = 0.01        # relative, ideal-amp op vs hand design
CORE_TOL_I = 0.01
TC_LIMIT_PPM = 60.0


def _interp_log(xs, ys, x):
    return float(np.interp(math.log(x), np.log(xs), ys))


def _curves(x0: float, b: dict):
    """V_BE1(T) and dV_BE(T) at Q1/Q2 emitter current x0 (at T0), interpolated in ln(I) on the grid."""
    grid = np.array(b["ptat_grid"])
    v1 = np.array([_interp_log(grid, b["vbe_ptat"][:, j], x0) for j in range(len(b["T"]))])
    v8 = np.array([_interp_log(grid, b["vbe8_ptat"][:, j], x0) for j in range(len(b["T"]))])
    return v1, v1 - v8


@lru_cache(maxsize=None)
def design(corner: str = "tt", i_unit: float = I_UNIT, vref_target: float = VREF_TARGET) -> dict:
    """Solve R1, R2, R3 of the Banba core from measured pnp and resistor data; return the numbers."""
    b = kc.pnp_bench(corner)
    rb = kc.res_bench(corner)
    t = b["T"]
    ln8 = math.log(N_RATIO)
    # fixed point on the Q1 current x: I = x (V_BE1/(k dV_BE) + 1), k = R2/R1 from the chord condition
    x = i_unit / 2
    for _ in range(50):
        v1, dv = _curves(x, b)
        k = -(v1[-1] - v1[0]) / (dv[-1] - dv[0])
        vbe, dvbe = kc._at(t, v1, T0), kc._at(t, dv, T0)
        x_new = i_unit / (vbe / (k * dvbe) + 1)
        if abs(x_new - x) < 1e-15:
            break
        x = x_new
    x = x_new
    v1, dv = _curves(x, b)
    vbe, dvbe = kc._at(t, v1, T0), kc._at(t, dv, T0)
    k = -(v1[-1] - v1[0]) / (dv[-1] - dv[0])
    r1 = dvbe / x
    r2 = k * r1
    r3 = vref_target / i_unit
    dvbe_dT = kc.chord_slope(t, v1)
    k_textbook = -dvbe_dT / (kc.K_Q * ln8)

    # quantise into equal unit strips: R1 = n1 u, R2 = n2 u, R3 = n3 u
    n1 = None
    for cand in range(1, MAX_N1 + 1):
        n2c = round(k * cand)
        if abs(n2c / cand / k - 1) <= RATIO_TOL and strip_len(r1 / cand, rb) >= MIN_SEG_L:
            n1 = cand
            break
    if n1 is None:
        n1 = min(range(1, MAX_N1 + 1), key=lambda c: abs(round(k * c) / c / k - 1))
    n2 = round(k * n1)
    r_u = r1 / n1
    n3 = round(r3 / r_u)
    l_u = strip_len(r_u, rb)
    # the quantised design: R1 and the current stay, R2 and R3 are whole strips
    R1q, R2q, R3q = n1 * r_u, n2 * r_u, n3 * r_u
    # Q1 current follows from the quantised ratio: solve I = x (V_BE1/(k_q dV) + 1) with R1 fixed:
    # x = dV(x)/R1q, V_BE1(x): iterate
    xq = x
    for _ in range(50):
        v1q, dvq = _curves(xq, b)
        xq_new = kc._at(t, dvq, T0) / R1q
        if abs(xq_new - xq) < 1e-15:
            break
        xq = xq_new
    v1q, dvq = _curves(xq, b)
    vbe_q, dvbe_q = kc._at(t, v1q, T0), kc._at(t, dvq, T0)
    i_q = vbe_q / R2q + dvbe_q / R1q
    vref_curve = R3q / R2q * v1q + R3q / R1q * dvq
    vref_q = kc._at(t, vref_curve, T0)
    tc_pred = (vref_curve.max() - vref_curve.min()) / (vref_q * (t[-1] - t[0])) * 1e6

    n_strips = n1 + 2 * n2 + n3
    strip_area = n_strips * W_RES * l_u
    array_area = (n_strips + DUMMIES) * PITCH_UM * (l_u + 2 * HEAD_UM)
    return {
        "corner": corner, "T0": T0, "n_ratio": N_RATIO,
        "I_unit": i_q, "I_unit_target": i_unit, "I_q1": xq, "I_r2": vbe_q / R2q,
        "R1": R1q, "R2": R2q, "R3": R3q, "R1_exact": r1, "R2_exact": r2, "R3_exact": r3,
        "k_R2_R1": n2 / n1, "k_exact": k, "k_textbook": k_textbook,
        "vref": vref_q, "vref_target": vref_target, "vref_curve": vref_curve, "T": t,
        "vbe": vbe_q, "dvbe": dvbe_q, "dvbe_ideal": kc.vt(T0) * math.log(N_RATIO),
        "dvbe_dT": dvbe_dT, "dvbe_dT_27": kc.slope_at(t, v1, T0),
        "vptat_part": R3q / R1q * dvbe_q, "vctat_part": R3q / R2q * vbe_q,
        "tc_pred_ppm": float(tc_pred),
        "r_sheet_per_um": rb["r_per_um"], "r_offset": rb["r_offset"], "W": W_RES,
        "n1": n1, "n2": n2, "n3": n3, "R_unit": r_u, "L_unit": l_u,
        "L_R1": n1 * l_u, "L_R2": n2 * l_u, "L_R3": n3 * l_u,
        "n_strips": n_strips, "res_strip_area_um2": strip_area, "res_area_um2": array_area,
        "core_current": 3 * i_q,
        "I_curve": v1q / (R2q * kc.kit_r_ratio(t, corner)) + dvq / (R1q * kc.kit_r_ratio(t, corner)),
    }


def strip_len(r: float, rb: dict) -> float:
    return (r - rb["r_offset"]) / rb["r_per_um"]


# ---------------------------------------------------------------------------------------------
# verification bench: the same core with an ideal amplifier and ideal mirror
# ---------------------------------------------------------------------------------------------
RES = kc.RES
PNP = kc.PNP


def _chain(name: str, a: str, b: str, n: int, l: float) -> list[str]:
    nodes = [a] + [f"{name}_{i}" for i in range(1, n)] + [b]
    return [f"x{name}_{i} {nodes[i]} {nodes[i+1]} 0 {RES} l={l:.4f}" for i in range(n)]


def core_deck(d: dict, corner: str = "tt") -> str:
    """The core with an ideal amplifier and mirror, solved without a loop.

    An ideal amplifier with an ideal mirror does one thing: it picks the branch current I at which
    v(A) = v(B), the same I flowing into A, B and OUT.  The deck drives A with a swept current source,
    copies it into B and OUT with two CCCS (the mirror), and finds that crossing with `meas ... when
    v(a)=v(b)` at each temperature (a short dc sweep around the predicted current).  A closed high-gain vcvs loop was
    tried first: with the behavioural xhigh_po bodies it converged loosely (up to 2 % wrong strip
    resistance at default reltol), fell into the zero/negative-current states at low temperature and
    failed in `dc temp`; the feed-forward form has none of that and states the same equations.
    """
    l = d["L_unit"]
    lines = [f"* Banba core, ideal amplifier and mirror (swept current, v(a)=v(b) crossing), corner {corner}",
             kit.model_header(corner).rstrip(),
             f"iin 0 nin {d['I_unit']:.6g}", "vsa nin a 0", "fb 0 b vsa 1", "fo 0 out vsa 1",
             "vq1 a q1e 0", f"xq1 0 0 q1e {PNP}",
             *_chain("r1", "b", "q2e", d["n1"], l), f"xq2 0 0 q2e {PNP} m={d['n_ratio']}",
             *_chain("r2a", "a", "0", d["n2"], l), *_chain("r2b", "b", "0", d["n2"], l),
             *_chain("r3", "out", "0", d["n3"], l),
             ".control"]
    # a narrow window around the hand-predicted I(T) at each temperature keeps the run short
    for t in [T0, *CORE_TEMPS]:
        ip = float(np.interp(t, d["T"], d["I_curve"]))
        lo, hi = ip * (1 - WINDOW), ip * (1 + WINDOW)
        lines += [f"option temp = {t:g}", f"dc iin {lo:.6g} {hi:.6g} {(hi - lo) / WINDOW_STEPS:.6g}",
                  "let iq = i(vq1)",
                  "meas dc vr find v(out) when v(a)=v(b)", "meas dc ir find i(vsa) when v(a)=v(b)",
                  "meas dc iq1 find iq when v(a)=v(b)", "meas dc vx find v(a) when v(a)=v(b)",
                  f"echo CORET {t:g} $&vr $&ir $&iq1 $&vx"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


WINDOW = 0.04          # +-4 % around the predicted branch current
WINDOW_STEPS = 16
CORE_TEMPS = tuple(float(x) for x in np.arange(kc.T_LO, kc.T_HI + 1, 15.0))   # -40, -25, ..., 125


@lru_cache(maxsize=None)
def core_bench(corner: str = "tt") -> dict:
    d = design(corner)
    r = run_deck(core_deck(d, corner), "banba_core", context={"block": "analysis", "bench": "banba_core",
                                                                 "corner": corner})
    rows = np.array([[float(x) for x in m] for m in re.findall(
        r"^CORET\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", r.log, re.M)])
    if rows.shape[0] != len(CORE_TEMPS) + 1:
        raise SimError(f"core temperature loop printed {rows.shape[0]} rows, expected {len(CORE_TEMPS) + 1} "
                       "(a crossing outside the sweep window makes meas fail)",
                       r.context, r.log)
    op, rows = rows[0], rows[1:]
    t, v = rows[:, 0], rows[:, 1]
    v27 = op[1]
    return {"vref": v27, "I": op[2], "I_q1": op[3], "va": op[4],
            "T": t, "vref_T": v, "I_T": rows[:, 2],
            "tc_box_ppm": float((v.max() - v.min()) / (v27 * (t[-1] - t[0])) * 1e6),
            "workdir": str(r.workdir)}


def report_sections() -> str:
    d = design()
    out = [
        "## Banba core, hand design (part b)", "",
        "Current-mode bandgap core, 1:8 pnp_05v5_W3p40L3p40 (Q2 = one instance with m=8), "
        "res_xhigh_po_0p35 strips.  I = V_BE1/R2 + dV_BE/R1 per branch, Vref = R3 I.  "
        "V_BE1(T) and dV_BE(T) measured (tt) at the Q1/Q2 current the core sets, "
        "x(T) = x0 (T/T0)/(R(T)/R(T0)).", "",
        "| quantity | value |", "|---|---|",
        f"| T0 | {d['T0']:.0f} C |",
        f"| branch current I_unit | {d['I_unit']*1e6:.3f} uA (target {d['I_unit_target']*1e6:.2f} uA; 3 branches = {d['core_current']*1e6:.2f} uA) |",
        f"| Q1/Q2 emitter current (PTAT part) | {d['I_q1']*1e6:.3f} uA |",
        f"| R2 current (CTAT part) | {d['I_r2']*1e6:.3f} uA |",
        f"| V_BE1 at T0 | {d['vbe']*1e3:.2f} mV |",
        f"| dV_BE1/dT (chord -40..125) | {d['dvbe_dT']*1e3:.3f} mV/K (at 27 C: {d['dvbe_dT_27']*1e3:.3f} mV/K) |",
        f"| dV_BE (Q1-Q2) at T0 | {d['dvbe']*1e3:.2f} mV (VT ln 8 = {d['dvbe_ideal']*1e3:.2f} mV) |",
        f"| R2/R1 zero-TC (measured dV_BE chord) | {d['k_exact']:.3f} (textbook VT ln 8 form: {d['k_textbook']:.3f}) |",
        f"| R2/R1 as drawn | {d['n2']}/{d['n1']} = {d['k_R2_R1']:.3f} |",
        f"| R1, R2, R3 | {d['R1']/1e3:.1f} k, {d['R2']/1e3:.1f} k, {d['R3']/1e3:.1f} k |",
        f"| unit strip | {d['R_unit']/1e3:.2f} k, W = {d['W']} um, L = {d['L_unit']:.2f} um "
        f"({d['r_sheet_per_um']/1e3:.3f} kohm/um, offset {d['r_offset']:.0f} ohm) |",
        f"| L_R1, L_R2 (each of two), L_R3 | {d['L_R1']:.1f}, {d['L_R2']:.1f}, {d['L_R3']:.1f} um "
        f"({d['n1']}, {d['n2']}, {d['n3']} strips) |",
        f"| Vref | {d['vref']*1e3:.1f} mV = {d['vctat_part']*1e3:.1f} mV (CTAT) + {d['vptat_part']*1e3:.1f} mV (PTAT) |",
        f"| predicted Vref TC (box, -40..125) | {d['tc_pred_ppm']:.1f} ppm/C |",
        f"| resistor area | {d['res_strip_area_um2']:.0f} um^2 of strip; array estimate "
        f"{d['res_area_um2']:.0f} um^2 ({d['n_strips']}+{DUMMIES} strips, pitch {PITCH_UM:.2f} um, "
        f"heads {HEAD_UM} um each end: estimate, not a drawn cell) |",
        "",
    ]
    try:
        c = core_bench()
        out += ["Check: the same core in ngspice with an ideal amplifier and mirror (the branch current "
                "is swept into A and copied into B and OUT by cccs; the solution is the crossing v(A) = v(B)), tt:", "",
                f"- Vref at 27 C: {c['vref']*1e3:.2f} mV (hand {d['vref']*1e3:.2f} mV, "
                f"{(c['vref']/d['vref']-1)*100:+.2f} %)",
                f"- branch current: {c['I']*1e6:.4f} uA (hand {d['I_unit']*1e6:.4f} uA, "
                f"{(c['I']/d['I_unit']-1)*100:+.2f} %); Q1 current {c['I_q1']*1e6:.4f} uA",
                f"- Vref over -40..125 C: {c['vref_T'].min()*1e3:.2f} .. {c['vref_T'].max()*1e3:.2f} mV, "
                f"box TC {c['tc_box_ppm']:.1f} ppm/C",
                f"- branch current over -40..125 C: {c['I_T'][0]*1e6:.3f} .. {c['I_T'][-1]*1e6:.3f} uA "
                "(follows 1/R(T) of xhigh_po, about -2400 ppm/K)", ""]
    except Exception as e:  # report, don't hide
        out += [f"Core bench failed: {e}", ""]
    return "\n".join(out)


def report() -> str:
    return report_sections()
