"""The start-up's schematic (startup.sch), written by `python blocks/startup/startup_sch.py` (`make schematics`) from
the size table below; tests/test_schgen.py holds the committed file equal to this script's output.

A start-up that presets the core's slow nodes while it is enabled (README, "The preset start-up"):

- Enable KX: a weak pull-up chain MU0..MU7 (always on, the only static branch once the core runs), the hold-off
  capacitor CX from KX to VDD (KX rises with the supply ramp), and the Vref sense MS, which pulls KX low once Vref is
  up, through MSL (a copy of the reference current, so that a fast ramp's coupling through CX outlasts it) and,
  once KXB is high, through the latch MLT.  KXB = not KX and EN = not KXB (MI1..MI4) switch every other part; all of it is off while KX is low.
- Reference I0: R0 (xhigh_po strips) from VDD through MPE into the diode MR0 (node D0).  D0 is also X's preset:
  MR0 has the output device MN3's length, so D0 is an NMOS V_GS a little below X's working level at every corner.
- The hold on PG: a symmetric OTA (MT, MCA/MCB on A and B, loads MLA/MLB and the output mirrors MOB, MOA/MND/MNO)
  drives PG so that A = B, the core's working point: it sources while B > A and sinks while A > B.  While the
  start-up is off MDA/MDB/MDN hold the mirror gates at their rails (every node keeps a DC path: a switched supply
  left the OTA's nodes floating, and the DC operating point at -40 C did not converge); the PMOS are 4 um long to
  keep their leakage at 125 C small.
- Zero state: Z = not A (MZP/MZN, supplied from EN) turns on the kick MKZ on PG while A is below an NMOS threshold
  (no current in the core: the OTA's inputs are below its range).
- X preset: MSX joins X (the amplifier's first-stage output) to D0 while EN is high.
- PB helper: MPB2 (gate NB, a copy of the core's MNPB) sinks from PB through MPBS while EN is high, so that the PB
  line reaches (a little below) its working level within the hold.
- GC: MGC holds the output cascode's gate at VSS while EN is high; released, GC rises through the replica diodes.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from dovetail.schgen import Sch  # noqa: E402

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
R0_STRIP = dict(model="res_xhigh_po_0p35", L=28)   # R0: equal strips, about 206 kohm each

SIZES = {
    # (W, L) um
    "MU": (0.42, 20), "N_MU": 16,           # pull-up chain: N_MU devices in series, gates on VSS
    "CX": (21.6, 19.0),                     # hold-off MIM, W x L um, KX to VDD (the shape of the pull-up stack it covers)
    "MS": (60, 0.5),                        # Vref sense
    "MSL": (24, 2), "MLT": (1, 0.5),        # MS's limiter (a copy of I0) while enabled, its latch once released
    "MI": (0.42, 2),                        # the two enable inverters (long: little leakage at 125 C)
    "MPE": (0.42, 1), "N_R0": 3,            # R0 switch (two in series: little leakage at 125 C) and R0's strips
    "MR0": (8, 2), "MD0": (0.42, 0.5),      # reference diode (X's preset level) and its off-state clamp
    "MSX": (2, 1),                          # X preset switch
    "MT": (15, 2), "MC": (4, 1),            # OTA tail (about twice I0) and input pair
    "ML": (2, 4), "MOB": (8, 4),            # PMOS diode loads and the sourcing output
    "MOS": (2, 1),                          # MOB's source switch (stacked: MOB's leakage into PG at 125 C)
    "MND": (2, 2), "MNO": (8, 2),           # NMOS mirror of the A side and the sinking output
    "MDX": (0.42, 0.5),                     # off-state clamps of the mirror gates
    "MZP": (0.42, 4), "MZN": (1, 0.5),      # Z = not A
    "MKZ": (0.42, 4),                       # zero-state kick (weak: PG is not pulled far below its floor)
    "MCS": (0.42, 4), "MCL": (12, 6),       # PG floor: switch (long: its leakage at 125 C) and diode (the mirror device length)
    "MPB2": (4, 8), "MPBS": (1, 0.5),       # PB helper (MPB2 has the core's MNPB length)
    "MGC": (0.42, 2),                       # GC switch
}
PORTS = [("VREF", "i"), ("PG", "io"), ("A", "i"), ("B", "i"), ("X", "io"), ("GC", "io"), ("NB", "i"),
         ("PB", "io"), ("VDD", "io"), ("VSS", "io"), ("EN", "o")]


def build(sizes=None) -> Sch:
    z = dict(SIZES, **(sizes or {}))
    s = Sch(PORTS)
    # enable
    n_mu = z["N_MU"]
    for k in range(n_mu):
        top = "VDD" if k == 0 else f"U{k}"
        bot = "KX" if k == n_mu - 1 else f"U{k + 1}"
        s.mos(P, f"MU{k}", bot, "VSS", top, "VDD", *z["MU"])
    s.mim("CX", "KX", "VDD", *z["CX"])
    s.mos(N, "MS", "KX", "VREF", "KM", "VSS", *z["MS"])
    s.mos(N, "MSL", "KM", "D0", "VSS", "VSS", *z["MSL"])
    s.mos(N, "MLT", "KM", "KXB", "VSS", "VSS", *z["MLT"])
    s.mos(P, "MI1", "KXB", "KX", "VDD", "VDD", *z["MI"])
    s.mos(N, "MI2", "KXB", "KX", "VSS", "VSS", *z["MI"])
    s.mos(P, "MI3", "EN", "KXB", "VDD", "VDD", *z["MI"])
    s.mos(N, "MI4", "EN", "KXB", "VSS", "VSS", *z["MI"])
    # reference current and X preset
    s.mos(P, "MPE", "E1", "KXB", "VDD", "VDD", *z["MPE"])
    s.mos(P, "MPE2", "E", "KXB", "E1", "VDD", *z["MPE"])
    s.string("R0", z["N_R0"], "E", "D0", **R0_STRIP)
    s.mos(N, "MR0", "D0", "D0", "VSS", "VSS", *z["MR0"])
    s.mos(N, "MD0", "D0", "KXB", "VSS", "VSS", *z["MD0"])
    s.mos(N, "MSX", "X", "EN", "D0", "VSS", *z["MSX"])
    # the OTA on PG
    s.mos(N, "MT", "T", "D0", "VSS", "VSS", *z["MT"])
    s.mos(N, "MCA", "DA", "A", "T", "VSS", *z["MC"])
    s.mos(N, "MCB", "DB", "B", "T", "VSS", *z["MC"])
    s.mos(P, "MLA", "DA", "DA", "VDD", "VDD", *z["ML"])
    s.mos(P, "MLB", "DB", "DB", "VDD", "VDD", *z["ML"])
    s.mos(P, "MOS", "SOB", "KXB", "VDD", "VDD", *z["MOS"])
    s.mos(P, "MOB", "PG", "DB", "SOB", "VDD", *z["MOB"])
    s.mos(P, "MOA", "DN", "DA", "VDD", "VDD", *z["ML"])
    s.mos(N, "MND", "DN", "DN", "VSS", "VSS", *z["MND"])
    s.mos(N, "MNO", "PG", "DN", "VSS", "VSS", *z["MNO"])
    s.mos(N, "MDN", "DN", "KXB", "VSS", "VSS", *z["MDX"])
    s.mos(P, "MDA", "DA", "EN", "VDD", "VDD", *z["MDX"])
    s.mos(P, "MDB", "DB", "EN", "VDD", "VDD", *z["MDX"])
    # zero-state kick
    s.mos(P, "MZP", "Z", "A", "EN", "VDD", *z["MZP"])
    s.mos(N, "MZN", "Z", "A", "VSS", "VSS", *z["MZN"])
    s.mos(N, "MKZ", "PG", "Z", "VSS", "VSS", *z["MKZ"])
    # PG floor while enabled: the diode MCL (a short copy of the mirror device) through the switch MCS
    s.mos(P, "MCS", "SCL", "KXB", "VDD", "VDD", *z["MCS"])
    s.mos(P, "MCL", "PG", "PG", "SCL", "VDD", *z["MCL"])
    # PB and GC helpers
    s.mos(N, "MPB2", "PB", "NB", "PBS", "VSS", *z["MPB2"])
    s.mos(N, "MPBS", "PBS", "EN", "VSS", "VSS", *z["MPBS"])
    s.mos(N, "MGC", "GC", "EN", "VSS", "VSS", *z["MGC"])
    return s


def main() -> int:
    changed = build().write(HERE / "startup.sch")
    print(f"startup.sch {'written' if changed else 'unchanged'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
