"""The clock cell's schematic (clk.sch), written by `python blocks/clk/clk_sch.py` from the size table below.

A step clock biased from the core's NB line drives a toggle flip-flop (the chopper phase) and a one-hot ring
counter of three flip-flops (the mirror rotation); the five PMOS-switch lines are decoded with dead time (chop)
and overlap (rotation) from NB-starved delay cells, so both scale with the period (README, "Design").

- Bias: MB1 (nfet_01v8_lvt, gate NB) sinks IB from the PMOS diode MPD: the line PB.  This and the charging
  current of one timing cell are the only currents that flow all the time.
- Oscillator: two timing cells A and B.  Cell A charges its node VA (McA's gate is the timing capacitance; CT adds
  a MIM when set) with the PB copy MPCA through the
  switch MSA while Q is low; MRA holds VA at VSS while Q is high.  McA (a copy of MB1) compares VA with NB's level:
  its load MPLA is a PB copy, so SAN falls once VA reaches about the NB voltage.  Cell B times the high half from
  QB.  The NAND latch Q = NAND(SAN, QB, HOLDB), QB = NAND(RBN, Q) regenerates the slow comparator edges into
  sharp ones; its inputs' slow returns arrive while the gate they drive is blocked (no crossbar current).
  HOLD: Q forced high (HOLDB into Q's NAND), VB held at VSS (MHB): the latch rests in Q = 1, QB = 0.
- Counters: non-overlapping phases K1 (Q high) / K2 (Q low) from Q; four static transmission-gate master-slave flip-flops with asynchronous set/reset
  from HOLD: T (toggle, set: chop phase 1), A0 (set), A1, A2 (reset), A0 <- A2 <- A1 <- A0.
- Outputs: CH1N = NAND(C, DLY(CH2N)), CH2N = NAND(CB, DLY(CH1N)) (non-overlapping: a line falls only after the
  other has been high for the delay); RTkN = INV(NAND(AkB, DLY(AkB))) (make-before-break: a line falls with its
  counter bit, rises one delay after the bit falls).  DLY: two NMOS-starved inverters (tails on NB), whose crossbar
  current is bounded by the tail.  The cells that must sit high in the hold (DLY(CH2N), DLY(A1B), DLY(A2B)) have
  an NMOS on HOLD pulling their middle node low, so the hold state does not need NB.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from dovetail.schgen import Sch  # noqa: E402

NL, PL = "nfet_01v8_lvt", "pfet_01v8_lvt"      # bias, timing and starving devices
N, P = "nfet_01v8", "pfet_01v8"                # logic (regular Vt: little leakage at 125 C)

SIZES = {
    # (W, L) um
    "MB1": (0.42, 16),      # bias sink from NB (a 0.42/16 copy of the core's 2/8 diode)
    "MPD": (0.84, 4),       # PB diode
    "MPC": (2.0, 4),        # timing-cell charging source (PB copy): a step of about 0.5 us at tt
    "MPL": (0.84, 4),       # comparator load (PB copy)
    "MC": (0.42, 16),       # comparator: MB1's copy, trips at about the NB voltage
    "CT": None,             # timing MIM (W, L) um; None: the comparator's gate is the timing capacitance
    "MS": (1.0, 0.2),       # charging switch
    "MR": (0.42, 0.15),     # capacitor reset
    "MTC": (0.84, 4),       # chop delay-cell tails (gate NB): the dead time
    "LP": (0.42, 0.2),      # logic PMOS
    "TP": (0.42, 0.15),     # transmission-gate PMOS
    "LN": (0.42, 0.15),     # logic NMOS
    "DP": (1.0, 0.2),       # delay-cell PMOS
    "DN": (0.42, 0.15),     # delay-cell NMOS
    "OP": (2.0, 0.18),      # output-driver PMOS (CH NANDs, RT inverters)
    "ON": (0.84, 0.15),     # output-driver NMOS (CH NANDs)
    "OPR": (8.0, 0.15),     # RT line drivers: edges of a few ns into three 16/0.35 switch gates; the pull-down is
    "ONR": (1.0, 0.15),     # nfet_01v8_lvt: a PMOS switch turns on only below about 0.25 V, late in a line's fall,
                            # so a regular-Vt pull-down at 1.0 V, -40 C (sf) left a break of about 10 ns at the
                            # switches and Vref 9 mV low (the core with the cell in place, tb_core_clkcell)
    "MH": (0.42, 0.15),     # hold clamps
}
PORTS = [("VDD", "io"), ("VSS", "io"), ("NB", "i"), ("HOLD", "i"), ("CH1N", "o"), ("CH2N", "o"),
         ("RT0N", "o"), ("RT1N", "o"), ("RT2N", "o")]


class Cell:
    """Gate helpers over one Sch: every device named with the gate's prefix."""

    def __init__(self, s: Sch, z: dict):
        self.s, self.z = s, z

    def n(self, name, d, g, src, size="LN", model=N):
        self.s.mos(model, name, d, g, src, "VSS", *self.z[size])

    def p(self, name, d, g, src, size="LP", model=P):
        self.s.mos(model, name, d, g, src, "VDD", *self.z[size])

    def inv(self, name, out, a, ps="LP", ns="LN", nmodel=N):
        self.p(f"{name}P", out, a, "VDD", ps)
        self.n(f"{name}N", out, a, "VSS", ns, nmodel)

    def nand(self, name, out, ins, ps="LP", ns="LN"):
        for k, a in enumerate(ins):
            self.p(f"{name}P{k}", out, a, "VDD", ps)
        node = out
        for k, a in enumerate(ins):
            nxt = "VSS" if k == len(ins) - 1 else f"{name}_n{k}"
            self.n(f"{name}N{k}", node, a, nxt, ns)
            node = nxt

    def nor(self, name, out, ins, ps="LP", ns="LN"):
        node = "VDD"
        for k, a in enumerate(ins):
            nxt = out if k == len(ins) - 1 else f"{name}_p{k}"
            self.p(f"{name}P{k}", nxt, a, node, ps)
            node = nxt
        for k, a in enumerate(ins):
            self.n(f"{name}N{k}", out, a, "VSS", ns)

    def tg(self, name, a, b, on_n, on_p):
        """Transmission gate a-b, on when on_n is high (its PMOS gate on_p low)."""
        self.n(f"{name}N", a, on_n, b)
        self.p(f"{name}P", a, on_p, b, "TP")

    def dff(self, name, d, q, qn, kind):
        """Positive-edge static master-slave flip-flop on the non-overlapping phases K1/K2 with an asynchronous reset (kind 'r': Q = 0 while
        HOLD) or set (kind 's': Q = 1 while HOLD).  qn is driven by an inverter from q."""
        m, mb, mf, sl = f"{name}_m", f"{name}_mb", f"{name}_mf", f"{name}_s"
        self.tg(f"{name}T1", d, m, "K2", "K2B")            # master transparent in phase 2 (Q low)
        if kind == "r":
            self.nand(f"{name}G1", mb, [m, "HOLDB"])
        else:
            self.nor(f"{name}G1", mb, [m, "HOLD"])
        self.inv(f"{name}G2", mf, mb)
        self.tg(f"{name}T2", mf, m, "K1", "K1B")           # master feedback in phase 1 (Q high)
        self.tg(f"{name}T3", mb, sl, "K1", "K1B")          # slave transparent in phase 1
        if kind == "r":
            self.nor(f"{name}G3", q, [sl, "HOLD"])
        else:
            self.nand(f"{name}G3", q, [sl, "HOLDB"])
        self.inv(f"{name}G4", qn, q)
        self.tg(f"{name}T4", qn, sl, "K2", "K2B")          # slave feedback in phase 2

    def dly(self, name, a, out, tail, hold_high=False):
        """Delay cell: two NMOS-starved inverters (tails on NB).  A rising input reaches `out` as a rising edge
        delayed by the middle node's fall (tail current into its capacitance); a falling input gives a prompt
        falling output.  hold_high: an NMOS on HOLD pulls the middle node low (out high) without NB."""
        mid = f"{name}_x"
        self.p(f"{name}P1", mid, a, "VDD", "DP")
        self.n(f"{name}N1", mid, a, f"{name}_t1", "DN")
        self.n(f"{name}T1", f"{name}_t1", "NB", "VSS", tail, NL)
        self.p(f"{name}P2", out, mid, "VDD", "DP")
        self.n(f"{name}N2", out, mid, f"{name}_t2", "DN")
        self.n(f"{name}T2", f"{name}_t2", "NB", "VSS", tail, NL)
        if hold_high:
            self.n(f"{name}H", mid, "HOLD", "VSS", "MH")


def build(sizes=None) -> Sch:
    z = dict(SIZES, **(sizes or {}))
    s = Sch(PORTS)
    c = Cell(s, z)
    # bias
    s.mos(NL, "MB1", "PB", "NB", "VSS", "VSS", *z["MB1"])
    s.mos(PL, "MPD", "PB", "PB", "VDD", "VDD", *z["MPD"])
    c.inv("IH", "HOLDB", "HOLD")
    # timing cells: A charges while Q is low, B while QB is low
    for cell, gate, v, out in (("A", "Q", "VA", "SAN"), ("B", "QB", "VB", "RBN")):
        s.mos(PL, f"MPC{cell}", f"X{cell}", "PB", "VDD", "VDD", *z["MPC"])
        s.mos(P, f"MS{cell}", v, gate, f"X{cell}", "VDD", *z["MS"])
        s.mos(N, f"MR{cell}", v, gate, "VSS", "VSS", *z["MR"])
        if z["CT"]:
            s.mim(f"CT{cell}", v, "VSS", *z["CT"])
        s.mos(NL, f"MC{cell}", out, v, "VSS", "VSS", *z["MC"])
        s.mos(PL, f"MPL{cell}", out, "PB", "VDD", "VDD", *z["MPL"])
    s.mos(N, "MHB", "VB", "HOLD", "VSS", "VSS", *z["MH"])
    # latch
    c.nand("LQ", "Q", ["SAN", "QB", "HOLDB"])
    c.nand("LQB", "QB", ["RBN", "Q"])
    # non-overlapping clock phases: K1 (slaves transparent) follows Q high, K2 (masters transparent) Q low; each
    # phase rises only after the other's complement has switched and passed one more inverter (K1B/K2B are the
    # transmission gates' PMOS phases), so master and slave are never transparent together
    c.inv("IC0", "QN", "Q")
    c.nor("IC1", "K1", ["QN", "K2D"])
    c.nor("IC2", "K2", ["Q", "K1D"])
    c.inv("IC3", "K1B", "K1")
    c.inv("IC4", "K1D", "K1B")
    c.inv("IC5", "K2B", "K2")
    c.inv("IC6", "K2D", "K2B")
    # counters: chop toggle T (C / CB) and the one-hot ring A0 -> A1 -> A2 -> A0
    c.dff("FT", "CB", "C", "CB", "s")
    # the ring corrects itself: A0 takes NOR(A0, A1) (with A1 <- A0, A2 <- A1: 100 -> 010 -> 001 -> 100), so a state
    # with no bit or two bits set (a disturbance) returns to the one-hot sequence within two steps instead of
    # circulating for good (the core with the cell in place ran into such a state at sf, 1.0 V, -40 C with A0 <- A2)
    c.nor("RN", "A0D", ["A0", "A1"])
    c.dff("F0", "A0D", "A0", "A0B", "s")
    c.dff("F1", "A0", "A1", "A1B", "r")
    c.dff("F2", "A1", "A2", "A2B", "r")
    # chopper lines: non-overlapping
    c.dly("D1", "CH1N", "E1", "MTC")
    c.dly("D2", "CH2N", "E2", "MTC", hold_high=True)
    c.nand("O1", "CH1N", ["C", "E2"], ps="OP", ns="ON")
    c.nand("O2", "CH2N", ["CB", "E1"], ps="OP", ns="ON")
    # rotation lines: RTkN = AkB through two inverters, the same path for every line, so at a step the line that rises
    # (the unit leaves its branch) and the line that falls (it joins the next) move together off the same flip-flop
    # edge: a PMOS switch conducts only below about 0.25 V on its gate, so edges that cross VDD/2 together leave a
    # break of about half an edge at the switches.  Measured with bench-driven lines (blocks/core/README.md, "The
    # clock"): an overlap of 5 ns or more shorts the output branch OD to A and B through the switches at every step
    # (-2.5 mV on Vref's average), a break of 8 ns or more lets the unit's drain fly (-0.4 mV and worse); within
    # about 1 ns of overlap to 3 ns of break with 2 ns edges the average is within 0.2 mV of the phases' average
    for k in range(3):
        c.inv(f"BR{k}", f"HR{k}", f"A{k}B", ps="OP", ns="ON")     # strong: the drivers' own edges set the timing
        c.inv(f"OR{k}", f"RT{k}N", f"HR{k}", ps="OPR", ns="ONR", nmodel=NL)
    return s


def main() -> int:
    changed = build().write(HERE / "clk.sch")
    print(f"clk.sch {'written' if changed else 'unchanged'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
