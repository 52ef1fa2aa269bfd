"""The core's DC operating points (tb_core_dc.ctl, started from a power-up state) against the power-up transient at
the same point, by another method: at tt, 1.0 V, 110 C, the point where Newton from the 27 C state stopped
0.4 mV short with ngspice's default reltol.  The DC op must agree with the settled transient within 5 uV; the
same op with the default reltol (planted) must not, which proves the comparison can fail."""
import pytest

from dovetail import characterize
from dovetail.harness import run_grid

POINT = {"corners": ("tt",), "vdds": (1.0,), "temps": (110.0,)}


@pytest.fixture(scope="module")
def core():
    m = characterize._load_block("core")
    m.powerup_states(("tt",), vdds=(1.0,))
    return m


@pytest.fixture(scope="module")
def transient(core):
    (p,) = run_grid(core.powerup_bench(), run="test_dc_vs_transient", progress=False, **POINT).points
    assert core.physical(p["values"]) is None
    return p["values"]


def _dc(core, loose=False):
    b = core.op_bench()
    if loose:
        assert "option reltol=1e-6" in b.measure
        b.measure = b.measure.replace("option reltol=1e-6", "option reltol=1e-3")
    (p,) = run_grid(b, run="test_dc_loose" if loose else "test_dc", progress=False, **POINT).points
    assert not p.get("tries"), p["tries"]
    return p["values"]


def test_dc_op_equals_settled_power_up(core, transient):
    dc = _dc(core)
    assert abs(dc["vref"] - transient["vref"]) < 5e-6, (dc["vref"], transient["vref"])
    assert dc["idd"] == pytest.approx(transient["idd"], rel=1e-4)


def test_loose_reltol_is_caught(core, transient):
    """Planted: the op with ngspice's default reltol stops short by more than the 5 uV the comparison allows."""
    dc = _dc(core, loose=True)
    assert abs(dc["vref"] - transient["vref"]) > 5e-6
