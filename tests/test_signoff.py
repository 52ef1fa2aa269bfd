"""Sign-off of the start-up cell's layout with the real tools, and the planted layout faults.

The layout is built, checked and extracted once per session (tests/conftest.py, before the characterisation
tests, so that the extracted view is characterised in the same run).  The
unmodified layout must pass both DRC decks (Magic drc(full) and the kit's KLayout deck) and LVS (netgen,
with W/L compared), and its extraction must load in ngspice; these verdicts are recorded in
build/flow/startup/ like `make drc|lvs|pex BLOCK=startup` would.  Each planted fault edits a copy of the
layout in tmp_path (dovetail.flow.plant, flow/magic_fault.tcl), following the marks file that the layout
script writes beside the .mag, and must be caught by the check named in spec/faults.toml; their verdicts
are never recorded.  Faults:
  1. MK's gate opened (the `cut mk_gate` box erased)                  -> LVS: netlists do not match
  2. VREF shorted to PG (the `short vref_pg` box painted)             -> LVS fails
  3. VREF's pin label moved onto net KX (the `net KX` box)            -> LVS: pins fail to match
  4. MS's W x1.015 (past netgen's 1 % tolerance in the kit's setup)   -> LVS: property error only;
     W x1.005 (within it)                                             -> LVS clean
  5. two met1 rectangles 0.135 um apart (met1 spacing 0.14 um)        -> both DRC decks fail on met1
     spacing and nothing else; the same at exactly 0.14 um            -> both decks clean
"""
import re
import subprocess
import sys

import pytest

from dovetail import BUILD, ROOT, flow
from dovetail.netlist import block_netlist

BLOCK = "startup"


@pytest.fixture(scope="module")
def built(signed_off):
    """The sign-off of the session (tests/conftest.py: layout, DRC, LVS, PEX of the start-up, once)."""
    lay = BUILD / "layout" / BLOCK
    return {"dir": lay, "marks": flow.read_marks(lay / f"{BLOCK}.marks"), **signed_off[BLOCK]}


def _copy(built, tmp_path, name):
    return flow.copy_layout(built["dir"], tmp_path / name)


def _lvs(block_dir, tmp_path, name):
    return flow.lvs(BLOCK, layout_dir=block_dir, out_dir=tmp_path / f"{name}_lvs", record=False)


# ----------------------------------------------------------------------------------------- sign-off

def test_marks_complete(built):
    m = built["marks"]
    pins = sorted(x["name"] for x in m if x["kind"] == "pin")
    sch_ports = flow.subckt_ports(block_netlist(BLOCK).read_text(), BLOCK)
    assert pins == sorted(sch_ports)
    for kind, name in (("cut", "mk_gate"), ("short", "vref_pg"), ("net", "KX")):
        flow.mark(m, kind, name)


def test_drc_clean(built):
    r = built["drc"]
    print(r.line())
    assert r.ok, r.reason
    assert r.data["magic"]["total"] == 0 and r.data["klayout"]["total"] == 0
    assert r.data["klayout"]["categories"] > 0          # the deck ran its rules
    assert (BUILD / "flow" / BLOCK / "drc.json").is_file()


def test_lvs_clean(built):
    r = built["lvs"]
    print(r.line())
    assert r.ok, r.reason
    v = r.data["verdict"]
    assert v["final"] == "Circuits match uniquely." and not v["property_errors"] and not v["black_boxes"]
    # sizes were compared: every MOS of the layout netlist carries w and l
    lay = open(r.data["layout_netlist"]).read()
    mos = []
    for line in lay.splitlines():
        toks = line.split()
        if toks and toks[0].startswith("X"):
            model = [t for t in toks[1:] if "=" not in t][-1]
            if flow._kit_cell(model) and re.search(r"[np]fet", model):
                mos.append(line)
    assert mos and all(re.search(r"\bw=", l) and re.search(r"\bl=", l) for l in mos)


def test_pex_loads_in_ngspice(built):
    r = built["pex"]
    assert r is not None, "no extraction: LVS was not clean"
    print(r.line())
    assert r.ok, r.reason
    sch = block_netlist(BLOCK).read_text()
    ports = flow.subckt_ports(sch, BLOCK)
    text = open(r.data["rc"]).read()
    assert flow.subckt_ports(text, BLOCK) == ports
    # as many kit devices of each kind as the schematic draws (xschem names the model without nothing else)
    want: dict = {}
    for line in sch.splitlines():
        m = re.match(r"^X\S+\s.*?\b(sky130_fd_pr__\w+)\b", line)
        if m:
            want[m.group(1)] = want.get(m.group(1), 0) + 1
    got = r.data["rc_census"]["devices"]
    assert {k: got.get(k, 0) for k in want} == want, (got, want)
    assert r.data["rc_census"]["resistors"] > 0 and r.data["rc_census"]["capacitors"] > 0
    assert r.data["check"]["supply_current"] == pytest.approx(r.data["check_c"]["supply_current"], rel=0.05, abs=1e-12)


def test_cli_lvs_exit_code(built):
    p = subprocess.run([sys.executable, "-m", "dovetail.flow", "lvs", "--block", BLOCK], cwd=ROOT,
                       capture_output=True, text=True, timeout=flow.HANG_GUARD)
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(rf"^lvs {BLOCK}: PASS", p.stdout, re.M)


# ----------------------------------------------------------------------------------------- faults

def test_fault_mk_gate_open(built, tmp_path):
    m = flow.mark(built["marks"], "cut", "mk_gate")
    d = _copy(built, tmp_path, "gate_open")
    flow.plant(BLOCK, d, [("erase", m["layer"], *m["box"])])
    r = _lvs(d, tmp_path, "gate_open")
    print(r.line())
    assert not r.ok
    assert r.data["verdict"]["final"] not in (None, "Circuits match uniquely.")


def test_fault_vref_pg_short(built, tmp_path):
    m = flow.mark(built["marks"], "short", "vref_pg")
    d = _copy(built, tmp_path, "short")
    flow.plant(BLOCK, d, [("paint", m["layer"], *m["box"])])
    r = _lvs(d, tmp_path, "short")
    print(r.line())
    assert not r.ok
    v = r.data["verdict"]
    assert v["pins_failed"] or v["final"] != "Circuits match uniquely."


def test_fault_label_moved(built, tmp_path):
    m = flow.mark(built["marks"], "net", "KX")
    d = _copy(built, tmp_path, "label")
    flow.plant(BLOCK, d, [("relabel", "VREF", m["layer"], *m["box"])])
    r = _lvs(d, tmp_path, "label")
    print(r.line())
    assert not r.ok
    assert r.data["verdict"]["pins_failed"], r.reason


def _ms_width(built, tmp_path, name, factor):
    d = _copy(built, tmp_path, name)
    info = flow.plant(BLOCK, d, [("scale", "MS", "w", factor, 0.005)])
    (inst, key, old, new), = info["scaled"]
    r = _lvs(d, tmp_path, name)
    print(f"MS w {old} -> {new} (x{new / old:.4f}): {r.line()}")
    lay = open(r.data["layout_netlist"]).read()
    assert re.search(rf"\bw={new:g}\b", lay), f"w={new:g} not in the extracted layout"
    return old, new, r


def test_fault_ms_width(built, tmp_path):
    """Past the tolerance the only difference is the property: the circuits still match uniquely, with
    the pins, and a W property error is reported; within it LVS is clean."""
    old, new, r = _ms_width(built, tmp_path, "w_past", 1.015)
    assert new / old > 1.01
    v = r.data["verdict"]
    assert not r.ok
    assert v["final"] == "Circuits match uniquely." and not v["pins_failed"] and not v["black_boxes"]
    assert v["property_errors"] and all(p.startswith("w ") for p in v["property_errors"]), v["property_errors"]
    old, new, r = _ms_width(built, tmp_path, "w_within", 1.005)
    assert 1.0 < new / old < 1.01
    assert r.ok, r.reason


@pytest.mark.parametrize("gap, caught", [(0.135, True), (0.14, False)])
def test_fault_met1_spacing(built, tmp_path, gap, caught):
    d = _copy(built, tmp_path, f"gap{gap}")
    info = flow.plant(BLOCK, d, [("pair", "met1", gap, 1.0, 1.0, 2.0)])
    (x1, y1, x2, y2, x3, y3, x4, y4), = info["pairs"]
    assert x3 - x2 == pytest.approx(gap, abs=1e-6)
    r = flow.drc(BLOCK, layout_dir=d, out_dir=tmp_path / f"gap{gap}_drc", record=False)
    print(r.line())
    magic, klayout = r.data["magic"]["rules"], r.data["klayout"]["rules"]
    if caught:
        assert not r.ok
        assert magic and all("met1.2" in why for why in magic), magic
        assert set(klayout) == {"m1.2"}, klayout
    else:
        assert r.ok, r.reason
        assert magic == {} and klayout == {}
