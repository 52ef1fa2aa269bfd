"""dovetail.area: body area per class (tests/cases/area_cells.spice) and device footprints from the kit's Magic
generators (tests/cases/area_gen.spice), checked against hand geometry of the generator's own rules."""
import shutil

import pytest

from dovetail import ROOT, area

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "area_cells.spice").read_text()
GEN = (CASES / "area_gen.spice").read_text()


def _nfet(w, l, nf=1):
    return area.GenCall("sky130_fd_pr__nfet_01v8_lvt", (("w", area._fmt(w)), ("l", area._fmt(l)), ("nf", str(nf)),
                                                         ("m", "1")))


@pytest.fixture(scope="module")
def measured():
    """One Magic run (cached under build/area/) for every generator call of both case files."""
    top, gen = area.plan(CELLS, "top"), area.plan(GEN, "gen")
    calls = top.all_calls() + gen.all_calls()
    return top, gen, calls, area.measure(calls)


def test_case_areas():
    got = area.subckt_areas(CELLS)
    leaf = got["leaf"]
    assert leaf["mos"] == pytest.approx(3 * 2 + 4 * 0.5 * 2)
    assert leaf["xhigh_po"] == pytest.approx(1.41 * 10)
    assert leaf["mim"] == pytest.approx(20)
    top = got["top"]
    assert top["mos"] == pytest.approx(2 * leaf["mos"])
    assert top["xhigh_po"] == pytest.approx(2 * 1.41 * 10 + 0.35 * 20)
    assert top["pnp"] == pytest.approx(3.4 * 3.4)
    assert top["mim"] == pytest.approx(40)


def test_unknown_cell_and_device_fail():
    with pytest.raises(ValueError, match="unknown cell"):
        area.subckt_areas(".subckt t a b\nX1 a b nosuchcell\n.ends\n")
    with pytest.raises(ValueError, match="without an area rule"):
        area.device_area("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1")
    with pytest.raises(ValueError, match="without a generator rule"):
        area.generator_call("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1")
    with pytest.raises(ValueError, match="without a generator rule"):
        area.plan(".subckt t a b\nXD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends\n", "t")


def test_unknown_generator_fails_in_magic():
    """A model the kit has no generator for stops the run (no footprint of zero is summed)."""
    with pytest.raises(area.AreaError, match="generator failed"):
        area.measure([area.GenCall("sky130_fd_pr__nfet_nokit", (("w", "1"), ("l", "1"), ("nf", "1"), ("m", "1")))])


def test_generator_clamp_is_caught():
    """The MIM generator clamps a unit side to 30 um: a 40 um unit asked for directly must fail, not shrink."""
    with pytest.raises(area.AreaError, match="changed|smaller than the body"):
        area.measure([area.GenCall("sky130_fd_pr__cap_mim_m3_1", (("w", "40"), ("l", "40"), ("nx", "1"),
                                                                   ("ny", "1")))])


def test_budget_from_spec():
    assert area.tile_budget_um2() == pytest.approx(0.04e6)


def test_finger_rule():
    assert area.mos_fingers(20) == (2, 10)
    assert area.mos_fingers(10) == (1, 10)
    assert area.mos_fingers(10.01) == (2, pytest.approx(5.005))
    assert area.mos_fingers(9.99) == (1, pytest.approx(9.99))
    assert area.mos_fingers(96) == (10, pytest.approx(9.6))
    assert area.mos_fingers(64) == (7, pytest.approx(9.145))      # 64/7 on the 0.005 um grid
    assert area.mos_fingers(20, nf=4) == (4, 5)                    # a schematic nf is kept when larger
    call, copies = area.generator_call("XM1 d g s b sky130_fd_pr__pfet_01v8_lvt L=12 W=96 nf=1 m=1")
    assert dict(call.params) == {"w": "9.6", "l": "12", "nf": "10", "m": "1"} and copies == 1
    call, _ = area.generator_call("XQ c b e sky130_fd_pr__pnp_05v5_W0p68L0p68 m=36 mult=36")
    assert dict(call.params) == {"nx": "6", "ny": "6"}
    call, copies = area.generator_call("XC a b sky130_fd_pr__cap_mim_m3_1 W=80 L=60 m=2")
    assert dict(call.params) == {"w": "26.665", "l": "30", "nx": "3", "ny": "2"} and copies == 2


def test_lone_nfet_matches_hand_geometry(measured):
    """nfet W 2 L 1 with the generator's guard ring, by hand from the generator's rules (the kit's Magic generator
    script sky130A.tcl: `sky130::ruleset`, and the guard ring of `sky130::mos_draw`, measured to contact centre)
    and the tech file's GDS output (PSDM = p tap grown by 0.125 um):
      x: L + 2 diff_extension 0.29 + 2 (diff_spacing 0.28 + diff_surround 0.06) + ring 0.17 + tap 0.17 + 2 x 0.125
      y: W + 2 (gate_to_polycont 0.275 + contact 0.17/2 + poly_surround 0.08)
           + 2 (diff_gate_space 0.20 + diff_surround 0.06) + ring 0.17 + tap 0.17 + 2 x 0.125
    """
    W, L = 2.0, 1.0
    x = L + 2 * 0.29 + 2 * (0.28 + 0.06) + 0.17 + 0.17 + 2 * 0.125
    y = W + 2 * (0.275 + 0.085 + 0.08) + 2 * (0.20 + 0.06) + 0.17 + 0.17 + 2 * 0.125
    fp = measured[3][_nfet(W, L)]
    assert fp.width == pytest.approx(x, rel=0.02) and fp.height == pytest.approx(y, rel=0.02)
    assert fp.area == pytest.approx(x * y, rel=0.03)
    assert fp.gate_um2 == pytest.approx(W * L, rel=0.01)
    # Magic's own box also counts the pwell paint, 0.18 um beyond the tap where PSDM ends at 0.125 um
    assert fp.magic_width == pytest.approx(fp.width + 2 * (0.18 - 0.125), abs=0.011)
    assert fp.magic_height == pytest.approx(fp.height + 2 * (0.18 - 0.125), abs=0.011)


def test_wide_nfet_drawn_as_fingers_of_w_per_finger(measured):
    """W 20 (xschem's total) becomes nf 2 w 10: the generator's w is per finger, so the drawn gate is 20 x L
    and the device is one finger width tall (not 20)."""
    gen = measured[1]
    call = _nfet(10, 0.5, 2)
    assert gen.calls.get(call) == 1
    fp = measured[3][call]
    assert fp.gate_um2 == pytest.approx(20 * 0.5, rel=0.01)
    lone = measured[3][_nfet(2, 1)]
    assert fp.height == pytest.approx(10 + (lone.height - 2), rel=0.01)


def test_case_footprints(measured):
    top, gen, _, fp = measured
    leaf = area.footprints(area.plan(CELLS, "leaf"), fp)
    got = area.footprints(top, fp)
    assert got["mos"] == pytest.approx(2 * leaf["mos"])          # leaf instance m=2
    assert got["mim"] == pytest.approx(2 * leaf["mim"])
    strip = fp[area.xhigh_call("sky130_fd_pr__res_xhigh_po_1p41", 10, 1)].area
    thin = fp[area.xhigh_call("sky130_fd_pr__res_xhigh_po_0p35", 20, 1)].area
    assert got["xhigh_po"] == pytest.approx(2 * strip + thin)
    assert got["pnp"] == pytest.approx(fp[area.GenCall("sky130_fd_pr__pnp_05v5_W3p40L3p40",
                                                       (("nx", "1"), ("ny", "1")))].area)
    for cls in area.CLASSES:
        assert got[cls] > top.bodies[cls] > 0, cls
    # two strips of one size in one array share a guard ring: less than two lone strips, more than one
    g = area.footprints(gen, fp)
    assert g["xhigh_po"] == pytest.approx(2 * strip)
    assert strip < g["xhigh_po_arrays"] < 2 * strip


def test_cache_key():
    a = [_nfet(2, 1), area.xhigh_call("sky130_fd_pr__res_xhigh_po_1p41", 14, 1)]
    key = area.cache_key(a, stamp="1:2")
    assert area.cache_key(list(reversed(a)) + a, stamp="1:2") == key
    assert area.cache_key([_nfet(2, 1.01), a[1]], stamp="1:2") != key
    assert area.cache_key([a[0], area.xhigh_call("sky130_fd_pr__res_xhigh_po_1p41", 14, 2)], stamp="1:2") != key
    assert area.cache_key(a, stamp="1:3") != key                  # the kit's tech file or generators changed



def test_cache_is_reused(measured):
    calls, fp = measured[2], measured[3]
    again = area.measure(list(reversed(calls)))
    key = area.cache_key(calls)
    assert area.LAST_RUN["cached"] and area.LAST_RUN["key"] == key and again == fp
    assert (area.AREA_DIR / f"footprints-{key}.tsv").is_file()


def test_layout_bbox(measured, tmp_path):
    assert area.layout_bbox("startup", tmp_path) is None
    calls = sorted(set(measured[2]))
    i = calls.index(_nfet(2, 1))
    key = area.cache_key(calls)
    cell = f"dovetail_area_{i}"
    (tmp_path / cell).mkdir()
    shutil.copy(area.AREA_DIR / f"devices-{key}.gds", tmp_path / cell / f"{cell}.gds")
    w, h, _ = area.layout_bbox(cell, tmp_path)
    fp = measured[3][_nfet(2, 1)]
    assert (w, h) == (pytest.approx(fp.width), pytest.approx(fp.height))
    # a Magic layout: one met1 rectangle of 1.0 x 0.5 um (internal units of 0.005 um)
    (tmp_path / "blk").mkdir()
    (tmp_path / "blk" / "blk.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\n"
                                              "rect 0 0 200 100\n<< end >>\n")
    w, h, _ = area.layout_bbox("blk", tmp_path)
    assert (w, h) == (pytest.approx(1.0), pytest.approx(0.5))


def test_block_report(tmp_path):
    core, amp = area.block_area("core"), area.block_area("amp")
    assert core["mos"] > amp["mos"] > 0 and core["mim"] > amp["mim"] > 0 and core["pnp"] > 0
    text = area.report(layout_dir=tmp_path)
    for b in area.DRAWN:
        assert f"| {b} | mos |" in text and f"| {b} | " in text
    assert text.count("no layout yet") == len(area.DRAWN)
    assert "footprints without MIM |" in text and "40000 um2" in text
    assert "## Floorplan budget" in text and "| **sum of the lines** |" in text
    plans, fp = area.measure_blocks()
    assert area.LAST_RUN["cached"]                                 # the report's run is reused
    c, a = (area.footprints(plans[b], fp) for b in ("core", "amp"))
    for cls in ("mos", "xhigh_po", "mim"):
        assert c[cls] > a[cls] > plans["amp"].bodies[cls], cls


# ----------------------------------------------------------------------------------------------- cell parameters

PARAMS = (CASES / "area_params.spice").read_text()


def test_evaluate_values_and_expressions():
    ctx = {"win": 96.0, "lin": 20.0}
    assert area.evaluate("3", ctx) == 3
    assert area.evaluate("WIN", ctx) == 96 and area.evaluate("win", ctx) == 96      # names are case-insensitive
    assert area.evaluate("'WIN/2'", ctx) == 48
    assert area.evaluate("{2*LIN}", ctx) == 40
    assert area.evaluate("' (WIN - 6) / 3 '", ctx) == 30
    assert area.evaluate("-2+5", ctx) == 3 and area.evaluate("2^3", ctx) == 8 and area.evaluate("max(LIN, 3)", ctx) == 20
    with pytest.raises(area.ParamError, match="unknown parameter 'LX'"):
        area.evaluate("LX*2", ctx)
    with pytest.raises(area.ParamError, match="not a simple arithmetic"):
        area.evaluate("__import__('os').getcwd()", ctx)
    with pytest.raises(area.ParamError, match="cannot read"):
        area.evaluate("1u", ctx)                                                    # no SPICE scale suffixes


def test_cell_parameters_defaults_and_overrides():
    """Instance values over the .subckt defaults; a default may use an earlier parameter (WT = WIN/2); a global
    .param reaches into the cell (LG); m multiplies the instance."""
    got = area.subckt_areas(PARAMS)
    d = got["pamp"]                                   # the defaults: WIN 96, LIN 20, WT 48, NS 2
    assert d["mos"] == pytest.approx(2 * 96 * 20 + 48 * 5 + 4 * 2)
    assert d["xhigh_po"] == pytest.approx(1.41 * 14)
    assert d["mim"] == pytest.approx(48 * 48)
    xa = dict(mos=2 * 24 * 10 + 12 * 2.5 + 8, xhigh_po=1.41 * 4, mim=12 * 12)       # WIN 24 LIN 10 (WT 12)
    xc = dict(mos=2 * 12 * 20 + 6 * 5 + 8, xhigh_po=1.41 * 14, mim=6 * 6)          # WIN 12, m=2
    for cls in ("mos", "xhigh_po", "mim"):
        assert got["ptop"][cls] == pytest.approx(xa[cls] + d[cls] + 2 * xc[cls]), cls
    # the same instance values given directly to the cell
    p = area.plan(PARAMS, "pamp", {"WIN": 24, "lin": 10})
    assert p.bodies["mos"] == pytest.approx(xa["mos"]) and p.bodies["mim"] == pytest.approx(xa["mim"])


def test_cell_parameters_in_generator_calls():
    """Generator calls take the evaluated sizes: W 24 is drawn as 3 fingers of 8 um, L from LIN, the strip's l from
    'LIN - 6', the MIM from {WIN/2}, nf from a parameter."""
    p = area.plan(PARAMS, "ptop")
    calls = {str(c): w for c, w in p.calls.items()}
    assert calls["sky130_fd_pr__nfet_01v8_lvt w 8 l 10 nf 3 m 1"] == 2             # XA: XM1, XM2
    assert calls["sky130_fd_pr__nfet_01v8_lvt w 9.6 l 20 nf 10 m 1"] == 2          # XB
    assert calls["sky130_fd_pr__nfet_01v8_lvt w 6 l 20 nf 2 m 1"] == 4             # XC (m=2): W 12
    assert calls["sky130_fd_pr__res_xhigh_po_1p41 l 4 nx 1"] == 1
    assert calls["sky130_fd_pr__cap_mim_m3_1 w 24 l 24 nx 2 ny 2"] == 1            # XB: 48 x 48
    assert calls["sky130_fd_pr__pfet_01v8_lvt w 2 l 2 nf 2 m 1"] == 4              # W 4, nf NS=2, L LG=2; XC twice
    # strips of each cell instance stay their own array
    assert {str(c): w for c, w in p.arrays.items()} == {"sky130_fd_pr__res_xhigh_po_1p41 l 4 nx 1": 1,
                                                        "sky130_fd_pr__res_xhigh_po_1p41 l 14 nx 1": 3}


def test_cell_parameter_errors():
    bad_name = PARAMS.replace("pamp WIN=24 LIN=10", "pamp WIDE=24 LIN=10")
    with pytest.raises(area.ParamError, match="unknown parameter wide of cell pamp"):
        area.subckt_areas(bad_name)
    with pytest.raises(area.ParamError, match="unknown parameter wide of cell pamp"):
        area.plan(PARAMS, "pamp", {"wide": 3})
    undefined = PARAMS.replace("L=LIN W=WIN nf=1 m=1\nXM2", "L=LX W=WIN nf=1 m=1\nXM2")
    with pytest.raises(area.ParamError, match=r"unknown parameter 'LX'.*XM1"):
        area.subckt_areas(undefined)
    # a parameter in the instance's value is evaluated in the parent's context: ptop has no WIN
    with pytest.raises(area.ParamError, match="unknown parameter 'WIN'"):
        area.subckt_areas(PARAMS.replace("WIN='2*6'", "WIN='WIN*2'"))


def test_netlists_without_parameters_unchanged():
    """A netlist without any parameter (every block's today) gives what it gave before parameters were read."""
    assert area.split_line("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 m=1") == (
        ["XM1", "a", "b", "c", "d", "sky130_fd_pr__nfet_01v8_lvt"], [("L", "2"), ("W", "3"), ("nf", "1"), ("m", "1")])
    got = area.subckt_areas(CELLS)
    assert got["top"]["mos"] == pytest.approx(2 * (3 * 2 + 4 * 0.5 * 2))
