"""amp_gain is the amplifier's DC gain, held against a second method.

The core's ac bench (blocks/core/tb_core_ac.ctl) reads v(out)/v(inp - inn) of the amplifier in place under the Tian
voltage drive at 0.01 Hz and keeps the droop from 0.01 to 0.1 Hz beside it; blocks/amp/characterize.py takes no
figure from a point whose droop passes FLAT_DB (0.1 dB).

Second method, at tt, 1.2 V, 27 C (the lower of the two dominant poles, about 1.5 Hz) and fs, 1.0 V, 125 C (the
lowest gain of the grid): the amplifier's DC transfer from DC operating points with the loop held, on the same
circuit from the same settled state.  A DC sweep of the Tian source (+-1 mV between the amplifier's output and the
mirror gate) moves the output and the loop settles at each step; the gain is the output's change over the input
difference's change between the sweep's ends, and the two half-steps agree (the step lies in the linear range).
The bench's figure must match it within 0.5 dB.  Planted: the gain run read at 10 and 100 Hz (10 Hz is where
amp_gain was read before, above the dominant pole): its figure is more than 0.5 dB from the DC transfer, and the
row rejects the point (the two readings are far apart).

Planted harness values (no ngspice): one point of the grid with readings 0.2 dB apart, either way, or a droop that
is not a number, makes the row an error naming that point; 0.09 dB apart at every point passes."""
import dataclasses
import math

import pytest

from dovetail import characterize, spec
from dovetail.harness import run_grid

from test_worst_case import AC, AC_MID, CI, TEMPS, VDDS, amp_rows, grid, mc, verdict, where
from test_worst_case import amp, core  # noqa: F401 (the blocks' characterize.py as module fixtures)

ROW = {r.id: r for r in spec.load()[1]}["amp_gain"]
TOL_DB = 0.5                    # dB: the bench's figure against the DC transfer
POINTS = (("tt", 1.2, 27.0), ("fs", 1.0, 125.0))
STEP = "1m"                     # V: the Tian source's DC step each way

DC_TRANSFER = f"""option reltol=1e-6
op
dc v.xdut.vi_tian -{STEP} {STEP} {STEP}
let vo = v(xdut.pg_tian)
let vi = v(b) - v(a)
keep gain_dc_db = db((vo[2] - vo[0]) / (vi[2] - vi[0]))
keep gain_lo_db = db((vo[1] - vo[0]) / (vi[1] - vi[0]))
keep gain_hi_db = db((vo[2] - vo[1]) / (vi[2] - vi[1]))
keep vref_mid = v(vref)[1]
"""


def read_at_10hz(text: str) -> str:
    """Deliberate test bug: the gain run of tb_core_ac.ctl read at 10 and 100 Hz (10 Hz: the former reading,
    above the amplifier's dominant pole)."""
    out = text
    for old, new in (("ac dec 1 0.01 0.1", "ac dec 1 10 100"), ("at=0.01", "at=10"), ("at=0.1\n", "at=100\n")):
        assert out.count(old) == 1, old
        out = out.replace(old, new)
    return out




@pytest.fixture(scope="module", params=POINTS, ids=lambda p: f"{p[0]}-{p[1]:g}V-{p[2]:g}C")
def point(request, core):
    """At one point: the ac bench's values (op from the op bench's settled state, as the characterisation runs it),
    the DC transfer's and the planted 10 Hz bench's, each one ngspice run."""
    c, v, t = request.param
    at = {"corners": (c,), "vdds": (v,), "temps": (t,), "progress": False}
    core.powerup_states((c,), vdds=(v,))
    (op,) = run_grid(core.op_bench(states=True), run=f"test_amp_gain_op_{c}", **at).points
    assert core.physical(op["values"]) is None, op
    ac = core.ac_bench()
    (bench,) = run_grid(ac, run=f"test_amp_gain_ac_{c}", **at).points
    dc_bench = dataclasses.replace(ac, measure=DC_TRANSFER, waves={}, post=None,
                                   outputs=("gain_dc_db", "gain_lo_db", "gain_hi_db", "vref_mid"))
    (dc,) = run_grid(dc_bench, run=f"test_amp_gain_dc_{c}", **at).points
    planted = dataclasses.replace(ac, measure=read_at_10hz(ac.measure))
    (old,) = run_grid(planted, run=f"test_amp_gain_10hz_{c}", **at).points
    return {"at": (c, v, t), "bench": bench, "dc": dc["values"], "old": old}


def test_bench_gain_is_the_dc_transfer(point):
    """The bench's amp_gain_db at a physical op, flat to 0.1 Hz, matches the DC transfer within 0.5 dB; the DC
    transfer is taken at the bench's op (Vref the same) and in its linear range (the half-steps agree)."""
    b, dc = point["bench"]["values"], point["dc"]
    assert 0.3 <= b["vref_op"] <= 0.7 and abs(dc["vref_mid"] - b["vref_op"]) < 1e-5, (b, dc)
    assert abs(dc["gain_lo_db"] - dc["gain_hi_db"]) < TOL_DB, dc
    assert abs(b["amp_gain_droop_db"]) <= 0.1, b
    assert abs(b["amp_gain_db"] - dc["gain_dc_db"]) < TOL_DB, (b["amp_gain_db"], dc)
    assert b["amp_gain_db"] >= ROW.lo, b


def test_10hz_reading_is_caught(point):
    """Planted (the former reading at 10 Hz): its figure lies below the DC transfer (by more than the tolerance at tt;
    at fs, 1.0 V, 125 C, with the compensation re-sized for psrr_min_band, by 0.31 dB only: there the comparison
    alone would pass it), and its readings at 10 and 100 Hz are far apart, so the row rejects it at both points."""
    old, dc = point["old"]["values"], point["dc"]
    assert dc["gain_dc_db"] - old["amp_gain_db"] > (TOL_DB if point["at"][0] == "tt" else 0.1), (old["amp_gain_db"], dc)
    assert old["amp_gain_droop_db"] > 0.1, old


def _row(amp, monkeypatch, p):
    """The amp_gain row from a grid at the point's corner whose other points are planted (gain 120 dB, flat) and
    whose point `p` carries the values of a real run."""
    c, v, t = p["at"]
    g = grid((c,), VDDS, TEMPS, {**AC, "amp_gain_db": 120.0}, plant={(c, v, t): p["values"]})
    monkeypatch.setattr(amp.core, "ac_grid", lambda corners, view="schematic", blocks_dir=None: g)
    monkeypatch.setattr(amp, "alone", lambda corners, view="schematic", blocks_dir=None: {})
    monkeypatch.setattr(amp.core, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None:
                        mc(c, 1.2, 27.0, lambda k: {"vref": 0.5, "idd": 5e-6, "vid": 0.0}, n=n, seed0=seed0))
    return amp.measure({"mc": 40, "seed0": 1, "ci": True})["amp_gain"]


@pytest.mark.usefixtures("isolated_blocks")
def test_row_takes_the_bench_and_rejects_the_10hz_run(amp, monkeypatch, point):
    """The row reads the real run's figure at its point, and gives an error there for the planted 10 Hz run."""
    e = _row(amp, monkeypatch, {"at": point["at"], "values": point["bench"]["values"]})
    assert verdict("amp_gain", e).status == "PASS" and where(e) == point["at"], e
    assert e["value"] == point["bench"]["values"]["amp_gain_db"] and "0.01 Hz" in e["what"]
    e = _row(amp, monkeypatch, {"at": point["at"], "values": point["old"]["values"]})
    v = verdict("amp_gain", e)
    assert v.status == "ERROR" and "not flat" in v.note and where(e) == point["at"], e


# ------------------------------------------------------------------------ the flatness check, planted values

@pytest.mark.usefixtures("isolated_blocks")
@pytest.mark.parametrize("droop", [0.2, -0.2, math.nan])
def test_flatness_rejects_one_point(amp, monkeypatch, droop):
    """One point in the middle of the grid with its 0.01 and 0.1 Hz readings 0.2 dB apart (either way) or a droop
    that is not a number: the row is an error naming that point, though every gain passes the limit."""
    e = amp_rows(amp, monkeypatch, ac={"plant": {AC_MID: {"amp_gain_droop_db": droop}}})["amp_gain"]
    v = verdict("amp_gain", e)
    assert v.status == "ERROR" and "not flat" in v.note and "1 of 27" in v.note, e
    assert where(e) == AC_MID


@pytest.mark.usefixtures("isolated_blocks")
def test_flat_within_the_limit_passes(amp, monkeypatch):
    """0.09 dB apart at every point (alternating sign): the row is the lowest gain, at its point."""
    fn = lambda c, v, t: {"amp_gain_droop_db": 0.09 * (-1) ** (VDDS.index(v) + TEMPS.index(t)),      # noqa: E731
                          "amp_gain_db": 75.0 + CI.index(c)}
    e = amp_rows(amp, monkeypatch, ac={"fn": fn, "plant": {AC_MID: {"amp_gain_db": 61.0}}})["amp_gain"]
    assert verdict("amp_gain", e).status == "PASS" and (where(e), e["value"]) == (AC_MID, 61.0), e
    assert e["droop_db"] == pytest.approx(0.09 * (-1) ** (1 + 1))
