"""The schematics written from size tables (dovetail.schgen; blocks/core/core_sch.py, blocks/amp/amp_sch.py): the
committed .sch/.sym are the generators' output, the generator joins every pin to the net it names, and the benches
that copy core devices (the amplifier-alone bench's bias lines and load, the pnp noise bench's unit) hold the
core's sizes."""
from __future__ import annotations

import importlib.util
import re
import sys

import pytest

from dovetail import ROOT
from dovetail.netlist import netlist
from dovetail.schgen import Sch, symbol_pins


def _load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT))
    spec.loader.exec_module(mod)
    return mod


CORE = _load(ROOT / "blocks" / "core" / "core_sch.py")
AMP = _load(ROOT / "blocks" / "amp" / "amp_sch.py")
STARTUP = _load(ROOT / "blocks" / "startup" / "startup_sch.py")


def test_committed_schematics_are_the_generators_output():
    """core.sch, amp.sch, amp.sym and startup.sch as committed are what the generators write; a size changed in the table
    (planted) gives another schematic."""
    assert (ROOT / "blocks" / "core" / "core.sch").read_text() == CORE.build().text()
    assert (ROOT / "blocks" / "amp" / "amp.sch").read_text() == AMP.build().text()
    assert (ROOT / "blocks" / "startup" / "startup.sch").read_text() == STARTUP.build().text()
    assert STARTUP.build({"MKZ": (0.42, 8)}).text() != STARTUP.build().text()
    sym = (ROOT / "blocks" / "amp" / "amp.sym").read_text()
    assert AMP.symbol_text(sym) == sym
    assert CORE.build({"MM": (100, 6.5)}).text() != CORE.build().text()


def test_generator_joins_pins_to_their_nets(tmp_path):
    """A small cell written by the generator and netlisted by xschem: every device terminal on the net named, in the
    kit's pin order (MOS d g s b, strips P M B, pnp c b e, MIM c0 c1).  Planted: a swapped drain and source shows."""
    s = Sch([("A", "io"), ("B", "io"), ("VSS", "io")])
    s.mos("nfet_01v8_lvt", "M1", "A", "B", "N1", "VSS", 2, 1)
    s.string("R", 2, "N1", "VSS", model="res_xhigh_po_0p69", L=28)
    s.pnp("Q1", "B", "VSS", "VSS", model="pnp_05v5_W0p68L0p68", m=2)
    s.mim("C1", "A", "VSS", 10, 10)
    cell = tmp_path / "gtest"
    cell.mkdir()
    s.write(cell / "gtest.sch")
    text = netlist(cell / "gtest.sch", outdir=tmp_path / "out", lvs=True, blocks_dir=tmp_path).read_text()
    lines = {l.split()[0]: l.split() for l in text.splitlines() if l[:1] in "XC"}
    assert lines["XM1"][1:5] == ["A", "B", "N1", "VSS"]
    assert lines["XR_0"][1:4] == ["N1", "R_1", "VSS"] and lines["XR_1"][1:4] == ["R_1", "VSS", "VSS"]
    assert lines["XQ1"][1:4] == ["VSS", "VSS", "B"]
    assert lines["XC1"][1:3] == ["A", "VSS"]
    s2 = Sch([("A", "io"), ("B", "io"), ("VSS", "io")])
    s2.mos("nfet_01v8_lvt", "M1", "N1", "B", "A", "VSS", 2, 1)
    assert s2.text() != Sch([("A", "io"), ("B", "io"), ("VSS", "io")]).text()
    with pytest.raises(ValueError, match="pins"):
        s2.device("sky130_fd_pr/nfet_01v8_lvt.sym", "M2", {"D": "A", "G": "B", "S": "VSS"}, "W=1 L=1")
    assert set(symbol_pins("sky130_fd_pr/pnp_05v5.sym")) == {"collector", "base", "emitter"}


def _tb_devices(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(X\S+)\s.*?\s(sky130_fd_pr__\S+)\s+(.*)$", line)
        if m:
            out[m.group(1)] = (m.group(2), dict(re.findall(r"(\w+)=(\S+)", m.group(3))))
    return out


def test_bench_copies_hold_the_core_sizes():
    """The amplifier-alone bench draws the core's NB and PB diodes and the core's load on PG, and the pnp noise bench
    the core's unit: their sizes are the core's size table's (a drifted copy would characterise another circuit)."""
    z = CORE.SIZES
    tb = _tb_devices((ROOT / "blocks" / "amp" / "tb_amp.spice").read_text())
    wl = lambda name: (float(tb[name][1]["W"]), float(tb[name][1]["L"]))  # noqa: E731
    assert wl("XMNB") == tuple(map(float, z["MNB"])) and wl("XMPB") == tuple(map(float, z["MPB"]))
    assert [wl(n) for n in ("XLA", "XLB", "XLO", "XL2")] == [tuple(map(float, z[k])) for k in ("MM", "MM", "MM", "MPN")]
    strips = [d for n, d in tb.items() if n.startswith("XRPB")]
    n_par, n_ser = z["RSPB"]
    assert n_par == 1 and len(strips) == n_ser
    assert all(m == "sky130_fd_pr__" + CORE.UNIT["model"] and float(p["L"]) == CORE.UNIT["L"] for m, p in strips)
    assert float(tb["XCPG"][1]["W"]) == float(tb["XCPG"][1]["L"]) == float(z["CPG"])
    noise = (ROOT / "blocks" / "core" / "tb_pnp_noise.spice").read_text()
    units = re.findall(r"^XQ\S+\s.*sky130_fd_pr__(\S+)\s+m=(\d+)", noise, re.M)
    assert units and {(m, int(k)) for m, k in units} == {(CORE.PNP["model"], CORE.PNP["m"])}, units


def test_amp_bench_bias_is_the_core_op():
    """The amplifier-alone bench's ideal bias currents (into the copies of the core's NB and PB diodes), its output
    level (PG) and its input common mode (node A) are the core's, measured by a core op at tt, 27 C, 1.2 V
    (tb_core_bias.ctl): currents within 3 %, levels within 15 mV.  A copied figure that drifted from the design
    (the unclocked core's 0.261 uA, say) fails."""
    import importlib.util as iu
    from dovetail import blockbench as bb
    from dovetail.harness import run_grid
    spec = iu.spec_from_file_location("core_characterize", ROOT / "blocks" / "core" / "characterize.py")
    core = iu.module_from_spec(spec)
    spec.loader.exec_module(core)
    core.powerup_states(("tt",), vdds=(1.2,))
    b = bb.load("core", "core", outputs=("inb", "ipb", "vpg", "va"), ctl="core_bias",
                nodeset=core._state_at(None, "powerup", core.POWERUP_TEMPS))
    v = run_grid(b, corners=("tt",), vdds=(1.2,), temps=(27.0,), run="core_bias", progress=False).points[0]["values"]
    tb = (ROOT / "blocks" / "amp" / "tb_amp.spice").read_text()
    cur = lambda name: float(re.search(rf"^{name}\s.*\bdc\s+([\d.]+)u", tb, re.M).group(1)) * 1e-6  # noqa: E731
    par = dict(re.findall(r"(vcm|vout)=([\d.]+)", re.search(r"^\.param .*$", tb, re.M).group(0)))
    assert cur("Inb") == pytest.approx(v["inb"], rel=0.03) and cur("Ipb") == pytest.approx(v["ipb"], rel=0.03), v
    assert abs(float(par["vout"]) - v["vpg"]) < 0.015 and abs(float(par["vcm"]) - v["va"]) < 0.015, (par, v)
    assert not 0.261e-6 == pytest.approx(v["inb"], rel=0.03)        # the unclocked core's copy would fail
