"""The trimmed per-section library (dovetail.kit.trimmed_lib) gives the same figures as the kit's full
combined library, on every process corner and on tt_mm with a fixed seed (mismatch draws included)."""
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dovetail import kit
from dovetail.harness import default_workers
from dovetail.sim import run_deck

CASE = (Path(__file__).parent / "cases" / "all_devices.cir").read_text()
RUNS = [(c, False) for c in kit.CORNERS] + [("tt", True)]


def _deck(corner, mm, full):
    body = CASE.replace(".control\n", ".control\nsetseed 5\nreset\n", 1) if mm else CASE
    return f"* trimmed vs full {corner} mm={mm}\n" + kit.model_header(corner, mismatch=mm, full=full) + body


def _run(args):
    corner, mm, full = args
    r = run_deck(_deck(corner, mm, full), name=f"trim_{corner}{'_mm' if mm else ''}_{'full' if full else 'trim'}",
                 context={"corner": corner, "mm": mm, "full": full})
    return r.values


@pytest.fixture(scope="module")
def results():
    jobs = [(c, mm, full) for c, mm in RUNS for full in (True, False)]
    with ThreadPoolExecutor(default_workers()) as ex:
        return dict(zip(jobs, ex.map(_run, jobs)))


NAMES = ("vn", "vq", "ve", "vp", "vr", "vc", "idd", "vqs", "tn_hot", "te_cold", "te_hot", "tr_hot", "tp_cold",
         "ac_c", "ac_p")


@pytest.mark.parametrize("corner,mm", RUNS)
def test_trimmed_equals_full(results, corner, mm):
    full, trim = results[(corner, mm, True)], results[(corner, mm, False)]
    for n in NAMES:
        assert n in full and n in trim, f"{n} not printed"
        assert math.isfinite(full[n])
        assert trim[n] == pytest.approx(full[n], rel=1e-6, abs=1e-15), (corner, mm, n, full[n], trim[n])


def test_mismatch_draws_are_live(results):
    """tt_mm differs from tt: the equality above covers real mismatch draws, not a switched-off MC."""
    tt, mm = results[("tt", False, False)], results[("tt", True, False)]
    assert any(abs(mm[n] - tt[n]) > 1e-6 * abs(tt[n]) for n in ("vn", "vq", "ve", "vp", "vr"))


def test_trimmed_drops_legacy_and_keeps_section_params():
    text = kit.trimmed_lib("ss_mm").read_text()
    assert "corners/" not in text and "specialized_cells" not in text
    sec = kit.section_text("ss_mm")
    for p in re.findall(r"^\.param.*$", sec, re.M):
        assert p.strip() in text
    assert "parameters_fet_ss.spice" in text and "MC_MM_SWITCH=1" in text.replace(" ", "")
    mc = kit.trimmed_lib("mc").read_text()
    assert "parameters/montecarlo.spice" in mc and "parameters/critical.spice" in mc


def test_every_section_builds():
    for c in kit.ALL_CORNERS:
        for mm in (False, True):
            assert kit.trimmed_lib(kit.lib_section(c, mm)).is_file()
    assert kit.trimmed_lib("mc").is_file()


def test_regenerates_when_stale(tmp_path, monkeypatch):
    monkeypatch.setenv("DOVETAIL_MODEL_DIR", str(tmp_path))
    p = kit.trimmed_lib("tt")
    lines = p.read_text().splitlines()
    lines[1] = "* dovetail-trim-key 0000"        # as if the kit had changed since
    lines.append("* stale marker")
    p.write_text("\n".join(lines))
    p2 = kit.trimmed_lib("tt")
    assert "stale marker" not in p2.read_text() and "0000" not in p2.read_text()


def test_missing_device_is_a_clear_error():
    deck = kit.model_header("ff") + "XD a 0 sky130_fd_pr__diode_pw2nd_05v5 area=1\nV1 a 0 0.3\n.end\n"
    with pytest.raises(kit.KitError, match=r"sky130_fd_pr__diode_pw2nd_05v5.*section ff"):
        run_deck(deck, name="trim_missing")
    # the full library has it: no error there (the check applies to trimmed libraries only)
    kit.check_deck_devices(kit.model_header("ff", full=True) + "XD a 0 sky130_fd_pr__diode_pw2nd_05v5 area=1\n")


def test_full_lib_switch(monkeypatch):
    monkeypatch.setenv("DOVETAIL_FULL_LIB", "1")
    assert str(kit.combined_lib()) in kit.model_header("tt")
    monkeypatch.setenv("DOVETAIL_FULL_LIB", "0")
    assert "trimmed" in kit.model_header("tt")
