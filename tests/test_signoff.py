"""Sign-off of every block with a layout (tests/conftest.py SIGNED_OFF: the start-up and the clock cell) with the
real tools, and the planted layout faults, each on every such block.

The layouts are built, checked and extracted once per session (tests/conftest.py, before the characterisation
tests, so that the extracted views are characterised in the same run).  Each unmodified layout must pass both DRC
decks (Magic drc(full) and the kit's KLayout deck) and LVS (netgen, with W/L compared), and its extraction must load
in ngspice; these verdicts are recorded in build/flow/<block>/ like `make drc|lvs|pex BLOCK=<block>` would.  Every
test that takes the fixture `block` runs once per signed-off block (node ids `test_x[startup...]`,
`test_x[clk...]`; spec/faults.toml names one block's cases as `test_x[clk]`, dovetail.unmet._selected).  Each
planted fault edits a copy of the block's layout in tmp_path (dovetail.flow.plant, flow/magic_fault.tcl), following
the marks file that the layout script writes beside the .mag (the marks each block's faults use: FAULTS below), and
must be caught by the check named in spec/faults.toml; their verdicts are never recorded.  The extraction is checked
at a defined operating point: the flow's own load check for the start-up, the cell at rest (HOLD high, NB biased)
for the clock, whose latches have no one operating point with open inputs (FAULTS[...]["rest"], _at_rest).  Faults, per block:
  1. a net opened (the `cut` mark erased: the start-up's kick MKZ's gate, the clock's RT1N line between its driver
     and the pin)                                                     -> LVS: netlists do not match; and, for the
     start-up, the same copy extracted and re-simulated at sf, 1.0 V, -40 C -> spec: startup_time fails
     (the clock's extracted case, the core's ripple or spread beside the cut clock, is not built here:
     fault_extracted_view is its hook)
  2. two ports shorted (the `short` mark painted: VREF-PG, CH1N-CH2N) -> LVS fails (Magic: ports shorted)
  3. a pin label moved onto another net (the `net` mark's box: VREF onto KX, RT2N onto the RT1N line) -> LVS fails
  4. a key device's W x1.015 (past netgen's 1 % tolerance in the kit's setup: MS, OR0N) -> LVS: property error
     only; W x1.005 (within it)                                       -> LVS clean.  The start-up's device is made
     again by the kit's generator (flow.plant `scale`); the clock's, drawn from the kit's layers, grows by paint
     past the edges its layout script marks (size_ops)
  5. two met1 rectangles 0.135 um apart (met1 spacing 0.14 um)        -> both DRC decks fail on met1
     spacing and nothing else; the same at exactly 0.14 um            -> both decks clean
Damaged inputs (each a deliberate test bug on a copy; the step named must fail):
  6. a key device's L x1.015 (MSL, MB1)                               -> LVS: l property error only;
     L x1.005                                                         -> LVS clean
  7. two ports swapped in the schematic netlist's .subckt line (netgen itself still matches) -> LVS: port order
  8. the net opened or the ports shorted in the GDS only              -> LVS (it reads the GDS) and DRC (the
     view check: .mag against GDS)
  9. a device cell's .mag removed (the start-up's; the clock has none); the top .mag cut to 40 % -> DRC: Magic's
     read error
 10. clean DRC/LVS verdicts beside a newer layout (net opened)        -> unmet list: both stale
 11. netgen's report cut after its final result, console lost        -> LVS reader: the property line (L 1.5 %);
     the same cut of the 0.5 % report                                 -> passes
 12. the KLayout deck run with feol=0                                 -> DRC: rules of the deck missing
 13. an uncaught Tcl error in the layout script / a flow script       -> layout / LVS, DRC
 14. the GDS cut to 60 %, layout files missing, the schematic netlist cut to half -> DRC, LVS, PEX fail
"""
import math
import re
import shutil
import subprocess
from pathlib import Path
import sys

import pytest

from conftest import SIGNED_OFF
from dovetail import BLOCKS, BUILD, ROOT, flow, spec
from dovetail.netlist import block_netlist

# Per signed-off block: the marks its faults use (the layout script writes them into <block>.marks), the two ports
# the `short` mark joins, the pin label moved onto the `net` mark's box, the port pairs swapped in the schematic
# netlist's .subckt line, how a device is re-sized in a copy ("gencell": the kit's generator re-run on the instance,
# flow.plant's `scale`; "marks": the device's diffusion or gate type painted past its marked edges, size_ops) and
# whether the layout has device cells of its own (the clock's devices are drawn in its top cell from the kit's
# layers: no device cell to remove).
FAULTS = {
    "startup": {"open": "mkz_gate", "short": "vref_pg", "shorted": ("PG", "VREF"), "net": "KX", "moved": "VREF",
                "swaps": (("VREF", "PG"), ("VDD", "VSS"), ("A", "B")), "resize": "gencell", "device_cells": True},
    "clk": {"open": "rt1_line", "short": "ch1_ch2", "shorted": ("CH1N", "CH2N"), "net": "RT1N", "moved": "RT2N",
            "swaps": (("CH1N", "CH2N"), ("VDD", "VSS"), ("NB", "HOLD")), "resize": "marks",
            "device_cells": False, "rest": {
                # the cell's latches have no one operating point with its inputs left on 1 Gohm (the flow's load
                # check): the R+C and C-only extractions settled in different states there (139 and 41 nA on an
                # earlier draw of the layout).  At rest (HOLD high, NB made as tb_clk makes it) the state is defined.
                "lines": ["Inb_{t} vdd nb_{t} 0.261u",
                          "XMNB_{t} nb_{t} nb_{t} 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1"],
                "nodes": {"NB": "nb_{t}", "HOLD": "vdd"},
                "low": ("CH1N", "RT0N"), "high": ("CH2N", "RT1N", "RT2N")}},
}
MAG_CASES = (("cell_missing", "couldn't be read"), ("top_cut", "format error"))
KEY_DEVICES = {"startup": {"w": "MS", "l": "MSL"},      # per signed-off block: the devices whose W and L are scaled
               "clk": {"w": "OR0N", "l": "MB1"}}       # (the clock's: one finger each, marked by its layout script)


def pytest_generate_tests(metafunc):
    """Every test that takes `block` runs once per signed-off block (module scope: one block's cases together);
    the port swaps are each block's own pairs, and a device cell is removed only where the layout has one."""
    if "block" not in metafunc.fixturenames:
        return
    per_block = {"swap": lambda b: FAULTS[b]["swaps"],
                 "mag_case": lambda b: [c for c in MAG_CASES if c[0] != "cell_missing" or FAULTS[b]["device_cells"]]}
    arg = next((a for a in per_block if a in metafunc.fixturenames), None)
    if arg is None:
        metafunc.parametrize("block", SIGNED_OFF, scope="module")
        return
    # each case carries its block, so that pytest keeps one block's cases together (it groups equal values)
    cases = [(b, (b, *c)) for b in SIGNED_OFF for c in per_block[arg](b)]
    metafunc.parametrize(f"block, {arg}", cases, ids=["-".join(c) for _, c in cases], scope="module")


def built_of(block: str, signed_off) -> dict:
    lay = BUILD / "layout" / block
    res = signed_off[block]
    assert res["layout"] is not None and res["layout"].ok, f"{block}: no layout: {res['signoff'].reason}"
    return {"block": block, "dir": lay, "marks": flow.read_marks(lay / f"{block}.marks"), **res}


@pytest.fixture(scope="module")
def built(block, signed_off):
    """The block's sign-off of the session (tests/conftest.py: layout, DRC, LVS, PEX, once)."""
    return built_of(block, signed_off)


def _copy(built, tmp_path, name):
    return flow.copy_layout(built["dir"], tmp_path / name)


def _lvs(block, block_dir, tmp_path, name):
    return flow.lvs(block, layout_dir=block_dir, out_dir=tmp_path / f"{name}_lvs", record=False)


def _mark(built, kind):
    """The block's mark of a fault kind: ("cut", name) for "open", ("short", name), ("net", name)."""
    return flow.mark(built["marks"], {"open": "cut", "short": "short", "net": "net"}[kind],
                     FAULTS[built["block"]][kind])


def _shorted_message(built) -> str:
    """Magic's warning when it extracts the block's two ports joined (its order of the two names either way)."""
    a, b = FAULTS[built["block"]]["shorted"]
    return rf'Ports "({a}|{b})" and "({b}|{a})" are electrically shorted'


def test_every_signed_off_block_has_its_faults():
    """The faults run on every block with a layout: a block signed off without its marks and key devices named
    fails, and so does a block with a layout script that is not signed off."""
    assert set(SIGNED_OFF) <= set(KEY_DEVICES), set(SIGNED_OFF) - set(KEY_DEVICES)
    assert set(SIGNED_OFF) <= set(FAULTS), set(SIGNED_OFF) - set(FAULTS)
    assert set(SIGNED_OFF) <= set(BLOCKS)
    scripts = {b for b in BLOCKS if (ROOT / "blocks" / b / f"{b}.tcl").is_file()}
    assert scripts <= set(SIGNED_OFF), scripts - set(SIGNED_OFF)


# ----------------------------------------------------------------------------------------- sign-off

def test_marks_complete(built, block):
    m = built["marks"]
    pins = sorted(x["name"] for x in m if x["kind"] == "pin")
    sch_ports = flow.subckt_ports(block_netlist(block).read_text(), block)
    assert pins == sorted(sch_ports)
    for kind in ("open", "short", "net"):
        _mark(built, kind)


def test_drc_clean(built, block):
    r = built["drc"]
    print(r.line())
    assert r.ok, r.reason
    assert r.data["magic"]["total"] == 0 and r.data["klayout"]["total"] == 0
    assert r.data["klayout"]["categories"] > 0          # the deck ran its rules
    assert (BUILD / "flow" / block / "drc.json").is_file()


def test_lvs_clean(built, block):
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


def test_pex_loads_in_ngspice(built, block, tmp_path):
    r = built["pex"]
    assert r is not None, "no extraction: LVS was not clean"
    print(r.line())
    assert r.ok, r.reason
    sch = block_netlist(block).read_text()
    ports = flow.subckt_ports(sch, block)
    text = open(r.data["rc"]).read()
    assert flow.subckt_ports(text, block) == ports
    # the schematic's kit devices, all of them: per MOS model and gate length the summed W (the layout draws wide
    # devices as parallel fingers, so the extraction holds more, narrower devices), per other kit model the count
    want, got = _kit_devices(sch), _kit_devices(open(r.data["rc"]).read())
    assert want.keys() == got.keys(), (want, got)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-6), (k, got[k], want[k])
    assert r.data["rc_census"]["devices"] == r.data["c_census"]["devices"]
    assert r.data["rc_census"]["resistors"] > 0 and r.data["rc_census"]["capacitors"] > 0
    rest = FAULTS[block].get("rest")
    if rest is None:        # the flow's load check (pins on 1 Gohm) finds the block's one operating point
        assert r.data["check"]["supply_current"] == pytest.approx(r.data["check_c"]["supply_current"], rel=0.05,
                                                                  abs=1e-12)
        return
    got = _at_rest(block, ports, {"rc": r.data["rc"], "c": r.data["c"]}, rest, tmp_path)
    print("at rest:", got)
    assert got["rc"]["i"] == pytest.approx(got["c"]["i"], rel=0.05, abs=1e-12) and got["rc"]["i"] > 0
    for tag, g in got.items():
        assert all(g[p] < 0.1 * flow.CHECK_VDD for p in rest["low"]), (tag, g)
        assert all(g[p] > 0.9 * flow.CHECK_VDD for p in rest["high"]), (tag, g)


def _at_rest(block: str, ports: list[str], netlists: dict, rest: dict, run: Path) -> dict:
    """One ngspice `op` (the kit's combined library, tt) of each netlist ({tag: path}, a `.subckt <block>` in the
    schematic's port order) at CHECK_VDD with the pins named in rest["nodes"] driven (the rest's own lines) and the
    other pins open: {tag: {"i": supply current, pin: voltage of each low and high pin}}."""
    shutil.copy(flow._kit_file("libs.tech", "ngspice", "spinit"), run / ".spiceinit")
    lines = [f"* {block} at rest", f".lib {flow._kit_file('libs.tech', 'combined', 'sky130.lib.spice')} tt",
             f"VDD vdd 0 {flow.CHECK_VDD}"]
    ctl = [".control", "set num_threads=1", "op"]
    for tag, path in netlists.items():
        text = re.sub(rf"^(\.subckt\s+){block}(\s)", rf"\g<1>{block}_{tag}\g<2>", Path(path).read_text(), flags=re.M | re.I)
        text = re.sub(rf"^(\.ends\s+){block}\s*$", rf"\g<1>{block}_{tag}", text, flags=re.M | re.I)
        (run / f"{block}_{tag}.spice").write_text(text)
        nodes = {p: {"VDD": f"vdd_{tag}", "VSS": "0"}.get(p) or rest["nodes"].get(p, f"{p.lower()}_{{t}}").format(t=tag)
                 for p in ports}
        lines += [f".include {block}_{tag}.spice", f"Vi_{tag} vdd vdd_{tag} 0"] + \
            [ln.format(t=tag) for ln in rest["lines"]] + \
            [f"X{tag} {' '.join(nodes[p] for p in ports)} {block}_{tag}"]
        ctl += [f"print i(Vi_{tag})"] + [f"print v({nodes[p]})" for p in rest["low"] + rest["high"]]
    (run / "rest.cir").write_text("\n".join(lines + ctl + [".endc", ".end"]) + "\n")
    p = subprocess.run([flow._tool("ngspice"), "-b", "rest.cir"], cwd=run, capture_output=True, text=True, timeout=flow.HANG_GUARD)
    vals = {k.lower(): float(v) for k, v in re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", p.stdout, re.M)}
    out = {}
    for tag in netlists:
        nodes = {q: rest["nodes"].get(q, f"{q.lower()}_{{t}}").format(t=tag) for q in rest["low"] + rest["high"]}
        want = [f"i(vi_{tag})"] + [f"v({nodes[q]})".lower() for q in nodes]
        assert all(w in vals for w in want), f"ngspice gave no {want} (exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}"
        out[tag] = {"i": vals[f"i(vi_{tag})"], **{q: vals[f"v({nodes[q]})".lower()] for q in nodes}}
    return out


def _kit_devices(text: str) -> dict:
    """{(model, L): summed W x m} of the MOS and {model: count} of the other kit devices of a netlist."""
    out: dict = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        m = re.match(r"^X\S+\s.*?\b(sky130_fd_pr__\w+)\b(.*)$", line)
        if not m:
            continue
        model, rest = m.group(1), m.group(2)
        p = {k.lower(): float(v) for k, v in re.findall(r"\b(\w+)=([-+0-9.eE]+)", rest)}
        if re.search(r"[np]fet", model):
            key = (model, round(p["l"], 4))
            out[key] = out.get(key, 0.0) + p["w"] * p.get("m", 1.0)
        else:
            out[model] = out.get(model, 0) + 1
    return out


def test_kit_devices_reader_counts_fingers_as_width():
    """The reader above on planted lines: two 2 um fingers equal one 4 um device; a strip counts one."""
    sch = "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=1\nXR1 a b c sky130_fd_pr__res_xhigh_po_0p35 L=28 mult=1\n"
    lay = ("X1 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=2 l=0.5\nX2 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n"
           "X3 a b c sky130_fd_pr__res_xhigh_po_0p35 l=28\n")
    assert _kit_devices(sch) == _kit_devices(lay) == {("sky130_fd_pr__nfet_01v8_lvt", 0.5): 4.0,
                                                        "sky130_fd_pr__res_xhigh_po_0p35": 1}
    one_finger_lost = lay.replace("X2 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n", "")
    assert _kit_devices(one_finger_lost) != _kit_devices(sch)


def test_cli_lvs_exit_code(built, block):
    p = subprocess.run([sys.executable, "-m", "dovetail.flow", "lvs", "--block", block], cwd=ROOT,
                       capture_output=True, text=True, timeout=flow.HANG_GUARD)
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(rf"^lvs {block}: PASS", p.stdout, re.M)


# ----------------------------------------------------------------------------------------- faults

def test_fault_net_opened(built, block, tmp_path):
    """The `cut` mark erased (the start-up: the kick MKZ's gate cut off from its drive Z; the clock: the RT1N line cut
    between its driver and the pin): LVS finds the netlists different."""
    m = _mark(built, "open")
    d = _copy(built, tmp_path, "net_open")
    flow.plant(block, d, [("erase", m["layer"], *m["box"])])
    r = _lvs(block, d, tmp_path, "net_open")
    print(r.line())
    assert not r.ok
    assert r.data["verdict"]["final"] not in (None, "Circuits match uniquely."), r.reason


def fault_extracted_view(built, tmp_path, op, name: str) -> Path:
    """A copy of blocks/ whose <block>/extracted/<block>.spice is the R+C extraction of the block's layout with the
    fault `op` planted, wrapped as `make pex` wraps it (the `.subckt` line in the schematic's port order), for a bench's
    `extracted` view with `blocks_dir` (dovetail.blockbench).  No operating-point check: a cut can leave a gate
    floating, which an op rejects (singular matrix), where a `uic` transient runs.  The start-up's cut gate below uses
    it; it is the hook for the clock's cut RT1N line beside the core (its ripple or spread), not built here."""
    block = built["block"]
    d = _copy(built, tmp_path, name)
    flow.plant(block, d, [op])
    blocks = tmp_path / "blocks"
    shutil.copytree(ROOT / "blocks", blocks)
    ports = flow.subckt_ports(block_netlist(block, lvs=True, blocks_dir=blocks).read_text(), block)
    raw = flow.extract(block, d, tmp_path / f"{name}_x" / "rc_raw.spice", "rc", tmp_path / f"{name}_x" / "ext_rc")
    (blocks / block / "extracted").mkdir(exist_ok=True)
    (blocks / block / "extracted" / f"{block}.spice").write_text(
        flow.wrap_extracted(raw.read_text(), block, ports, f"{block}__rc"))
    return blocks


def test_fault_mkz_gate_open_extracted(signed_off, tmp_path):
    """The start-up's cut, extracted (R+C) and re-simulated beside the core's schematic at a cold slow point (sf,
    1.0 V, -40 C): the core then starts only by itself, past the limit (measured 26.6 us), so startup_time fails
    there; the signed-off extraction at the same point passes (19.0 us).  (At ss, 1.0 V, -40 C, the point this case
    used with the unchopped core, the cut takes 167.5 us but the signed-off extraction with the chopped core takes
    20.008 us, itself past the row's limit: that is the start-up's row to show, not this case's.)  The cut leaves
    MKZ's gate floating, which the extraction's operating-point check rejects (singular matrix), so the copy is
    extracted and wrapped as `make pex` does but not solved for an op; the transient starts from zero (uic) and
    needs none."""
    import importlib.util
    built = built_of("startup", signed_off)
    m = _mark(built, "open")
    blocks = fault_extracted_view(built, tmp_path, ("erase", m["layer"], *m["box"]), "gate_open_x")
    s = importlib.util.spec_from_file_location("startup_char_x", ROOT / "blocks" / "startup" / "characterize.py")
    char = importlib.util.module_from_spec(s)
    s.loader.exec_module(char)
    rows = {r.id: r for r in spec.load()[1]}
    got = char.ramp_rows(("sf",), view="extracted", blocks_dir=blocks, vdds=(1.0,), temps=(-40.0,))
    ref = char.ramp_rows(("sf",), view="extracted", vdds=(1.0,), temps=(-40.0,))
    print("cut:", got.get("startup_time"), "signed off:", ref.get("startup_time"))
    assert spec.check_row(rows["startup_time"], ref.get("startup_time")).status == "PASS", ref
    assert spec.check_row(rows["startup_time"], got.get("startup_time")).status in ("FAIL", "ERROR"), got


def test_fault_pins_shorted(built, block, tmp_path):
    """The `short` mark painted (VREF to PG; CH1N to CH2N): Magic's extraction warns of the two ports shorted, which
    fails the step before netgen compares."""
    m = _mark(built, "short")
    d = _copy(built, tmp_path, "short")
    flow.plant(block, d, [("paint", m["layer"], *m["box"])])
    r = _lvs(block, d, tmp_path, "short")
    print(r.line())
    assert not r.ok
    assert re.search(_shorted_message(built), r.reason), r.reason


def test_fault_label_moved(built, block, tmp_path):
    """A pin label moved onto another net (the `net` mark's box) while the other pins stay: LVS fails, on the pins
    (the start-up's VREF onto its inner net KX), or on two ports joined (the clock's RT2N onto the RT1N line, whose
    own label stays)."""
    m = _mark(built, "net")
    moved = FAULTS[block]["moved"]
    d = _copy(built, tmp_path, "label")
    flow.plant(block, d, [("relabel", moved, m["layer"], *m["box"])])
    r = _lvs(block, d, tmp_path, "label")
    print(r.line())
    assert not r.ok
    pins = {x["name"] for x in built["marks"] if x["kind"] == "pin"}
    if m["name"] in pins:       # two port labels on one net: Magic's warning fails extraction, or the pins differ
        assert (r.data.get("verdict") or {}).get("pins_failed") or re.search(
            rf'Ports "({moved}|{m["name"]})" and "({moved}|{m["name"]})" are electrically shorted', r.reason), r.reason
    else:
        assert r.data["verdict"]["pins_failed"], r.reason


def size_ops(marks: list[dict], inst: str, key: str, factor: float, grid: float = 0.005) -> tuple[list, float, float]:
    """flow.plant operations that re-size device `inst` of a layout drawn from the kit's layers (blocks/clk), from its
    marks (`gate`, `diff`: the channel and the diffusion rectangles; `far`: the diffusion's edge away from the rail,
    a line y1 = y2): W x factor paints the diffusion type over the diffusion's width and the gate type over the gate's
    width, dW beyond the far edge; L x factor paints the gate type dL/2 beyond each side of the gate over its height.
    The new value is rounded away from the drawn one to `grid` (twice the grid for L: dL/2 on the grid).  Returns
    (ops, old, new), W or L of the one finger the marks give."""
    gate, diff, far = (flow.mark(marks, k, inst) for k in ("gate", "diff", "far"))
    gx1, gy1, gx2, gy2 = gate["box"]
    step = grid if key == "w" else 2 * grid
    old = round((gy2 - gy1) if key == "w" else (gx2 - gx1), 4)
    n = math.ceil(old * factor / step - 1e-9) if factor >= 1 else math.floor(old * factor / step + 1e-9)
    new = round(n * step, 4)
    d = new - old
    if key == "w":
        dx1, _, dx2, _ = diff["box"]
        y = far["box"][1]
        assert far["box"][1] == far["box"][3] and y in (gy1, gy2), far
        y1, y2 = (y, y + d) if y == gy2 else (y - d, y)
        ops = [("paint", diff["layer"], dx1, y1, dx2, y2), ("paint", gate["layer"], gx1, y1, gx2, y2)]
    else:
        ops = [("paint", gate["layer"], gx1 - d / 2, gy1, gx1, gy2), ("paint", gate["layer"], gx2, gy1, gx2 + d / 2, gy2)]
    return ops, old, new


def test_size_ops_on_planted_marks():
    """size_ops on marks like the clock's: W grows beyond the far edge (above or below, whichever the marks name),
    L by half the change on each side; 1.5 % and 0.5 % of 1.0 um and 16 um land on the grid."""
    marks = [{"kind": "gate", "name": "D", "layer": "nmoslvt", "box": [1.0, 2.0, 1.15, 3.0]},
             {"kind": "diff", "name": "D", "layer": "ndiff", "box": [0.5, 2.0, 1.65, 3.0]},
             {"kind": "far", "name": "D", "layer": "ndiff", "box": [0.5, 2.0, 1.65, 2.0]}]
    ops, old, new = size_ops(marks, "D", "w", 1.015)
    assert (old, new) == (1.0, 1.015)
    assert ops == [("paint", "ndiff", 0.5, pytest.approx(1.985), 1.65, 2.0),
                   ("paint", "nmoslvt", 1.0, pytest.approx(1.985), 1.15, 2.0)]
    marks[2]["box"] = [0.5, 3.0, 1.65, 3.0]
    ops, old, new = size_ops(marks, "D", "w", 1.005)
    assert (old, new) == (1.0, 1.005) and ops[0][2:] == (0.5, 3.0, 1.65, pytest.approx(3.005))
    marks[0]["box"] = [1.2, 2.0, 17.2, 3.0]
    ops, old, new = size_ops(marks, "D", "l", 1.015)
    assert (old, new) == (16.0, 16.24)
    assert ops == [("paint", "nmoslvt", pytest.approx(1.08), 2.0, 1.2, 3.0),
                   ("paint", "nmoslvt", 17.2, 2.0, pytest.approx(17.32), 3.0)]
    assert size_ops(marks, "D", "l", 1.005)[1:] == (16.0, 16.08)


def _resized(built, tmp_path_factory, inst, key, factor) -> tuple[Path, float, float]:
    """A copy of the block's layout with device `inst`'s `key` x factor (FAULTS[block]["resize"]): (its folder, the
    drawn value, the new one); per finger where the device is drawn as fingers."""
    block = built["block"]
    lay = flow.copy_layout(built["dir"], tmp_path_factory.mktemp(f"{block}_{inst}_{key}_{factor}") / "lay")
    if FAULTS[block]["resize"] == "gencell":
        info = flow.plant(block, lay, [("scale", inst, key, factor, 0.005)])
        (_, _, old, new), = info["scaled"]
        return lay, old, new
    ops, old, new = size_ops(built["marks"], inst, key, factor)
    flow.plant(block, lay, ops)
    return lay, old, new


@pytest.fixture(scope="module")
def resized(tmp_path_factory):
    """Re-sized copies of a layout, each made once per module (the L faults serve two tests): {(block, inst, key,
    factor): (folder, old, new)} through get(built, inst, key, factor)."""
    cache = {}

    def get(built, inst, key, factor):
        k = (built["block"], inst, key, factor)
        if k not in cache:
            cache[k] = _resized(built, tmp_path_factory, inst, key, factor)
        return cache[k]
    return get


def _scaled_lvs(built, resized, tmp_path, name, inst, key, factor):
    block = built["block"]
    d, old, new = resized(built, inst, key, factor)
    r = _lvs(block, d, tmp_path, name)
    print(f"{block} {inst} {key} {old} -> {new} (x{new / old:.4f}): {r.line()}")
    lay = open(r.data["layout_netlist"]).read()
    assert re.search(rf"\b{key}={new:g}\b", lay), f"{key}={new:g} not in the extracted layout"
    return old, new, r


def _size_past_and_within(built, resized, tmp_path, key):
    """A key device's W or L 1.5 % past (the kit setup's tolerance is 1 %): the circuits still match uniquely, with
    the pins, and the only complaint is a property error on that key; 0.5 % passes."""
    inst = KEY_DEVICES[built["block"]][key]
    old, new, r = _scaled_lvs(built, resized, tmp_path, f"{key}_past", inst, key, 1.015)
    assert new / old > 1.01
    v = r.data["verdict"]
    assert not r.ok
    assert v["final"] == "Circuits match uniquely." and not v["pins_failed"] and not v["black_boxes"]
    assert v["property_errors"] and all(p.startswith(f"{key} ") for p in v["property_errors"]), v["property_errors"]
    old, new, r = _scaled_lvs(built, resized, tmp_path, f"{key}_within", inst, key, 1.005)
    assert 1.0 < new / old < 1.01
    assert r.ok, r.reason


def test_fault_width_past_tolerance(built, resized, tmp_path):
    """W of the key device (the start-up's MS, the clock's OR0N) 1.5 % past: a w property error only; 0.5 %: clean."""
    _size_past_and_within(built, resized, tmp_path, "w")


def test_fault_length_past_tolerance(built, resized, tmp_path):
    """L of the key device (the start-up's MSL, the clock's MB1) 1.5 % past: an l property error only; 0.5 %: clean."""
    _size_past_and_within(built, resized, tmp_path, "l")


@pytest.mark.parametrize("gap, caught", [(0.135, True), (0.14, False)])
def test_fault_met1_spacing(built, block, tmp_path, gap, caught):
    d = _copy(built, tmp_path, f"gap{gap}")
    info = flow.plant(block, d, [("pair", "met1", gap, 1.0, 1.0, 2.0)])
    (x1, y1, x2, y2, x3, y3, x4, y4), = info["pairs"]
    assert x3 - x2 == pytest.approx(gap, abs=1e-6)
    r = flow.drc(block, layout_dir=d, out_dir=tmp_path / f"gap{gap}_drc", record=False)
    print(r.line())
    magic, klayout = r.data["magic"]["rules"], r.data["klayout"]["rules"]
    if caught:
        assert not r.ok
        assert magic and all("met1.2" in why for why in magic), magic
        assert set(klayout) == {"m1.2"}, klayout
    else:
        assert r.ok, r.reason
        assert magic == {} and klayout == {}


# ----------------------------------------------------------------------------------------- damaged inputs
# Each case damages a copy of the block's layout, of its netlist or of a tool's report, and the step named
# must fail; where the case has a limit, a twin just inside it passes.

def bug_swap_ports(netlist: Path, out: Path, a: str, b: str, block: str) -> Path:
    """Deliberate test bug: a copy of the schematic's LVS netlist with ports `a` and `b` swapped in the cell's
    `.subckt` line (the devices' connections untouched)."""
    text = netlist.read_text()
    ports = flow.subckt_ports(text, block)
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    new, n = re.subn(rf"^\.subckt {block} .*$", f".subckt {block} {' '.join(ports)}", text, count=1, flags=re.M)
    assert n == 1 and new != text
    out.write_text(new)
    return out


def test_fault_ports_swapped_in_the_subckt_line(built, block, swap, tmp_path):
    """netgen matches pins by name and still finds the circuits equal; LVS fails on the port order, which the
    symbol, the benches' positional instances and the extracted view all follow."""
    _, a, b = swap
    d = _copy(built, tmp_path, "ports")
    sch = bug_swap_ports(block_netlist(block), tmp_path / f"{block}_swapped.spice", a, b, block)
    r = flow.lvs(block, layout_dir=d, schematic=sch, out_dir=tmp_path / "ports_lvs", record=False)
    print(r.line())
    assert not r.ok
    assert r.data["verdict"]["final"] == "Circuits match uniquely."       # netgen alone would pass it
    assert r.reason.startswith("port order: the schematic netlist's .subckt line"), r.reason
    assert f"{a}" in r.reason and f"{b}" in r.reason


def _gds_only(built, tmp_path, name, op):
    """Deliberate test bug: a copy whose GDS carries a fault that its .mag does not (the fault planted in a second
    copy, whose GDS replaces the first copy's)."""
    block = built["block"]
    clean = _copy(built, tmp_path, name)
    faulty = _copy(built, tmp_path, name + "_src")
    flow.plant(block, faulty, [op])
    shutil.copy(faulty / f"{block}.gds", clean / f"{block}.gds")
    assert (clean / f"{block}.mag").read_text() == (built["dir"] / f"{block}.mag").read_text()
    return clean


@pytest.mark.parametrize("kind", ["opened", "short"])
def test_fault_in_the_gds_only(built, block, tmp_path, kind):
    """The file handed over is the GDS: a net opened or two pins shorted in it alone fails LVS (extraction reads
    the GDS, not the .mag) and the DRC step's view check (.mag against GDS)."""
    m = _mark(built, "open" if kind == "opened" else "short")
    op = ("erase" if kind == "opened" else "paint", m["layer"], *m["box"])
    d = _gds_only(built, tmp_path, kind, op)
    r = _lvs(block, d, tmp_path, kind)
    print(r.line())
    assert not r.ok
    if kind == "opened":
        assert r.data["verdict"]["final"] == "Netlists do not match."
    else:       # Magic's extraction of the GDS already warns of the short, which fails the step
        assert re.search(_shorted_message(built), r.reason), r.reason
    r = flow.drc(block, layout_dir=d, out_dir=tmp_path / f"{kind}_drc", record=False)
    print(r.line())
    assert not r.ok
    assert not r.data["views"]["ok"] and "the .mag and the GDS differ" in r.reason


def bug_remove_device_cell(d: Path) -> str:
    """Deliberate test bug: one generated device cell's .mag removed from a copy of the layout."""
    cell = sorted(d.glob("sky130_fd_pr__nfet_01v8_lvt_*.mag"))[0]
    cell.unlink()
    return cell.stem


def bug_cut_top_mag(d: Path, block: str) -> None:
    """Deliberate test bug: the top cell's .mag of a copy cut to 40 % of its lines."""
    f = d / f"{block}.mag"
    lines = f.read_text().splitlines(keepends=True)
    f.write_text("".join(lines[: len(lines) * 4 // 10]))


def test_fault_mag_unreadable(built, block, mag_case, tmp_path):
    """A device cell's .mag missing (where the layout has device cells), or the top .mag cut short: Magic says so,
    and `make drc` fails (its view check reads the .mag)."""
    _, kind, says = mag_case
    d = _copy(built, tmp_path, kind)
    bug_remove_device_cell(d) if kind == "cell_missing" else bug_cut_top_mag(d, block)
    r = flow.drc(block, layout_dir=d, out_dir=tmp_path / f"{kind}_drc", record=False)
    print(r.line())
    assert not r.ok
    assert says in r.data["views"].get("error", ""), r.data["views"]


def test_fault_stale_verdict(built, block, tmp_path):
    """Verdicts given on a copy stand while the copy is unchanged; a newer layout in their place (the `cut` mark's
    net opened) makes both stale, and the unmet list takes them for no verdict."""
    from dovetail import unmet
    d = _copy(built, tmp_path, "stale")
    build = tmp_path / "build"
    (build / "flow" / block).mkdir(parents=True)
    for step, fn in (("drc", flow.drc), ("lvs", flow.lvs)):
        r = fn(block, layout_dir=d, out_dir=tmp_path / f"stale_{step}", record=False)
        assert r.ok, r.reason
        flow._save(r, build / "flow" / block)
    assert unmet.view_status(block, "drc", ROOT, build)[0] and unmet.view_status(block, "lvs", ROOT, build)[0]
    m = _mark(built, "open")
    flow.plant(block, d, [("erase", m["layer"], *m["box"])])
    for step in ("drc", "lvs"):
        ok, why = unmet.view_status(block, step, ROOT, build)
        print(step, why)
        assert not ok and why.startswith(f"stale {step} verdict") and f"{block}.gds (changed)" in why


def test_fault_netgen_report_cut_after_final_result(built, block, resized, tmp_path):
    """The report of an L 1.5 % past, cut right after its final result, with the console output lost: its property
    line still fails LVS's reader; the 0.5 % report cut the same way passes."""
    inst = KEY_DEVICES[block]["l"]
    for name, factor, ok in (("cut_past", 1.015, False), ("cut_within", 1.005, True)):
        _, _, r = _scaled_lvs(built, resized, tmp_path, name, inst, "l", factor)
        text = Path(r.data["report"]).read_text()
        end = re.search(r"^Final result: .*\n", text, re.M).end()
        cut = text[:end]
        assert "Property errors were found" not in cut
        v = flow.parse_netgen(cut, "", top=block)
        assert v["ok"] is ok, v["reason"]


def _klayout_deck(gds: Path, out: Path, block: str, feol: int, beol: int, offgrid: int) -> str:
    """The kit's KLayout deck run on a GDS with the switches given (a damaged run when one is 0)."""
    deck = flow.kit_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    out.mkdir(parents=True, exist_ok=True)
    rdb = out / "k.lyrdb"
    subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={block}", "-rd",
                    f"report={rdb}", "-rd", f"feol={feol}", "-rd", f"beol={beol}", "-rd", f"offgrid={offgrid}"],
                   cwd=out, capture_output=True, timeout=flow.HANG_GUARD, check=True)
    return rdb.read_text()


def test_fault_klayout_deck_with_feol_off(built, block, tmp_path):
    """The deck run with feol=0 writes a well-formed report of fewer rules and no item: not a pass."""
    d = _copy(built, tmp_path, "feol")
    deck = (flow.kit_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    text = _klayout_deck(d / f"{block}.gds", tmp_path / "feol_off", block, 0, 1, 1)
    got = flow.parse_lyrdb(text)
    print("categories with feol=0:", got["categories"], "items:", got["total"])
    assert got["total"] == 0 and got["categories"] > 100
    with pytest.raises(flow.ParseError, match="feol"):
        flow.judge_lyrdb(text, block, deck)


def test_fault_uncaught_tcl_error_in_the_layout_script(built, block, tmp_path):
    """An error raised after the layout script has written its files: Magic exits 0, the layout step fails."""
    root = tmp_path / "repo"
    shutil.copytree(ROOT / "blocks", root / "blocks")
    shutil.copytree(ROOT / "flow", root / "flow")
    script = root / "blocks" / block / f"{block}.tcl"
    script.write_text(script.read_text() + '\n# Deliberate test bug: an uncaught error once the files are written\n'
                      'error "deliberate test bug"\n')
    r = flow.layout(block, out_dir=tmp_path / "lay", blocks_dir=root / "blocks")
    print(r.line())
    assert (tmp_path / "lay" / f"{block}.gds").is_file()          # the files were written all the same
    assert not r.ok and "deliberate test bug" in r.reason


@pytest.mark.parametrize("script, step", [("magic_extract.tcl", "lvs"), ("magic_drc.tcl", "drc")])
def test_fault_uncaught_tcl_error_in_a_flow_script(built, block, tmp_path, monkeypatch, script, step):
    """A flow script that stops on an uncaught error (outside its own catch) fails its step."""
    fd = tmp_path / "flow"
    shutil.copytree(ROOT / "flow", fd)
    f = fd / script
    f.write_text("# Deliberate test bug: an uncaught error before the script's own guard\nerror \"deliberate test bug\"\n"
                 + f.read_text())
    monkeypatch.setattr(flow, "FLOW_DIR", fd)
    d = _copy(built, tmp_path, "tcl")
    r = (flow.lvs if step == "lvs" else flow.drc)(block, layout_dir=d, out_dir=tmp_path / f"tcl_{step}", record=False)
    print(r.line())
    assert not r.ok
    if step == "drc":
        assert "magic" in r.reason and "did not finish" in r.data["magic"]["error"]


def bug_cut(src: Path, dst: Path, fraction: float) -> Path:
    """Deliberate test bug: a copy of a file cut to `fraction` of its bytes."""
    data = src.read_bytes()
    dst.write_bytes(data[: int(len(data) * fraction)])
    return dst


def test_fault_gds_cut_short(built, block, tmp_path):
    """The GDS cut to 60 % of its bytes: Magic and KLayout report the read error, and DRC, LVS and PEX all fail."""
    d = _copy(built, tmp_path, "gds_cut")
    bug_cut(d / f"{block}.gds", d / f"{block}.gds", 0.6)
    r = flow.drc(block, layout_dir=d, out_dir=tmp_path / "gds_cut_drc", record=False)
    print(r.line())
    assert not r.ok and all("error" in r.data[k] for k in ("magic", "klayout", "views")), r.reason
    r = _lvs(block, d, tmp_path, "gds_cut")
    print(r.line())
    assert not r.ok and "Magic" in r.reason
    r = flow.pex(block, layout_dir=d, out_dir=tmp_path / "gds_cut_pex", record=False)
    assert not r.ok and not (tmp_path / "gds_cut_pex" / f"{block}.spice").exists()


@pytest.mark.parametrize("missing", [".gds", ".mag", "all"])
def test_fault_layout_files_missing(built, block, tmp_path, missing):
    """The GDS, the top .mag, or every file removed: DRC fails in the part that reads it; LVS fails without the GDS."""
    d = _copy(built, tmp_path, "missing")
    for f in list(d.iterdir()):
        if missing == "all" or f.name == f"{block}{missing}":
            f.unlink()
    r = flow.drc(block, layout_dir=d, out_dir=tmp_path / "missing_drc", record=False)
    print(r.line())
    assert not r.ok
    assert "error" in r.data["views"]
    if missing == ".mag":       # the decks read the GDS alone, and find it clean
        assert r.data["magic"]["total"] == 0 and r.data["klayout"]["total"] == 0
        assert r.reason.startswith("views: no layout")
    else:
        assert "error" in r.data["magic"] and "error" in r.data["klayout"]
        assert not _lvs(block, d, tmp_path, "missing").ok


def test_fault_schematic_netlist_cut(built, block, tmp_path):
    """The schematic's LVS netlist cut to half: LVS fails (the port order check still reads its .subckt line)."""
    d = _copy(built, tmp_path, "net_cut")
    sch = bug_cut(block_netlist(block), tmp_path / f"{block}_cut.spice", 0.5)
    r = flow.lvs(block, layout_dir=d, schematic=sch, out_dir=tmp_path / "net_cut_lvs", record=False)
    print(r.line())
    assert not r.ok
