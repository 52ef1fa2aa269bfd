"""The tile's floorplan budget (blocks/tile/floorplan.toml, dovetail/floorplan.py): its figures held by value against
the specification, planted budgets one um2 past and at each limit, the planned amplifier instances evaluated on
the real amp.sch with its own parameters, the planned lists measured with the kit's generators, the exit code of
`make area`, and (apart) the drawn blocks against their lines, or their shortfall on the list of what is not met."""
import re
import tomllib

import pytest

from dovetail import unmet
from dovetail import area, floorplan as F

LIMIT = 40000.0


def _fl(budgets: dict, factor=1.4, mim_fraction=0.8, limit=LIMIT) -> F.Floorplan:
    return F.Floorplan(limit, factor, mim_fraction, [F.Line(b, float(v), "") for b, v in budgets.items()])


def _fig(block, devices, mim=0.0):
    return F.Figure(block, "schematic", float(devices), float(mim), f"planted {block}")


BUDGETS = {"core": 17500, "startup": 4100, "clk": 1700, "mirrors": 4500, "sink": 3700, "tile": 8500}


def _fitting(fl: F.Floorplan) -> dict:
    """Every block with devices at half its placed budget and MIM at half its share."""
    return {ln.block: _fig(ln.block, ln.budget_um2 / fl.factor / 2, fl.mim_fraction * ln.budget_um2 / 2)
            for ln in fl.lines if ln.block != F.TILE_LINE}


# ----------------------------------------------------------------------------------------------- by value

def test_floorplan_held_by_value():
    """The tile limit, the placement factor, the MIM share and the lines, against the specification's tile_area row
    (0.04 mm2) and the figures the floorplan was set with."""
    fl = F.load()
    assert area.tile_budget_um2() == pytest.approx(40000.0)            # spec/spec.toml, tile_area
    assert fl.limit_um2 == 40000.0 == area.tile_budget_um2()
    assert fl.factor == 1.4
    assert fl.mim_fraction == 0.8
    assert {ln.block: ln.budget_um2 for ln in fl.lines} == BUDGETS
    assert fl.total_um2 == sum(BUDGETS.values()) <= fl.limit_um2
    raw = tomllib.loads(F.FLOORPLAN.read_text())
    assert raw["placement_factor"] == 1.4 and raw["tile_limit_um2"] == 40000


def test_toml_limit_must_agree_with_the_specification():
    fl = _fl(BUDGETS, limit=40001)
    with pytest.raises(F.FloorplanError, match="tile_area"):
        F.check(fl, _fitting(fl))                                      # the specification's 40,000 by default
    F.check(_fl(BUDGETS), _fitting(_fl(BUDGETS)))


# ----------------------------------------------------------------------------------------------- planted budgets

def test_budget_sum_at_and_one_past_the_limit():
    fl = _fl(BUDGETS)
    v = F.check(fl, _fitting(fl), LIMIT)
    assert v.total_um2 == 40000 and v.sum_ok and v.ok
    over = _fl(dict(BUDGETS, tile=BUDGETS["tile"] + 1))
    v = F.check(over, _fitting(over), LIMIT)
    assert v.total_um2 == 40001 and not v.sum_ok and not v.ok
    assert all(x.ok is not False for x in v.lines)                    # only the sum fails


@pytest.mark.parametrize("block", ["core", "startup", "clk", "mirrors", "sink"])
def test_one_block_one_um2_past_its_line(block):
    """Footprints x 1.4 = budget + 1 fails that block alone; = budget passes."""
    fl = _fl(BUDGETS)
    figs = _fitting(fl)
    b = BUDGETS[block]
    figs[block] = _fig(block, (b + 1) / 1.4)
    v = F.check(fl, figs, LIMIT)
    assert [x.line.block for x in v.failures()] == [block] and not v.ok and v.sum_ok
    bad = v.failures()[0]
    assert bad.placed_um2 == pytest.approx(b + 1) and "over its budget" in bad.reasons[0]
    figs[block] = _fig(block, b / 1.4)
    v = F.check(fl, figs, LIMIT)
    assert v.ok and not v.failures()


@pytest.mark.parametrize("block", ["core", "startup", "clk", "mirrors", "sink"])
def test_mim_one_um2_past_its_share(block):
    """MIM = 0.8 x budget + 1 fails that block alone (its devices fit); = 0.8 x budget passes."""
    fl = _fl(BUDGETS)
    figs = _fitting(fl)
    b = BUDGETS[block]
    figs[block] = _fig(block, b / 1.4 / 2, 0.8 * b + 1)
    v = F.check(fl, figs, LIMIT)
    assert [x.line.block for x in v.failures()] == [block]
    assert v.failures()[0].reasons == [f"MIM {0.8 * b + 1:.0f} um2 over 0.8 x budget = {0.8 * b:.0f} um2 by 1"]
    figs[block] = _fig(block, b / 1.4 / 2, 0.8 * b)
    assert F.check(fl, figs, LIMIT).ok


@pytest.mark.parametrize("block", ["core", "startup", "clk"])
def test_layout_box_one_um2_past_its_line(block):
    """A drawn block's layout bounding box = budget + 1 fails that block alone (its footprints and MIM fit);
    = budget passes."""
    fl = _fl(BUDGETS)
    figs = _fitting(fl)
    b = BUDGETS[block]
    figs[block].drawn_um2 = b + 1
    v = F.check(fl, figs, LIMIT)
    assert [x.line.block for x in v.failures()] == [block]
    assert v.failures()[0].reasons == [f"layout bounding box {b + 1:.0f} um2 over its budget {b:.0f} um2 by 1"]
    figs[block].drawn_um2 = b
    assert F.check(fl, figs, LIMIT).ok


def test_a_line_without_a_figure_is_an_error():
    fl = _fl(BUDGETS)
    figs = _fitting(fl)
    del figs["sink"]
    with pytest.raises(F.FloorplanError, match="sink: no figure"):
        F.check(fl, figs, LIMIT)


# ----------------------------------------------------------------------------------------------- planned lists

def test_gen_call_rules():
    c = F.gen_call("sky130_fd_pr__nfet_01v8_lvt", {"w": 9, "l": 3, "nf": 2, "m": 11})
    assert str(c) == "sky130_fd_pr__nfet_01v8_lvt w 9 l 3 nf 2 m 11"
    # the same device from a schematic line is the same call (one cached footprint)
    assert area.generator_call("XM a b c d sky130_fd_pr__nfet_01v8_lvt L=3 W=18 nf=2 m=11")[0] == c
    assert str(F.gen_call("sky130_fd_pr__res_xhigh_po_2p85", {"l": 11, "nx": 11})) == \
        "sky130_fd_pr__res_xhigh_po_2p85 l 11 nx 11"
    with pytest.raises(F.FloorplanError, match="finger rule"):
        F.gen_call("sky130_fd_pr__nfet_01v8_lvt", {"w": 12, "l": 1})
    with pytest.raises(F.FloorplanError, match="MIM unit"):
        F.gen_call("sky130_fd_pr__cap_mim_m3_1", {"w": 40, "l": 30})
    with pytest.raises(F.FloorplanError, match="not taken"):
        F.gen_call("sky130_fd_pr__pnp_05v5_W0p68L0p68", {"nx": 2, "ny": 2, "w": 1})
    with pytest.raises(F.FloorplanError, match="without an area rule"):
        F.gen_call("sky130_fd_pr__diode_pw2nd_05v5", {"area": 1})
    p = F.device_plan("sky130_fd_pr__res_xhigh_po_2p85", {"l": 11, "nx": 11}, count=2)
    lone = area.xhigh_call("sky130_fd_pr__res_xhigh_po_2p85", 11, 1)
    assert p.calls == {lone: 22} and p.arrays == {area.xhigh_call("sky130_fd_pr__res_xhigh_po_2p85", 11, 11): 2}
    assert p.bodies["xhigh_po"] == pytest.approx(22 * 2.85 * 11) and p.units["xhigh_po"] == 22


def test_planned_amp_instance_on_the_real_cell():
    """A planned amplifier instance is the real amp.sch with its own parameters: no values give back the cell as
    drawn, the instance's values override the defaults, and a name the cell does not declare is an error."""
    real = area.cell_netlist("amp")
    declared = dict(area.cells(real)["amp"].defaults)
    assert {"wpr", "lpr", "wcc", "lrf", "lrp", "lrn", "lrz"} <= set(declared) and "lcc" not in declared
    fl = _fl(BUDGETS)
    fl.planned = {"sink": {"device": [{"name": "XAMP", "cell": "amp", "params": {}}]}}
    p, _ = F.planned_plan("sink", fl, real)
    assert p.bodies == pytest.approx(area.plan(real, "amp").bodies)
    assert p.bodies["mim"] == pytest.approx(float(declared["wcc"]) ** 2)           # the drawn 100 x 100 um
    full_pair = 2 * float(declared["wpr"]) * float(declared["lpr"])
    fl.planned["sink"]["device"][0]["params"] = {"WPR": 24, "LPR": 10, "WCC": 25}
    p, entries = F.planned_plan("sink", fl, real)
    assert p.bodies["mim"] == pytest.approx(625)                                    # a square 25 x 25 um MIM
    assert p.bodies["mos"] == pytest.approx(area.plan(real, "amp").bodies["mos"] - full_pair + 2 * 24 * 10)
    assert entries[0].call == "amp WPR=24 LPR=10 WCC=25"
    fl.planned["sink"]["device"][0]["params"]["LCC"] = 25                           # not a parameter of the cell
    with pytest.raises(F.FloorplanError, match="planned amp instance XAMP: unknown parameter lcc of cell amp"):
        F.planned_plan("sink", fl, real)


def test_floorplan_instances_use_the_cells_names():
    """Every planned amplifier instance of the floorplan names only parameters the cell declares, and evaluates."""
    fl = F.load()
    real = area.cell_netlist("amp")
    declared = {k for k, _ in area.cells(real)["amp"].defaults}
    for b in ("mirrors", "sink"):
        amps = [e for e in fl.planned[b]["device"] if e.get("cell") == "amp"]
        assert amps and all({k.lower() for k in e["params"]} <= declared for e in amps), b
        p, notes = F.planned_plan(b, fl, real)
        assert p.units["mos"] > 0 and notes


@pytest.fixture(scope="module")
def tile():
    """The drawn blocks and the planned lists, measured together (the union `make area` measures: cached)."""
    fl = F.load()
    plans, lines, fp = area.measure_tile(floor=fl)
    return fl, plans, lines, fp, F.check(fl, F.figures(fl, lines, fp))


def test_planned_blocks_fit(tile):
    """The mirrors' and the sink's planned device lists, drawn by the kit's generators, fit their lines: footprints
    x 1.4 within the budget and the MIM within 0.8 x the budget; their amplifier instances are smaller than the
    full-size amplifier: under half of its array footprint (the core's chopped amplifier, pair 12/2.5 and fold
    sources 7.9/3.5, has 1,612 um2 outside its MIM; the small one 780 um2)."""
    fl, plans, lines, fp, v = tile
    for b in ("mirrors", "sink"):
        if lines[b][1] != "planned":
            continue                                              # the block has a schematic now
        x = next(x for x in v.lines if x.line.block == b)
        assert x.ok, (b, x.reasons)
        assert x.placed_um2 == pytest.approx(fl.factor * x.figure.devices_um2)
    amp_full = F.arrays_nomim(area.footprints(plans["amp"], fp))
    real = area.cell_netlist("amp")
    for e in fl.planned["sink"]["device"]:
        if e.get("cell") == "amp":
            small = area.plan(real, "amp", {k.lower(): v for k, v in e["params"].items()})
            assert F.arrays_nomim(area.footprints(small, fp)) < amp_full / 2


def test_budget_section_in_the_report(tile, tmp_path):
    fl, plans, lines, fp, v = tile
    text = "\n".join(F.section(fl, v, {}))
    for b in BUDGETS:
        assert re.search(rf"^\| {b} \| {BUDGETS[b]:,} \|", text, re.M), b
    assert "| **sum of the lines** | **40,000** |" in text
    assert ("PASS" in text) and ("0.8 x budget" in text)


def _planted_toml(tmp_path, lines: dict) -> "Path":
    """Deliberate test bug: a copy of the floorplan budget with its lines replaced by `lines` ({block: um2})."""
    real = F.FLOORPLAN.read_text()
    head = real[:real.index("[[line]]")]
    tail = real[real.index("[planned.mirrors]"):]
    body = "".join(f'[[line]]\nblock = "{b}"\nbudget_um2 = {v}\n\n' for b, v in lines.items())
    f = tmp_path / "floorplan.toml"
    f.write_text(head + body + tail)
    return f


def test_make_area_exit_code(tmp_path):
    """`make area` (dovetail.area.main) exits 0 when every line fits and the lines add up to at most the limit,
    1 when they add up to one um2 more; the verdict file says why.  A planted floorplan without the core line (so
    that the exit code follows the planted lines alone, whatever the core's re-sizing does), the same devices
    measured (cached)."""
    import json
    ok = {"startup": 4100, "mirrors": 6000, "sink": 4000, "tile": 25900}
    args = ["--out", str(tmp_path / "area.md"), "--verdict", str(tmp_path / "budget.json")]
    assert area.main(args + ["--floorplan", str(_planted_toml(tmp_path, ok))]) == 0
    d = json.loads((tmp_path / "budget.json").read_text())
    assert d["ok"] and d["sum_ok"] and d["total_um2"] == 40000
    assert area.main(args + ["--floorplan", str(_planted_toml(tmp_path, dict(ok, tile=25901)))]) == 1
    d = json.loads((tmp_path / "budget.json").read_text())
    assert not d["ok"] and not d["sum_ok"] and d["total_um2"] == 40001
    assert "| **sum of the lines** | **40,001** |" in (tmp_path / "area.md").read_text()
    assert area.LAST_RUN["cached"]


# ----------------------------------------------------------------------------------------------- the drawn blocks

def test_drawn_blocks_fit_or_stand_on_the_unmet_list(tile, signed_off):
    """Every block drawn from its schematic fits its line (footprints x 1.4 and MIM within 0.8 x the budget, and
    the layout's bounding box of every block signed off in this session: the start-up, the clock), or its shortfall
    stands on the one list of what is not met, with its figure: the verdict written for the list names exactly the
    blocks over their lines (none today: the re-sized core with its amplifier fits its line).  The verdict is written
    where the list looks for it, so that CI's closing list carries the figure."""
    fl, plans, lines, fp, _ = tile
    figs = area.hold_layout_boxes(F.figures(fl, lines, fp))        # the session's layouts, build/layout/<block>/
    for b, res in signed_off.items():
        if res["layout"] is not None and res["layout"].ok:
            assert figs[b].drawn_um2 is not None, b                   # its layout box is held to its line
    v = F.check(fl, figs)
    drawn = [x for x in v.lines if x.figure.source == "schematic"]
    assert {x.line.block for x in drawn} >= {"core", "startup", "clk"}
    F.write_verdict(v)                      # build/area/budget.json, which `make test`'s closing list reads
    items = {i.block: i for i in unmet.area_items()}
    for x in drawn:
        if x.ok:
            assert x.line.block not in items, x.line.block
        else:
            assert x.line.block in items and x.reasons, (x.line.block, x.reasons)
            assert any(r in items[x.line.block].best for r in x.reasons)

@pytest.mark.parametrize("h_units, over", [(6804, True), (6800, False)])
def test_drawn_clk_box_past_its_line_stands_on_the_unmet_list(tmp_path, h_units, over):
    """The clock cell's drawn layout box is held to its 1,700 um2 line through `make area`'s own path (the box read
    from build/layout/clk/, dovetail.area.layout_bbox, into the verdict the list reads): a planted clk.mag of one met1
    rectangle 50 x 34.02 um (1,701 um2) stands on the one list of what is not met with its figure; 50 x 34 um
    (1,700 um2, at the line) does not.  The cell's footprints (1.4 x about 1,105 um2) fit the line, so the box alone
    decides."""
    assert BUDGETS["clk"] == 1700
    lay = tmp_path / "layout"
    (lay / "clk").mkdir(parents=True)
    (lay / "clk" / "clk.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\n"
                                         f"rect 0 0 10000 {h_units}\n<< end >>\n")     # internal units of 0.005 um
    build = tmp_path / "build"
    _, v = area.report_and_budget(layout_dir=lay, verdict_file=build / unmet.BUDGET)
    x = next(x for x in v.lines if x.line.block == "clk")
    assert x.figure.drawn_um2 == pytest.approx(50 * h_units * 0.005)
    items = [i for i in unmet.area_items(build) if i.block == "clk"]
    if over:
        assert not x.ok and x.reasons == ["layout bounding box 1701 um2 over its budget 1700 um2 by 1"]
        assert [i.best for i in items] == x.reasons, items
    else:
        assert x.ok and not items, items
