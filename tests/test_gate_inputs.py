"""Every gate with its input removed or garbled must fail: a missing tool or file, a crash, a hang, a cut-off or
unreadable report is never a pass, a zero or a silent skip.

The specification's demand ("every gate has a test that removes or garbles its input") gate by gate, for the cases
the gate's own test file does not hold already:
- the spec row checker (dovetail.spec, `make spec`): spec/spec.toml missing, cut off between two rows or in a
  string; a measured file cut off, empty, of the wrong shape, or missing; an entry that is not a table;
- the PEX load check (dovetail.flow.ngspice_check, device_census, wrap_extracted, topology): ngspice missing from
  PATH; an extracted netlist cut off; ngspice's output without its figure line, cut off, or with a non-zero exit;
- the area budget (dovetail.floorplan, dovetail.area, `make area`): the floorplan missing, cut off between two
  planned devices, garbled or with a figure that is no number; Magic or KLayout missing; Magic's table cut off or
  garbled; a cached footprint table cut off (measured again, never read short);
- the CI CPU budget (dovetail.cibudget, .ci/run): a time that does not read, a negative time, no CPU work;
- the CI stage table (dovetail.cistages): a run.out cut off before /usr/bin/time's lines, a missing or garbled
  test_durations.json: nothing written, never a row of zeros;
- the clean-tree check (dovetail.cleantree): git missing from PATH or failing on a garbled index, a snapshot cut
  off or of the wrong shape;
- the harness (dovetail.sim, dovetail.harness): ngspice missing from PATH, an ngspice run past the hang guard, a
  figure line that does not read, a log cut off inside its last figure line (which still reads as a number);
- the one list of what is not met (dovetail.unmet): the outcomes file cut off or of the wrong shape, a measured
  file cut off, a measured entry that is not a table, a recorded note cut off or without its fields, spec/
  faults.toml cut off or missing, a flow verdict without "ok" or cut off, the floorplan verdict cut off.  A
  crash of `python -m dovetail.unmet` fails `make test` (its exit status sets make test's), so for the list a
  crash or an entry naming the garbled input both fail; an empty list never does.

The core's pnp guard-ring check is not built (spec/faults.toml: core_pnp_ring_deleted, core_pnp_ring_gap have no
test), so it has no input to garble yet.  Every planted garble is applied to a copy (of a file, a report, a log)
by a patch function here, never through a switch of the product.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dovetail import ROOT, area, cibudget, cistages, cleantree, flow, harness as H, sim, spec, unmet
from dovetail import floorplan as F
from dovetail.harness import Bench, run_grid, run_mc
from dovetail.sim import SimError

from test_unmet import _tree            # the made-up tree on which the list is empty (tests/test_unmet.py)

FLOW_CASES = ROOT / "tests" / "cases" / "flow"
PORTS = ["VREF", "PG", "VDD", "VSS"]          # the development cell of tests/cases/flow (devstart)


def _cut_between(text: str, marker: str, nth_from_end: int = 1) -> str:
    """Deliberate test bug: `text` cut off just before the nth-from-last occurrence of `marker` (a file that ends
    between two entries and still parses)."""
    i = len(text)
    for _ in range(nth_from_end):
        i = text.rindex(marker, 0, i)
    return text[:i]


# ============================================================================ the spec row checker (dovetail.spec)

def _spec_copy(tmp_path, edit) -> Path:
    text = spec.SPEC_FILE.read_text()
    new = edit(text)
    assert new != text, "the planted edit did not apply"
    f = tmp_path / "spec.toml"
    f.write_text(new)
    return f


def test_spec_table_whole_copy_loads(tmp_path):
    """The control of the cases below: an unchanged copy loads with every row."""
    _, rows = spec.load(_spec_copy(tmp_path, lambda t: t + "\n"))
    assert len(rows) == len(spec.load()[1]) == 24


@pytest.mark.parametrize("edit,why", [
    (lambda t: _cut_between(t, "[[row]]"), "closing line"),                     # the last row gone, still TOML
    (lambda t: _cut_between(t, "[[row]]", 8), "closing line"),                  # the yield row and the added rows gone
    (lambda t: t[:t.rindex("hi = 1.0\n")], "closing line"),                    # the last row's upper limit gone
    (lambda t: t[:t.index('target = "near 0.5 V"') + 12], "cannot read"),       # cut inside a string
    (lambda t: "", "closing line"),                                               # empty
    (lambda t: t.replace("lo = 0.490\n", "lo = 0.490.1\n", 1), "cannot read"),  # an unparsable line
], ids=["last row gone", "last eight rows gone", "a limit gone", "cut in a string", "empty", "unparsable line"])
def test_spec_table_cut_off_or_garbled_is_an_error(tmp_path, edit, why):
    with pytest.raises(spec.SpecError, match=why):
        spec.load(_spec_copy(tmp_path, edit))


def test_spec_table_missing_is_an_error(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "nosuch.toml")


def test_make_spec_exit_2_without_its_table(tmp_path, monkeypatch, capsys):
    """`make spec`'s checker (dovetail.spec.main) on a missing or cut-off table: exit 2, no table printed."""
    m = tmp_path / "m"
    m.mkdir()
    monkeypatch.setattr(spec.load, "__defaults__", (tmp_path / "nosuch.toml",))
    assert spec.main(["startup", "--measured", str(m)]) == 2
    assert "cannot read the spec table" in capsys.readouterr().err
    monkeypatch.setattr(spec.load, "__defaults__", (_spec_copy(tmp_path, lambda t: _cut_between(t, "[[row]]", 3)),))
    assert spec.main(["startup", "--measured", str(m)]) == 2
    assert "closing line" in capsys.readouterr().err


def _good_startup() -> dict:
    return {r.id: {"value": r.lo if r.lo is not None else r.hi, "corner": "tt"}
            for r in spec.rows_for("startup", spec.load()[1])}


@pytest.mark.parametrize("content", [
    lambda good: json.dumps({"rows": good})[:-20],              # cut off
    lambda good: "",                                            # empty (a write that stopped at once)
    lambda good: json.dumps({"rows": list(good)}),              # rows not a table
    lambda good: json.dumps([{"rows": good}]),                  # not an object
    lambda good: json.dumps({"rows": good}).replace(":", ";", 1),   # an unparsable character
], ids=["cut off", "empty", "rows a list", "a list", "garbled"])
def test_make_spec_exit_2_on_a_garbled_measured_file(tmp_path, content):
    """The measured file that `make spec` reads (build/measured/<block>.json), garbled on a copy in a temporary
    folder: the CLI exits 2 and says the file is unreadable; the same figures whole pass (exit 0)."""
    d = tmp_path / "m"
    d.mkdir()
    good = _good_startup()
    f = spec.measured_file("startup", folder=d)

    def run():
        return subprocess.run([sys.executable, "-m", "dovetail.spec", "startup", "--measured", str(d)], cwd=ROOT,
                              capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    f.write_text(json.dumps({"rows": good}))
    assert run().returncode == 0
    f.write_text(content(good))
    p = run()
    assert p.returncode == 2 and "unreadable" in p.stderr, (p.returncode, p.stdout, p.stderr)


def test_make_spec_fails_without_a_measured_file(tmp_path, capsys):
    """No measured file at all: every row NO MEASUREMENT and exit 1 (never 0)."""
    assert spec.main(["startup", "--measured", str(tmp_path / "nowhere")]) == 1
    out = capsys.readouterr().out
    assert out.count("NO MEASUREMENT") == len(_good_startup()) and "0/" in out


@pytest.mark.parametrize("entry", ["0.5", 0.5, [0.5], "value"], ids=["text", "number", "list", "a key's name"])
def test_an_entry_that_is_not_a_table_is_no_measurement(tmp_path, entry):
    """A row's entry garbled into a bare figure, a list or a word (a figure alone carries no condition): NO
    MEASUREMENT for that row, never a pass and never a crash that hides the other rows' verdicts."""
    good = _good_startup()
    rid = next(iter(good))
    spec.measured_file("startup", folder=tmp_path).write_text(json.dumps({"rows": {**good, rid: entry}}))
    got = {v.row.id: v.status for v in spec.check("startup", spec.load_measured("startup", tmp_path))}
    assert got == {r: ("NO MEASUREMENT" if r == rid else "PASS") for r in good}


# ============================================================================ the PEX load check (dovetail.flow)

RAW_C = (FLOW_CASES / "devstart_c_raw.spice").read_text()
RAW_RC = (FLOW_CASES / "devstart_rc_raw.spice").read_text()


def _planted_extraction(monkeypatch, raws: dict):
    """Deliberate test bug: flow.extract replaced by one that writes the planted text of each mode ("c", "rc": a
    copy of the development cell's committed extraction, whole or garbled) where Magic's netlist would go."""
    def extract(block, layout_dir, out_spice, mode, ext_dir):
        Path(out_spice).parent.mkdir(parents=True, exist_ok=True)
        Path(out_spice).write_text(raws[mode])
        return Path(out_spice)
    monkeypatch.setattr(flow, "extract", extract)


def _pex(tmp_path, monkeypatch, c: str, rc: str) -> flow.Result:
    """The PEX step of the development cell (wrap, census, topology, ngspice load check) on planted extractions."""
    _planted_extraction(monkeypatch, {"c": c, "rc": rc})
    sch = tmp_path / "devstart_lvs.spice"
    sch.write_text(".subckt devstart " + " ".join(PORTS) + "\n.ends\n")
    (tmp_path / "devstart.gds").write_bytes(b"x")     # the layout the verdict names (Magic's run is replaced)
    blocks = tmp_path / "blocks"            # the cell's symbol, whose pin order the extracted views must follow
    (blocks / "devstart").mkdir(parents=True, exist_ok=True)
    (blocks / "devstart" / "devstart.sym").write_text("".join(
        f"B 5 0 {20 * i} 5 {20 * i + 5} {{name={p} dir=inout}}\n" for i, p in enumerate(PORTS)))
    return flow.pex("devstart", layout_dir=tmp_path, out_dir=tmp_path / "pex", schematic=sch, record=False,
                    blocks_dir=blocks)


@pytest.fixture(scope="module")
def whole_pex(tmp_path_factory):
    """One real PEX step on the committed C-only and R+C extractions of the development cell (ngspice loads both
    with the kit's combined library, tt): its folder, its Result and ngspice's exit code and console text, for the
    garbled copies below."""
    tmp = tmp_path_factory.mktemp("pex")
    real, got = flow._run, {}

    def keep(*a, **k):
        got["run"] = real(*a, **k)
        return got["run"]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(flow, "_run", keep)
        res = _pex(tmp, mp, RAW_C, RAW_RC)
    return tmp / "pex", res, got.get("run")


def test_pex_step_on_the_whole_extractions_passes(whole_pex):
    """The control of the cases below: the step passes, writes both netlists, and each gives a finite supply current
    (a few pA: nothing is biased in the development cell)."""
    out, res, (rc, text) = whole_pex
    assert res.ok, res.reason
    assert (out / "devstart.spice").is_file() and (out / "devstart_c.spice").is_file()
    assert rc == 0 and "FLOW_OP_DONE" in text
    for k in ("check", "check_c"):
        i = res.data[k]["supply_current"]
        assert math.isfinite(i) and abs(i) < 1e-9


def _nets(out: Path) -> dict:
    return {"rc": out / "devstart.spice", "c": out / "devstart_c.spice"}


def test_load_check_without_ngspice_on_path(whole_pex, monkeypatch):
    out = whole_pex[0]
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(flow.FlowError, match="ngspice not found on PATH"):
        flow.ngspice_check(_nets(out), "devstart", PORTS, out.parent / "nopath")


def test_load_check_of_a_cut_off_netlist_fails(whole_pex):
    """The extracted netlist cut off half way (inside a device line; no `.ends`): ngspice refuses it, the check
    fails with ngspice's reason."""
    out = whole_pex[0]
    text = (out / "devstart_c.spice").read_text()
    cut = out.parent / "cut.spice"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(flow.FlowError, match="could not load/solve.*Mismatch of .subckt"):
        flow.ngspice_check({"c": cut}, "devstart", PORTS, out.parent / "cut")


def _replay(monkeypatch, rc: int, text: str):
    """Deliberate test bug: flow._run replaced by one that returns a planted copy of a real ngspice run's exit code
    and console text (no ngspice runs)."""
    monkeypatch.setattr(flow, "_run", lambda *a, **k: (rc, text))


@pytest.mark.parametrize("garble", [
    lambda rc, t: (rc, t),                                                            # the control: replayed whole
    lambda rc, t: (rc, re.sub(r"(?m)^i\(vsup_c\) = .*\n", "", t)),                   # a figure line gone
    lambda rc, t: (rc, t[:t.index("i(vsup_c)")]),                                     # cut off before it
    lambda rc, t: (rc, t[:t.index("FLOW_OP_DONE")]),                                  # cut off after it
    lambda rc, t: (139, t),                                                           # ngspice crashed at its exit
    lambda rc, t: (rc, t.replace("Doing analysis", "Error: singular matrix\nDoing analysis", 1)),
], ids=["whole", "figure line gone", "cut before a figure", "cut before the end mark", "non-zero exit",
        "error line"])
def test_load_check_on_a_garbled_ngspice_output_fails(whole_pex, monkeypatch, garble):
    out, _, (rc, text) = whole_pex
    got_rc, got = garble(rc, text)
    _replay(monkeypatch, got_rc, got)
    if (got_rc, got) == (rc, text):
        assert set(flow.ngspice_check(_nets(out), "devstart", PORTS, out.parent / "replay")) == {"rc", "c"}
        return
    with pytest.raises(flow.FlowError, match="could not load/solve"):
        flow.ngspice_check(_nets(out), "devstart", PORTS, out.parent / "replay")


@pytest.mark.parametrize("cut", ["before the devices", "inside a device line", "empty"])
def test_census_of_a_cut_off_extraction_fails(cut):
    """device_census on an extraction cut off before its devices or inside a device line (the line's model
    then reads as a net name): an error, never a census of the devices left."""
    text = {"before the devices": RAW_C[:RAW_C.index("X0 ")], "inside a device line": RAW_C[:RAW_C.index("X1 ") + 14],
            "empty": ""}[cut]
    with pytest.raises(flow.FlowError, match="no device|not a kit subcircuit"):
        flow.device_census(text)


@pytest.mark.parametrize("which,garble", [
    ("rc", lambda t: t[:t.rindex(".ends")]),                        # cut before its .ends
    ("rc", lambda t: t[:len(t) // 2]),                              # cut half way
    ("c", lambda t: t[:t.index("X2 ") + 20]),                       # cut inside a device line
    ("c", lambda t: ""),                                            # Magic wrote an empty file
    ("rc", lambda t: t.replace(".subckt devstart_flat", ".subckt", 1)),   # the .subckt line garbled
], ids=["rc cut before .ends", "rc cut half way", "c cut in a device", "c empty", "rc .subckt garbled"])
def test_pex_step_on_a_cut_off_or_garbled_extraction_fails(tmp_path, monkeypatch, which, garble):
    """One extraction cut off or garbled: the PEX step fails with its reason (no crash) and writes neither netlist
    (an extraction cut before its `.ends`, or inside an element line, is named as such)."""
    raws = {"c": RAW_C, "rc": RAW_RC}
    raws[which] = garble(raws[which])
    assert raws[which] != {"c": RAW_C, "rc": RAW_RC}[which], "the planted garble did not apply"
    res = _pex(tmp_path, monkeypatch, raws["c"], raws["rc"])
    assert not res.ok and res.reason
    assert not list((tmp_path / "pex").glob("devstart*.spice"))


# ============================================================================ the area budget (floorplan, area)

def _fl_copy(tmp_path, edit) -> Path:
    text = F.FLOORPLAN.read_text()
    new = edit(text)
    assert new != text, "the planted edit did not apply"
    f = tmp_path / "floorplan.toml"
    f.write_text(new)
    return f


def test_floorplan_whole_copy_loads(tmp_path):
    fl = F.load(_fl_copy(tmp_path, lambda t: t + "\n"))
    assert {x.block for x in fl.lines} == {"core", "startup", "clk", "mirrors", "sink", "tile"}
    assert len(fl.planned["sink"]["device"]) == len(F.load().planned["sink"]["device"]) > 1


@pytest.mark.parametrize("edit,why", [
    (lambda t: _cut_between(t, "[[planned.sink.device]]"), "closing line"),    # the last planned device gone
    (lambda t: _cut_between(t, "[planned.sink]"), "closing line"),             # the sink's whole list gone
    (lambda t: t[:t.rindex('"sky130_fd_pr__res_xhigh_po_0p35"') + 10], "cannot read"),   # cut inside a string
    (lambda t: "", "closing line"),
    (lambda t: t.replace("budget_um2 = 17500", 'budget_um2 = "17500 um2"', 1), "not a number"),
    (lambda t: t.replace("budget_um2 = 17500", "budget_um2 = nan", 1), "not finite"),
    (lambda t: t.replace("placement_factor = 1.4", "placement_factor = 1.4.", 1), "cannot read"),
], ids=["last device gone", "sink list gone", "cut in a string", "empty", "budget text", "budget nan",
        "unparsable line"])
def test_floorplan_cut_off_or_garbled_is_an_error(tmp_path, edit, why):
    with pytest.raises(F.FloorplanError, match=why):
        F.load(_fl_copy(tmp_path, edit))


def test_floorplan_missing_is_an_error(tmp_path):
    with pytest.raises(F.FloorplanError, match="cannot read"):
        F.load(tmp_path / "nosuch.toml")


def test_make_area_exit_2_on_a_cut_off_floorplan_and_no_verdict_left(tmp_path, capsys):
    """`make area` (dovetail.area.main) on a floorplan cut off between two planned devices: exit 2, and an earlier
    verdict file is removed (the list of what is not met then says the budget was not checked)."""
    build = tmp_path / "build"
    verdict = build / unmet.BUDGET                        # where the list looks for the verdict, under this build/
    verdict.parent.mkdir(parents=True)
    verdict.write_text(json.dumps({"ok": True, "sum_ok": True, "lines": []}))
    assert unmet.area_items(build) == []                  # the earlier verdict: nothing listed
    fl = _fl_copy(tmp_path, lambda t: _cut_between(t, "[[planned.sink.device]]"))
    assert area.main(["--out", str(tmp_path / "area.md"), "--verdict", str(verdict), "--floorplan", str(fl)]) == 2
    assert "closing line" in capsys.readouterr().err
    assert not verdict.exists() and not (tmp_path / "area.md").exists()
    assert [(i.kind, i.best) for i in unmet.area_items(build)] == [("area", "not checked in this session")]


NFET = area.GenCall("sky130_fd_pr__nfet_01v8_lvt", (("w", "2"), ("l", "1"), ("nf", "1"), ("m", "1")))
STRIP = area.xhigh_call("sky130_fd_pr__res_xhigh_po_1p41", 14, 1)


@pytest.fixture
def area_dir(tmp_path, monkeypatch):
    """An empty footprint cache: every measure() here runs Magic (or finds it missing)."""
    monkeypatch.setattr(area, "AREA_DIR", tmp_path / "area")
    return tmp_path / "area"


def test_area_without_magic_on_path(area_dir, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(area.AreaError, match="magic not found on PATH"):
        area.measure([NFET])
    assert not list(area_dir.glob("footprints-*.tsv"))


def test_area_without_klayout(monkeypatch):
    """Neither the klayout module, nor $PYTHON_EXE, nor the klayout binary: an error, no footprint."""
    monkeypatch.setitem(sys.modules, "klayout", None)
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(area.AreaError, match="no KLayout"):
        area._klayout_runner()


def _garble_magic_table(monkeypatch, edit):
    """Deliberate test bug: area._run_magic replaced by the real Magic run followed by `edit` of the table Magic
    wrote (boxes.tsv, a copy in the run folder)."""
    real = area._run_magic

    def run(script, cwd):
        log = real(script, cwd)
        tsv = Path(cwd) / "boxes.tsv"
        text = tsv.read_text()
        tsv.write_text(edit(text))
        assert tsv.read_text() != text, "the planted garble did not apply"
        return log
    monkeypatch.setattr(area, "_run_magic", run)


@pytest.mark.parametrize("edit,why", [
    (lambda t: re.sub(r"(?m)^1\t.*\n", "", t), "reported nothing for"),                 # the last row gone
    (lambda t: t[:t.index("end\n")], "cut off"),                                        # cut before the closing line
    (lambda t: t[:t.rindex("\t") + 3], "cut off"),                                      # cut inside the last row
    (lambda t: re.sub(r"(?m)^0\tok\t\S+", "0\tok\tx", t), "cannot be read"),            # a box that is no number
    (lambda t: re.sub(r"(?m)\tl 14 nx 1$", "\tl 14 nx", t), "cannot be read"),           # a size without its value
    (lambda t: "", "cut off"),
], ids=["row gone", "no closing line", "cut inside a row", "garbled box", "garbled sizes", "empty"])
def test_area_magic_table_cut_off_or_garbled(area_dir, monkeypatch, edit, why):
    """Magic's table of boxes (boxes.tsv) garbled after a real run: an error, nothing cached (a row cut inside its
    box or its sizes used to read as a smaller box, or as no size to compare)."""
    _garble_magic_table(monkeypatch, edit)
    with pytest.raises(area.AreaError, match=why):
        area.measure([NFET, STRIP])
    assert not list(area_dir.glob("footprints-*.tsv"))          # nothing cached from the garbled run


TABLE = ("model\tparams\twidth_um\theight_um\tmagic_width_um\tmagic_height_um\tgate_um2\t# stamp 1:2 version 1\n"
         "sky130_fd_pr__nfet_01v8_lvt\tw 2 l 1 nf 1 m 1\t2.8500\t3.9900\t2.9600\t4.1000\t2.0000\n"
         "sky130_fd_pr__res_xhigh_po_1p41\tl 14 nx 1\t2.9600\t19.7100\t3.0700\t19.8200\t0.0000\n")


@pytest.mark.parametrize("cut", [lambda t: t[:-1], lambda t: t[:-12], lambda t: t[:-9] + "2.x0\n",
                                 lambda t: t[:-1] + "\t7\n", lambda t: t.replace("19.7100", "nan")],
                         ids=["no final newline", "cut inside the last row", "a figure garbled", "a figure more",
                              "not finite"])
def test_a_cut_off_footprint_table_does_not_read(tmp_path, cut):
    """A cached footprint table (as measure() publishes it) cut off or garbled: reading it is an error, and to
    measure() it is a cache miss; the whole table reads (the control)."""
    table = tmp_path / "footprints-x.tsv"
    table.write_text(TABLE)
    assert area._read_table(table)[STRIP].height == 19.71
    table.write_text(cut(TABLE))
    assert table.read_text() != TABLE
    with pytest.raises(area.AreaError, match="footprint table"):
        area._read_table(table)
    assert area._read_cached(table) is None


def test_a_cut_off_footprint_cache_is_measured_again(area_dir):
    """A cached table cut inside its last row (its figures would read short) is measured again, and the cache
    rewritten whole, never read short."""
    first = area.measure([NFET, STRIP])
    table = area_dir / f"footprints-{area.LAST_RUN['key']}.tsv"
    whole = table.read_text()
    table.write_text(whole[:-12])
    again = area.measure([NFET, STRIP])
    assert area.LAST_RUN["cached"] is False and again == first
    assert table.read_text() == whole


def test_unmet_reads_a_cut_off_floorplan_verdict_as_unreadable(tmp_path):
    (tmp_path / unmet.BUDGET).parent.mkdir(parents=True)
    (tmp_path / unmet.BUDGET).write_text('{"limit_um2": 40000, "sum_ok": true, "lines": [{"block": "core", "ok"')
    assert [(i.kind, i.best) for i in unmet.area_items(tmp_path)] == [("area", "budget.json unreadable")]


# ============================================================================ the CI CPU budget (cibudget, .ci/run)

@pytest.mark.parametrize("args", [["nan", "1", "60"], ["1", "inf", "60"], ["-1", "2", "60"], ["0", "0", "60"],
                                  ["10", "1", "0"], ["10", "1", "nan"], ["", "1", "60"], ["10", "1"], []],
                         ids=["user nan", "sys inf", "negative", "no CPU work", "no wall", "wall nan", "empty",
                              "a time missing", "nothing"])
def test_ci_budget_on_times_that_are_not_a_run(args, capsys):
    assert cibudget.main(args) == 2
    assert cibudget.main(["600", "60", "1800"]) == 0            # the control: 11 CPU-minutes pass


def _to_s() -> str:
    """.ci/run's own to_s (bash `times` -> seconds), as written there."""
    text = (ROOT / ".ci" / "run").read_text()
    m = re.search(r"^to_s\(\) \{.*?\}'; \}$", text, re.M | re.S)
    assert m, ".ci/run has no to_s function"
    return m.group(0)


@pytest.mark.parametrize("line,ok", [("1m2.500s 0m0.250s", True), ("", False), ("1m2.500s", False),
                                     ("1m2.5", False), ("62.5s 0.25s", False), ("1m2.500s 0m0.2x0s", False)],
                         ids=["whole", "empty", "sys missing", "cut off", "no minutes", "garbled"])
def test_ci_run_times_line_cut_off_or_garbled_fails(tmp_path, line, ok):
    """.ci/run's steps from build/ci_times.txt to the budget's verdict (its to_s and the call of dovetail.cibudget),
    on a planted times file: a whole line passes (62.75 CPU-seconds), an empty, cut-off or garbled one fails (it
    used to read as 0 CPU-seconds, a pass)."""
    (tmp_path / "ci_times.txt").write_text("0m0.010s 0m0.002s\n" + line + "\n")
    script = _to_s() + '\nread -r cu cs < <(tail -1 "$1") || true\n' \
        f'{sys.executable} -m dovetail.cibudget "$(to_s "$cu")" "$(to_s "$cs")" 60\n'
    p = subprocess.run(["bash", "-c", script, "ci", str(tmp_path / "ci_times.txt")], cwd=ROOT, capture_output=True,
                       text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert (p.returncode == 0) is ok, (p.returncode, p.stdout, p.stderr)
    if ok:
        assert "1.0 CPU-minutes" in p.stdout and "PASS" in p.stdout


# ============================================================================ the CI stage table (cistages)

def _clone(tmp_path, run_out: str | None, durations: str | None) -> Path:
    clone = tmp_path / "run" / "main"
    (clone / "build").mkdir(parents=True)
    if durations is not None:
        (clone / "build" / "test_durations.json").write_text(durations)
    if run_out is not None:
        (clone.parent / "run.out").write_text(run_out)
    return clone


RUN_OUT = ("==== 9 passed in 10s ====\n\tUser time (seconds): 600.0\n\tSystem time (seconds): 60.0\n"
           "\tElapsed (wall clock) time (h:mm:ss or m:ss): 31:02\n\tExit status: 0\n")
DURATIONS = json.dumps({"workers": "2", "tests": {"tests/test_flow.py::test_y": 9.0}})


@pytest.mark.parametrize("run_out,durations,why", [
    (RUN_OUT, DURATIONS, None),                                           # the control: written
    (None, DURATIONS, "run.out"),                                         # no run.out
    (RUN_OUT[:RUN_OUT.index("\tUser")], DURATIONS, "lacks"),              # cut off before time -v's lines
    (RUN_OUT[:RUN_OUT.index("\tElapsed")], DURATIONS, "lacks"),           # cut off inside them
    (RUN_OUT.replace("600.0", "6OO.0"), DURATIONS, "lacks"),              # a garbled figure
    (RUN_OUT, None, "test_durations.json"),                               # no durations
    (RUN_OUT, DURATIONS[:-15], "JSONDecodeError"),                        # durations cut off
    (RUN_OUT, json.dumps({"tests": {}}), "holds no test"),                # durations empty
], ids=["whole", "no run.out", "cut before time", "cut inside time", "garbled figure", "no durations",
        "durations cut off", "no test"])
def test_ci_stage_table_on_a_missing_or_cut_off_run(tmp_path, capsys, run_out, durations, why):
    clone = _clone(tmp_path, run_out, durations)
    out = tmp_path / "benchmark.md"
    out.write_text("# Harness benchmark\n")
    if why is None:
        cistages.write({"2 cores": clone}, out)
        assert "| 2 cores | 31.0 | 11.0 | 9 passed in 10s | 0 |" in out.read_text()
    else:
        with pytest.raises(cistages.StagesError, match=why):
            cistages.write({"2 cores": clone}, out)
        assert out.read_text() == "# Harness benchmark\n"         # nothing written


def test_ci_stage_table_on_a_cut_off_signoff_times(tmp_path):
    """A sign-off's times (build/flow/<block>/times.json, a stage of its own) cut off: an error, nothing written."""
    clone = _clone(tmp_path, RUN_OUT, DURATIONS)
    (clone / "build" / "flow" / "startup").mkdir(parents=True)
    (clone / "build" / "flow" / "startup" / "times.json").write_text('{"drc": 4.0, "total": 1')
    out = tmp_path / "benchmark.md"
    out.write_text("# Harness benchmark\n")
    with pytest.raises(cistages.StagesError, match="times.json|JSONDecodeError"):
        cistages.write({"2 cores": clone}, out)
    assert out.read_text() == "# Harness benchmark\n"


def test_ci_stage_cli_exit_2(tmp_path, monkeypatch, capsys):
    """The CLI on a run.out cut off: exit 2, reports/benchmark.md (here a copy's path) left as it was."""
    clone = _clone(tmp_path, RUN_OUT[:RUN_OUT.index("\tUser")], DURATIONS)
    out = tmp_path / "benchmark.md"
    out.write_text("# Harness benchmark\n")
    monkeypatch.setattr(cistages.write, "__defaults__", (out,))
    assert cistages.main([f"2 cores={clone}"]) == 2
    assert "nothing written" in capsys.readouterr().err and out.read_text() == "# Harness benchmark\n"
    assert cistages.main([]) == 2


# ============================================================================ the clean-tree check (cleantree)

@pytest.fixture
def repo(tmp_path, monkeypatch):
    r = tmp_path / "repo"
    subprocess.run(["git", "init", "-q", str(r)], check=True)
    (r / "a.md").write_text("one\n")
    subprocess.run(["git", "-C", str(r), "add", "."], check=True)
    subprocess.run(["git", "-C", str(r), "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "x"], check=True)
    monkeypatch.setattr(cleantree, "ROOT", r)
    return r


def test_clean_tree_without_git_on_path(repo, tmp_path, monkeypatch, capsys):
    snap = tmp_path / "snap.json"
    assert cleantree.main(["snapshot", str(snap)]) == 0            # the control, with git
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cleantree.main(["snapshot", str(tmp_path / "s2.json")]) == 1
    assert cleantree.main(["check", str(snap)]) == 1
    assert "git could not run" in capsys.readouterr().err


def test_clean_tree_with_a_garbled_git_index(repo, tmp_path, capsys):
    """git failing in the checkout (its index garbled on this throw-away repository): exit 1, not "nothing
    checked"."""
    snap = tmp_path / "snap.json"
    assert cleantree.main(["snapshot", str(snap)]) == 0
    (repo / ".git" / "index").write_bytes(b"DIRC garbled")
    assert cleantree.main(["check", str(snap)]) == 1
    assert "exited" in capsys.readouterr().err


@pytest.mark.parametrize("garble", [lambda t: t[: len(t) // 2], lambda t: "", lambda t: "[]",
                                    lambda t: json.dumps({"diff": json.loads(t)["diff"]}),
                                    lambda t: json.dumps({"status": 5, "diff": json.loads(t)["diff"]})],
                         ids=["cut off", "empty", "a list", "no status", "status a number"])
def test_clean_tree_snapshot_cut_off_or_garbled(repo, tmp_path, capsys, garble):
    snap = tmp_path / "snap.json"
    assert cleantree.main(["snapshot", str(snap)]) == 0
    assert cleantree.main(["check", str(snap)]) == 0                # the control: whole, unchanged tree
    snap.write_text(garble(snap.read_text()))
    assert cleantree.main(["check", str(snap)]) == 1
    assert "does not read" in capsys.readouterr().err


# ============================================================================ the harness (sim, harness)

IDEAL = "VDD vdd 0 1.2\nR1 vdd out 30k\nR2 out 0 10k\n"


@pytest.fixture
def results_dir(tmp_path, monkeypatch):
    monkeypatch.setattr(H, "RESULTS", tmp_path / "results")
    return tmp_path / "results"


def _bench(name="gi"):
    return Bench("test", name, circuit=IDEAL, measure="op\nlet v = v(out)", outputs=("v",), use_kit=False)


def test_harness_without_ngspice_on_path(results_dir, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SimError, match="ngspice not found on PATH") as e:
        run_grid(_bench(), corners=("tt",), vdds=(1.2,), temps=(27.0,), workers=1, progress=False)
    assert e.value.context["bench"] == "gi"
    assert not results_dir.exists()


def test_ngspice_past_the_hang_guard(tmp_path, monkeypatch):
    """A run that outlives the hang guard (planted at 1 s; the deck loops without end) is an error, and its
    ngspice process is gone."""
    monkeypatch.setattr(sim, "HANG_GUARD_S", 1.0)
    deck = "* hang\nR1 a 0 1k\nV1 a 0 1\n.control\nlet i = 0\nwhile i < 1e12\nlet i = i + 1\nend\n.endc\n.end\n"
    with pytest.raises(SimError, match="hung"):
        sim.run_deck(deck, "hang", workdir=tmp_path / "hang")
    net = str(tmp_path / "hang" / "hang.sp")
    left = [p.name for p in Path("/proc").iterdir() if p.name.isdigit() and _cmdline(p).find(net) >= 0]
    assert not left, left


def _cmdline(p: Path) -> str:
    try:
        return (p / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
    except OSError:
        return ""


def _garble_log(monkeypatch, edit):
    """Deliberate test bug: harness._run replaced by the real ngspice run followed by `edit` of its log (a copy read
    back as ngspice's output), the figures parsed again from the garbled copy."""
    real = H._run

    def run(bench, deck, name, ctx, keep):
        res = real(bench, deck, name, ctx, keep)
        log = edit(res.log)
        assert log != res.log, "the planted garble did not apply"
        return sim.SimResult(sim.parse_scalars(log), log, res.workdir, res.context)
    monkeypatch.setattr(H, "_run", run)


def _grid(**kw):
    return run_grid(_bench(), corners=("tt",), vdds=(1.2,), temps=(27.0, 125.0), workers=1, progress=False, **kw)


def test_grid_whole_log_passes(results_dir):
    g = _grid()
    assert [p["values"]["v"] for p in g.points] == [pytest.approx(0.3, rel=1e-9)] * 2


@pytest.mark.parametrize("edit", [
    lambda t: re.sub(r"(?m)^(v__p1 = \S+)$", r"\1 V", t),                 # a unit after the figure
    lambda t: re.sub(r"(?m)^(v__p1 = \S+)$", r"\1.7", t),                 # two decimal points
    lambda t: re.sub(r"(?m)^v__p1 = \S+$", "v__p1 = ", t),                # the figure gone
    lambda t: re.sub(r"(?m)^v__p1 = \S+$", "v__p1 = nan", t),             # not a number
    lambda t: re.sub(r"(?m)^v__p1 = \S+\n", "", t),                       # the line gone
], ids=["unit", "two points", "no figure", "nan", "line gone"])
def test_grid_figure_line_that_does_not_read_fails(results_dir, monkeypatch, edit):
    """A garbled figure line of the second point (125 C): the grid fails naming that point, never a skip."""
    _garble_log(monkeypatch, edit)
    with pytest.raises(SimError, match="printed no figure 'v'") as e:
        _grid()
    assert e.value.context["temp"] == 125.0 and e.value.context["corner"] == "tt"
    assert not results_dir.exists()


def _cut_in_last_figure(t: str) -> str:
    """Deliberate test bug: the log cut off inside its last figure line, after the mantissa's first digits (the
    rest of the line and all that follows gone): what is left still reads as a number, ten times the figure."""
    m = list(re.finditer(r"(?m)^v__p\d+(?:__s\d+)? = (\d\.\d\d)", t))[-1]
    return t[:m.end(1)]


def test_grid_log_cut_inside_its_last_figure_fails(results_dir, monkeypatch):
    """The cut-off log's last figure reads as 3.00 (the figure is 0.300): without the deck's end marker the run is
    an error, as a crash is."""
    _garble_log(monkeypatch, _cut_in_last_figure)
    assert sim.parse_scalars(_cut_in_last_figure("v__p1 = 3.000000000000e-01\n")) == {"v__p1": 3.0}
    with pytest.raises(SimError, match="end marker"):
        _grid()
    assert not results_dir.exists()


def test_mc_log_cut_inside_its_last_figure_fails(results_dir, monkeypatch):
    """The same cut in a Monte Carlo chunk: an error naming the first seed that did not finish, no results."""
    b = Bench("test", "gi_mc", circuit=IDEAL, measure="op\nlet v = v(out)", outputs=("v",), use_kit=False,
              specs=(("v", 0.29, 0.31),))
    assert run_mc(b, n=3, workers=1, chunks=1, progress=False).yield_["passed"] == 3       # the control
    _garble_log(monkeypatch, _cut_in_last_figure)
    with pytest.raises(SimError, match="end marker") as e:
        run_mc(b, n=3, workers=1, chunks=1, progress=False, run="cut")
    assert e.value.context["seed"] == 3
    assert not (results_dir / "test" / "gi_mc" / "cut.json").exists()


def test_mc_figure_line_that_does_not_read_fails_its_sample(results_dir, monkeypatch):
    """In Monte Carlo a garbled figure line fails that sample (counted against the yield), never skips it."""
    b = Bench("test", "gi_mc2", circuit=IDEAL, measure="op\nlet v = v(out)", outputs=("v",), use_kit=False,
              specs=(("v", 0.29, 0.31),))
    _garble_log(monkeypatch, lambda t: re.sub(r"(?m)^(v__p0__s2 = \S+)$", r"\1 V", t))
    m = run_mc(b, n=3, workers=1, chunks=1, progress=False)
    assert [s["ok"] for s in m.samples] == [True, False, True]
    assert m.yield_["total"] == 3 and m.yield_["passed"] == 2 and m.yield_["fails_by_spec"]["<simulation>"] == 1


# ============================================================================ the one list of what is not met

def _listed_or_crashed(call, *words):
    """What `python -m dovetail.unmet` makes of a garbled input: an exception (the command exits non-zero and fails
    `make test`) or a list that names it; an empty list, or one that does not name it, fails this test."""
    try:
        items = call()
    except Exception as e:              # a crash is a failure of make test, never a pass
        return type(e).__name__
    lines = [i.line() for i in items]
    assert any(all(w in l for w in words) for l in lines), lines
    return "listed"


def test_unmet_made_up_tree_is_empty(tmp_path):
    """The control of the cases below: on the made-up tree every input is whole and the list is empty."""
    root, build, out = _tree(tmp_path)
    assert unmet.collect(out, root, build) == []


@pytest.mark.parametrize("text", ['{"tests/test_x.py::test_a": "passed", "tests/test_x.py::te', "",
                                  '["tests/test_x.py::test_a"]'], ids=["cut off", "empty", "a list"])
def test_unmet_outcomes_cut_off_or_garbled(tmp_path, monkeypatch, capsys, text):
    """build/test_outcomes.json garbled: `python -m dovetail.unmet` (its main, on the made-up tree) does not print
    an empty list."""
    root, build, _ = _tree(tmp_path)
    f = build / "test_outcomes.json"
    f.write_text(text)
    real = unmet.collect
    monkeypatch.setattr(unmet, "OUTCOMES", f)
    monkeypatch.setattr(unmet, "BUILD", build)
    monkeypatch.setattr(unmet, "LIST_FILE", build / "unmet.md")
    monkeypatch.setattr(unmet, "collect", lambda outcomes: real(outcomes, root, build))

    def run():
        unmet.main([])
        return [unmet.Item("printed", "", "", capsys.readouterr().out, "", "")]
    _listed_or_crashed(run, "test_outcomes")


@pytest.mark.parametrize("text", ['{"rows": {"startup_time": {"value": 1', "", '{"rows": []}', "[]"],
                         ids=["cut off", "empty", "rows a list", "a list"])
def test_unmet_measured_file_cut_off_or_garbled(tmp_path, text):
    root, build, out = _tree(tmp_path)
    spec.measured_file("startup", "schematic", build / "measured").write_text(text)
    _listed_or_crashed(lambda: unmet.collect(out, root, build), "startup", "unreadable")


def test_unmet_measured_entry_not_a_table_is_listed(tmp_path):
    root, build, out = _tree(tmp_path)
    f = spec.measured_file("startup", "extracted", build / "measured")
    d = json.loads(f.read_text())
    d["rows"]["startup_time"] = 13.4
    f.write_text(json.dumps(d))
    items = unmet.collect(out, root, build)
    assert [(i.kind, i.block, i.view, i.item) for i in items] == [("row", "startup", "extracted", "startup_time")]
    assert "NO MEASUREMENT" in items[0].best


@pytest.mark.parametrize("text", ['{"block": "startup", "view": "schematic", "item": "x", "be', "",
                                  '{"block": "startup", "view": "schematic"}', "null"],
                         ids=["cut off", "empty", "fields missing", "null"])
def test_unmet_recorded_note_cut_off_or_garbled(tmp_path, text):
    root, build, out = _tree(tmp_path)
    (build / "unmet").mkdir()
    (build / "unmet" / "k.json").write_text(text)
    _listed_or_crashed(lambda: unmet.collect(out, root, build), "k.json")


@pytest.mark.parametrize("edit", [lambda t: t[:t.rindex('test = "tests/test_x.py::test_b"') + 20],
                                  lambda t: t.replace('id = "fb"', 'id = fb', 1),
                                  lambda t: t.replace('id = "fb"\n', "", 1),
                                  None],
                         ids=["cut inside a string", "unparsable line", "an id missing", "missing"])
def test_unmet_faults_file_cut_off_garbled_or_missing(tmp_path, edit):
    root, build, out = _tree(tmp_path)
    ft = root / "spec" / "faults.toml"
    if edit is None:
        ft.unlink()
    else:
        new = edit(ft.read_text())
        assert new != ft.read_text()
        ft.write_text(new)
    _listed_or_crashed(lambda: unmet.collect(out, root, build), "faults.toml")


@pytest.mark.parametrize("text,unreadable", [('{"reason": "clean"}', False), ("{}", False), ('{"ok": tr', True),
                                             ("", True)], ids=["no ok, a reason", "no ok", "cut off", "empty"])
def test_unmet_flow_verdict_without_ok_or_cut_off_is_listed(tmp_path, text, unreadable):
    """A DRC verdict (build/flow/<block>/drc.json) without "ok", or cut off: the block's DRC stands on the list,
    whatever a reason in the file says."""
    root, build, out = _tree(tmp_path)
    (build / "flow" / "core" / "drc.json").write_text(text)
    items = unmet.collect(out, root, build)
    assert [(i.kind, i.block, i.view) for i in items] == [("view", "core", "drc")]
    if unreadable:
        assert items[0].best == "drc.json unreadable"


@pytest.mark.parametrize("step", ["drc", "lvs"])
def test_unmet_flow_verdict_removed_is_listed(tmp_path, step):
    root, build, out = _tree(tmp_path)
    (build / "flow" / "mirrors" / f"{step}.json").unlink()
    items = unmet.collect(out, root, build)
    assert [(i.kind, i.block, i.view, i.best) for i in items] == [("view", "mirrors", step, "not run in this session")]


def test_unmet_flow_verdict_of_the_wrong_shape(tmp_path):
    root, build, out = _tree(tmp_path)
    (build / "flow" / "core" / "lvs.json").write_text("[true]")
    _listed_or_crashed(lambda: unmet.collect(out, root, build), "core", "lvs")


# ----------------------------------------------------------------------------------------- PEX readers: figures and lines that do not read


@pytest.mark.parametrize("value", ["nan", "-inf", "garbage", "-2.8e-12V", ""], ids=["nan", "inf", "word", "unit", "none"])
def test_load_check_on_a_figure_that_does_not_read_fails(whole_pex, monkeypatch, value):
    out, _, (rc, text) = whole_pex
    got = re.sub(r"(?m)^(i\(vsup_c\) = ).*$", lambda m: m.group(1) + value, text)
    assert got != text
    _replay(monkeypatch, rc, got)
    with pytest.raises(flow.FlowError, match="could not load/solve"):
        flow.ngspice_check(_nets(out), "devstart", PORTS, out.parent / "replay")


def test_load_check_of_a_missing_netlist_is_a_flow_error(whole_pex):
    out = whole_pex[0]
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.ngspice_check({"c": out / "nosuch.spice"}, "devstart", PORTS, out.parent / "missing")


@pytest.mark.parametrize("line", ["X9", "R9 a", "C9 a b"])
def test_census_of_a_line_cut_short_is_a_flow_error(line):
    with pytest.raises(flow.FlowError, match="cut short"):
        flow.device_census(RAW_C.replace(".ends", line + "\n.ends"))


def test_wrap_of_an_extraction_cut_before_its_ends_is_a_flow_error():
    with pytest.raises(flow.FlowError, match="no .ends"):
        flow.wrap_extracted(RAW_RC[:RAW_RC.rindex(".ends")], "devstart", PORTS, "devstart__rc")


def test_pex_step_on_an_rc_cut_half_way_fails_with_a_reason(tmp_path, monkeypatch):
    res = _pex(tmp_path, monkeypatch, RAW_C, RAW_RC[:len(RAW_RC) // 2])
    assert not res.ok and ("cut short" in res.reason or "no .ends" in res.reason)


# ============================================================================ the README's gate table

_TABLE_FILES = {"GI": "tests/test_gate_inputs.py", "SO": "tests/test_signoff.py", "FL": "tests/test_flow.py",
                "UN": "tests/test_unmet.py", "EX": "tests/test_extremes.py", "XC": "tests/test_crosscheck_op.py", "XA": "tests/test_crosscheck_ac.py",
                "XN": "tests/test_crosscheck_noise_pm.py", "XS": "tests/test_crosscheck_startup_mc.py"}


def table_tests_missing(text: str) -> list[str]:
    """The tests the README's gate tables name (`XX::test_...`, `tests/test_x.py::test_...` and `::test_...` after
    one of them) that no test file defines."""
    import ast
    defined: dict[str, set] = {}

    def names(path: str) -> set:
        if path not in defined:
            f = ROOT / path
            defined[path] = {n.name for n in ast.parse(f.read_text()).body if isinstance(n, ast.FunctionDef)} \
                if f.is_file() else set()
        return defined[path]
    missing, last = [], None
    for m in re.finditer(r"(?:\b([A-Z]{2})|(tests/test_\w+\.py))?::(test_\w+)", text):
        path = _TABLE_FILES.get(m.group(1)) if m.group(1) else m.group(2) or last
        last = path or last
        if path is None or m.group(3) not in names(path):
            missing.append(f"{m.group(1) or m.group(2) or ''}::{m.group(3)}")
    return missing


def test_readme_gate_tables_name_tests_that_exist():
    text = (ROOT / "README.md").read_text()
    section = text[text.index("### Gates and the tests that hold them"):text.index("MIM over devices")]
    assert section.count("::test_") > 80
    assert table_tests_missing(section) == []
    # a misspelt name, in each form, is found
    for bad in ("`GI::test_no_such_gate`", "`tests/test_flow.py::test_no_such_gate`",
                "`tests/test_flow.py::test_lyrdb_truncated`, `::test_no_such_gate`"):
        assert table_tests_missing(section + bad) == [table_tests_missing(bad)[0]], bad
