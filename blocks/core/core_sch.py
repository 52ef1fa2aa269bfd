"""The core's schematic (core.sch), written by `python blocks/core/core_sch.py` (`make schematics`) from the size
table below; the .sch is the source that xschem netlists, and tests/test_schgen.py holds it equal to this script's
output.

Banba current-mode core (README): nine pnp units (Q1 one unit at A, Q2 eight units at BQ), R1 from B to BQ, R2a and
R2b from A and B to VSS, the degenerated PMOS mirror MA/MB/MO on PG, the output cascode MOC whose gate GC comes from
the replica diodes MRA/MRB, R3 from the cascode's drain VRI to VSS with the filter capacitor CT, the second filter
section RF from VRI to the VREF port (no DC current: every load of VREF is a gate), CPG from PG to VDD, the NB and PB
bias lines, CGC from GC to VDD, the release device MXR (X to PG, gate VRI: it pulls the amplifier's first-stage output
down to PG in the false high-current state, README), and the amplifier instance XAMP (inp = B, inn = A, out = PG) with
its size parameters.

Every strip is one unit, UNIT; a resistor is `n_par` parallel strings of `n_ser` strips.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from dovetail.schgen import Sch  # noqa: E402

UNIT = dict(model="res_xhigh_po_0p69", L=28)      # the unit strip (about 88 kohm)
PNP = dict(model="pnp_05v5_W0p68L0p68", m=16)     # one unit = m parallel devices; Q1 1 unit, Q2 8 units

SIZES = {
    # resistors: (parallel strings, strips per string) of UNIT
    "R1": (3, 3), "R2a": (1, 10), "R2b": (1, 10), "R3": (2, 8),
    "LR1": 27.3,                          # R1's strip length (um): the TC's fine setting (R2 / R1)
    "RS": (4, 1),                       # degeneration of each mirror branch (SA, SB, SO from VDD): 0.25 unit
    "RSN": (2, 3), "RSPB": (1, 3),      # the NB and PB lines' degeneration
    # MOS (W, L) um.  MA : MB = 1.19 sets the branch-current ratio that centres the TC with the integer strip
    # ratios; MO : MB = 0.94 centres Vref (Vref = I_O R3).
    "MM": (100, 6),                     # each of the three rotated mirror units MM0..MM2
    "SWM": (16, 0.35),                  # the rotation switches (pfet_01v8_lvt, bulk on VDD), three per unit
    "MOC": (90, 4), "MR": (2.3, 6.3), "MNS": (1, 16),
    "MPN": (8, 3), "MNB": (2, 8), "MNPB": (2, 8), "MPB": (7.5, 5),
    "MXR": (0.42, 16),                  # release of the false high state (README): X to PG, gate VREF; conducts
                                        # only while VREF is above PG or X by an NMOS threshold; weak (L 16) so that
                                        # the amplifier's first stage always out-pulls it on X (at L 4 it held X at
                                        # PG and made a state of its own at sf, 1.3 V, 125 C)
    "CT": 38,                           # VREF filter, CT x CT um cap_mim_m3_1 at VRI (with R3 the first pole)
    "RF": (1, 10),                      # second filter section (README, "the VREF filter"): (parallel strings, strips
                                        # per string) of UNIT from the cascode's drain VRI (R3, CT, MXR's gate) to
                                        # the VREF port, about 0.88 Mohm into VREF's load (1 pF on the benches) and the
                                        # start-up's sense gate; no MIM at VREF (every size tried lengthened the
                                        # start-up, README)
    "CPG": 80,                          # PG to VDD, CPG x CPG um: holds the mirror's V_SG at high frequency
    "CGC": 32,                          # GC to VDD, CGC x CGC um: holds the output cascode's V_SG at high
                                        # frequency (its gate ripple reached Vref through C_gs: PSRR at 1 MHz)
}
# the core's amplifier instance: its size parameters (blocks/amp/amp_sch.py PARAMS; the others keep the defaults)
# WCC 36 / LRZ 60 with CPG 80: the loop crosses higher (250-600 kHz) with the nulling zero's lead, which lifts the
# PSRR near 85 kHz (psrr_min_band, README); a longer RZ (LRZ 95) held the start-up MC's seed 13 at ss, 1.0 V, -40 C for
# 126 us (and did not start with WCC 62): keep LRZ <= 60
AMP = {"WCC": 36, "LRZ": 60}
PORTS = [("VDD", "io"), ("VSS", "io"), ("VREF", "o"), ("PG", "o"), ("NB", "o"), ("PB", "o"), ("A", "o"), ("B", "o"),
         ("X", "o"), ("GC", "o"), ("CH1N", "i"), ("CH2N", "i"), ("RT0N", "i"), ("RT1N", "i"), ("RT2N", "i")]
BRANCHES = ("A", "B", "OD")         # the mirror's three outputs: Q1's branch, Q2's branch, the output cascode
LETTERS = "abcdefghijklmnopqrstuvwxyz"


def resistor(s: Sch, name: str, top: str, bot: str, n_par: int, n_ser: int, L=None) -> None:
    for k in range(n_par):
        s.string(f"{name}{LETTERS[k] if n_par > 1 else ''}", n_ser, top, bot,
                 **dict(UNIT, **({} if L is None else {"L": L})))


def build(sizes=None, amp=None) -> Sch:
    z = dict(SIZES, **(sizes or {}))
    a = dict(AMP, **(amp or {}))
    s = Sch(PORTS)
    s.pnp("Q1", "A", "VSS", "VSS", **PNP)
    for k in range(8):
        s.pnp(f"Q2_{k}", "BQ", "VSS", "VSS", **PNP)
    resistor(s, "R1", "B", "BQ", *z["R1"], L=z["LR1"])
    resistor(s, "R2a", "A", "VSS", *z["R2a"])
    resistor(s, "R2b", "B", "VSS", *z["R2b"])
    resistor(s, "R3", "VRI", "VSS", *z["R3"])          # VRI: the output branch's node (R3, CT, MXR's gate)
    p, n = "pfet_01v8_lvt", "nfet_01v8_lvt"
    # the mirror: three equal units, rotated: in phase r (RTrN low) unit j feeds branch (j + r) mod 3 of A, B, OD, so
    # over the three phases every unit feeds every branch for the same time and their mismatch averages out
    for j in range(3):
        s.mos(p, f"MM{j}", f"DM{j}", "PG", f"SM{j}", "VDD", *z["MM"])
        resistor(s, f"RSM{j}", "VDD", f"SM{j}", *z["RS"])
        for b, br in enumerate(BRANCHES):
            s.mos(p, f"SW{j}{br[0]}", f"DM{j}", f"RT{(b - j) % 3}N", br, "VDD", *z["SWM"])
    s.mos(p, "MOC", "OD", "GC", "VRI", "OD", *z["MOC"])
    s.mos(p, "MRA", "A", "GC", "GC", "A", *z["MR"])
    s.mos(p, "MRB", "B", "GC", "GC", "B", *z["MR"])
    s.mos(n, "MNS", "GC", "NB", "VSS", "VSS", *z["MNS"])
    s.mos(n, "MXR", "X", "VRI", "PG", "VSS", *z["MXR"])
    s.mos(p, "MPN", "SN", "PG", "NB", "VDD", *z["MPN"])
    resistor(s, "RSN", "VDD", "SN", *z["RSN"])
    s.mos(n, "MNB", "NB", "NB", "VSS", "VSS", *z["MNB"])
    s.mos(n, "MNPB", "PB", "NB", "VSS", "VSS", *z["MNPB"])
    s.mos(p, "MPB", "SPB", "PB", "PB", "VDD", *z["MPB"])
    resistor(s, "RSPB", "VDD", "SPB", *z["RSPB"])
    s.mim("CT", "VRI", "VSS", z["CT"], z["CT"])
    s.mim("CPG", "PG", "VDD", z["CPG"], z["CPG"])
    s.mim("CGC", "GC", "VDD", z["CGC"], z["CGC"])
    s.device("amp/amp.sym", "XAMP",
             {"inp": "B", "inn": "A", "PB": "PB", "NB": "NB", "out": "PG", "VDD": "VDD", "VSS": "VSS", "x": "X",
              "CH1N": "CH1N", "CH2N": "CH2N"},
             " ".join(f"{k}={v}" for k, v in a.items()))
    # the second filter section last (the devices above keep their places in the netlist; a mismatch seed still draws
    # other values than without it: README, "the VREF filter")
    resistor(s, "RF", "VRI", "VREF", *z["RF"])
    return s


def main() -> int:
    changed = build().write(HERE / "core.sch")
    print(f"core.sch {'written' if changed else 'unchanged'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
