"""dovetail.area: drawn device area per class, our own cells expanded with their m (tests/cases/area_cells.spice)."""
import pytest

from dovetail import ROOT, area


def test_case_areas():
    got = area.subckt_areas((ROOT / "tests" / "cases" / "area_cells.spice").read_text())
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


def test_budget_from_spec():
    assert area.tile_budget_um2() == pytest.approx(0.04e6)


def test_block_report_counts_the_amplifier_in_the_core():
    core, amp = area.block_area("core"), area.block_area("amp")
    assert core["mos"] > amp["mos"] > 0 and core["mim"] > amp["mim"] > 0 and core["pnp"] > 0
    text = area.report()
    for b in area.DRAWN:
        assert f"| {b} |" in text
