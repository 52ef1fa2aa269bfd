"""Part (b): the hand-designed Banba core against an ngspice solution of the same core (ideal amp/mirror)."""
import math

import pytest

from dovetail.analysis import banba, kitchecks as kc

KEYS = ("T0", "I_unit", "R1", "R2", "R3", "vref", "vbe", "dvbe_dT", "n_ratio", "r_sheet_per_um",
        "L_R1", "L_R2", "L_R3", "res_area_um2", "vptat_part", "vctat_part")


@pytest.fixture(scope="module")
def d():
    return banba.design()


@pytest.fixture(scope="module")
def core():
    return banba.core_bench()


def test_design_keys_and_budget(d):
    for k in KEYS:
        assert k in d
    assert d["n_ratio"] == 8
    assert 3 * d["I_unit"] <= 10e-6
    assert d["vref"] == pytest.approx(0.5, abs=0.02)


def test_design_equations_consistent(d):
    # I = V_BE/R2 + dV_BE/R1 and Vref = R3 I
    assert d["I_unit"] == pytest.approx(d["vbe"] / d["R2"] + d["dvbe"] / d["R1"], rel=1e-9)
    assert d["vref"] == pytest.approx(d["vptat_part"] + d["vctat_part"], rel=1e-9)
    assert d["vref"] == pytest.approx(d["R3"] * d["I_unit"], rel=1e-9)
    # the measured dV_BE is close to VT ln 8, the drawn R2/R1 close to the zero-TC ratio
    assert d["dvbe"] == pytest.approx(kc.vt(27) * math.log(8), rel=0.03)
    assert d["k_R2_R1"] == pytest.approx(d["k_exact"], rel=0.01)
    assert d["L_R2"] == pytest.approx(d["n2"] * d["L_unit"]) and d["L_unit"] >= 2.0


def test_core_op_matches_hand(d, core):
    assert core["vref"] == pytest.approx(d["vref"], rel=banba.CORE_TOL_VREF)
    assert core["I"] == pytest.approx(d["I_unit"], rel=banba.CORE_TOL_I)
    assert core["I_q1"] == pytest.approx(d["I_q1"], rel=0.02)


def test_core_vref_tc_small(d, core):
    assert core["T"][0] == -40 and core["T"][-1] == 125
    assert core["tc_box_ppm"] < banba.TC_LIMIT_PPM
    assert core["tc_box_ppm"] == pytest.approx(d["tc_pred_ppm"], abs=10)
