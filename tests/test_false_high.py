"""The core's false high-current state (blocks/core/README.md, "False high-current state"): at ss, 1.3 V, -40 C the
core without the release device MXR holds a second stable state, Vref about 1.21 V at 27-33 uA: the mirror fully on
(PG about 0.2 V), the NB line high, the amplifier's tail taking more than both fold sources give, so its first
stage is collapsed (fold nodes and tail near 0.17 V, PMOS cascodes off) and X, its output, is driven by nothing;
stranded high, X keeps MN3 on and PG low.  The tb_startup_dc bench reached it from PG held at 0 with the start-up
(which presets X and lets go of it once Vref is up), not with the core alone, whose X sits near VSS during that hold.

Here the core alone (no start-up cell) powers up with PG held at 0 and X held at 0.5 V (the level the start-up's
preset leaves on X) and is let go at 20-21 us; it must end at the working point: Vref 0.3..0.7 V, supply current
1..20 uA, amplifier inputs within 5 mV, Vref settled.  Planted: the same run on a copy of the core's netlist
without MXR ends in the false state, which shows that the bench reaches it.

The run is 400 us long: on its way down from the false state the core alone passes through the low-current region
where A = B below the pnps' turn-on (Vref about 0.18 V, 2 uA at ss, 1.3 V, -40 C) and, with the compensation drawn
since (Miller MIM 36 x 36 um, nulling strip 60 um), climbs out of it slowly: the working point at about 300 us
(README, "False high-current state").  No start-up helps here (the bench leaves it out)."""
import re

import pytest

from dovetail.blockbench import dut_netlist
from dovetail.harness import Bench, run_grid

POINT = {"corners": ("ss",), "vdds": (1.3,), "temps": (-40.0,)}
OUT = ("vref", "vref0", "idd", "va", "vb", "vpg")

CIRCUIT = """* the core alone, its clock lines in the held phase (CH1N and RT0N low); PG held at 0 and X at 0.5 V (10 mS each)
* through the power-up, let go at 20-21 us
.include {net}
VDD vdd 0 dc 1.3 pwl(0 0 10u 1.3)
Vi vdd vdd_c 0
XC ref pg nb pb a b x gc vdd_c 0 0 vdd_c 0 vdd_c vdd_c core
CL ref 0 1p
VXH xh 0 dc 0.5
VC c 0 dc 0 pwl(0 1 20u 1 21u 0)
BPG pg 0 I = 10m*v(c)*v(pg)
BX x 0 I = 10m*v(c)*(v(x) - v(xh))
"""

# (the circuit's Vref node is `ref`: a measured vector named like a node would shadow it in the next meas line)
MEASURE = """option reltol=1e-4
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
tran 0.1u 400u uic
meas tran vref avg v(ref) from=395u to=400u
meas tran vref0 avg v(ref) from=345u to=350u
meas tran idd avg i(vi) from=390u to=400u
meas tran va find v(a) at=400u
meas tran vb find v(b) at=400u
meas tran vpg find v(pg) at=400u
"""


def _run(net, run: str) -> dict:
    b = Bench(block="core", name="false_high", circuit=CIRCUIT.replace("{net}", str(net)), measure=MEASURE,
              outputs=OUT, max_points=15000)
    (p,) = run_grid(b, run=run, progress=False, workers=1, **POINT).points
    return p["values"]


def _working(v: dict) -> bool:
    return (0.3 <= v["vref"] <= 0.7 and 1e-6 <= v["idd"] <= 20e-6 and abs(v["va"] - v["vb"]) <= 5e-3
            and abs(v["vref"] - v["vref0"]) <= 1e-3)


def test_held_pg_power_up_ends_at_the_working_point():
    v = _run(dut_netlist("core", "schematic"), "false_high")
    assert _working(v), v


def test_without_the_release_device_the_false_state_is_reached(tmp_path):
    """Planted: MXR removed from a copy of the core's netlist; the same run ends in the false high state."""
    text = dut_netlist("core", "schematic").read_text()
    cut, n = re.subn(r"^XMXR\s.*\n", "", text, flags=re.M)
    assert n == 1, "the core's netlist has no single MXR line"
    net = tmp_path / "core_no_mxr.spice"
    net.write_text(cut)
    v = _run(net, "false_high_no_mxr")
    assert not _working(v), v
    assert v["vref"] > 1.0 and v["idd"] > 20e-6 and v["vpg"] < 0.4, v
