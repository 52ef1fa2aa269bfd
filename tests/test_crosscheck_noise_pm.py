"""noise_1k and pm_core, each held against a second simulation by another method at tt, 1.2 V, 27 C.

Both figures come from the core's ac bench (blocks/core/tb_core_ac.ctl, run here as the characterisation runs it: the
op from the op grid's settled state, the xhigh_po copy with the strips' thermal noise, noise=True) through
blocks/core/characterize.py's _post_ac.

noise_1k (uV/rtHz, onoise_spectrum of `noise v(vref) vdd dec 10 100 10k 1` at 1 kHz).  Second method: ngspice's
per-device noise contributions.  A deck of the same circuit from the same state runs the bench's own noise line and
writes the spectral plot with every device's contribution (its pts_per_summary of 1: an onoise vector per device and
per noise source of the device) to an ascii rawfile; at 1 kHz the device totals are summed in power.  The dominant
devices (each at least 0.1 % of the power: about 80 of about 340) must make up the bench's figure within 2 %, and so
must all of them.  The strips' thermal noise is part of it: every xhigh_po strip of the core, its amplifier and the
start-up shows its noise-only twin (dovetail.kit.res_tc_model, README "Resistor temperature coefficient"), and the
twins of the core's and the amplifier's strips contribute (the start-up, off once the core runs, passes no noise to
Vref).  Planted: the sum without the strips falls short of the figure by more than the tolerance (they are about a
third of the power); the deck loaded without noise=True lists no twin and its total lies more than the tolerance
below the figure.

pm_core (the Tian probe at the amplifier's output pin, `*@tian core XAMP out`).  Second method: the loop broken at the
same pin (the pin's node split by dovetail.blockbench.tian_split, as the probe is), in an ac run: a 1e15 H inductor
between the amplifier's output and the mirror-gate net PG keeps the DC loop closed, a 1 F capacitor from an ac source
(1 V) drives PG, and the loop gain is T = -v(return)/v(inject) with the return at the amplifier's output.  The
amplifier's output must see the load it drives in the closed loop, or the second pole is missing (planted below):
it is terminated, through 1 F, by the same net PG of a replica of the circuit (core and start-up, from the same
state) whose own loop is broken the same way, so that the replica's PG presents the load network's impedance.
1e15 H (not 1e9): at the sweep's 10 Hz the replica's loop gain (about 1.5e4) through a 1e9 H break still drives its
PG (planted below: the loop's phase at 10 Hz shows positive feedback).  The broken loop's phase margin must match the
bench's within 2 degrees and its unity-gain frequency within 10 %; the op of both copies is the bench's.  Planted: the
break without the termination (the output unloaded: about 35 degrees and 33 % off), the loop gain read with its sign
flipped (+v(return)/v(inject), 180 degrees off: rejected by measures.loop_metrics as positive feedback), and the
breaks at 1e9 H.

The core's loop is the only one with a figure: the sink (blocks/sink) has no schematic nor bench yet, so its loop has
no probe and no cross-check; a test here fails once the sink gets a bench, so that its loop gets one."""
import dataclasses
import math
import re

import numpy as np
import pytest

from dovetail import characterize
from dovetail import blockbench as bb
from dovetail import measures as M
from dovetail import netlist as netlist_mod
from dovetail.harness import run_grid

POINT = ("tt", 1.2, 27.0)
AT = {"corners": (POINT[0],), "vdds": (POINT[1],), "temps": (POINT[2],), "progress": False}
NOISE_TOL = 0.02        # relative, on the density (uV/rtHz)
DOMINANT = 1e-3         # a device is dominant when its power is at least this share of the total's
PM_TOL_DEG = 2.0
UGF_TOL = 0.10          # relative
F_NOISE = 1e3
L_BREAK = "1e15"        # H
C_BREAK = "1"           # F
SUFFIX = r"(?:1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal|ib|ic|rb|rc|re)"   # a device's sources


@pytest.fixture(scope="module")
def core():
    m = characterize._load_block("core")
    m.powerup_states((POINT[0],), vdds=(POINT[1],))
    (op,) = run_grid(m.op_bench(states=True), run="test_crosscheck_noise_pm_op", **AT).points
    assert m.physical(op["values"]) is None, op
    return m


@pytest.fixture(scope="module")
def bench(core):
    """The ac bench's values at the point (noise_1k, pm, ugf, vref_op), as the characterisation computes them."""
    ac = core.ac_bench()
    assert ac.noise
    (p,) = run_grid(ac, run="test_crosscheck_noise_pm_ac", **AT).points
    v = p["values"]
    assert 0.3 <= v["vref_op"] <= 0.7 and all(math.isfinite(v[k]) for k in ("noise_1k", "pm", "ugf")), v
    return v


# ------------------------------------------------------------------------------------------------ noise_1k

def read_raw(path):
    """An ascii rawfile of one real plot: (plot name, [vector names], array points x vectors)."""
    text = path.read_text()
    head, vals = text.split("Values:\n", 1)
    plot = re.search(r"^Plotname:\s*(.+)$", head, re.M).group(1).strip()
    assert re.search(r"^Flags:\s*real\s*$", head, re.M), head[:400]
    names = [l.split()[1] for l in head.split("Variables:\n", 1)[1].splitlines()
             if len(l.split()) >= 3 and l.split()[0].isdigit()]
    npts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    toks = np.array(vals.split(), dtype=object).reshape(npts, len(names) + 1)
    assert [int(i) for i in toks[:, 0]] == list(range(npts))
    return plot, names, toks[:, 1:].astype(float)


def noise_line(core) -> str:
    (line,) = re.findall(r"^noise v\(vref\) vdd dec .*$", core.ac_bench().measure, re.M)
    return line


def noise_deck(core, raw, noise=True):
    """The ac bench's circuit from the same state, running the bench's own noise line and writing its spectral plot
    (every device's contribution) to `raw`."""
    meas = (f"op\nkeep vref_op = v(vref)\n{noise_line(core)}\nsetplot previous\nset filetype=ascii\nwrite {raw}\n"
            "set filetype=binary\n")
    return dataclasses.replace(core.ac_bench(), measure=meas, outputs=("vref_op",), waves={}, post=None, noise=noise)


def contributions(raw, f=F_NOISE):
    """(total, {device: density}) at f from a spectral noise plot: ngspice's total (onoise_spectrum) and each
    device's total (V/rtHz); a vector named <device>[._]<source> is one source of that device, not a device."""
    plot, names, a = read_raw(raw)
    assert plot == "Noise Spectral Density Curves", plot
    k = np.nonzero(np.isclose(a[:, 0], f, rtol=1e-9))[0]
    assert k.size == 1, a[:, 0]
    v = dict(zip(names, a[k[0]]))
    have = set(names)
    sources = {n: m.group(1) for n in names for m in [re.match(rf"^(.*)[._]{SUFFIX}$", n)] if m and m.group(1) in have}
    devices = {n: v[n] for n in names if n.startswith("onoise") and n != "onoise_spectrum" and n not in sources}
    for d in devices:           # a device's total is its sources' sum in power
        s = [v[n] for n, dd in sources.items() if dd == d]
        assert s and math.isclose(math.sqrt(sum(x * x for x in s)), devices[d], rel_tol=1e-6, abs_tol=1e-30), d
    return v["onoise_spectrum"], devices


def rss(values) -> float:
    return math.sqrt(sum(x * x for x in values))


def strip_paths() -> dict[str, str]:
    """Every xhigh_po strip of the bench, by its instance path as ngspice names it ({path: block}): the core's
    (xdut.*), its amplifier's (xdut.xamp.*) and the start-up's (xsu.*)."""
    out = {}
    core_net = bb.dut_netlist("core", "schematic").read_text()
    subs = {m.group(1).lower(): m.group(0) for m in re.finditer(r"^\.subckt\s+(\S+)\s.*?^\.ends\b", core_net,
                                                                 re.M | re.S | re.I)}
    amps = [l.split()[0].lower() for l in subs["core"].splitlines()
            if l[:1] in "xX" and [t for t in l.split()[1:] if "=" not in t][-1].lower() == "amp"]
    assert amps == ["xamp"], amps
    su = bb.dut_netlist("startup", "schematic").read_text()
    for prefix, body, block in (("xdut", subs["core"], "core"), ("xdut.xamp", subs["amp"], "amp"),
                                ("xsu", su, "startup")):
        for l in body.splitlines():
            if re.match(r"^X\S+\s.*\bsky130_fd_pr__res_xhigh_po_\w+", l, re.I):
                out[f"{prefix}.{l.split()[0].lower()}"] = block
    return out


def twins(devices) -> dict[str, float]:
    """The strips' noise-only twins among the devices: {strip path: density}."""
    out = {}
    for d, x in devices.items():
        m = re.match(r"^onoise_r\.(.+)\.[^.]+\.rnoise$", d)
        if m:
            assert m.group(1) not in out, d
            out[m.group(1)] = x
    return out


def is_strip(device: str) -> bool:
    """A strip's body twin or one of its two heads (the heads are the kit's linear resistors)."""
    return bool(re.match(r"^onoise_r\..+\.(rnoise|rend[12])$", device))


@pytest.fixture(scope="module")
def noise_run(core, tmp_path_factory):
    d = tmp_path_factory.mktemp("xcheck_noise")
    out = {}
    for noise, deck in ((True, noise_deck), (False, without_the_twins)):
        raw = d / f"noise_{noise}.raw"
        (p,) = run_grid(deck(core, raw), run=f"test_crosscheck_noise_{noise}", **AT).points
        out[noise] = {"vref_op": p["values"]["vref_op"], "contrib": contributions(raw)}
    return out


def test_noise_1k_is_the_sum_of_the_device_contributions(bench, noise_run):
    """The bench's noise_1k against the device contributions summed in power at 1 kHz: the dominant ones, and all
    of them, within 2 %; the second deck's op is the bench's."""
    r = noise_run[True]
    assert abs(r["vref_op"] - bench["vref_op"]) < 1e-6, (r["vref_op"], bench["vref_op"])
    fig = bench["noise_1k"]
    total, devices = r["contrib"]
    dominant = {d: x for d, x in devices.items() if x * x >= DOMINANT * total * total}
    s_all, s_dom = rss(devices.values()) * 1e6, rss(dominant.values()) * 1e6
    top = sorted(dominant, key=dominant.get, reverse=True)[:6]
    msg = (fig, s_dom, len(dominant), s_all, len(devices), [(d, round(dominant[d] ** 2 / total ** 2, 4)) for d in top])
    assert abs(s_dom / fig - 1) < NOISE_TOL, msg
    assert abs(s_all / fig - 1) < NOISE_TOL, msg
    assert len(dominant) < len(devices) and s_dom <= s_all, msg


def test_every_strip_carries_its_thermal_noise(noise_run):
    """Every xhigh_po strip of the bench shows its noise-only twin; every twin of the core's and the amplifier's
    strips contributes (more than 1e-6 uV/rtHz) and the start-up's stay below 1e-3 of the largest (it is off)."""
    _total, devices = noise_run[True]["contrib"]
    tw, strips = twins(devices), strip_paths()
    assert set(tw) == set(strips), (sorted(set(strips) - set(tw))[:5], sorted(set(tw) - set(strips))[:5])
    big = max(tw.values())
    for path, block in strips.items():
        if block == "startup":
            assert tw[path] < 1e-3 * big, (path, tw[path])
        else:
            assert tw[path] > 1e-12, (path, tw[path])


def leave_out_the_strips(devices: dict) -> dict:
    """Deliberate test bug: the strips (their body twins and their heads) left out of the device sum."""
    return {d: x for d, x in devices.items() if not is_strip(d)}


def test_sum_without_the_strips_falls_short(bench, noise_run):
    """Planted: the sum without the strips lies more than the tolerance below the figure (the check above fails
    on it); the strips are most of what it lacks."""
    total, devices = noise_run[True]["contrib"]
    short = rss(leave_out_the_strips(devices).values()) * 1e6
    assert short < (1 - NOISE_TOL) * bench["noise_1k"], (short, bench["noise_1k"])
    assert rss(twins(devices).values()) ** 2 > 0.5 * (total ** 2 - (short * 1e-6) ** 2)


def without_the_twins(core, raw):
    """Deliberate test bug: the noise deck loaded without noise=True (the strips' bodies carry no noise)."""
    return noise_deck(core, raw, noise=False)


def test_deck_without_the_twins_is_caught(bench, noise_run):
    """Planted: the deck without the noise copy lists no twin (its strips' bodies give nothing), keeps the heads,
    and its total lies more than the tolerance below the bench's figure."""
    r = noise_run[False]
    total, devices = r["contrib"]
    assert abs(r["vref_op"] - bench["vref_op"]) < 1e-6, r["vref_op"]
    assert twins(devices) == {} and any(is_strip(d) for d in devices)
    assert math.isclose(rss(devices.values()), total, rel_tol=1e-6)
    assert total * 1e6 < (1 - NOISE_TOL) * bench["noise_1k"], (total * 1e6, bench["noise_1k"])


# ------------------------------------------------------------------------------------------------ pm_core

def broken_netlist(view: str, dst) -> str:
    """The core's netlist with its amplifier's output pin split from PG as the Tian probe splits it, the probe's
    sources left out and the driver side brought out as one more port (.subckt core_brk ... PG_tian)."""
    net = bb.dut_netlist("core", view)
    text = bb.tian_split(net.read_text(), "core", "XAMP", "out")
    for probe in ("Vi_tian PG PG_tian dc 0 ac 0\n", "Ii_tian 0 PG dc 0 ac 0\n"):
        assert text.count(probe) == 1, probe
        text = text.replace(probe, "")
    text, n = re.subn(r"^\.subckt core (.*\bVSS CH1N CH2N RT0N RT1N RT2N)\s*$", r".subckt core_brk \1 PG_tian", text,
                      flags=re.M)
    assert n == 1
    dst.write_text(text)
    return str(dst)


XDUT = "Xdut vref pg nb pb a b x gc vdd 0 ch1n ch2n rt0n rt1n rt2n core"


def broken_circuit(workdir, terminated=True, l_break=L_BREAK):
    """circuit(view) of the broken loop: tb_core_ac.spice with its core broken at the amplifier's output, the
    return node `ret`, PG driven through C_BREAK by Vinj; terminated: the return loaded by the replica's PG."""
    cir, _ = bb.bench_files("core", "core_ac")

    def circuit(view):
        text = cir.read_text()
        assert text.count(XDUT) == 1 and "*@tian core XAMP out" in text
        lines = ["Xdut vref pg nb pb a b x gc vdd 0 ch1n ch2n rt0n rt1n rt2n ret core_brk", f"Lbrk ret pg {l_break}",
                 f"Cinj pg inj {C_BREAK}", "Vinj inj 0 dc 0 ac 1"]
        if terminated:
            lines += ["* the replica: the same core and start-up, broken the same way; its PG terminates the return",
                      "* (its clock lines the bench's: held in the same phase)",
                      "Xrep vref_r pg_r nb_r pb_r a_r b_r x_r gc_r vdd 0 ch1n ch2n rt0n rt1n rt2n ret_r core_brk",
                      "CL_r vref_r 0 1p", "Xsu_r vref_r pg_r a_r b_r x_r gc_r nb_r pb_r vdd 0 en_r startup",
                      f"Lbrk_r ret_r pg_r {l_break}", f"Cterm ret pg_r {C_BREAK}"]
        text = text.replace(XDUT, "\n".join(lines)).replace("{DUT}", broken_netlist(view, workdir / "core_brk.spice"))
        return bb.join_duts(text, view)
    return circuit


SHARED = {"vdd", "ch1n", "ch2n", "rt0n", "rt1n", "rt2n"}     # bench nodes the replica shares with the core


def replica_nodeset(core, workdir, replica=True):
    """nodeset(cond): the op grid's state at the point for the core and, with `replica`, the replica (its nodes
    renamed)."""
    def at(cond):
        src = core._state_at(None, "dc")(cond)
        assert src is not None, cond
        out = []
        for l in src.read_text().splitlines():
            m = re.match(r"^\+ v\(([^)]+)\)=(\S+)$", l)
            if not m:
                out.append(l)
                continue
            n, v = m.groups()
            out.append(f"+ v({'ret' if n == 'xdut.pg_tian' else n})={v}")
            if n in SHARED or not replica:          # the supply and the clock lines: the replica's are the core's
                continue
            r = ("ret_r" if n == "xdut.pg_tian" else "xrep." + n[5:] if n.startswith("xdut.")
                 else "xsu_r." + n[4:] if n.startswith("xsu.") else n + "_r")
            out.append(f"+ v({r})={v}")
        f = workdir / "replica.nodeset"
        f.write_text("\n".join(out) + "\n")
        return f
    return at


def broken_loop(core, workdir, terminated=True, l_break=L_BREAK):
    """One ac run of the broken loop (the bench's sweep, 10 Hz..1 GHz, 20 per decade): (values, f, ret, inj)."""
    (sweep,) = set(re.findall(r"^ac dec 20 10 1g$", core.ac_bench().measure, re.M))     # the probe's two runs
    meas = f"op\nkeep vref_op = v(vref)\nkeep vref_rep = {'v(vref_r)' if terminated else 'v(vref)'}\n{sweep}\n"
    got = {}

    def post(cond, w):
        got.update(w)
        return {}
    b = dataclasses.replace(core.ac_bench(), circuit=broken_circuit(workdir, terminated, l_break), measure=meas,
                            outputs=("vref_op", "vref_rep"), nodeset=replica_nodeset(core, workdir, terminated),
                            waves={"ret": "v(ret)", "inj": "v(pg)"}, post=post)
    tag = f"{'term' if terminated else 'open'}_{l_break}"
    (p,) = run_grid(b, run=f"test_crosscheck_loop_{tag}", **AT).points
    f = np.real(got["ret"][0])
    return p["values"], f, got["ret"][1], got["inj"][1]


@pytest.fixture(scope="module")
def loops(core, tmp_path_factory):
    out = {}
    for key, kw in (("terminated", {}), ("open", {"terminated": False}), ("1e9", {"l_break": "1e9"})):
        out[key] = broken_loop(core, tmp_path_factory.mktemp(f"xcheck_loop_{key}"), **kw)
    return out


def test_broken_loop_matches_the_tian_probe(bench, loops):
    """PM within 2 degrees and the unity-gain frequency within 10 % of the bench's, at the bench's op (both copies)."""
    vals, f, ret, inj = loops["terminated"]
    assert abs(vals["vref_op"] - bench["vref_op"]) < 1e-6 and abs(vals["vref_rep"] - bench["vref_op"]) < 1e-6, vals
    m = M.loop_metrics(f, -ret / inj)
    assert abs(m["pm_deg"] - bench["pm"]) < PM_TOL_DEG, (m, bench["pm"], bench["ugf"])
    assert abs(m["ugf_hz"] / bench["ugf"] - 1) < UGF_TOL, (m, bench["pm"], bench["ugf"])
    assert abs(m["dc_gain_db"] - bench["loop_dc_db"]) < 0.5, (m, bench["loop_dc_db"])


def test_unterminated_break_is_caught(bench, loops):
    """Planted (the break without the replica's termination: the amplifier's output drives no load): both its phase
    margin and its unity-gain frequency lie outside the tolerances."""
    _vals, f, ret, inj = loops["open"]
    m = M.loop_metrics(f, -ret / inj)
    assert abs(m["pm_deg"] - bench["pm"]) > PM_TOL_DEG, (m, bench["pm"])
    assert abs(m["ugf_hz"] / bench["ugf"] - 1) > UGF_TOL, (m, bench["ugf"])


def flipped(ret, inj):
    """Deliberate test bug: the loop gain read with its sign flipped, +v(return)/v(inject)."""
    return ret / inj


def test_flipped_sign_is_caught(bench, loops):
    """Planted: the flipped loop gain's phase at the bench's unity-gain frequency is 180 degrees from the true one's
    (its margin off by 180), and measures.loop_metrics rejects it (positive feedback at 10 Hz)."""
    _vals, f, ret, inj = loops["terminated"]
    t, tf = -ret / inj, flipped(ret, inj)
    ph = lambda x: np.interp(math.log10(bench["ugf"]), np.log10(f), np.degrees(np.unwrap(np.angle(x))))  # noqa: E731
    d = (ph(tf) - ph(t)) % 360
    assert abs(d - 180) < 1e-6, d
    with pytest.raises(M.MeasureError, match="positive feedback"):
        M.loop_metrics(f, tf)


def test_break_at_1e9_henry_is_caught(bench, loops):
    """Planted (the breaks at 1e9 H): at 10 Hz the replica's loop still drives its PG through its break: the loop gain
    seen at the return is not the bench's: measures.loop_metrics rejects it (positive feedback at 10 Hz), or the
    figures it gives miss the bench's by more than the cross-check's tolerances (margin, unity-gain frequency or DC
    loop gain within 0.5 dB)."""
    _vals, f, ret, inj = loops["1e9"]
    try:
        m = M.loop_metrics(f, -ret / inj)
    except M.MeasureError as e:
        assert "positive feedback" in str(e)
        return
    assert (abs(m["pm_deg"] - bench["pm"]) > PM_TOL_DEG or abs(m["ugf_hz"] / bench["ugf"] - 1) > UGF_TOL
            or abs(m["dc_gain_db"] - bench["loop_dc_db"]) > 0.5), (m, bench)


def test_sink_loop_has_no_bench_yet():
    """The sink's loop has no cross-check because the sink has no schematic nor bench: this fails once it has one."""
    d = netlist_mod.BLOCKS_DIR / "sink"
    assert d.is_dir() and not list(d.glob("*.sch")) and not list(d.glob("tb_*")), sorted(p.name for p in d.iterdir())
