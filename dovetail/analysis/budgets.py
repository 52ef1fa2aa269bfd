"""Milestone hand analysis (d): Vref spread, noise, PSRR, loop and current budgets of the bias tile.

Measured inputs (tt, 27 C, VDD 1.2 V):

* `mc_bench`: one ngspice process, tt_mm, a `setseed k / reset / op` loop over N samples of single
  devices at their operating currents: V_GS of the lvt and native input-pair devices, V_SG of the
  amp's PMOS load and of the core mirror PMOS, V_BE of the 1x pnp, and the resistance of one
  res_xhigh_po_0p35 strip of the core's unit length.  The sigma of each is the single-device sigma;
  a matched pair's difference is sqrt(2) times it.  Pelgrom scaling (sigma ~ 1/sqrt(area)) gives the
  area for a target.
* `noise_bench`: one ngspice process, tt, `noise` at 1 kHz: input-referred gate noise of the pair devices
  and drain-current noise of the core mirror PMOS at their currents.

Everything else is a short hand derivation written beside its number (see `budget` and `report`).
The Vref sensitivities come from a direct solve of the Banba equations (ideal-exponential pnps) with
each error injected (`solve_core`); the hand formula for the offset gain is checked against it.
"""
from __future__ import annotations

import math
import re

import numpy as np
from scipy.optimize import brentq

from ..kit import model_header
from ..sim import run_deck, SimError
from . import headroom as hd

K_B, Q_E = 1.380649e-23, 1.602176634e-19
T27 = 300.15
VT27 = K_B * T27 / Q_E
AREA_LIMIT_UM2 = 0.04e6
VREF_SPREAD_3S = 0.02    # +-2 % of Vref, 3 sigma


# ---------------------------------------------------------------- benches
def mc_deck(design: dict, sz: hd.Sizing = hd.SIZES, n: int = 100, strip_l: float | None = None) -> str:
    h = sz.i_tail / 2
    i_br, i_q = design["I_unit"], design["I_ptat"]
    strip_l = strip_l or float(design.get("L_unit", 2.13))
    D = hd._dev
    L = ["* mismatch MC of single devices, tt_mm 27 C", model_header("tt", mismatch=True).rstrip(),
         ".temp 27", "vdd vdd 0 1.2"]
    L += D("a", "ga", "ga", "0", "0", hd.N, sz.pair_lvt) + [f"ia vdd ga {h}"]
    L += D("b", "gb", "gb", "0", "0", hd.NAT, sz.pair_nat) + [f"ib vdd gb {h}"]
    L += D("c", "gc", "gc", "vdd", "vdd", hd.P, sz.load) + [f"ic gc 0 {h}"]
    L += D("d", "gd", "gd", "vdd", "vdd", hd.P, sz.mirror) + [f"id gd 0 {i_br}"]
    L += [f"xq 0 0 e {hd.PNP}", f"iq vdd e {i_q}",
          f"xr vdd r 0 sky130_fd_pr__res_xhigh_po_0p35 l={strip_l}", "vr r 0 0"]
    C = [".control", "let k = 1", f"while k <= {n}", "setseed $&k", "reset", "op",
         "let va = v(ga)", "let vb = v(gb)", "let vc = v(vdd) - v(gc)", "let vd = v(vdd) - v(gd)",
         "let ve = v(e)", "let rr = 1.2 / abs(i(vr))",
         'echo "MC $&k $&va $&vb $&vc $&vd $&ve $&rr"', "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(L + C) + "\n"


MC_COLS = ("vgs_lvt", "vgs_nat", "vsg_load", "vsg_mirror", "vbe", "r_strip")


def mc_bench(design: dict | None = None, sz: hd.Sizing = hd.SIZES, n: int = 100) -> dict:
    d = design or hd.core_design()
    r = run_deck(mc_deck(d, sz, n), "budget_mc", context=dict(bench="mismatch MC", corner="tt_mm", temp=27, n=n))
    rows = [list(map(float, m.group(1).split())) for m in re.finditer(r"^MC\s+\d+\s+(.*)$", r.log, re.M)]
    if len(rows) != n:
        raise SimError(f"mismatch MC printed {len(rows)} of {n} samples", r.context, r.log)
    a = np.array(rows)
    out = {"n": n}
    for j, name in enumerate(MC_COLS):
        out[f"{name}_mean"] = float(a[:, j].mean())
        out[f"{name}_sigma"] = float(a[:, j].std(ddof=1))
    out["r_strip_rel_sigma"] = out["r_strip_sigma"] / out["r_strip_mean"]
    out["strip_l"] = float(d.get("L_unit", 2.13))
    return out


def noise_deck(design: dict, sz: hd.Sizing = hd.SIZES) -> str:
    """Input-referred gate noise (V/rtHz) of the pair devices and drain noise (A/rtHz) of the mirror at 1 kHz.

    Each device copies the gate voltage of a diode-connected reference whose gate is shorted to AC by 1 F
    (so only the device under test is noisy); the drain current goes through a 0 V source read by a 1-ohm
    CCVS, and `noise` refers the output to the gate source."""
    h = sz.i_tail / 2
    D = hd._dev
    L = ["* device noise at 1 kHz, tt 27 C", model_header("tt", noise=True).rstrip(), ".temp 27", "vdd vdd 0 1.2"]
    specs = [("a", hd.N, sz.pair_lvt, h, "n"), ("b", hd.NAT, sz.pair_nat, h, "n"),
             ("c", hd.P, sz.load, h, "p"), ("d", hd.P, sz.mirror, design["I_unit"], "p")]
    for tag, model, wl, i, pol in specs:
        if pol == "n":
            L += D(f"r{tag}", f"g{tag}", f"g{tag}", "0", "0", model, wl) + [f"i{tag} vdd g{tag} {i}"]
            L += [f"c{tag} g{tag} 0 1", f"e{tag} h{tag} 0 g{tag} 0 1", f"vin{tag} t{tag} h{tag} dc 0 ac 1"]
            L += D(f"t{tag}", f"d{tag}", f"t{tag}", "0", "0", model, wl) + [f"vs{tag} vdd d{tag} 0"]
        else:
            L += D(f"r{tag}", f"g{tag}", f"g{tag}", "vdd", "vdd", model, wl) + [f"i{tag} g{tag} 0 {i}"]
            L += [f"c{tag} g{tag} vdd 1", f"e{tag} h{tag} 0 g{tag} 0 1", f"vin{tag} t{tag} h{tag} dc 0 ac 1"]
            L += D(f"t{tag}", f"d{tag}", f"t{tag}", "vdd", "vdd", model, wl) + [f"vs{tag} d{tag} 0 0.6"]
        L += [f"hh{tag} o{tag} 0 vs{tag} 1"]
    C = [".control"]
    for tag, *_ in specs:
        C += [f"noise v(o{tag}) vin{tag} lin 1 1k 1k", f"let vn_{tag} = inoise_spectrum", f"print vn_{tag}",
              f"let in_{tag} = onoise_spectrum", f"print in_{tag}"]
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


def noise_bench(design: dict | None = None, sz: hd.Sizing = hd.SIZES) -> dict:
    d = design or hd.core_design()
    r = run_deck(noise_deck(d, sz), "budget_noise", context=dict(bench="device noise", corner="tt", temp=27))
    return dict(vn_lvt=r["vn_a"], vn_nat=r["vn_b"], vn_load=r["vn_c"], in_load=r["in_c"],
                vn_mirror=r["vn_d"], in_mirror=r["in_d"])


# ---------------------------------------------------------------- the Banba equations, solved directly
def solve_core(d: dict, vos: float = 0.0, d_mir_b: float = 0.0, d_mir_out: float = 0.0, d_r1: float = 0.0,
               d_r2a: float = 0.0, d_r2b: float = 0.0, d_r3: float = 0.0, d_is2: float = 0.0,
               k_tap: float = 1.0) -> float:
    """Vref of an ideal-exponential Banba core with errors injected.

    Q1 (1x) at node A with R2a to ground; R1 + Q2 (n x) at node B with R2b to ground; the amp forces
    k*V_A - k*V_B = vos (inputs on taps k of R2a, R2b); mirror branch A carries I, branch B I(1+d_mir_b),
    the output I(1+d_mir_out) into R3.  I_S of Q1 is set so that Q1 carries I_ptat at the design point.
    """
    n = d["n_ratio"]
    R1, R2, R3 = d["R1"], d["R2"], d["R3"]
    vt = VT27
    iq_nom = d["I_ptat"]
    vbe_nom = d.get("vbe", 0.65)
    i_s = iq_nom / math.exp(vbe_nom / vt)
    r1, r2a, r2b, r3 = R1 * (1 + d_r1), R2 * (1 + d_r2a), R2 * (1 + d_r2b), R3 * (1 + d_r3)
    vos_n = vos / k_tap

    def branch_b_current(va):
        vb = va - vos_n
        # I_Q2 from vb = vt ln(I_Q2 / (n I_S (1+d_is2))) + r1 I_Q2
        f = lambda iq: vt * math.log(iq / (n * i_s * (1 + d_is2))) + r1 * iq - vb  # noqa: E731
        iq2 = brentq(f, 1e-15, 1e-3, xtol=1e-20)
        return iq2 + vb / r2b

    def resid(va):
        ia = i_s * math.exp(va / vt) + va / r2a
        return branch_b_current(va) - ia * (1 + d_mir_b)

    va = brentq(resid, vbe_nom - 0.06, vbe_nom + 0.06, xtol=1e-15)
    i = i_s * math.exp(va / vt) + va / r2a
    return r3 * i * (1 + d_mir_out)


def offset_gain_hand(d: dict, k_tap: float = 1.0) -> float:
    """dVref/dVos by hand: R3/(k R1) * (1 + R1/R2 + V_T/(R2 I_Q))."""
    return d["R3"] / (k_tap * d["R1"]) * (1 + d["R1"] / d["R2"] + VT27 / (d["R2"] * d["I_ptat"]))


def sensitivities(d: dict, k_tap: float = 1.0) -> dict:
    """Finite-difference dVref/dx of every error (x in V for vos, relative otherwise)."""
    v0 = solve_core(d, k_tap=k_tap)
    out = {}
    for key, step in (("vos", 1e-4), ("d_mir_b", 1e-4), ("d_mir_out", 1e-4), ("d_r1", 1e-4),
                      ("d_r2a", 1e-4), ("d_r2b", 1e-4), ("d_r3", 1e-4), ("d_is2", 1e-4)):
        out[key] = (solve_core(d, k_tap=k_tap, **{key: step}) - solve_core(d, k_tap=k_tap, **{key: -step})) / (2 * step)
    out["vref0"] = v0
    return out


# ---------------------------------------------------------------- the budget
def rss(xs) -> float:
    return math.sqrt(sum(x * x for x in xs))


def budget(mc: dict, nz: dict, hr: dict | None, design: dict, sz: hd.Sizing = hd.SIZES,
           k_tap: float | None = None) -> dict:
    d = design
    if k_tap is None:
        k_tap = (hr["conclusion"]["k_choice"] if hr and hr["conclusion"]["k_choice"] else 1.0)
    sens = sensitivities(d, k_tap)
    vref = sens["vref0"]
    gm_id_n = 1 / (1.3 * VT27)          # weak-inversion pair (measured gm/Id in headroom at -40 C agrees)
    gmid = {}
    if hr:
        tt = hr["meas"]["tt"]
        gmid = dict(nat=tt["gmid_nat"], lvt=tt["gmid_lvt"], mirror=tt[f"gmid_m{sz.mirror_choice}"])
    pair = (hr["conclusion"]["pair"] if hr and hr["conclusion"]["pair"] else "nat")
    s_pair = mc[f"vgs_{pair}_sigma"]
    # load mismatch referred to the input: delta I / gm_pair = (gm_load / gm_pair) * sigma(V_SG,load);
    # both in weak inversion at the same current: gm_load/gm_pair = n_pair/n_load ~ 1
    s_vos = math.sqrt(2) * rss([s_pair, 1.0 * mc["vsg_load_sigma"]])
    # mirror: delta I/I = gm/Id * sigma(V_SG); gm/Id from the headroom bench (cold) or weak inversion
    gmid_m = gmid.get("mirror", 16.0) * (233.15 / T27)   # gm/Id ~ 1/(n V_T): scale the -40 C value to 27 C
    s_mir = gmid_m * mc["vsg_mirror_sigma"]            # one device, relative current
    s_pair_mir = math.sqrt(2) * s_mir                  # branch B vs branch A, output vs mean of A,B
    # resistors: R1, R2, R3 built from n1, n2, n3 unit strips (banba.py); sigma/R of a series chain of n
    # strips = sigma_strip/sqrt(n)
    s_strip = mc["r_strip_rel_sigma"]
    n1, n2, n3 = d.get("n1", 4), d.get("n2", 39), d.get("n3", 16)
    s_r1, s_r2, s_r3 = s_strip / math.sqrt(n1), s_strip / math.sqrt(n2), s_strip / math.sqrt(n3)
    # pnp: sigma(V_BE) at fixed current is V_T * sigma(I_S)/I_S; Q2 is 8 devices (sigma/sqrt 8)
    s_vbe = mc["vbe_sigma"]
    s_is2 = math.sqrt(s_vbe ** 2 + s_vbe ** 2 / 8) / VT27
    contrib = {  # 1-sigma Vref error in V
        "amp offset": abs(sens["vos"]) * s_vos,
        "mirror A/B": abs(sens["d_mir_b"]) * s_pair_mir,
        "mirror out": abs(sens["d_mir_out"]) * s_pair_mir,
        "R1": abs(sens["d_r1"]) * s_r1,
        "R2a": abs(sens["d_r2a"]) * s_r2,
        "R2b": abs(sens["d_r2b"]) * s_r2,
        "R3": abs(sens["d_r3"]) * s_r3,
        "pnp": abs(sens["d_is2"]) * s_is2,
    }
    total = rss(contrib.values())
    # areas needed: scale each device family so that its share meets an allocation of the 2 % (3 sigma)
    target_1s = VREF_SPREAD_3S * vref / 3
    areas_now = {
        "pair+load": 2 * _area(sz.pair_lvt if pair == "lvt" else sz.pair_nat) + 2 * _area(sz.load),
        "mirror (3 PMOS)": 3 * _area(sz.mirror),
        "resistors": d.get("res_area_um2", 1130.0),
    }
    groups = {"pair+load": ["amp offset"], "mirror (3 PMOS)": ["mirror A/B", "mirror out"],
              "resistors": ["R1", "R2a", "R2b", "R3"], "pnp": ["pnp"]}
    gsig = {g: rss(contrib[c] for c in cs) for g, cs in groups.items()}
    # allocate the variance among the area-scalable groups in proportion to sigma*sqrt(area) (min total area)
    fixed = gsig["pnp"] ** 2
    scal = {g: gsig[g] * math.sqrt(areas_now[g]) for g in areas_now}
    room = target_1s ** 2 - fixed
    areas_need = {}
    if room > 0:
        # minimise sum(A_g) s.t. sum(c_g^2/A_g) = room, c_g = sigma_g sqrt(A_now): A_g = c_g * sum(c)/room
        ssum = sum(scal.values())
        for g, c in scal.items():
            areas_need[g] = c * ssum / room
    # noise at 1 kHz (V/rtHz at Vref)
    vn_pair = nz[f"vn_{pair}"]
    vn_amp = math.sqrt(2 * vn_pair ** 2 + 2 * nz["vn_load"] ** 2)   # load ~ same gm: refers ~1:1
    noise = {
        "amp (input-referred x offset gain)": vn_amp * abs(sens["vos"]),
        "output mirror current noise x R3": nz["in_mirror"] * d["R3"],
        "A/B mirror noise (as mirror error)": math.sqrt(2) * nz["in_mirror"] / d["I_unit"] * abs(sens["d_mir_b"]),
        "R3 thermal": math.sqrt(4 * K_B * T27 * d["R3"]),
        "R1 thermal (as offset at node B)": math.sqrt(4 * K_B * T27 * d["R1"]) * abs(sens["vos"]) * k_tap,
        "R2 thermal (2x, as current)": math.sqrt(2 * 4 * K_B * T27 / d["R2"]) * d["R3"],
    }
    noise_total = rss(noise.values())
    # PSRR: output PMOS sees the full VDD step on its V_SD (gate tracks VDD through the loop, whose
    # PMOS-output second stage keeps V_SG fixed); dI = g_ds dVDD -> dVref = R3 g_ds dVDD.  A and B
    # branches move together (loop rejects common-mode); their g_ds mismatch (assume 20 %) leaks through.
    gds_out = hr["meas"]["tt"][f"gds_ps{sz.mirror_choice}"] if hr else 5e-7
    psrr_dc_out = 1 / (d["R3"] * gds_out)
    psrr_dc_ab = 1 / (0.2 * gds_out * abs(sens["d_mir_b"]) / d["I_unit"])
    psrr_dc = 1 / (1 / psrr_dc_out + 1 / psrr_dc_ab)
    # 1 MHz: above the loop's bandwidth the amp's Miller cap makes its PMOS second stage a diode, so the
    # mirror gates follow VDD; what is left is the output PMOS drain-bulk (n-well at VDD) capacitance
    # and g_ds feeding R3 || C_ref.  With a C_ref on Vref (a filter cap), the divider Cdb/(Cdb+C_ref).
    c_ref = 2e-12
    cdb = hr["meas"]["tt"][f"cdb_m{sz.mirror_choice}"] if hr else 1.2e-15
    w = 2 * math.pi * 1e6
    y_leak = complex(gds_out, w * cdb)
    z_ref = 1 / complex(1 / d["R3"], w * c_ref)
    psrr_1m = 1 / abs(y_leak * z_ref)
    # gate tracking error: the amp output sees 1/gm_p2 to VDD against g_ds,n2 to ground: eps = gds_n2/gm_p2
    if hr:
        eps = hr["meas"]["tt"]["gds_n2"] / hr["meas"]["tt"]["gm_p2"]
        gm_m = gmid_m * d["I_unit"]
        psrr_1m = 1 / (1 / psrr_1m + gm_m * eps * abs(z_ref))
    # loops
    loops = loop_estimates(d, hr, sz, k_tap, sens)
    # core current
    i_core = 3 * d["I_unit"] + sz.i_tail + sz.i_2 + 0.2e-6
    return dict(k_tap=k_tap, pair=pair, sens=sens, s_vos=s_vos, s_mir=s_mir, s_strip=s_strip,
                s_r=(s_r1, s_r2, s_r3), s_vbe=s_vbe, contrib=contrib, total_1s=total,
                total_3s_pct=300 * total / vref, vref=vref, target_1s=target_1s, groups=gsig,
                areas_now=areas_now, areas_need=areas_need, noise=noise, noise_total=noise_total,
                psrr_dc_db=20 * math.log10(psrr_dc), psrr_1m_db=20 * math.log10(psrr_1m), gds_out=gds_out,
                c_ref=c_ref, loops=loops, i_core=i_core, gmid_m=gmid_m)


def _area(wl) -> float:
    w, l = wl[0], wl[1]
    n = wl[2] if len(wl) > 2 else 1
    return w * l * n


def loop_estimates(d, hr, sz, k_tap, sens) -> dict:
    """Two-stage Miller amp in the core loop and in the sink loop (hand estimates, tt 27 C)."""
    gmid_pair = 1 / (1.3 * VT27)
    gm1 = gmid_pair * sz.i_tail / 2
    gm2 = hr["meas"]["tt"]["gm_p2"] * (233.15 / T27) if hr else 4e-5   # weak-inversion gm scales ~1/T
    # core: amp output drives 3 mirror gates; feedback factor from the gate to the amp input:
    # beta = gm_mirror * (Z_B - Z_A) * k, Z_A = R2 || 1/gm_Q1, Z_B = R2 || (R1 + 1/gm_Q2)
    gm_m = (hr["meas"]["tt"][f"gmid_m{sz.mirror_choice}"] * 233.15 / T27 if hr else 12) * d["I_unit"]
    rq = VT27 / d["I_ptat"]
    par = lambda a, b: a * b / (a + b)  # noqa: E731
    za, zb = par(d["R2"], rq), par(d["R2"], d["R1"] + rq)
    beta = gm_m * (zb - za) * k_tap
    c_gates = 3 * (hr["meas"]["tt"][f"cgg_m{sz.mirror_choice}"] if hr else 2e-14) + 20e-15
    p2 = gm2 / (2 * math.pi * c_gates)
    # node poles: Z_B with the 8 pnps' C_pi and Z_A with one
    cpi = hr["meas"]["tt"]["cpi_q"] if hr else 4e-14
    p_node = 1 / (2 * math.pi * zb * 9 * cpi)
    # Cc for PM 60 deg: unity-loop-gain frequency f_u = beta gm1/(2 pi Cc) <= p_eff * tan(90-60-...)
    # with two non-dominant poles (p2, p_node) and the RHP zero removed by a nulling resistor:
    # PM = 90 - atan(f_u/p2) - atan(f_u/p_node); pick f_u so that PM = 62 deg
    f_u = brentq(lambda f: 90 - math.degrees(math.atan(f / p2) + math.atan(f / p_node)) - 62, 1, 1e9)
    cc = beta * gm1 / (2 * math.pi * f_u)
    a0 = (gm1 / (2 * 0.5 * sz.i_tail * 0.05)) * (gm2 / (2 * sz.i_2 * 0.05))   # ro ~ 1/(lambda I), lambda ~0.05/V
    core = dict(gm1=gm1, gm2=gm2, beta=beta, za=za, zb=zb, c_gates=c_gates, p2=p2, p_node=p_node,
                f_u=f_u, cc=cc, pm=62.0, a0_db=20 * math.log10(a0))
    # sink: amp drives the sink gate (C_gg of the 300 uA device); the input node has the photodiode
    # capacitance C_in (assumed 5 pF) and the loop also integrates there: T = A(s) * gm_s / (s C_in).
    # A PI compensation around the amp (zero at f_z) is needed; gm_s spans a standing 1 uA to 300 uA.
    c_in = 5e-12
    gm_s_max = hr["meas"]["tt"]["gm_sink"] if hr else 3e-3
    gm_s_min = 1e-6 / (1.3 * VT27)
    c_sink_gate = hr["meas"]["tt"]["cgg_sink"] if hr else 3e-13
    p2s = gm2 / (2 * math.pi * (c_sink_gate + 50e-15))
    # with the amp a PI (gain Kp above f_z), crossover f_c = Kp gm_s / (2 pi C_in); PM = atan(f_c/f_z) - atan(f_c/p2s)
    # choose f_c at the largest gm_s to stay a decade under p2s; at the smallest gm_s, f_c falls by gm ratio
    fc_max = p2s / 4
    ratio = gm_s_max / gm_s_min
    fc_min = fc_max / ratio
    fz = fc_min / math.tan(math.radians(60))
    pm_min = math.degrees(math.atan(fc_min / fz) - math.atan(fc_min / p2s))
    pm_max = math.degrees(math.atan(fc_max / fz) - math.atan(fc_max / p2s))
    sink = dict(c_in=c_in, gm_s_min=gm_s_min, gm_s_max=gm_s_max, p2s=p2s, fc_max=fc_max, fc_min=fc_min,
                fz=fz, pm_min=pm_min, pm_max=pm_max, ratio=ratio)
    return dict(core=core, sink=sink)


# ================================================================ final-verdict benches (part d)
SMALL_PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
MIR_CELLS = {"128x8": (128.0, 8.0), "128x16": (128.0, 8.0, 2), "256x16": (256.0, 8.0, 2)}
CAS = (64.0, 1.0)                 # pfet_01v8_lvt output cascode
V_CASG = 0.65                     # V: cascode gate below VDD (ideal, VDD-referenced bias)
RS_SHIFT = 0.06                   # V: series resistor drop I_unit*Rs of fix (i)
# core variants: (mirror cell, Rs shift V, pnp, output cascode)
CORE_VARIANTS = {
    "base128": ("128x8", 0.0, hd.PNP, False),
    "m256": ("256x16", 0.0, hd.PNP, False),
    "m256_rs": ("256x16", RS_SHIFT, hd.PNP, False),
    # not in the default set: the small pnp (fell into the pnp-off state at -40 C from this nodeset) and the
    # output cascode with an ideal VDD - 0.65 V gate (squeezed the main device: Vref 0.47 V, DC PSRR 40 dB)
}
CORE_TEMPS = (-40.0, 27.0, 125.0)
CORE_VDDS = (1.3, 1.2, 1.0)   # descending: from 1.3 down the op continuation stays on the right state


def _core_lines(tag: str, d: dict, var: tuple) -> list[str]:
    """Banba core with real pfet_01v8_lvt mirror cells, kit pnps and strips; ideal amp (gain 1e3, one pole
    at 100 Hz -> GBW 1 MHz) whose output is referenced to VDD (a PMOS-output second stage: the gates follow
    VDD above the loop bandwidth).  Amp inputs at the PMOS drains (above Rs)."""
    cell, shift, pnp, cas = var
    wl = MIR_CELLS[cell]
    l = d["L_unit"]
    rs = shift / d["I_unit"]
    t = tag
    L = [*hd._dev(f"{t}ma", f"{t}da", f"{t}g", "vdd", "vdd", hd.P, wl),
         *hd._dev(f"{t}mb", f"{t}db", f"{t}g", "vdd", "vdd", hd.P, wl)]
    L += [f"r{t}sa {t}da {t}a {rs if rs else 1e-3}", f"r{t}sb {t}db {t}b {rs if rs else 1e-3}"]
    if cas:
        L += hd._dev(f"{t}mo", f"{t}dc", f"{t}g", "vdd", "vdd", hd.P, wl)
        L += hd._dev(f"{t}mc", f"{t}o", f"{t}cg", f"{t}dc", "vdd", hd.P, CAS) + [f"v{t}cg vdd {t}cg {V_CASG}"]
    else:
        L += hd._dev(f"{t}mo", f"{t}o", f"{t}g", "vdd", "vdd", hd.P, wl)
    # resistors ideal (values of the quantised design, no TC): the behavioural xhigh_po bodies in a
    # high-gain loop did not converge at -40 C within 300 s (measured); ratios are what matter here
    L += [f"x{t}q1 0 0 {t}a {pnp}", f"r{t}1 {t}b {t}q2 {d['R1']:.6g}",
          f"x{t}q2 0 0 {t}q2 {pnp} m={d['n_ratio']}", f"r{t}2a {t}a 0 {d['R2']:.6g}",
          f"r{t}2b {t}b 0 {d['R2']:.6g}", f"r{t}3 {t}o 0 {d['R3']:.6g}",
          f"e{t}1 {t}x 0 {t}db {t}da 1e3", f"r{t}p {t}x {t}y 1k", f"c{t}p {t}y 0 {1 / (2 * math.pi * 1e3 * 1e3):.4g}",
          f"v{t}x vdd {t}gx 0.5", f"e{t}g {t}g {t}gx {t}y 0 1"]
    return L


def core_deck(corner: str, d: dict, variants=CORE_VARIANTS) -> str:
    L = [f"* Banba cores with real mirrors, {corner}", model_header(corner).rstrip(), "vdd vdd 0 1.2 ac 1",
         ".options reltol=1e-5 abstol=1e-14 vntol=1e-9 itl1=500 itl2=500"]
    ns = []
    for j, v in enumerate(variants.values()):
        L += _core_lines(f"k{j}", d, v)
        ns += [f"v(k{j}a)=0.8", f"v(k{j}b)=0.8", f"v(k{j}o)=0.5", f"v(k{j}g)=0.4"]  # from the cold side: at -40 C a 0.65 V start fell into the pnp-off state (V_A = V_B with R2 alone)
    L.append(".nodeset " + " ".join(ns))
    nv = len(variants)
    outs = " ".join(f"$&vo{j} $&va{j} $&vm{j}" for j in range(nv))
    C = [".control", "foreach t " + " ".join(f"{t:g}" for t in CORE_TEMPS), "option temp = $t",
         "foreach v " + " ".join(f"{v:g}" for v in CORE_VDDS), "alter vdd dc = $v", "op"]
    for j in range(nv):
        C += [f"let vo{j} = v(k{j}o)", f"let va{j} = v(k{j}da)", f"let vm{j} = v(vdd) - v(k{j}da)"]
    C += [f'echo "CORE $t $v {outs}"', "end", "end",
          "option temp = 27", "alter vdd dc = 1.2"]
    for f in (10, 1e6):
        C += [f"ac lin 1 {f:g} {f:g}"] + [f"let p{j} = vm(k{j}o)" for j in range(nv)]
        C += ['echo "PSRR ' + f"{f:g} " + " ".join(f"$&p{j}" for j in range(nv)) + '"']
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


def core_bench(corner: str, d: dict, variants=CORE_VARIANTS) -> dict:
    r = run_deck(core_deck(corner, d, variants), "budget_core",
                 context=dict(bench="core with real mirrors", corner=corner))
    names = list(variants)
    out = {n: dict(op={}, psrr={}) for n in names}
    for m in re.finditer(r"^CORE\s+(.*)$", r.log, re.M):
        x = list(map(float, m.group(1).split()))
        t, v = x[0], x[1]
        for j, n in enumerate(names):
            out[n]["op"][(t, v)] = dict(vref=x[2 + 3 * j], vin=x[3 + 3 * j], vsd=x[4 + 3 * j])
    for m in re.finditer(r"^PSRR\s+(.*)$", r.log, re.M):
        x = list(map(float, m.group(1).split()))
        for j, n in enumerate(names):
            out[n]["psrr"][x[0]] = -20 * math.log10(abs(x[1 + j]))
    if any(len(o["op"]) != len(CORE_TEMPS) * len(CORE_VDDS) or len(o["psrr"]) != 2 for o in out.values()):
        raise SimError("core bench printed too few points", r.context, r.log)
    for o in out.values():
        o["line_mv_per_v"] = max(abs(o["op"][(t, 1.3)]["vref"] - o["op"][(t, 1.0)]["vref"]) / 0.3
                                 for t in CORE_TEMPS) * 1e3
        o["vin_c"] = o["op"][(-40.0, 1.0)]["vin"]
        o["vin_h"] = o["op"][(125.0, 1.0)]["vin"]
    return out


# --- op-amp first stage (5-transistor, NMOS lvt pair) input common-mode window, measured
AMP_VARIANTS = {  # pair (W, L), tail (W, L), load (W, L)
    "pair10x10_tail4x4": ((10.0, 10.0), (4.0, 4.0), (16.0, 1.0)),
    "pair80x20_tail40x4": ((80.0, 20.0), (40.0, 4.0), (16.0, 1.0)),
    "pair80x20_tail40x4_load64x4": ((80.0, 20.0), (40.0, 4.0), (64.0, 4.0)),
}
DV_AMP = 50e-6


def _five_t(j: int, pair, tail, load, it: float) -> list[str]:
    """Variant j of the 5T first stage, twice (inputs swapped: s{j}0 / s{j}1), with its tail mirror."""
    L = hd._dev(f"t{j}d", f"tg{j}", f"tg{j}", "0", "0", hd.N, tail) + [f"it{j} vdd tg{j} {it}"]
    for s, (a, b) in enumerate((("inp", "inn"), ("inn", "inp"))):
        t = f"s{j}{s}"
        L += hd._dev(f"{t}t", f"{t}tl", f"tg{j}", "0", "0", hd.N, tail) + [f"v{t}i {t}src {t}tl 0"]
        L += hd._dev(f"{t}p1", f"{t}d1", a, f"{t}src", "0", hd.N, pair)
        L += hd._dev(f"{t}p2", f"{t}o", b, f"{t}src", "0", hd.N, pair)
        L += hd._dev(f"{t}l1", f"{t}d1", f"{t}d1", "vdd", "vdd", hd.P, load)
        L += hd._dev(f"{t}l2", f"{t}o", f"{t}d1", "vdd", "vdd", hd.P, load)
    return L


def amp_deck(corner: str, temp: float, sz: hd.Sizing = hd.SIZES, variants=AMP_VARIANTS) -> str:
    it = sz.i_tail
    L = [f"* 5T stage CM window, {corner} {temp} C", model_header(corner).rstrip(), f".temp {temp}",
         f"vdd vdd 0 {hd.VDD_MIN}", "vcm cm 0 0.5", f"ep ip cm cm 0 0", f"vp inp ip {DV_AMP}", f"vn inn ip {-DV_AMP}"]
    vecs = []
    for j, (pair, tail, load) in enumerate(variants.values()):
        L += _five_t(j, pair, tail, load, it)
        vecs += [f"v(s{j}1o)", f"v(s{j}0o)", f"i(vs{j}0i)"]
    C = [".control", "set wr_singlescale", "dc vcm 0.2 1.0 0.005", "wrdata amp.dat " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L + C) + "\n"


def amp_bench(corner: str, temp: float, sz: hd.Sizing = hd.SIZES, variants=AMP_VARIANTS) -> dict:
    """Window of the inputs' common mode where the tail carries >= 90 % of I_tail and the differential gain
    is >= half its peak (the pair leaving saturation at the top, the tail at the bottom)."""
    r = run_deck(amp_deck(corner, temp, sz, variants), "budget_amp",
                 context=dict(bench="amp CM window", corner=corner, temp=temp))
    a = np.loadtxt(r.workdir / "amp.dat")
    vcm = a[:, 0]
    out = {}
    for j, n in enumerate(variants):
        gain = (a[:, 2 + 3 * j] - a[:, 1 + 3 * j]) / (2 * DV_AMP)
        itail = a[:, 3 + 3 * j]
        lo, hi, _ = _cm_window(vcm, gain, itail, sz.i_tail)
        ok = bool(((np.abs(itail) >= 0.9 * sz.i_tail) & (gain >= 0.5 * gain.max())).any())
        out[n] = dict(lo=lo, hi=hi, gain_peak=float(gain.max()), ok=ok)
    return out


def mirror_mc_deck(d: dict, n: int, cells=MIR_CELLS) -> str:
    i = d["I_unit"]
    L = ["* core mirror cells, tt_mm 27 C", model_header("tt", mismatch=True).rstrip(), ".temp 27", "vdd vdd 0 1.2"]
    for j, wl in enumerate(cells.values()):
        L += hd._dev(f"a{j}", f"g{j}", f"g{j}", "vdd", "vdd", hd.P, wl) + [f"ia{j} g{j} 0 {i}"]
        L += hd._dev(f"b{j}", f"h{j}", f"h{j}", "vdd", "vdd", hd.P, wl) + [f"ib{j} h{j} 0 {1.1 * i}"]
    cols = " ".join(f"$&g{j}" for j in range(len(cells)))
    C = [".control", "let k = 1", "op"] + [f"let gi{j} = log(1.1) / (v(g{j}) - v(h{j}))" for j in range(len(cells))]
    C += ['echo "GI ' + " ".join(f"$&gi{j}" for j in range(len(cells))) + '"']
    C += [f"while k <= {n}", "setseed $&k", "reset", "op"]
    C += [f"let g{j} = v(g{j})" for j in range(len(cells))] + [f'echo "MM $&k {cols}"', "let k = k + 1", "end",
                                                                  ".endc", ".end"]
    return "\n".join(L + C) + "\n"


def mirror_mc(d: dict, n: int = 60, cells=MIR_CELLS) -> dict:
    """sigma(I)/I of each core mirror cell = (G/I from the nominal op at I, 1.1 I) x sigma(V_G) over n samples.
    The first (nominal) op sits before any setseed; G/I is read from it."""
    r = run_deck(mirror_mc_deck(d, n, cells), "budget_mirmc", context=dict(bench="mirror MC", corner="tt_mm"))
    gi = list(map(float, re.search(r"^GI\s+(.*)$", r.log, re.M).group(1).split()))
    rows = np.array([list(map(float, m.group(1).split())) for m in re.finditer(r"^MM\s+\d+\s+(.*)$", r.log, re.M)])
    if rows.shape[0] != n:
        raise SimError(f"mirror MC printed {rows.shape[0]} of {n}", r.context, r.log)
    out = {}
    for j, (name, wl) in enumerate(cells.items()):
        s = float(rows[:, j].std(ddof=1))
        out[name] = dict(sigma_vg=s, gi=abs(gi[j]), s_i=abs(gi[j]) * s, area=_area(wl),
                         avt_mv_um=s * 1e3 * math.sqrt(_area(wl)))
    return out


# --- lower-V_SG first-stage loads: CM window at VDD 1.0 V with the lvt pair on the emitters (5 corners x -40/125 C),
# load offset (tt_mm MC) and 1 kHz noise (tt); inputs on a pnp emitter fed with the design's PTAT current
PAIR_LOAD = (80.0, 20.0)          # nfet_01v8_lvt pair of CHOSEN_AMP
TAIL_LOAD = (40.0, 4.0)
LOAD_VARIANTS = {  # name: (pair, tail, load (W, L[, n stacked]), I_tail A)
    "load16x1": (PAIR_LOAD, TAIL_LOAD, (16.0, 1.0), 1e-6),       # the (d3) reference load
    "load40x0.5": (PAIR_LOAD, TAIL_LOAD, (40.0, 0.5), 1e-6),
    "load80x0.5": (PAIR_LOAD, TAIL_LOAD, (80.0, 0.5), 1e-6),
    "load80x1": (PAIR_LOAD, TAIL_LOAD, (80.0, 1.0), 1e-6),
    "load80x1_it0.5": (PAIR_LOAD, TAIL_LOAD, (80.0, 1.0), 0.5e-6),
    "load320x0.5x4": (PAIR_LOAD, TAIL_LOAD, (320.0, 0.5, 4), 1e-6),    # 4 stacked L = 0.5 devices
    "load640x0.5x4": (PAIR_LOAD, TAIL_LOAD, (640.0, 0.5, 4), 1e-6),
}
CHOSEN_LOAD = "load640x0.5x4"     # window + offset (3s 1.17 mV) + noise met; 125 C fs gain is not (load_report)
G_MIN = 20.0                      # V/V: first-stage differential gain floor used to flag a collapsed stage
LOAD_TEMPS = (hd.T_COLD, hd.T_HOT)


def load_deck(corner: str, d: dict, variants=LOAD_VARIANTS) -> str:
    """One kit load: per variant a 5T stage (two mirror-image copies: the difference of their outputs is
    the differential gain), a pnp emitter at the PTAT current I_ptat T/T0, temperatures looped in .control."""
    L = [f"* 5T stage CM window with low-V_SG loads, {corner}", model_header(corner).rstrip(),
         f"vdd vdd 0 {hd.VDD_MIN}", "vcm cm 0 0.5", "ep ip cm cm 0 0", f"vp inp ip {DV_AMP}", f"vn inn ip {-DV_AMP}",
         f"xq 0 0 e {hd.PNP}", f"bq vdd e i = {d['I_ptat']:.6g} * (temper + 273.15) / 300.15"]
    vecs = ["v(e)"]
    for j, (pair, tail, load, it) in enumerate(variants.values()):
        L += _five_t(j, pair, tail, load, it)
        vecs += [f"v(s{j}1o)", f"v(s{j}0o)", f"i(vs{j}0i)", f"v(s{j}0d1)"]
    C = [".control", "set wr_singlescale"]
    for k, t in enumerate(LOAD_TEMPS):
        C += [f"option temp = {t:g}", "dc vcm 0.2 1.0 0.005", f"wrdata load{k}.dat " + " ".join(vecs)]
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


def _cm_window(vcm, gain, itail, it) -> tuple[float, float, int]:
    ok = (np.abs(itail) >= 0.9 * it) & (gain >= 0.5 * gain.max())
    k0 = int(np.argmax(np.where(ok, gain, -np.inf)))
    lo = hi = k0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    return float(vcm[lo]), float(vcm[hi]), k0


def load_bench(corner: str, d: dict | None = None, variants=LOAD_VARIANTS) -> dict:
    """Per variant and temperature: CM window (tail >= 90 % of I_tail, gain >= half peak), the emitter voltage
    vin, margins lo = vin - window_lo, hi = window_hi - vin, and the balanced load V_SG."""
    d = d or hd.core_design()
    r = run_deck(load_deck(corner, d, variants), "budget_load",
                 context=dict(bench="low-V_SG load CM window", corner=corner))
    out = {n: {} for n in variants}
    for k, t in enumerate(LOAD_TEMPS):
        a = np.loadtxt(r.workdir / f"load{k}.dat")
        vcm, vin = a[:, 0], float(a[0, 1])
        for j, (n, (_, _, _, it)) in enumerate(variants.items()):
            vo1, vo0, itl, vd1 = (a[:, 2 + 4 * j + m] for m in range(4))   # singlescale: x, then one column each
            gain = (vo0 - vo1) / (2 * DV_AMP)
            lo, hi, k0 = _cm_window(vcm, gain, itl, it)
            kin = int(np.argmin(np.abs(vcm - vin)))
            out[n][t] = dict(lo=lo, hi=hi, vin=vin, m_lo=vin - lo, m_hi=hi - vin, gain_peak=float(gain.max()),
                             vsg_load=hd.VDD_MIN - float(vd1[kin]))
    return out


def load_mc_deck(n: int, variants=LOAD_VARIANTS) -> str:
    """tt_mm 27 C: diode-connected load and pair devices at I_tail/2, n samples of V_SG / V_GS."""
    L = ["* load / pair mismatch, tt_mm 27 C", model_header("tt", mismatch=True).rstrip(), ".temp 27", "vdd vdd 0 1.2"]
    cols = []
    for j, (pair, _, load, it) in enumerate(variants.values()):
        L += hd._dev(f"l{j}", f"gl{j}", f"gl{j}", "vdd", "vdd", hd.P, load) + [f"il{j} gl{j} 0 {it / 2}"]
        L += hd._dev(f"p{j}", f"gp{j}", f"gp{j}", "0", "0", hd.N, pair) + [f"ip{j} vdd gp{j} {it / 2}"]
        cols += [f"vl{j}", f"vp{j}"]
    C = [".control", "let k = 1", f"while k <= {n}", "setseed $&k", "reset", "op"]
    C += [f"let vl{j} = v(vdd) - v(gl{j})" for j in range(len(variants))]
    C += [f"let vp{j} = v(gp{j})" for j in range(len(variants))]
    C += ['echo "LM $&k ' + " ".join(f"$&{c}" for c in cols) + '"', "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(L + C) + "\n"


def load_noise_deck(variants=LOAD_VARIANTS) -> str:
    """tt 27 C, VDD 1.0 V: gate-referred noise at 1 kHz of the load and the pair device at I_tail/2 (noise_deck's
    method: AC-grounded diode reference, 1-ohm CCVS on the drain current), and G/I of each from diodes at I, 1.1 I."""
    L = ["* load / pair noise and gm/Id, tt 27 C", model_header("tt").rstrip(), ".temp 27", f"vdd vdd 0 {hd.VDD_MIN}"]
    tags = []
    for j, (pair, _, load, it) in enumerate(variants.values()):
        h = it / 2
        for tag, model, wl, pol in ((f"l{j}", hd.P, load, "p"), (f"p{j}", hd.N, pair, "n")):
            tags.append(tag)
            if pol == "n":
                L += hd._dev(f"r{tag}", f"g{tag}", f"g{tag}", "0", "0", model, wl) + [f"i{tag} vdd g{tag} {h}"]
                L += hd._dev(f"q{tag}", f"k{tag}", f"k{tag}", "0", "0", model, wl) + [f"iq{tag} vdd k{tag} {1.1 * h}"]
                L += [f"c{tag} g{tag} 0 1", f"e{tag} h{tag} 0 g{tag} 0 1", f"vin{tag} t{tag} h{tag} dc 0 ac 1"]
                L += hd._dev(f"t{tag}", f"d{tag}", f"t{tag}", "0", "0", model, wl) + [f"vs{tag} vdd d{tag} 0"]
            else:
                L += hd._dev(f"r{tag}", f"g{tag}", f"g{tag}", "vdd", "vdd", model, wl) + [f"i{tag} g{tag} 0 {h}"]
                L += hd._dev(f"q{tag}", f"k{tag}", f"k{tag}", "vdd", "vdd", model, wl) + [f"iq{tag} k{tag} 0 {1.1 * h}"]
                L += [f"c{tag} g{tag} vdd 1", f"e{tag} h{tag} 0 g{tag} 0 1", f"vin{tag} t{tag} h{tag} dc 0 ac 1"]
                L += hd._dev(f"t{tag}", f"d{tag}", f"t{tag}", "vdd", "vdd", model, wl) + [f"vs{tag} d{tag} 0 0.5"]
            L += [f"hh{tag} o{tag} 0 vs{tag} 1"]
    C = [".control", "op"] + [f"let gi_{t} = abs(log(1.1) / (v(g{t}) - v(k{t})))" for t in tags]
    C += [f"print gi_{t}" for t in tags]
    for t in tags:
        C += [f"noise v(o{t}) vin{t} lin 1 1k 1k", f"let vn_{t} = inoise_spectrum", f"print vn_{t}"]
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


def load_small_signal(n: int = 50, variants=LOAD_VARIANTS) -> dict:
    """Per variant: sigma V_SG load, sigma V_GS pair (n-sample tt_mm MC), gm/Id of both, and the op-amp
    input-referred figures of the first stage: offset sigma of the load pair sqrt2 (gm_l/gm_p) sigma_VSG,
    of the input pair sqrt2 sigma_VGS, and 1 kHz noise sqrt2 sqrt(vn_p^2 + (gm_l/gm_p)^2 vn_l^2)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        fm = ex.submit(run_deck, load_mc_deck(n, variants), "budget_loadmc",
                       context=dict(bench="load MC", corner="tt_mm", n=n))
        fn = ex.submit(run_deck, load_noise_deck(variants), "budget_loadnz",
                       context=dict(bench="load noise", corner="tt", temp=27))
        rm, rn = fm.result(), fn.result()
    rows = np.array([list(map(float, m.group(1).split())) for m in re.finditer(r"^LM\s+\d+\s+(.*)$", rm.log, re.M)])
    if rows.shape[0] != n:
        raise SimError(f"load MC printed {rows.shape[0]} of {n}", rm.context, rm.log)
    out = {}
    for j, name in enumerate(variants):
        s_l, s_p = float(rows[:, 2 * j].std(ddof=1)), float(rows[:, 2 * j + 1].std(ddof=1))
        gl, gp = rn[f"gi_l{j}"], rn[f"gi_p{j}"]
        vl, vp = rn[f"vn_l{j}"], rn[f"vn_p{j}"]
        r = gl / gp
        out[name] = dict(n=n, sigma_vsg=s_l, sigma_vgs=s_p, gmid_l=gl, gmid_p=gp, vn_l=vl, vn_p=vp, ratio=r,
                         vos_load=math.sqrt(2) * r * s_l, vos_pair=math.sqrt(2) * s_p,
                         vos=math.sqrt(2) * math.hypot(s_p, r * s_l), vn_load=math.sqrt(2) * r * vl,
                         vn=math.sqrt(2) * math.hypot(vp, r * vl))
    return out

def load_summary(lb: dict, ss: dict, variants=LOAD_VARIANTS) -> dict:
    """Worst margins over corners and temperatures (with where), and the lowest peak gain, per variant."""
    out = {}
    for n in variants:
        pts = [(c, t, x) for c, r in lb.items() for t, x in r[n].items()]
        lo = min(pts, key=lambda p: p[2]["m_lo"])
        hi = min(pts, key=lambda p: p[2]["m_hi"])
        g = min(pts, key=lambda p: p[2]["gain_peak"])
        out[n] = dict(m_lo=lo[2]["m_lo"], at_lo=(lo[0], lo[1]), m_hi=hi[2]["m_hi"], at_hi=(hi[0], hi[1]),
                      g_min=g[2]["gain_peak"], at_g=(g[0], g[1]), **ss.get(n, {}))
    return out


def load_report(lb: dict, ss: dict, vos_allowed_3s: float, variants=LOAD_VARIANTS) -> list[str]:
    s = load_summary(lb, ss, variants)
    at = lambda w: f"{w[0]} {w[1]:g} C"  # noqa: E731
    L = ["", f"### First-stage load for the CM window (VDD 1.0 V, lvt pair {PAIR_LOAD[0]:g}x{PAIR_LOAD[1]:g}, inputs on "
         "a pnp emitter at I_ptat T/T0; 5 corners x -40/125 C; offset tt_mm MC "
         f"{next(iter(ss.values()))['n'] if ss else 0} samples; noise tt 1 kHz)", "",
         "| load (W x L [x stack]), I_tail | worst low margin mV | worst high margin mV | lowest peak gain V/V | "
         "load offset 1s mV | stage offset 3s mV | load / stage noise nV/rtHz |", "|---|---|---|---|---|---|---|"]
    for n, (_, _, load, it) in variants.items():
        x = s[n]
        L.append(f"| {n} ({'x'.join(f'{v:g}' for v in load)}, {it*1e6:g} uA) | {x['m_lo']*1e3:+.0f} ({at(x['at_lo'])}) | "
                 f"{x['m_hi']*1e3:+.0f} ({at(x['at_hi'])}) | {x['g_min']:.1f} ({at(x['at_g'])}) | "
                 f"{x.get('vos_load', math.nan)*1e3:.2f} | {3*x.get('vos', math.nan)*1e3:.2f} | "
                 f"{x.get('vn_load', math.nan)*1e9:.0f} / {x.get('vn', math.nan)*1e9:.0f} |")
    c = s[CHOSEN_LOAD]
    ok_cm = [n for n in variants if s[n]["m_lo"] > 0 and s[n]["m_hi"] > 0]
    ok_all = [n for n in ok_cm if 3 * s[n].get("vos", 1) <= vos_allowed_3s and s[n].get("vn", 1) <= 0.2e-6
              and s[n]["g_min"] >= G_MIN]
    L += ["", f"Chosen for the CM window: {CHOSEN_LOAD} (margins {c['m_lo']*1e3:+.0f} / {c['m_hi']*1e3:+.0f} mV at all "
          f"corners and both ends); loads opening the window: {', '.join(ok_cm) or 'none'}. "
          f"None of the benched diode-connected loads meets window, offset (3s <= {vos_allowed_3s*1e3:.2f} mV), "
          f"noise (0.2 uV/rtHz) and gain (>= {G_MIN:g} V/V) together" if not ok_all else
          f"Loads meeting window, offset, noise and gain together: {', '.join(ok_all)}",
          ": a V_SG low enough at -40 C sf leaves the mirror output device in triode at 125 C fs/ff "
          "(V_SG tens of mV, gain ~1), and the plain loads' mismatch exceeds the offset budget; the large stacked "
          "load fixes offset but not the hot gain." if not ok_all else "."]
    tail = L.pop()
    L[-1] += tail
    return L

def analyse(n_mc: int = 100, hr: dict | None = None) -> dict:
    d = hd.core_design()
    hr = hr if hr is not None else hd.analyse(design=d)
    mc = mc_bench(d, n=n_mc)
    nz = noise_bench(d)
    return dict(design=d, hr=hr, mc=mc, nz=nz, budget=budget(mc, nz, hr, d))


# ---------------------------------------------------------------- final verdicts
CHOSEN_MIR = "256x16"
CHOSEN_AMP = "pair80x20_tail40x4"
SPEC = dict(spread_pct=2.0, tc_ppm=60.0, line_mv_v=5.0, psrr_dc=50.0, psrr_1m=20.0, noise_uv=1.0,
            i_core_ua=10.0, mirror_pct=5.0, pm_deg=55.0, area_mm2=0.04)


def mirror_factor(sens: dict) -> dict:
    """Vref error per unit device error (a: branch A, b: branch B, o: output), gate-voltage copy.
    A common error of all three moves nothing (the loop re-sets the gate): a = -1 - b."""
    o = sens["d_mir_out"] / sens["vref0"]
    b = sens["d_mir_b"] / sens["vref0"]
    a = -o - b
    return dict(a=a, b=b, o=o, rss=math.sqrt(a * a + b * b + o * o))


def final_analysis(base: dict | None = None, n_mc: int = 60, corners=None) -> dict:
    from concurrent.futures import ThreadPoolExecutor
    from ..kit import CORNERS
    base = base or analyse()
    d = base["design"]
    corners = corners or CORNERS
    jobs = [("mc", None, None)] + [("core", c, None) for c in corners] + \
        [("amp", c, t) for c in corners for t in (hd.T_COLD, hd.T_HOT)] + [("load", c, None) for c in corners] + \
        [("loadss", None, None)]

    def run(j):
        kind, c, t = j
        if kind == "mc":
            return mirror_mc(d, n_mc)
        if kind == "core":
            return core_bench(c, d)
        if kind == "load":
            return load_bench(c, d)
        if kind == "loadss":
            return load_small_signal(50)
        return amp_bench(c, t)
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(run, jobs))
    mm = res[0]
    core = {c: res[1 + i] for i, c in enumerate(corners)}
    amp = {(c, t): res[1 + len(corners) + 2 * i + k] for i, c in enumerate(corners) for k, t in enumerate((hd.T_COLD, hd.T_HOT))}
    k0 = 1 + 3 * len(corners)
    load = {c: res[k0 + i] for i, c in enumerate(corners)}
    return dict(base=base, mm=mm, core=core, amp=amp, corners=corners, load=load, load_ss=res[-1])


def cm_margins(fa: dict, core_var: str, amp_var: str) -> dict:
    """Worst margin (V) of the amp inputs inside the measured CM window, and the core mirror's V_SD at
    VDD 1.0 V, -40 C, over all corners."""
    lo_m = hi_m = vsd = float("inf")
    for c in fa["corners"]:
        k = fa["core"][c][core_var]
        for t, vin in ((hd.T_COLD, k["vin_c"]), (hd.T_HOT, k["vin_h"])):
            if vin < 0.3:      # zero-current state of the bench (no start-up), not a CM figure
                continue
            w = fa["amp"][(c, t)][amp_var]
            lo_m, hi_m = min(lo_m, vin - w["lo"]), min(hi_m, w["hi"] - vin)
        vsd = min(vsd, k["op"][(hd.T_COLD, 1.0)]["vsd"])
    return dict(lo=lo_m, hi=hi_m, worst=min(lo_m, hi_m), vsd_cold=vsd)


def verdicts(fa: dict) -> dict:
    b, d = fa["base"]["budget"], fa["base"]["design"]
    sens1 = sensitivities(d, 1.0)
    mf = mirror_factor(sens1)
    vref = sens1["vref0"]
    m = fa["mm"][CHOSEN_MIR]
    s_mir_v = mf["rss"] * m["s_i"] * vref
    # resistors and pnp at k = 1 from the measured strip / V_BE sigmas
    s1, s2, s3 = b["s_r"]
    s_res = rss([sens1["d_r1"] * s1, sens1["d_r2a"] * s2, sens1["d_r2b"] * s2, sens1["d_r3"] * s3])
    s_pnp = abs(sens1["d_is2"]) * math.sqrt(b["s_vbe"] ** 2 * (1 + 1 / 8)) / VT27
    target = VREF_SPREAD_3S * vref / 3
    room = target ** 2 - s_mir_v ** 2 - s_res ** 2 - s_pnp ** 2
    gain = abs(sens1["vos"])
    vos_allowed_3s = 3 * math.sqrt(room) / gain if room > 0 else 0.0
    cm = {v: cm_margins(fa, v, CHOSEN_AMP) for v in ("m256", "m256_rs")}
    cm_small = cm_margins(fa, "m256", "pair10x10_tail4x4")
    worst = lambda key: min(fa["core"][c]["m256"][key] if not isinstance(key, tuple) else  # noqa: E731
                            fa["core"][c]["m256"]["psrr"][key[1]] for c in fa["corners"])
    line = max(fa["core"][c]["m256"]["line_mv_per_v"] for c in fa["corners"])
    line128 = max(fa["core"][c]["base128"]["line_mv_per_v"] for c in fa["corners"])
    psrr_dc = worst(("p", 10.0))
    psrr_1m = worst(("p", 1e6))
    # noise: base budget terms with the mirror's flicker current noise scaled to the chosen cell (1/sqrt(WL))
    k_n = math.sqrt(_area(hd.SIZES.mirror) / m["area"])
    nz = dict(b["noise"])
    nz["output mirror current noise x R3"] *= k_n
    nz["A/B mirror noise (as mirror error)"] *= k_n
    noise = rss(nz.values())
    # area of matched devices (drawn gate/body area; layout overhead not included)
    pair, tail, load = AMP_VARIANTS[CHOSEN_AMP]
    pnp_area = 9 * 3.4 * 3.4
    areas = {"core mirror 3 x " + CHOSEN_MIR: 3 * m["area"], "amp pair+load+tail": 2 * _area(pair) + 2 * _area(load)
             + 2 * _area(tail), "pnp 3x3 (emitters)": pnp_area, "resistor array (banba estimate)": d["res_area_um2"]}
    a_tot = sum(areas.values())
    mir_out_pct = 3 * math.sqrt(2) * m["s_i"] * 100    # output vs core (10 uA mirrors not benched here)
    return dict(mf=mf, s_mir_v=s_mir_v, s_res=s_res, s_pnp=s_pnp, target=target, room=room, gain=gain,
                vos_allowed_3s=vos_allowed_3s, cm=cm, cm_small=cm_small, line=line, line128=line128,
                psrr_dc=psrr_dc, psrr_1m=psrr_1m, noise=noise, noise_terms=nz, areas=areas, a_tot=a_tot,
                spread_mirror_pct=300 * s_mir_v / vref, vref=vref, mir_out_pct=mir_out_pct)


def report(res: dict | None = None) -> str:
    res = res or analyse()
    d, mc, nz, b = res["design"], res["mc"], res["nz"], res["budget"]
    vref = b["vref"]
    pct = lambda v: f"{300 * v / vref:.2f}"  # noqa: E731
    L = ["## Budgets (tt, 27 C, VDD 1.2 V unless stated)", ""]
    if d.get("fallback"):
        L += ["**Core design: FALLBACK dict (banba.py was not importable).**", ""]
    L += [f"Core: R1 {d['R1']/1e3:.1f} k, R2 {d['R2']/1e3:.0f} k, R3 {d['R3']/1e3:.0f} k, I_unit "
          f"{d['I_unit']*1e6:.2f} uA, pnp current {d['I_ptat']*1e6:.2f} uA; amp inputs on a tap k = {b['k_tap']:.2f} "
          f"of R2, {b['pair']} pair.", "",
          f"### Measured mismatch (tt_mm, {mc['n']} samples, one device each)", "",
          f"- sigma V_GS lvt pair device {hd.SIZES.pair_lvt}: {mc['vgs_lvt_sigma']*1e3:.2f} mV "
          f"(A_VT = {mc['vgs_lvt_sigma']*1e3*math.sqrt(_area(hd.SIZES.pair_lvt)):.1f} mV um; kit card 5.46)",
          f"- sigma V_GS native pair device {hd.SIZES.pair_nat}: {mc['vgs_nat_sigma']*1e3:.2f} mV "
          f"(A_VT = {mc['vgs_nat_sigma']*1e3*math.sqrt(_area(hd.SIZES.pair_nat)):.1f} mV um)",
          f"- sigma V_SG amp load {hd.SIZES.load}: {mc['vsg_load_sigma']*1e3:.2f} mV; core mirror "
          f"{hd.SIZES.mirror}: {mc['vsg_mirror_sigma']*1e3:.2f} mV (A_VT "
          f"{mc['vsg_mirror_sigma']*1e3*math.sqrt(_area(hd.SIZES.mirror)):.1f} mV um; kit card 10.9) "
          f"-> current {100*b['s_mir']:.2f} % per device at gm/Id {b['gmid_m']:.1f}/V",
          f"- sigma V_BE of the 1x pnp: {mc['vbe_sigma']*1e6:.0f} uV",
          f"- sigma R/R of one xhigh_po 0.35 x {mc['strip_l']:.2f} um strip: {100*mc['r_strip_rel_sigma']:.2f} % "
          f"(kit card 4.64 %/sqrt(W L) = {4.64/math.sqrt(0.35*mc['strip_l']):.2f} %); R1/R2/R3 of "
          f"{d.get('n1')}/{d.get('n2')}/{d.get('n3')} strips: " + "/".join(f"{100*x:.2f}" for x in b['s_r']) + " %",
          "", "### Vref 3-sigma spread (quadrature sum)", "",
          f"Sensitivities from the direct solve: dVref/dVos = {b['sens']['vos']:.2f} (hand "
          f"R3/(k R1)(1 + R1/R2 + V_T/(R2 I_Q)) = {offset_gain_hand(d, b['k_tap']):.2f}); "
          f"dVref/d(mirror B) = {b['sens']['d_mir_b']*1e3:.1f} mV per unit; dVref/dR1 = {b['sens']['d_r1']*1e3:.0f} mV, "
          f"dR3 {b['sens']['d_r3']*1e3:.0f} mV per unit.", "",
          "| source | 1 sigma (mV) | 3 sigma (% of Vref) |", "|---|---|---|"]
    for k, v in b["contrib"].items():
        L.append(f"| {k} | {v*1e3:.2f} | {pct(v)} |")
    L.append(f"| **total (RSS)** | {b['total_1s']*1e3:.2f} | **{b['total_3s_pct']:.2f}** |")
    L += ["", f"Amp offset sigma {b['s_vos']*1e3:.2f} mV (pair sqrt2*sigma_pair (+) sqrt2*sigma_load, load referred 1:1 "
          "in weak inversion).", "",
          "Areas (um^2) now -> needed to meet +-2 % at 3 sigma with the least total area (Pelgrom scaling):", ""]
    for g, a in b["areas_now"].items():
        need = b["areas_need"].get(g)
        L.append(f"- {g}: {a:.0f} -> {need:.0f}" if need else f"- {g}: {a:.0f} -> (no room)")
    tot_need = sum(b["areas_need"].values()) if b["areas_need"] else float("nan")
    L += [f"- total needed {tot_need:.0f} um^2 = {100*tot_need/AREA_LIMIT_UM2:.0f} % of 0.04 mm^2 (devices only; "
          "layout overhead about x2)", "",
          "### Noise at 1 kHz (Vref)", "",
          f"Device benches: pair input noise {b['pair']} {nz['vn_'+b['pair']]*1e9:.0f} nV/rtHz, load "
          f"{nz['vn_load']*1e9:.0f} nV/rtHz; mirror drain noise {nz['in_mirror']*1e12:.2f} pA/rtHz.", ""]
    for k, v in b["noise"].items():
        L.append(f"- {k}: {v*1e9:.0f} nV/rtHz")
    L += [f"- **total {b['noise_total']*1e9:.0f} nV/rtHz** (limit 1000)", "",
          "### PSRR (estimate)", "",
          f"- DC: output PMOS g_ds {b['gds_out']*1e9:.0f} nS into R3 plus 20 % g_ds mismatch of A/B: "
          f"**{b['psrr_dc_db']:.0f} dB** (limit 50)",
          f"- 1 MHz: g_ds + j w C_db of the output PMOS into R3 || C_ref ({b['c_ref']*1e12:.0f} pF), plus the gate "
          f"tracking error g_ds,n2/g_m,p2 of the PMOS-output second stage: **{b['psrr_1m_db']:.0f} dB** (limit 20)",
          "", "### Loops", ""]
    c, s = b["loops"]["core"], b["loops"]["sink"]
    L += [f"- Core: gm1 {c['gm1']*1e6:.1f} uS, gm2 {c['gm2']*1e6:.1f} uS, beta = gm_mir (Z_B - Z_A) k = {c['beta']:.2f} "
          f"(Z_A {c['za']/1e3:.0f} k, Z_B {c['zb']/1e3:.0f} k); p2 = gm2/C_gates = {c['p2']/1e3:.0f} kHz, node pole "
          f"{c['p_node']/1e3:.0f} kHz; for PM 62 deg (nulling resistor on Cc) f_u = {c['f_u']/1e3:.0f} kHz -> "
          f"Cc = beta gm1/(2 pi f_u) = {c['cc']*1e12:.2f} pF; A0 ~ {c['a0_db']:.0f} dB.",
          f"- Sink: loop = PI amp x gm_s/(s C_in), C_in {s['c_in']*1e12:.0f} pF assumed; gm_s {s['gm_s_min']*1e6:.0f} uS "
          f"(1 uA standing) .. {s['gm_s_max']*1e3:.2f} mS (300 uA), ratio {s['ratio']:.0f}; amp pole at the sink gate "
          f"{s['p2s']/1e3:.0f} kHz; with f_c(max) = p2/4 = {s['fc_max']/1e3:.0f} kHz and the PI zero at "
          f"{s['fz']:.1f} Hz: PM {s['pm_min']:.0f} deg at 1 uA, {s['pm_max']:.0f} deg at 300 uA; f_c at 1 uA "
          f"{s['fc_min']:.0f} Hz (slow).", "",
          "### Core current", "",
          f"3 branches x {d['I_unit']*1e6:.2f} uA + amp {hd.SIZES.i_tail*1e6:g} + {hd.SIZES.i_2*1e6:g} uA + start-up 0.2 uA = "
          f"**{b['i_core']*1e6:.2f} uA** (limit 10).", "", "### Summary", ""]
    L += summary(b)
    return "\n".join(L) + "\n"


def summary(b: dict) -> list[str]:
    out = []
    tot_need = sum(b["areas_need"].values()) if b["areas_need"] else float("inf")
    if b["total_3s_pct"] <= 2:
        out.append(f"- Vref spread: {b['total_3s_pct']:.2f} % at 3 sigma with the present sizes: met.")
    elif tot_need < 0.5 * AREA_LIMIT_UM2:
        out.append(f"- Vref spread: {b['total_3s_pct']:.2f} % now; met with {tot_need:.0f} um^2 of matched devices "
                   f"({100*tot_need/AREA_LIMIT_UM2:.0f} % of the tile): keep +-2 %, grow the devices.")
    else:
        out.append(f"- Vref spread: {b['total_3s_pct']:.2f} % now; meeting +-2 % needs {tot_need:.0f} um^2, more than "
                   "half the tile: candidate for revision.")
    out.append(f"- Noise {b['noise_total']*1e9:.0f} nV/rtHz vs 1000: {'met' if b['noise_total'] < 1e-6 else 'NOT met'}.")
    out.append(f"- PSRR {b['psrr_dc_db']:.0f} dB DC / {b['psrr_1m_db']:.0f} dB at 1 MHz vs 50/20: "
               f"{'met' if b['psrr_dc_db'] >= 50 and b['psrr_1m_db'] >= 20 else 'NOT met by this estimate'}.")
    s = b["loops"]["sink"]
    out.append(f"- Loops: core PM 62 deg by construction (Cc {b['loops']['core']['cc']*1e12:.2f} pF); sink PM "
               f"{min(s['pm_min'], s['pm_max']):.0f} deg worst with a PI zero and a 1 uA standing current.")
    out.append(f"- Core current {b['i_core']*1e6:.2f} uA vs 10: {'met' if b['i_core'] <= 10e-6 else 'NOT met'}.")
    return out


if __name__ == "__main__":
    print(report())
    print(final_report())


def final_report(fa: dict | None = None) -> str:
    """Per-row verdict table from the final benches (all numbers measured/solved above)."""
    fa = fa or final_analysis()
    v = verdicts(fa)
    b, d = fa["base"]["budget"], fa["base"]["design"]
    zero = [c for c in fa["corners"] if fa["core"][c]["m256"]["op"][(hd.T_COLD, 1.0)]["vref"] < 0.3]
    line = max(fa["core"][c]["m256"]["line_mv_per_v"] for c in fa["corners"] if c not in zero)
    res_scale = (v["s_res"] / 1.6e-3) ** 2
    cm0, cmr = v["cm"]["m256"], v["cm"]["m256_rs"]
    L = ["## Final budget verdicts (benches: real pfet_01v8_lvt mirrors, kit pnps, ideal amp; 5 corners)", "",
         f"- Mirror sensitivity (direct solve): Vref error = {v['mf']['o']:.2f} o + {v['mf']['a']:.2f} a "
         f"{v['mf']['b']:+.2f} b -> sigma_Vref/Vref = {v['mf']['rss']:.2f} sigma_dev (lead: 1.92).",
         "- Mirror MC (tt_mm, direct): " + ", ".join(f"{n} {100*x['s_i']:.2f} % (A_VT {x['avt_mv_um']:.1f} mV um)"
                                                     for n, x in fa["mm"].items()) + ".",
         f"- Resistors at the present strips: {v['s_res']*1e3:.1f} mV 1 sigma (target {v['target']*1e3:.2f} mV in all): "
         f"strip area must grow ~{res_scale:.0f}x to reach 1.6 mV.",
         f"- Allocation: mirror {CHOSEN_MIR} {v['s_mir_v']*1e3:.2f} mV, resistors 1.6 mV, pnp {v['s_pnp']*1e3:.2f} mV -> "
         f"amp offset gain {v['gain']:.2f}; allowed op-amp offset "
         f"+-{3*math.sqrt(max(v['target']**2 - v['s_mir_v']**2 - 1.6e-3**2 - v['s_pnp']**2, 0))/v['gain']*1e3:.2f} mV (3 sigma).",
         f"- CM window (5T stage bench, VDD 1.0): pair 80x20 + tail 40x4, inputs on the emitters: low-side margin "
         f"{cm0['lo']*1e3:.0f} mV, high-side {cm0['hi']*1e3:.0f} mV (cold, sf: PMOS load V_SG); with Rs "
         f"({RS_SHIFT*1e3:.0f} mV): {cmr['lo']*1e3:.0f} / {cmr['hi']*1e3:.0f} mV and mirror V_SD at -40 C "
         f"{cmr['vsd_cold']*1e3:.0f} mV. Pair 10x10: {v['cm_small']['lo']*1e3:.0f} / {v['cm_small']['hi']*1e3:.0f} mV. "
         "Lower-V_SG loads: see the load table below (window opens, offset and 125 C gain do not follow).",
         (f"- Bench caveat: at {', '.join(zero)} -40 C 1.0 V the {CHOSEN_MIR} core op landed in the zero-current state "
          "(needs a start-up; excluded from line regulation)." if zero else ""), "",
         "| row | limit | figure | verdict |", "|---|---|---|---|"]
    sp = 300 * math.sqrt(v["s_mir_v"] ** 2 + v["s_res"] ** 2 + v["s_pnp"] ** 2) / v["vref"]
    rows = [
        ("Vref spread", "+-2 % 3s", f"{sp:.1f} % now; mirror alone {v['spread_mirror_pct']:.2f} %",
         f"at risk: met only with mirror {CHOSEN_MIR} and ~{res_scale:.0f}x resistor area (resistors dominate)"),
        ("TC", "60 ppm/C", f"{d['tc_pred_ppm']:.1f} ppm/C (banba hand design)", "met by the banba R2/R1 ratio (hand)"),
        ("line regulation", "5 mV/V", f"{line:.1f} mV/V worst ({CHOSEN_MIR}); 128x8 {v['line128']:.1f}",
         "at risk: core g_ds at V_SD 0.2 V (-40 C); cascode not yet demonstrated"),
        ("PSRR DC", "50 dB", f"{v['psrr_dc']:.0f} dB worst corner", "met by sizing 256x16 (ideal-amp bench)"),
        ("PSRR 1 MHz", "20 dB", f"{v['psrr_1m']:.1f} dB worst, no C_ref", "met by sizing 256x16 (gates follow VDD)"),
        ("noise 1 kHz", "1 uV/rtHz", f"{v['noise']*1e6:.1f} uV/rtHz (amp x {v['gain']:.1f} dominates)",
         "at risk: amp input noise must be < ~0.2 uV/rtHz (larger pair/load)"),
        ("core current", "10 uA", f"{b['i_core']*1e6:.2f} uA", "met by I_unit 2 uA"),
        ("mirror error", "+-5 % 3s, 0.2 V", f"{v['mir_out_pct']:.1f} % (core cell, output vs branch)",
         "met by sizing 256x16 for the core; 10 uA output mirrors not benched"),
        ("phase margin", "55 deg", f"core 62 deg by Cc {b['loops']['core']['cc']*1e12:.2f} pF; sink "
         f"{min(b['loops']['sink']['pm_min'], b['loops']['sink']['pm_max']):.0f} deg (hand)", "at risk: hand estimates only"),
        ("area", "0.04 mm2", f"{v['a_tot']:.0f} um2 devices now (+resistor growth)",
         "at risk: ~50 % of the tile in matched devices before overhead"),
    ]
    for r in rows:
        L.append("| " + " | ".join(r) + " |")
    allowed = 3 * math.sqrt(max(v['target']**2 - v['s_mir_v']**2 - 1.6e-3**2 - v['s_pnp']**2, 0)) / v['gain']
    if "load" in fa:
        L += load_report(fa["load"], fa["load_ss"], allowed)
    L += ["", "No revision: no row is shown impossible within 0.04 mm2 and 10 uA; the CM window at sf -40 C "
          "opens with a wide short load (load table), but no benched diode-connected load also keeps the offset "
          "budget and the first-stage gain at 125 C: the first-stage load scheme (not its size) is the open item."]
    return "\n".join(x for x in L if x is not None) + "\n"
