"""Milestone hand analysis (c): headroom of the bias tile at VDD = 1.0 V, -40 C, on every corner.

One ngspice deck per corner (one kit load) measures, with small device benches:

* pnp_05v5 (1x) V_BE at the core's pnp current, at -40 C and at 125 C;
* pfet_01v8_lvt core-mirror candidates: V_SG at the branch current, model vdsat, gm/Id, and the
  output conductance of a replica at V_SD = VDD - Vref (used by the PSRR estimate in budgets.py);
* the op-amp: NMOS input pair (nfet_01v8_lvt and nfet_03v3_nvt) V_GS at I_tail/2 with the body on
  substrate and the source where the pair really sits, the PMOS mirror load V_SG, the saturation
  voltages of the tail and of the second stage (PMOS common source + NMOS current sink);
* the output mirrors (nfet/pfet_01v8_lvt at 10 uA) and the photocurrent sink (nfet_01v8_lvt at 300 uA,
  gate driven by an ideal servo holding its drain at the set point).

Saturation voltages are measured, not taken from the model's vdsat (which is not meaningful in weak
inversion): a replica of each device shares the gate of its diode-connected reference and its drain is
swept 0..0.5 V; V_DS,sat is the lowest V_DS at which the replica carries 95 % of its saturation line
I(0.5 V) - g_ds*(0.5 V - V_DS) (g_ds from the last 20 mV), so channel-length modulation is not
counted as lost saturation.

From these, `derive` builds the amplifier's input common-mode range (NMOS pair, PMOS mirror load, NMOS
tail), the output swing of the two-stage amp, the swing the core needs (VDD - V_SG of the mirror), the
core mirror's own V_SD margin, and the allowed range of the input tap on R2 (inputs at k*V_BE, k <= 1)
for each input-pair type over -40..125 C; `conclude` picks the topology.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from ..kit import CORNERS, model_header
from ..sim import run_deck, SimError

VDD_MIN = 1.0
T_COLD = -40.0
T_HOT = 125.0
K_B, Q_E = 1.380649e-23, 1.602176634e-19


def vt(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


# ---------------------------------------------------------------- core design (from banba.py)
def _fallback_design() -> dict:
    """FALLBACK ONLY, used while dovetail/analysis/banba.py is missing: a plausible Banba core.

    I_unit 2 uA per branch, half of it PTAT (R1 = VT ln8 / 1 uA), R2 for zero TC with
    dV_BE/dT = -1.75 mV/K, R3 for Vref = 0.5 V.
    """
    T0 = 300.15
    VT0 = K_B * T0 / Q_E
    n = 8
    i_ptat = 1e-6
    R1 = VT0 * math.log(n) / i_ptat
    dvbe = -1.75e-3
    R2 = R1 * (-dvbe) / (K_B / Q_E * math.log(n))
    vbe = 0.65
    I = i_ptat + vbe / R2
    R3 = 0.5 / I
    return dict(T0=T0, I_unit=I, I_ptat=i_ptat, R1=R1, R2=R2, R3=R3, vref=0.5, vbe=vbe, dvbe_dT=dvbe,
                n_ratio=n, fallback=True)


def core_design() -> dict:
    """banba.design() when it exists (the real interface), else the marked fallback."""
    try:
        from . import banba  # noqa: WPS433 (sibling module, imported where it is used)
    except ImportError:
        return _fallback_design()
    d = dict(banba.design())
    d.setdefault("n_ratio", 8)
    d.setdefault("vref", 0.5)
    T0 = d.get("T0", 300.15)
    if T0 < 200:  # given in Celsius
        T0 += 273.15
    if "I_ptat" not in d and "I_q1" in d:
        d["I_ptat"] = float(d["I_q1"])
    if "I_ptat" not in d:
        d["I_ptat"] = K_B * T0 / Q_E * math.log(d["n_ratio"]) / d["R1"]
    d["fallback"] = False
    return d


# ---------------------------------------------------------------- sizes (um) and currents
@dataclass
class Sizing:
    """Device sizes in um and amp currents in A; the core currents come from the core design."""
    # (W, L[, n in series]) in um; a series stack of n equal devices acts as one of length n*L
    mirror_cands: tuple = ((8.0, 1.0), (4.0, 1.0, 4), (2.0, 1.0, 16))   # pfet_01v8_lvt core mirror
    mirror_choice: int = 0
    i_tail: float = 1.0e-6          # amp first-stage tail
    i_2: float = 1.5e-6             # amp second stage
    pair_lvt: tuple = (10.0, 10.0)  # nfet_01v8_lvt input pair (W, L)
    pair_nat: tuple = (40.0, 0.9)   # nfet_03v3_nvt input pair (W, L); the model bins stop at L = 0.9
    load: tuple = (16.0, 1.0)        # pfet_01v8_lvt first-stage mirror load
    tail: tuple = (4.0, 4.0)        # nfet_01v8_lvt tail
    n2: tuple = (4.0, 4.0)          # nfet_01v8_lvt second-stage sink
    p2: tuple = (8.0, 1.0)          # pfet_01v8_lvt second-stage common source
    out_n: tuple = (20.0, 2.0)      # nfet_01v8_lvt 10 uA output mirror
    out_p: tuple = (20.0, 1.0)      # pfet_01v8_lvt 10 uA output mirror
    i_out: float = 10e-6
    sink: tuple = (40.0, 1.0)       # nfet_01v8_lvt photocurrent sink
    i_sink: float = 300e-6
    v_set: float = 0.3              # sink input node set point (a divided Vref)
    vcm_lvt: float = 0.60           # where the lvt pair sits for its V_GS bench (tap on R2)
    vcm_nat: float = 0.30           # where the native pair sits

    @property
    def mirror(self):
        return self.mirror_cands[self.mirror_choice]


SIZES = Sizing()

N = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8_lvt"
NAT = "sky130_fd_pr__nfet_03v3_nvt"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def _dev(name, d, g, s, b, model, wl):
    """A kit MOSFET, or a series stack of `wl[2]` equal devices (composite long transistor: the
    pfet_01v8_lvt threshold climbs with L in the kit's long-L bins, stacked L = 1 um devices keep it low)."""
    w, l = wl[0], wl[1]
    n = wl[2] if len(wl) > 2 else 1
    nodes = [d] + [f"{name}_{j}" for j in range(1, n)] + [s]
    return [f"x{name}{'' if j == 0 else '_s' + str(j)} {nodes[j]} {g} {nodes[j + 1]} {b} {model} w={w} l={l}"
            for j in range(n)]


def deck(corner: str, design: dict | None = None, sz: Sizing = SIZES, vdd: float = VDD_MIN,
         mismatch: bool = False) -> str:
    d = design or core_design()
    i_br = d["I_unit"]
    i_q = d["I_ptat"]
    h = sz.i_tail / 2
    L = [f"* headroom benches, corner {corner}", model_header(corner, mismatch).rstrip(),
         f".temp {T_COLD}", f"vdd vdd 0 {vdd}", "vsw sw 0 0.5", "esw psw 0 vdd sw 1",
         # pnp, 1x, at the core pnp current
         f"xq1 0 0 e1 {PNP}", f"iq1 vdd e1 {i_q}"]
    # core mirror candidates: diode at I_branch and at 1.1 I_branch (gm/Id), replica with swept drain
    # (its end point, drain at VDD - 0.5 V = Vref, gives the output conductance)
    for k, wl in enumerate(sz.mirror_cands):
        L += _dev(f"pm{k}", f"mg{k}", f"mg{k}", "vdd", "vdd", P, wl) + [f"ipm{k} mg{k} 0 {i_br}"]
        L += _dev(f"pn{k}", f"mh{k}", f"mh{k}", "vdd", "vdd", P, wl) + [f"ipn{k} mh{k} 0 {1.1 * i_br}"]
        L += _dev(f"ps{k}", f"md{k}", f"mg{k}", "vdd", "vdd", P, wl) + [f"vps{k} md{k} psw 0"]
    # amp: PMOS load diode at I_tail/2; pair devices with source fed by I_tail/2 (and 1.1x), gate at Vcm
    L += _dev("ld", "gl", "gl", "vdd", "vdd", P, sz.load) + [f"ild gl 0 {h}"]
    L += _dev("ld2", "gl2", "gl2", "vdd", "vdd", P, sz.load) + [f"ild2 gl2 0 {h}"]
    for tag, model, wl, vcm in (("l", N, sz.pair_lvt, sz.vcm_lvt), ("n", NAT, sz.pair_nat, sz.vcm_nat)):
        L += _dev(f"i{tag}", "gl", f"vc{tag}", f"s{tag}", "0", model, wl) + [f"vc{tag} vc{tag} 0 {vcm}",
                                                                          f"ii{tag} s{tag} 0 {h}"]
        L += _dev(f"j{tag}", "gl2", f"vc{tag}", f"t{tag}", "0", model, wl) + [f"ij{tag} t{tag} 0 {1.1 * h}"]

    # saturation benches (NMOS: drain at sw; PMOS: drain at VDD - sw)
    def nsat(tag, wl, i):
        return (_dev(f"{tag}r", f"g{tag}", f"g{tag}", "0", "0", N, wl) + [f"i{tag} vdd g{tag} {i}"]
                + _dev(f"{tag}s", f"d{tag}", f"g{tag}", "0", "0", N, wl) + [f"v{tag} sw d{tag} 0"])

    def psat(tag, wl, i):
        return (_dev(f"{tag}r", f"g{tag}", f"g{tag}", "vdd", "vdd", P, wl) + [f"i{tag} g{tag} 0 {i}"]
                + _dev(f"{tag}s", f"d{tag}", f"g{tag}", "vdd", "vdd", P, wl) + [f"v{tag} d{tag} psw 0"])
    L += nsat("tl", sz.tail, sz.i_tail) + nsat("n2", sz.n2, sz.i_2) + psat("p2", sz.p2, sz.i_2)
    L += nsat("on", sz.out_n, sz.i_out) + psat("op", sz.out_p, sz.i_out)
    # photocurrent sink: ideal servo holds the drain at v_set while i_sink flows in
    L += _dev("sk", "dk", "gk", "0", "0", N, sz.sink) + [
        f"isk vdd dk {sz.i_sink}", "bsk gk 0 v = min(max(100 * (v(dk) - v(vsp)), 0), 1.8)", f"vsp vsp 0 {sz.v_set}"]
    sat_tags = ["tl", "n2", "p2", "on", "op"] + [f"ps{k}" for k in range(len(sz.mirror_cands))]
    lg = math.log(1.1)
    C = [".control", "op",
         "let vbe_c = v(e1)", "print vbe_c",
         f"let vgs_lvt_c = {sz.vcm_lvt} - v(sl)", "print vgs_lvt_c",
         f"let vgs_nat_c = {sz.vcm_nat} - v(sn)", "print vgs_nat_c",
         f"let gmid_lvt = {lg} / (v(sl) - v(tl))", "print gmid_lvt",
         f"let gmid_nat = {lg} / (v(sn) - v(tn))", "print gmid_nat",
         "let vsg_load_c = v(vdd) - v(gl)", "print vsg_load_c",
         "let vgs_sink_c = v(gk)", "print vgs_sink_c",
         "let gm_sink = @m.xsk.msky130_fd_pr__nfet_01v8_lvt[gm]", "print gm_sink",
         "let cgg_sink = abs(@m.xsk.msky130_fd_pr__nfet_01v8_lvt[cgg])", "print cgg_sink",
         "let cpi_q = @q.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cpi]", "print cpi_q"]
    for k in range(len(sz.mirror_cands)):
        C += [f"let vsg_m{k}_c = v(vdd) - v(mg{k})", f"print vsg_m{k}_c",
              f"let gmid_m{k} = {lg} / (v(mg{k}) - v(mh{k}))", f"print gmid_m{k}",
              f"let cgg_m{k} = abs(@m.xpm{k}.msky130_fd_pr__pfet_01v8_lvt[cgg])", f"print cgg_m{k}",
              f"let cdb_m{k} = abs(@m.xps{k}.msky130_fd_pr__pfet_01v8_lvt[cdb])", f"print cdb_m{k}"]
    C += ["let gm_p2 = @m.xp2r.msky130_fd_pr__pfet_01v8_lvt[gm]", "print gm_p2",
          "dc vsw 0 0.5 0.01", "let nn = length(sw) - 1"]
    for t in sat_tags:
        C += [f"let gds_{t} = abs(i(v{t})[nn] - i(v{t})[nn - 2]) / (sw[nn] - sw[nn - 2])", f"print gds_{t}",
              f"let r_{t} = abs(i(v{t})) / (abs(i(v{t})[nn]) - gds_{t} * (sw[nn] - sw))",
              "let kk = 0", f"while r_{t}[kk] < 0.95", "let kk = kk + 1", "end",
              f"let vdsat_{t} = sw[kk - 1] + (0.95 - r_{t}[kk - 1]) * 0.01 / (r_{t}[kk] - r_{t}[kk - 1])", f"print vdsat_{t}"]
    C += [f"option temp={T_HOT}", "op",
          "let vbe_h = v(e1)", "print vbe_h",
          f"let vgs_lvt_h = {sz.vcm_lvt} - v(sl)", "print vgs_lvt_h",
          f"let vgs_nat_h = {sz.vcm_nat} - v(sn)", "print vgs_nat_h",
          "let vsg_load_h = v(vdd) - v(gl)", "print vsg_load_h"]
    for k in range(len(sz.mirror_cands)):
        C += [f"let vsg_m{k}_h = v(vdd) - v(mg{k})", f"print vsg_m{k}_h"]
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


def measure_corner(corner: str, design: dict | None = None, sz: Sizing = SIZES, vdd: float = VDD_MIN) -> dict:
    d = design or core_design()
    r = run_deck(deck(corner, d, sz, vdd), f"headroom_{corner}",
                 context=dict(block="core+amp", bench="headroom", corner=corner, vdd=vdd, temp=T_COLD))
    v = dict(r.values)
    for key, val in v.items():
        if not math.isfinite(val):
            raise SimError(f"headroom bench printed a non-finite {key}", r.context, r.log)
    return v


def measure(corners=CORNERS, design: dict | None = None, sz: Sizing = SIZES, vdd: float = VDD_MIN,
            workers: int = 2) -> dict:
    d = design or core_design()
    with ThreadPoolExecutor(max_workers=workers) as ex:
        res = list(ex.map(lambda c: measure_corner(c, d, sz, vdd), corners))
    return dict(zip(corners, res))


# ---------------------------------------------------------------- derivations
def derive(v: dict, sz: Sizing = SIZES, vdd: float = VDD_MIN, design: dict | None = None) -> dict:
    """Margins from one corner's measurements (all in V; positive = works)."""
    d = design or core_design()
    mc = sz.mirror_choice
    out = {}
    # core: PMOS mirror V_SD in the branches whose drains sit at V_BE (the highest node at -40 C)
    out["vbe_cold"], out["vbe_hot"] = v["vbe_c"], v["vbe_h"]
    out["vsg_mirror"] = v[f"vsg_m{mc}_c"]
    out["vdsat_mirror"] = v[f"vdsat_ps{mc}"]
    out["m_mirror_vsd"] = vdd - v["vbe_c"] - v[f"vdsat_ps{mc}"]
    # amp output must reach VDD - V_SG(mirror); second stage swings from vdsat_n2 to VDD - vdsat_p2
    vout_need = vdd - v[f"vsg_m{mc}_c"]
    vout_need_h = vdd - v[f"vsg_m{mc}_h"]
    out["vout_need"] = vout_need
    out["m_out_low"] = min(vout_need, vout_need_h) - v["vdsat_n2"]
    out["m_out_high"] = (vdd - v["vdsat_p2"]) - max(vout_need, vout_need_h)
    # first stage: the second-stage PMOS gate sits at VDD - V_SG(load) (balanced amp)
    for typ in ("lvt", "nat"):
        for t in ("c", "h"):
            vgs = v[f"vgs_{typ}_{t}"]
            vsg_l = v[f"vsg_load_{t}"]
            out[f"cm_min_{typ}_{t}"] = vgs + v["vdsat_tl"]
            # pair stays saturated: V_D - V_S >= vdsat of the pair, taken as the tail's measured
            # 95 % point scaled to 4 V_T (weak inversion: the pair runs at gm/Id near 1/(n V_T))
            vds_pair = 4 * vt(T_COLD if t == "c" else T_HOT)
            out[f"cm_max_{typ}_{t}"] = vdd - vsg_l + vgs - vds_pair
        # inputs at k * V_BE: k*vbe_cold <= cm_max_cold and k*vbe_hot >= cm_min_hot (and the same the
        # other way round); V_BE falls with temperature, so the two ends bound k
        k_lo = max(out[f"cm_min_{typ}_c"] / v["vbe_c"], out[f"cm_min_{typ}_h"] / v["vbe_h"])
        k_hi = min(out[f"cm_max_{typ}_c"] / v["vbe_c"], out[f"cm_max_{typ}_h"] / v["vbe_h"], 1.0)
        out[f"k_lo_{typ}"], out[f"k_hi_{typ}"] = k_lo, k_hi
        # margin at k = 1 (inputs straight on V_BE), worst of the two ends
        out[f"m_cm_{typ}_k1"] = min(out[f"cm_max_{typ}_c"] - v["vbe_c"], v["vbe_h"] - out[f"cm_min_{typ}_h"],
                                    out[f"cm_max_{typ}_h"] - v["vbe_h"], v["vbe_c"] - out[f"cm_min_{typ}_c"])
    # sink: amp output must reach V_GS(300 uA) (it is below VDD - vdsat_p2), set point inside the CMR
    out["vgs_sink"] = v["vgs_sink_c"]
    out["m_sink_out"] = (vdd - v["vdsat_p2"]) - v["vgs_sink_c"]
    out["m_sink_cm_nat"] = min(out["cm_max_nat_c"] - sz.v_set, sz.v_set - out["cm_min_nat_c"],
                               out["cm_max_nat_h"] - sz.v_set, sz.v_set - out["cm_min_nat_h"])
    out["m_sink_cm_lvt"] = min(out["cm_max_lvt_c"] - sz.v_set, sz.v_set - out["cm_min_lvt_c"],
                               out["cm_max_lvt_h"] - sz.v_set, sz.v_set - out["cm_min_lvt_h"])
    # output mirrors: 0.2 V compliance leaves 0.2 - vdsat for the degeneration drop
    out["vdsat_out_n"], out["vdsat_out_p"] = v["vdsat_on"], v["vdsat_op"]
    out["m_deg_n"] = 0.2 - v["vdsat_on"]
    out["m_deg_p"] = 0.2 - v["vdsat_op"]
    return out


def k_window(margins: dict, typ: str) -> tuple[float, float]:
    """Intersection over corners of the allowed tap ratio k (inputs at k*V_BE)."""
    lo = max(m[f"k_lo_{typ}"] for m in margins.values())
    hi = min(m[f"k_hi_{typ}"] for m in margins.values())
    return lo, hi


def conclude(margins: dict) -> dict:
    w = {typ: k_window(margins, typ) for typ in ("lvt", "nat")}
    ok = {typ: w[typ][1] - w[typ][0] for typ in w}
    best = max(ok, key=ok.get)
    worst = lambda key: min(m[key] for m in margins.values())  # noqa: E731
    return dict(k_window=w, k_width=ok, pair=best if ok[best] > 0 else None,
                k_choice=(sum(w[best]) / 2) if ok[best] > 0 else None,
                m_out_low=worst("m_out_low"), m_out_high=worst("m_out_high"),
                m_mirror_vsd=worst("m_mirror_vsd"), m_sink_out=worst("m_sink_out"),
                m_sink_cm_nat=worst("m_sink_cm_nat"), m_sink_cm_lvt=worst("m_sink_cm_lvt"),
                m_deg_n=worst("m_deg_n"), m_deg_p=worst("m_deg_p"),
                m_cm_lvt_k1=worst("m_cm_lvt_k1"), m_cm_nat_k1=worst("m_cm_nat_k1"))


def analyse(corners=CORNERS, design: dict | None = None, sz: Sizing = SIZES) -> dict:
    d = design or core_design()
    meas = measure(corners, d, sz)
    margins = {c: derive(meas[c], sz, VDD_MIN, d) for c in corners}
    return dict(design=d, sizes=sz, meas=meas, margins=margins, conclusion=conclude(margins))


def report(res: dict | None = None) -> str:
    res = res or analyse()
    d, sz, meas, mg, con = res["design"], res["sizes"], res["meas"], res["margins"], res["conclusion"]
    mv = lambda x: f"{1e3 * x:.0f}"  # noqa: E731
    lines = ["## Headroom at VDD = 1.0 V, -40 C (125 C where marked), every corner", ""]
    if d.get("fallback"):
        lines += ["**Core design: FALLBACK dict (banba.py was not importable)**: "
                  f"I_unit {d['I_unit']*1e6:.2f} uA, I_ptat {d['I_ptat']*1e6:.2f} uA.", ""]
    else:
        lines += [f"Core design from banba.design(): I_unit {d['I_unit']*1e6:.2f} uA, "
                  f"pnp current {d['I_ptat']*1e6:.2f} uA.", ""]
    lines += [f"Sizes (um): mirror {sz.mirror}, load {sz.load}, lvt pair {sz.pair_lvt}, native pair {sz.pair_nat}, "
              f"tail {sz.tail}, 2nd stage p {sz.p2} n {sz.n2}; I_tail {sz.i_tail*1e6:g} uA, I_2 {sz.i_2*1e6:g} uA; "
              f"sink {sz.sink} at {sz.i_sink*1e6:g} uA, set point {sz.v_set} V.", "",
              "V_DS,sat = lowest V_DS with 95 % of the saturation-line current (measured replica sweep).", "",
              "| corner | V_BE -40/125 | V_SG mir | Vdsat mir | V_SG load | V_GS lvt/nat (-40) | V_GS lvt/nat (125) "
              "| Vdsat tail/n2/p2 | V_GS sink 300uA |",
              "|---|---|---|---|---|---|---|---|---|"]
    mc = sz.mirror_choice
    for c, v in meas.items():
        lines.append(f"| {c} | {mv(v['vbe_c'])}/{mv(v['vbe_h'])} | {mv(v[f'vsg_m{mc}_c'])} | {mv(v[f'vdsat_ps{mc}'])} "
                     f"| {mv(v['vsg_load_c'])} | {mv(v['vgs_lvt_c'])}/{mv(v['vgs_nat_c'])} "
                     f"| {mv(v['vgs_lvt_h'])}/{mv(v['vgs_nat_h'])} | {mv(v['vdsat_tl'])}/{mv(v['vdsat_n2'])}/"
                     f"{mv(v['vdsat_p2'])} | {mv(v['vgs_sink_c'])} |")
    lines += ["", "Mirror candidates (V_SG at -40 C in mV, gm/Id in 1/V, per corner):", ""]
    for k, wl in enumerate(sz.mirror_cands):
        lines.append(f"- W/L {wl}: " + ", ".join(
            f"{c} {mv(v[f'vsg_m{k}_c'])} mV gm/Id {v[f'gmid_m{k}']:.1f}" for c, v in meas.items()))
    lines += ["", "Margins in mV (positive = works):", "",
              "| corner | mirror V_SD | amp out low | amp out high | CMR lvt [min,max] -40 | CMR nat -40 "
              "| CMR lvt 125 | CMR nat 125 | k lvt | k nat | sink out | deg. room n/p |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, m in mg.items():
        lines.append(
            f"| {c} | {mv(m['m_mirror_vsd'])} | {mv(m['m_out_low'])} | {mv(m['m_out_high'])} "
            f"| {mv(m['cm_min_lvt_c'])},{mv(m['cm_max_lvt_c'])} | {mv(m['cm_min_nat_c'])},{mv(m['cm_max_nat_c'])} "
            f"| {mv(m['cm_min_lvt_h'])},{mv(m['cm_max_lvt_h'])} | {mv(m['cm_min_nat_h'])},{mv(m['cm_max_nat_h'])} "
            f"| {m['k_lo_lvt']:.2f}-{m['k_hi_lvt']:.2f} | {m['k_lo_nat']:.2f}-{m['k_hi_nat']:.2f} "
            f"| {mv(m['m_sink_out'])} | {mv(m['m_deg_n'])}/{mv(m['m_deg_p'])} |")
    w = con["k_window"]
    lines += ["", "### Conclusion", "",
              f"- Inputs straight on V_BE (k = 1): worst CMR margin lvt {mv(con['m_cm_lvt_k1'])} mV, "
              f"native {mv(con['m_cm_nat_k1'])} mV over corners and -40/125 C "
              f"({'works' if max(con['m_cm_lvt_k1'], con['m_cm_nat_k1']) > 0 else 'neither pair works'}).",
              f"- Tap on R2 (inputs at k*V_BE), window common to all corners: lvt k in "
              f"[{w['lvt'][0]:.2f}, {w['lvt'][1]:.2f}], native k in [{w['nat'][0]:.2f}, {w['nat'][1]:.2f}].",
              f"- Chosen: {con['pair'] or 'NONE'} pair" + (f", tap k = {con['k_choice']:.2f}" if con['pair'] else "") + ".",
              f"- Two-stage output (PMOS CS + NMOS sink) covers VDD - V_SG(mirror): worst margins "
              f"{mv(con['m_out_low'])} mV low side, {mv(con['m_out_high'])} mV high side.",
              f"- Core mirror V_SD at the V_BE node (-40 C): worst margin {mv(con['m_mirror_vsd'])} mV.",
              f"- Sink: amp output reaches V_GS(300 uA) with worst margin {mv(con['m_sink_out'])} mV; "
              f"set point {sz.v_set} V inside the CMR: native {mv(con['m_sink_cm_nat'])} mV, "
              f"lvt {mv(con['m_sink_cm_lvt'])} mV.",
              f"- Output mirrors: room for the degeneration drop at 0.2 V compliance: NMOS "
              f"{mv(con['m_deg_n'])} mV, PMOS {mv(con['m_deg_p'])} mV (worst corner)."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(report())
