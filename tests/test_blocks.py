"""Block netlists come from the schematics by command and hold kit devices and our own cells only."""
import re

import pytest

from dovetail import blockbench as bb
from dovetail.netlist import NetlistError, _fix_resistor_m, _pnp_mult, block_netlist

OUR_CELLS = {"core", "amp", "startup"}
DRAWN = ("core", "amp", "startup")


def elements(text):
    text = re.sub(r"\n\+", " ", text)
    return [l.strip() for l in text.splitlines() if l.strip() and l.strip()[0] not in "*.+"]


def foreign_elements(text):
    """Element lines that are neither a kit device (sky130_fd_pr__*) nor one of our cells."""
    bad = []
    for l in elements(text):
        model = [t for t in l.split() if "=" not in t][-1] if l[0] in "xX" else None
        if model is None or not (model.startswith("sky130_fd_pr__") or model in OUR_CELLS):
            bad.append(l)
    return bad


@pytest.mark.parametrize("block", DRAWN)
def test_no_ideal_element(block):
    text = block_netlist(block).read_text()
    assert elements(text), "empty netlist"
    assert foreign_elements(text) == [], block


def test_ideal_scan_can_fail():
    """The same scan catches a vcvs, an ideal source and a foreign subcircuit planted in the core's netlist."""
    text = block_netlist("core").read_text().replace(".ends", "E1 a 0 b 0 10\nV1 b 0 1\nX9 a b idealamp\n.ends", 1)
    assert len(foreign_elements(text)) == 3


def test_core_pins_and_amp_instance():
    text = re.sub(r"\n\+", " ", block_netlist("core").read_text())         # continuation lines joined
    # the clock lines after VSS: the amplifier's chopper (CH1N, CH2N) and the mirror's rotation (RT0N..RT2N)
    assert re.search(r"^\.subckt core VREF PG NB PB A B X GC VDD VSS CH1N CH2N RT0N RT1N RT2N\s*$", text, re.M)
    assert re.search(r"^XAMP\s.*\sCH1N CH2N amp(\s+\w+=\S+)*\s*$", text, re.M), \
        "the core's amplifier is an instance of blocks/amp, its chopper on the core's CH lines"
    assert re.search(r"^\.subckt amp inp inn PB NB out VDD VSS x CH1N CH2N(\s+\w+=\S+)*\s*$", text, re.M)
    # 1:8 pnp as nine equal unit instances (each 16 pnp_05v5_W0p68L0p68 in parallel), the kit's mult = m on each
    units = re.findall(r"^XQ\S*\s.*sky130_fd_pr__pnp_05v5_W0p68L0p68 m=(\d+) mult=(\d+)\s*$", text, re.M)
    assert len(units) == 9 and set(units) == {("16", "16")}, units


def test_resistor_strips_one_size():
    """Every strip of the core is one unit (so that one interdigitated array holds R1, R2a, R2b, R3 and the
    degenerations, and LVS compares every strip), with one exception: R1's strips are SIZES["LR1"] long (the TC's
    fine setting, R2 / R1), the same width, every one of them.  The amplifier instance's degeneration strips are the
    unit too, its nulling resistor one narrower strip.  Sizes with the instance's parameters evaluated."""
    import importlib.util
    from dovetail import ROOT
    sp = importlib.util.spec_from_file_location("core_sch", ROOT / "blocks" / "core" / "core_sch.py")
    core_sch = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(core_sch)
    from dovetail.area import _device_lines, split_line
    strips: dict = {}
    for path, line, _k in _device_lines(block_netlist("core").read_text(), "core"):
        pos, params = split_line(line)
        if "res_xhigh_po" in line:
            cell = "amp" if len(path) > 1 else "core"
            name = pos[0].upper().split("_")[0]
            odd = name == "XRZ" if cell == "amp" else re.fullmatch(r"XR1[A-Z]", name) is not None
            strips.setdefault((cell, odd), set()).add((pos[-1], float(dict((k.lower(), v) for k, v in params)["l"])))
    unit = {("sky130_fd_pr__res_xhigh_po_0p69", 28.0)}
    assert strips[("core", False)] == unit and strips[("amp", False)] == unit, strips
    assert core_sch.SIZES["LR1"] != 28.0       # the exception is one (the strips below are not the unit)
    assert strips[("core", True)] == {("sky130_fd_pr__res_xhigh_po_0p69", core_sch.SIZES["LR1"])}, strips
    sp = importlib.util.spec_from_file_location("amp_sch", ROOT / "blocks" / "amp" / "amp_sch.py")
    amp_sch = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(amp_sch)
    lrz = float(core_sch.AMP.get("LRZ", amp_sch.PARAMS["LRZ"]))      # the core's instance's nulling strip
    assert strips[("amp", True)] == {("sky130_fd_pr__res_xhigh_po_0p35", lrz)}, strips


def test_resistor_m_fix():
    assert _fix_resistor_m("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1 m=1\n", "t") == \
        "XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1\n"
    with pytest.raises(NetlistError):
        _fix_resistor_m("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1 m=2\n", "t")


def test_pnp_mult_added():
    """The LVS-format pnp line gets the kit's mult (mismatch sigma / sqrt(m)); other lines are untouched."""
    assert _pnp_mult("XQ1 0 0 e sky130_fd_pr__pnp_05v5_W0p68L0p68 m=36\nXM1 d g s b x m=2\n") == \
        "XQ1 0 0 e sky130_fd_pr__pnp_05v5_W0p68L0p68 m=36 mult=36\nXM1 d g s b x m=2\n"


def test_tian_split():
    net = ".subckt core VREF PG NB VDD VSS CH1N CH2N\nXAMP B A PG NB PG VDD VSS X CH1N CH2N amp\nXM1 a PG VDD VDD x\n.ends\n"
    out = bb.tian_split(net, "core", "XAMP", "out")
    assert "XAMP B A PG NB PG_tian VDD VSS X CH1N CH2N amp" in out     # only the output pin moves; PB stays on PG
    assert "Vi_tian PG PG_tian dc 0 ac 0" in out and "Ii_tian 0 PG dc 0 ac 0" in out
    assert "XM1 a PG VDD VDD x" in out
    with pytest.raises(Exception):
        bb.tian_split(net, "core", "XNONE", "out")


def test_join_duts_replaces_every_block_name():
    """{DUT:<block>} (a bench that joins blocks) becomes that block's netlist, every occurrence; the
    plain {DUT} is left to the caller."""
    text = ".include {DUT}\n.include {DUT:startup}\n.include {DUT:core}\n* again {DUT:startup}\n"
    out = bb.join_duts(text, "schematic")
    assert "{DUT:" not in out
    assert out.count(str(bb.dut_netlist("startup", "schematic"))) == 2
    assert re.search(r"^\.include \S+/core\.spice$", out, re.M)
    assert out.startswith(".include {DUT}\n")


@pytest.mark.parametrize("name", ["nosuch", "mirrors", "co-re", ""])
def test_join_duts_fails_on_missing_block(name):
    """A name that is not a drawn block (no folder, a folder without a schematic, not a name) is an
    error, never left in the deck for ngspice to report as a missing include."""
    with pytest.raises(bb.SimError, match="not a block"):
        bb.join_duts(f".include {{DUT:{name}}}\n", "schematic")



def test_gate_sources_reach_the_amplifier():
    """The core's gate-sensitivity copy puts a source on every MOS gate of the core and of its amplifier
    instance XAMP (one level of our own cells), named as seen from the bench's instance xdut."""
    text = block_netlist("core").read_text()
    subs = dict(re.findall(r"^\.subckt\s+(\S+)\s.*?$(.*?)^\.ends", text, re.M | re.S))
    mos = {k: len(re.findall(r"^X\S+\s.*sky130_fd_pr__[np]fet_", body, re.M)) for k, body in subs.items()}
    out, devs = bb.gate_sources(text, "core")
    names = [d["device"] for d in devs]
    assert len(names) == mos["core"] + mos["amp"] and mos["amp"] > 0, (mos, len(names))
    assert sum(n.startswith("xdut.xamp.") for n in names) == mos["amp"]
    assert all(d["source"].startswith("v.xdut.") for d in devs)


def test_gate_sources_take_the_instance_sizes():
    """A device sized by the amplifier cell's parameters reports the size of the instance: the core's XAMP values
    (the cell's defaults) and, planted, an instance value that overrides a default, while the other devices keep
    theirs."""
    text = block_netlist("core").read_text()
    _, devs = bb.gate_sources(text, "core")
    size = {d["device"]: (d["w"], d["l"]) for d in devs}
    assert size["xdut.xamp.xm1"] == (12.0, 2.5) and size["xdut.xamp.xmf1"] == (7.9, 3.5)
    assert size["xdut.xmm0"] == (100.0, 6.0) and size["xdut.xmm1"] == (100.0, 6.0) and size["xdut.xmm2"] == (100.0, 6.0)
    planted = re.sub(r"^(XAMP .*?\bamp\b.*?)WPR=12", r"\1WPR=24", text, count=1, flags=re.M)
    assert planted != text
    _, devs2 = bb.gate_sources(planted, "core")
    size2 = {d["device"]: (d["w"], d["l"]) for d in devs2}
    assert size2["xdut.xamp.xm1"] == (24.0, 2.5) and size2["xdut.xamp.xm2"] == (24.0, 2.5)
    assert {k: v for k, v in size2.items() if "xamp.xm1" not in k and "xamp.xm2" not in k} == \
           {k: v for k, v in size.items() if "xamp.xm1" not in k and "xamp.xm2" not in k}


def test_cell_alone_carries_its_parameter_defaults(tmp_path):
    """The amplifier netlisted alone (its own bench, its own LVS) gets the symbol template's defaults on its .subckt
    line, as xschem writes them for the cell inside the core; the pin line below stays as it was.  Planted: a
    symbol without a template leaves the netlist as xschem wrote it."""
    text = block_netlist("amp").read_text()
    head = next(l for l in text.splitlines() if l.startswith(".subckt amp"))
    inside = re.sub(r"\n\+", " ", block_netlist("core").read_text())
    core_head = next(l for l in inside.splitlines() if l.startswith(".subckt amp"))
    assert head.split() == core_head.split() and "WPR=" in head
    assert re.search(r"^\*\.PININFO inp:I inn:I out:O VDD:B VSS:B PB:I NB:I x:O CH1N:I CH2N:I$", text, re.M)
    from dovetail.netlist import _cell_defaults
    bare = tmp_path / "x.sch"
    (tmp_path / "x.sym").write_text('v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n')
    raw = ".subckt x a b\n*.PININFO a:B b:B\n.ends\n"
    assert _cell_defaults(raw, bare) == raw
