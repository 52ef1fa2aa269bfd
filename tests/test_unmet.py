"""The one list of what is not met (dovetail/unmet.py), on a made-up tree: every kind of entry appears when its
cause is planted and disappears when it is removed; a row just inside its limit leaves the list and one just
outside stays; of several rows, blocks or faults exactly the failing one is listed."""
import json
import shutil

import pytest

from dovetail import BLOCKS, ROOT, flow, spec, unmet


def _tree(tmp_path):
    """A copy of the spec table and faults, every block with every view built (and the specification's later cells),
    every row measured inside its limit, every fault with a test that exists and passed: the list must be empty."""
    root, build = tmp_path / "root", tmp_path / "root" / "build"
    (root / "spec").mkdir(parents=True)
    shutil.copy(ROOT / "spec" / "spec.toml", root / "spec" / "spec.toml")
    _, rows = spec.load(root / "spec" / "spec.toml")
    for b in BLOCKS:
        bd = root / "blocks" / b
        bd.mkdir(parents=True)
        for ext in ("sch", "sym", "tcl", "va"):
            (bd / f"{b}.{ext}").write_text("x")
        for sub, name in (("layout/" + b, f"{b}.gds"), ("extract/" + b, f"{b}.spice"), ("lef", f"{b}.lef")):
            (build / sub).mkdir(parents=True, exist_ok=True)
            (build / sub / name).write_text("x")
        for step in ("drc", "lvs", "pex"):
            (build / "flow" / b).mkdir(parents=True, exist_ok=True)
            gds = build / "layout" / b / f"{b}.gds"
            (build / "flow" / b / f"{step}.json").write_text(json.dumps(
                {"ok": True, "data": {"inputs": flow.digests([gds, bd / f"{b}.tcl"])}}))
        good = {r.id: {"value": r.lo if r.lo is not None else r.hi, "corner": "tt"} for r in spec.rows_for(b, rows)}
        for view in ("schematic", "extracted"):
            f = spec.measured_file(b, view, build / "measured")
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(json.dumps({"rows": good}))
    for _, _, files in unmet.LATER_CELLS:           # the specification's later cells, built
        for f in files:
            (root / f).parent.mkdir(parents=True, exist_ok=True)
            (root / f).write_text("x")
    (root / "reports").mkdir()
    (root / "reports" / "datasheet.md").write_text("x")
    (build / "area").mkdir(parents=True)
    (build / unmet.BUDGET).write_text(json.dumps(_budget()))
    (root / "tests").mkdir()
    (root / "tests" / "test_x.py").write_text("def test_a():\n    pass\n\ndef test_b():\n    pass\n")
    (root / "spec" / "faults.toml").write_text(
        '[[fault]]\nid = "fa"\nblock = "startup"\nview = "layout"\nfault = "f"\ncheck = "LVS"\n'
        'test = "tests/test_x.py::test_a"\n\n'
        '[[fault]]\nid = "fb"\nblock = "core"\nview = "layout"\nfault = "g"\ncheck = "DRC"\n'
        'test = "tests/test_x.py::test_b"\n\n# end of the planted faults\n')
    outcomes = {"tests/test_x.py::test_a": "passed", "tests/test_x.py::test_b[p1]": "passed"}
    return root, build, outcomes


def _budget(**over):
    """A floorplan verdict (dovetail.floorplan) with every line inside its budget and the sum at the limit."""
    lines = [{"block": b, "budget_um2": v, "source": "schematic", "devices_um2": v / 2.8, "placed_um2": v / 2,
              "mim_um2": 0.0, "mim_limit_um2": 0.8 * v, "ok": True, "reasons": [], "where": f"blocks/{b}/{b}.sch"}
             for b, v in (("core", 17500), ("startup", 1215), ("mirrors", 6000), ("sink", 4000))]
    lines.append({"block": "tile", "budget_um2": 11285, "source": "", "devices_um2": None, "placed_um2": None,
                  "mim_um2": None, "mim_limit_um2": 9028, "ok": None, "reasons": [], "where": ""})
    d = {"limit_um2": 40000, "factor": 1.4, "mim_fraction": 0.8, "total_um2": 40000, "sum_ok": True, "ok": True,
         "lines": lines}
    d.update(over)
    return d


def _collect(root, build, outcomes):
    return unmet.collect(outcomes, root, build)


def test_empty_when_all_built_and_met(tmp_path):
    root, build, out = _tree(tmp_path)
    assert _collect(root, build, out) == []
    assert unmet.render([]).startswith("NOT MET: nothing")


@pytest.mark.parametrize("side", ["lo", "hi"])
def test_row_just_past_its_limit_is_listed(tmp_path, side):
    root, build, out = _tree(tmp_path)
    _, rows = spec.load(root / "spec" / "spec.toml")
    row = next(r for r in spec.rows_for("core", rows) if getattr(r, side) is not None)
    f = spec.measured_file("core", "schematic", build / "measured")
    d = json.loads(f.read_text())
    step = 1e-6 * max(1.0, abs(getattr(row, side)))
    d["rows"][row.id]["value"] = getattr(row, side) + (step if side == "hi" else -step)
    f.write_text(json.dumps(d))
    items = _collect(root, build, out)
    assert [(i.kind, i.block, i.view, i.item) for i in items] == [("row", "core", "schematic", row.id)]
    assert "FAIL" in items[0].best


def test_row_without_a_bench_is_listed_unmeasured(tmp_path):
    """vref_ripple has no bench yet (the clocked core and its clock cell are being built): the core's measured file
    carries no entry for it, and the list names the row as NO MEASUREMENT, with no figure, as it does any row no
    bench measured."""
    root, build, out = _tree(tmp_path)
    f = spec.measured_file("core", "schematic", build / "measured")
    d = json.loads(f.read_text())
    del d["rows"]["vref_ripple"]
    f.write_text(json.dumps(d))
    items = _collect(root, build, out)
    assert [(i.kind, i.block, i.view, i.item) for i in items] == [("row", "core", "schematic", "vref_ripple")]
    assert items[0].best.startswith("NO MEASUREMENT (no bench measured this row)") and " mV " not in items[0].best


def test_row_missing_or_error_in_one_view(tmp_path):
    root, build, out = _tree(tmp_path)
    f = spec.measured_file("startup", "extracted", build / "measured")
    d = json.loads(f.read_text())
    d["rows"]["startup_time"] = {"error": "did not start", "corner": "ss"}
    f.write_text(json.dumps(d))
    items = _collect(root, build, out)
    assert [(i.block, i.view, i.item) for i in items] == [("startup", "extracted", "startup_time")]
    assert "ERROR" in items[0].best and "corner=ss" in items[0].where


def test_extracted_rows_without_a_bench_are_listed(tmp_path):
    root, build, out = _tree(tmp_path)
    f = spec.measured_file("core", "extracted", build / "measured")
    d = json.loads(f.read_text())
    del d["rows"]["psrr_dc"]
    f.write_text(json.dumps(d))
    items = _collect(root, build, out)
    assert len(items) == 1 and "psrr_dc" in items[0].best and items[0].view == "extracted"


@pytest.mark.parametrize("view,remove", [
    ("schematic", "blocks/sink/sink.sch"), ("symbol", "blocks/sink/sink.sym"),
    ("layout", "build/layout/sink/sink.gds"), ("extracted", "build/extract/sink/sink.spice"),
    ("lef", "build/lef/tile.lef"), ("verilog-a", "blocks/tile/tile.va")])
def test_one_view_missing_is_listed(tmp_path, view, remove):
    root, build, out = _tree(tmp_path)
    (root / remove).unlink()
    items = _collect(root, build, out)
    views = [(i.kind, i.block, i.view) for i in items if i.kind == "view"]
    b = remove.split("/")[-2] if "lef" not in remove else "tile"
    # the GDS is an input of the DRC, LVS and PEX verdicts: with it gone they stand no more either
    want = [view] if view != "layout" else ["layout", "drc", "lvs", "extracted"]
    assert views == [("view", b, v) for v in want]


LATER = {f: b for b, _, files in unmet.LATER_CELLS for f in files}


@pytest.mark.parametrize("remove", sorted(LATER))
def test_later_cell_missing_is_listed_alone(tmp_path, remove):
    """Each later cell of the specification (the core's 4-bit trim and its trim-search script, the reference-good
    flag, the SG13G2 Brokaw cell) stands as a cell not built while one of its files is missing, naming that file,
    and alone: the other cells, built, are not listed."""
    root, build, out = _tree(tmp_path)
    (root / remove).unlink()
    items = _collect(root, build, out)
    assert [(i.kind, i.block, i.view, i.item) for i in items] == [("view", LATER[remove], "cell", "not built")]
    assert items[0].where == f"no {remove}"
    (root / remove).write_text("x")                 # built: gone from the list
    assert _collect(root, build, out) == []


def test_later_cells_all_missing_are_each_listed(tmp_path):
    root, build, out = _tree(tmp_path)
    for f in LATER:
        (root / f).unlink()
    items = _collect(root, build, out)
    assert [(i.kind, i.block, i.view) for i in items] == [("view", b, "cell") for b in ("trim", "refgood",
                                                                                         "brokaw_sg13g2")]
    assert "4-bit resistor trim" in items[0].best and "trim-search script" in items[0].best
    assert items[0].where == "no blocks/trim/trim.sch, blocks/trim/trim_search.py"
    assert "reference-good flag" in items[1].best
    assert "SG13G2" in items[2].best and "Brokaw" in items[2].best and "same spec table" in items[2].best


@pytest.mark.parametrize("step", ["drc", "lvs"])
def test_drc_or_lvs_not_clean_is_listed(tmp_path, step):
    root, build, out = _tree(tmp_path)
    f = build / "flow" / "amp" / f"{step}.json"
    f.write_text(json.dumps({**json.loads(f.read_text()), "ok": False, "reason": "1 error"}))
    items = _collect(root, build, out)
    assert [(i.block, i.view, i.best) for i in items] == [("amp", step, "1 error")]


@pytest.mark.parametrize("step, view", [("drc", "drc"), ("lvs", "lvs"), ("pex", "extracted")])
@pytest.mark.parametrize("change", ["gds", "script", "removed"])
def test_stale_verdict_is_no_verdict(tmp_path, step, view, change):
    """A clean verdict whose judged files changed since (the GDS redrawn, the layout script edited) or are gone
    stands as not met, naming the step as stale; only the one verdict whose inputs were recorded differently is
    listed (the files are shared, so one verdict is re-recorded on the changed file first)."""
    root, build, out = _tree(tmp_path)
    gds, script = build / "layout" / "amp" / "amp.gds", root / "blocks" / "amp" / "amp.tcl"
    other = [s for s in ("drc", "lvs", "pex") if s != step]
    target = {"gds": gds, "script": script, "removed": gds}[change]
    if change == "removed":
        target.unlink()
        target.write_text("x")           # the other verdicts' own copy stays; this one judged a file now gone
        f = build / "flow" / "amp" / f"{step}.json"
        d = json.loads(f.read_text())
        d["data"]["inputs"][str((build / "gone.gds").resolve())] = "0" * 64
        f.write_text(json.dumps(d))
    else:
        target.write_text("a newer layout")
        for s in other:                 # the other verdicts judged the new file
            f = build / "flow" / "amp" / f"{s}.json"
            f.write_text(json.dumps({"ok": True, "data": {"inputs": flow.digests([gds, script])}}))
    items = _collect(root, build, out)
    views = [i for i in items if i.kind == "view"]
    assert [(i.block, i.view) for i in views] == [("amp", view)], [i.line() for i in items]
    assert "stale" in views[0].best, views[0].line()
    # the extracted view's rows then wait for it; nothing else is listed
    assert all(i.kind == "view" or (i.kind, i.block, i.view) == ("row", "amp", "extracted") for i in items)


@pytest.mark.parametrize("text", ['{"ok": true}', '{"ok": "yes", "data": {}}', '{"reason": ""}', "[1]", "{"])
def test_verdict_without_inputs_or_unreadable_is_listed(tmp_path, text):
    """A verdict file that records no inputs, has no boolean verdict or cannot be read is no verdict."""
    root, build, out = _tree(tmp_path)
    (build / "flow" / "amp" / "lvs.json").write_text(text)
    items = _collect(root, build, out)
    assert [(i.block, i.view) for i in items] == [("amp", "lvs")], [i.line() for i in items]


def test_faults_not_built_failed_or_not_run(tmp_path):
    root, build, out = _tree(tmp_path)
    ft = root / "spec" / "faults.toml"
    ft.write_text(ft.read_text() + '\n[[fault]]\nid = "fc"\nblock = "amp"\nview = "layout"\nfault = "h"\n'
                  'check = "LVS"\ntest = ""\n')
    assert [(i.kind, i.item, i.best) for i in _collect(root, build, out)] == [("fault", "fc", "not built")]
    ft.write_text(ft.read_text().replace('test = ""', 'test = "tests/test_x.py::test_nope"'))
    assert "does not exist" in _collect(root, build, out)[0].best
    ft.write_text(ft.read_text().replace("test_nope", "test_a"))
    assert _collect(root, build, out) == []
    bad = dict(out, **{"tests/test_x.py::test_b[p2]": "failed"})
    items = _collect(root, build, bad)
    assert [(i.item, i.best) for i in items] == [("fb", "its test failed")]
    items = _collect(root, build, {"tests/test_x.py::test_a": "passed"})
    assert [(i.item, i.best) for i in items] == [("fb", "its test did not run in this session")]


def test_fault_naming_one_blocks_cases_of_a_parametrized_test(tmp_path):
    """`file::function[clk]` names only the clk cases of a test parametrized over the signed-off blocks (ids
    `[clk-...]`): a failed start-up case lists the start-up's fault alone, a missing clk case lists clk's as not run;
    a selection of a function that does not exist, or a malformed one, is a test that does not exist."""
    root, build, out = _tree(tmp_path)
    ft = root / "spec" / "faults.toml"
    text = ft.read_text().replace('test = "tests/test_x.py::test_a"', 'test = "tests/test_x.py::test_a[startup]"')
    text = text.replace('test = "tests/test_x.py::test_b"', 'test = "tests/test_x.py::test_a[clk]"')
    ft.write_text(text)
    both = {"tests/test_x.py::test_a[startup-0.135-True]": "passed", "tests/test_x.py::test_a[startup-0.14-False]":
            "passed", "tests/test_x.py::test_a[clk-0.135-True]": "passed", "tests/test_x.py::test_a[clk-0.14-False]":
            "passed"}
    assert _collect(root, build, both) == []
    items = _collect(root, build, dict(both, **{"tests/test_x.py::test_a[startup-0.14-False]": "failed"}))
    assert [(i.item, i.best) for i in items] == [("fa", "its test failed")]
    items = _collect(root, build, {k: v for k, v in both.items() if "[clk" not in k})
    assert [(i.item, i.best) for i in items] == [("fb", "its test did not run in this session")]
    # the bare name of a parametrized test names every case, a case of another function none
    assert unmet._selected("f.py::t", "f.py::t[clk-1]") and not unmet._selected("f.py::t", "f.py::tt[clk]")
    assert unmet._selected("f.py::t[clk]", "f.py::t[clk]") and not unmet._selected("f.py::t[clk]", "f.py::t[startup]")
    assert not unmet._selected("f.py::t[clk]", "f.py::t") and not unmet._selected("f.py::t[clk]", "f.py::tt[clk]")
    for bad in ("tests/test_x.py::test_nope[clk]", "tests/test_x.py::test_a[clk", "tests/test_x.py::test_a[]"):
        ft.write_text(text.replace("tests/test_x.py::test_a[clk]", bad))
        assert [(i.item, i.best) for i in _collect(root, build, both)] == [("fb", f"its test {bad} does not exist")]


def test_generic_layout_faults_stand_until_built(tmp_path):
    root, build, out = _tree(tmp_path)
    ft = root / "spec" / "faults.toml"
    ft.write_text(ft.read_text() + '\n[[generic]]\nblocks = ["amp", "sink"]\nfaults = [["net_opened", "o", "LVS"]]\n'
                  '\n[[fault]]\nid = "sink_net_opened"\nblock = "sink"\nview = "layout"\nfault = "o"\ncheck = "LVS"\n'
                  'test = "tests/test_x.py::test_a"\n')
    assert [(i.item, i.best) for i in _collect(root, build, out)] == [("amp_net_opened", "not built")]


def test_recorded_entries(tmp_path):
    root, build, out = _tree(tmp_path)
    unmet.record("k", "startup", "schematic", "fault not caught", "starts anyway", "tt", folder=build / "unmet")
    items = _collect(root, build, out)
    assert [(i.kind, i.item, i.best) for i in items] == [("recorded", "fault not caught", "starts anyway")]


def test_project_faults_file_names_tests_that_exist():
    """Every built fault of the project's own registry names a test function that exists."""
    items = unmet.fault_items(None)
    assert not [i for i in items if "does not exist" in i.best], items


def test_block_over_its_floorplan_line_is_listed(tmp_path):
    """A block over its budget line stands in the list with its figure and where it comes from; the others and
    the tile line do not."""
    root, build, out = _tree(tmp_path)
    d = _budget()
    core = d["lines"][0]
    core.update(ok=False, placed_um2=17501, reasons=["placed 17501 um2 (1.4 x 12501 um2 of device footprints) over "
                                                     "its budget 17500 um2 by 1"])
    d["ok"] = False
    (build / unmet.BUDGET).write_text(json.dumps(d))
    items = _collect(root, build, out)
    assert [(i.kind, i.block, i.view, i.item) for i in items] == [("area", "core", "schematic", "floorplan budget")]
    assert "17501 um2" in items[0].best and "blocks/core/core.sch" in items[0].where
    assert "floorplan.toml" in items[0].where


def test_floorplan_sum_over_the_limit_or_not_checked(tmp_path):
    root, build, out = _tree(tmp_path)
    (build / unmet.BUDGET).write_text(json.dumps(_budget(total_um2=40001, sum_ok=False, ok=False)))
    items = _collect(root, build, out)
    assert [(i.kind, i.block, i.item) for i in items] == [("area", "tile", "floorplan budget lines")]
    assert "40001 um2" in items[0].best and "40000 um2" in items[0].best
    (build / unmet.BUDGET).unlink()
    items = _collect(root, build, out)
    assert [(i.kind, i.best) for i in items] == [("area", "not checked in this session")]


# ----------------------------------------------------------------------------------------- garbled inputs


@pytest.mark.parametrize("text", [None, "null", '{"tests/test_x.py::test_a": 1}'], ids=["missing", "null", "not text"])
def test_outcomes_missing_or_of_the_wrong_shape_leave_faults_not_run(tmp_path, text):
    f = tmp_path / "test_outcomes.json"
    if text is not None:
        f.write_text(text)
    outcomes, why = unmet.read_outcomes(f)
    assert outcomes == {} and why
    root, build, _ = _tree(tmp_path)
    items = unmet.collect(outcomes, root, build)
    assert sorted((i.item, i.best) for i in items) == [("fa", "its test did not run in this session"),
                                                       ("fb", "its test did not run in this session")]


@pytest.mark.parametrize("verdict", [{"ok": "false"}, {"ok": 1}, {"ok": None, "reason": "clean"}])
def test_flow_verdict_without_a_boolean_ok_is_listed(tmp_path, verdict):
    root, build, out = _tree(tmp_path)
    (build / "flow" / "core" / "lvs.json").write_text(json.dumps(verdict))
    assert [(i.block, i.view) for i in unmet.collect(out, root, build)] == [("core", "lvs")]


@pytest.mark.parametrize("edit", [lambda d: d["lines"][0].pop("ok"), lambda d: d.update(sum_ok="false"),
                                  lambda d: d.update(lines="core")], ids=["a line without ok", "sum_ok text", "lines text"])
def test_floorplan_verdict_garbled_is_listed(tmp_path, edit):
    root, build, out = _tree(tmp_path)
    d = _budget()
    edit(d)
    (build / unmet.BUDGET).write_text(json.dumps(d))
    assert [i.kind for i in unmet.collect(out, root, build)] == ["area"]


@pytest.mark.parametrize("edit", [lambda t: "", lambda t: t[:t.index("[[fault]]", 10)]], ids=["empty", "cut between faults"])
def test_faults_file_cut_off_is_listed(tmp_path, edit):
    root, build, out = _tree(tmp_path)
    ft = root / "spec" / "faults.toml"
    ft.write_text(edit(ft.read_text()))
    items = unmet.collect(out, root, build)
    assert [(i.kind, i.item) for i in items] == [("fault", "spec/faults.toml")] and "cut off" in items[0].best


def test_project_faults_file_has_its_closing_line():
    assert unmet.fault_items(None) == [i for i in unmet.fault_items(None) if i.item != "spec/faults.toml"]
