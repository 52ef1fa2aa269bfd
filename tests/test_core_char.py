"""Short form of the core and amplifier characterisation (what CI runs): tt and the two process extremes
(ss, ff) x 1.0/1.2/1.3 V x -40..125 C, the 40-sample fixed-seed Monte Carlo.  Every row of the two blocks
gets an entry: a finite figure measured at a physical operating point, or an error that names the
condition where the design left its working point (e.g. a Monte Carlo sample in a false state); nothing is
missing and nothing crashes.  The verdicts against the limits are what `make spec BLOCK=core` /
`BLOCK=amp` print (non-zero exit while a row fails), and the block reports hold them."""
import math

import pytest

from dovetail import ROOT, characterize, spec

CORE_ROWS = ("vref_nom", "vref_spread_3s", "vref_tc_box", "vref_line_reg", "psrr_dc", "psrr_1meg", "psrr_min_band",
             "noise_1k", "core_current", "pm_core", "startup_time", "vref_ripple")
AMP_ROWS = ("amp_gain", "amp_offset_3s")
STARTUP_ROWS = ("startup_time", "startup_off_current")


@pytest.fixture(scope="module")
def measured(signed_off):
    """The short form of the three blocks' schematics; the start-up's extracted view was characterised by the
    session's sign-off (tests/conftest.py), and the reports show both views."""
    assert signed_off["startup"]["signoff"].ok, signed_off["startup"]["signoff"].reason
    meta, _ = spec.load()
    mode = {"mc": meta["mc_samples_ci"], "full": False, "ci": True, "seed0": meta["mc_seed0"]}
    got, errors = characterize.run(mode, ("core", "amp", "startup", "clk"), views=("schematic",))
    assert not errors, errors
    return got


@pytest.mark.parametrize("block,row", [("core", r) for r in CORE_ROWS] + [("amp", r) for r in AMP_ROWS]
                         + [("startup", r) for r in STARTUP_ROWS])
def test_row_measured(measured, block, row):
    e = measured[block].get(row)
    assert e is not None, f"{block}: no figure for {row}"
    assert e.get("corner"), e
    if "error" in e:
        assert any(w in e["error"] for w in ("working point", "not physical", "unphysical", "did not start",
                                             "samples failed")), e
    else:
        assert math.isfinite(e["value"]), (row, e)


def test_clocked_spot_check_ran(measured):
    """The clocked core's spot check gave vref_ripple from runs at every short-form corner, and the clock cell its
    timing entries (the same runs feed both: blocks/clk/characterize.py line_timing)."""
    e = measured["core"]["vref_ripple"]
    assert "error" not in e and math.isfinite(e["value"]) and e["value"] > 0, e
    assert math.isfinite(measured["core"]["info_clk_average"]["value"])
    for k in ("info_clk_f_step", "info_clk_dead", "info_clk_break", "info_clk_edge", "info_clk_current"):
        assert math.isfinite(measured["clk"][k]["value"]), (k, measured["clk"][k])


def test_reports_written(measured):
    for b in ("core", "amp", "startup"):
        text = (characterize.report_dir(b) / "report.md").read_text()
        for r in spec.rows_for(b, spec.load()[1]):
            assert r.id in text


@pytest.mark.parametrize("row", STARTUP_ROWS)
def test_startup_extracted_rows_measured(measured, row):
    """The extracted start-up (beside the core's schematic) gets a figure or a stated failure for each of its rows,
    and the report carries both views side by side."""
    e = spec.load_measured("startup", view="extracted").get(row)
    assert characterize.fresh_extracted("startup")
    assert e is not None and e.get("view") == "extracted", e
    if "error" in e:
        assert "did not start" in e["error"] or "working point" in e["error"], e
    else:
        assert math.isfinite(e["value"]), e
    text = (characterize.report_dir("startup") / "report.md").read_text()
    assert "| extracted |" in text and "Extracted view:" in text
