"""The clocked core's ac figures come from the ac bench in the held clock phase (tb_core_ac.spice: chop phase 1,
rotation phase 0).  Without mismatch the six phases are the same circuit up to which unit and which pair device sits
where, so every ac figure must be the same in each: here the ac bench runs at tt, 1.2 V, 27 C in the held phase and in
the phase furthest from it (chop phase 2, rotation phase 1: every chopper and rotation switch changed over) and the
figures must agree within a tight tolerance; a planted copy whose output unit is 2 % wider in that phase (one unit
alone: the phases are then different circuits) must not."""
import dataclasses
import re
from pathlib import Path

import pytest

from dovetail import characterize
from dovetail.harness import run_grid

POINT = {"corners": ("tt",), "vdds": (1.2,), "temps": (27.0,)}
TOL = {"psrr_dc": 0.05, "psrr_1meg": 0.05, "psrr_min": 0.05, "noise_1k": 0.005, "pm": 0.2, "amp_gain_db": 0.1,
       "vref_op": 20e-6}


@pytest.fixture(scope="module")
def core():
    return characterize._load_block("core")


def _phase(text: str, c: int, r: int) -> str:
    gains = {"ech1": c, "ech2": 1 - c, **{f"ert{k}": int(k != r) for k in range(3)}}
    for name, g in gains.items():
        text, n = re.subn(rf"^({name} \S+ 0 vdd 0) [01]\s*$", rf"\g<1> {g}", text, flags=re.M | re.I)
        assert n == 1, f"no single source {name} in the ac bench"
    return text


def _run(core, c, r, plant=None, tmp=None):
    b = core.ac_bench()
    base = b.circuit

    def circuit(view):
        t = _phase(base(view), c, r)
        if plant is None:
            return t
        inc = re.search(r"^\.include (\S*core_tian\S*\.spice)$", t, re.M)
        assert inc, "the ac bench includes no core netlist with the loop probe"
        net = tmp / "core_planted.spice"
        net.write_text(plant(Path(inc.group(1)).read_text()))
        return t.replace(inc.group(0), f".include {net}")
    b2 = dataclasses.replace(b, circuit=circuit, nodeset=None)
    core.op_grid(("tt",), vdds=(1.2,))
    (p,) = run_grid(b2, run=f"phase_{c}{r}{'_planted' if plant else ''}", progress=False, **POINT).points
    assert not core.ac_unphysical(p), core.ac_unphysical(p)
    return p["values"]


def _wider_unit(text: str) -> str:
    """MM1 (the unit that feeds the output in rotation phase 1) 2 % wider."""
    out, n = re.subn(r"^(XMM1 .*?\bW=)100\b", r"\g<1>102", text, flags=re.M)
    assert n == 1, "no single MM1 line with W=100 in the core's netlist"
    return out


def test_ac_figures_are_the_same_in_the_phases(core):
    held, other = _run(core, 0, 0), _run(core, 1, 1)
    bad = {k: (held[k], other[k]) for k, tol in TOL.items() if abs(held[k] - other[k]) > tol}
    assert not bad, bad


def test_a_unit_that_differs_is_seen(core, tmp_path):
    held, other = _run(core, 0, 0, _wider_unit, tmp_path), _run(core, 1, 1, _wider_unit, tmp_path)
    assert abs(held["vref_op"] - other["vref_op"]) > 5 * TOL["vref_op"]
