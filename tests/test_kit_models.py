"""Part (e): the kit's pnp V_BE(T) and xhigh_po R(T), and the guard that the resistor TC treatment is on."""
import numpy as np
import pytest

from dovetail import kit
from dovetail.analysis import kitchecks as kc


def test_pnp_vbe_plausible():
    p = kc.pnp_summary("tt")
    assert 0.6 < p["vbe_27"] < 0.8
    assert -2.2e-3 < p["dvbe_dT_27"] < -1.5e-3
    assert -2.2e-3 < p["dvbe_dT_chord"] < -1.5e-3
    # V_BE falls monotonically over -40..125 C
    assert np.all(np.diff(kc.pnp_bench("tt")["vbe_unit"]) < 0)


def test_pnp_m_makes_parallel_devices():
    p = kc.pnp_summary("tt")
    # m=8 at 8x current and 8 instances at 8x current both give the unit's V_BE
    assert p["vbe_op_m8"] == pytest.approx(p["vbe_op_unit"], abs=1e-5)
    assert p["vbe_op_8inst"] == pytest.approx(p["vbe_op_unit"], abs=1e-5)


def test_kit_sheet_and_tc_read():
    assert kc.kit_sheet_rs("tt") == pytest.approx(2000.0)
    tc1, tc2 = kc.kit_body_tc("tt")
    assert tc1 == pytest.approx(-2.47e-3) and tc2 == pytest.approx(2.7e-6)


def test_res_rt_matches_model_card_with_treatment():
    s = kc.res_summary("tt", res_tc=True)
    assert s["max_rel_err_vs_card"] < 1e-3          # measured R(T)/R(27) vs tc1/tc2 of the card
    assert 7.2e3 < s["r_per_um"] < 7.5e3


def test_guard_treatment_in_effect():
    """Fails if the default header stops applying the card's TC (raw ngspice 45 drops it)."""
    s = kc.res_summary("tt")                        # default header
    assert s["ratio_m40_125"] > 1.3                 # card: about 1.50
    assert s["tc_avg_ppm"] < -2000


def test_raw_kit_has_no_card_tc():
    """The guard is meaningful: without the treatment the strip's R(T) is nearly flat."""
    s = kc.res_summary("tt", res_tc=False)
    assert abs(s["tc_avg_ppm"]) < 200                # measured about -1 ppm/K here (flow-facts: +65)
    assert abs(s["ratio_m40_125"] - 1) < 0.05
    assert s["max_rel_err_vs_card"] > 0.2


def test_default_header_includes_generated_model():
    path = kit.res_tc_model()
    hdr = kit.model_header("tt")
    first = hdr.splitlines()[0]
    assert first == f".include {path}"
    assert hdr.index(".include") < hdr.index(".lib ")
    text = path.read_text()
    assert "temper" in text and ".subckt sky130_fd_pr__res_xhigh_po_0p35" in text
    t1, t2 = kit.res_tc_from_kit()["resbody"]
    assert t1 in text and t2 in text
    assert kit.model_header("tt", res_tc=False).count(".include") == 0
    # in the run, the kit's own definition of the wrapper was the one ignored
    log = kc.res_bench("tt", True)["log"]
    assert "redefinition of .subckt sky130_fd_pr__res_xhigh_po_0p35, ignored" in log


@pytest.mark.parametrize("temp_c", [27.0, 125.0])
def test_strip_thermal_noise_is_4ktr(temp_c):
    """With the treatment a strip's noise density is 4kTR of its own resistance (the noise twin)."""
    n = kc.res_noise("tt", True, temp_c)
    assert n["ratio"] == pytest.approx(1.0, abs=0.03)


def test_raw_kit_strip_has_no_noise():
    """The twin is needed: without it ngspice gives the behavioural strip no noise at all."""
    n = kc.res_noise("tt", False, 27.0)
    assert n["ratio"] < 0.1


def test_noise_copy_only_where_declared():
    """Transient/DC decks load the plain copy; the core's noise benches declare the copy with strip noise."""
    import importlib.util
    from pathlib import Path
    assert "fnoise" not in kit.res_tc_model(False).read_text()
    assert "fnoise" in kit.res_tc_model(True).read_text()
    spec = importlib.util.spec_from_file_location(
        "core_char", Path(__file__).resolve().parent.parent / "blocks" / "core" / "characterize.py")
    cc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cc)
    assert cc.ac_bench().noise and not cc.op_bench().noise


@pytest.mark.parametrize("volts", [0.5, 1.3, 100.0])
def test_field_floor_leaves_a_strip_unchanged(volts):
    """The copy's floor on the body's field factor changes nothing up to far past the supply: a 28 um strip has
    the kit's own resistance at 0.5 V, 1.3 V (the supply's top) and 100 V, to the printed digits."""
    assert kc.res_field(volts, True) == pytest.approx(kc.res_field(volts, False), rel=1e-6)


def test_field_floor_keeps_a_strip_positive():
    """The kit's expression turns a strip's resistance negative past about 300 V across it (the state a power-up
    transient once jumped into: start-up Monte Carlo seed 24); the copy keeps it positive and no lower than the
    floor's share of its low-field value, on both sides of the kit's sign change."""
    r0 = kc.res_field(1.3, True)
    assert kc.res_field(400.0, False) < 0 < kc.res_field(300.0, False)       # the kit's own: the sign change
    for v in (300.0, 400.0, 1000.0):
        assert kit.FIELD_FLOOR * 0.99 * r0 < kc.res_field(v, True) < r0, v


def test_field_floor_missing_is_refused(monkeypatch):
    """A kit file whose body lacks the field term in the expected form stops the copy (never a silent copy
    without the floor)."""
    monkeypatch.setattr(kit, "_xhigh_block", lambda: kit.pdk_root().joinpath(*kit._RES_SRC).read_text().replace(
        "bq2*abs(v(t1,t2))", "bq2*abs(v(t2,t1))"))
    with pytest.raises(kit.KitError, match="field term"):
        kit.res_tc_model()
