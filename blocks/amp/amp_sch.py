"""The amplifier cell's schematic (amp.sch) and its symbol's parameter list (amp.sym), written by
`python blocks/amp/amp_sch.py` (`make schematics`); tests/test_schgen.py holds the committed files equal to this
script's output.

The cell has size parameters: every instance sets its own (the core's, and later the sink's and the mirrors'
reference-current generator's); the .subckt line carries the defaults below, which are the core's instance.

Topology (README): nfet_01v8_lvt pair into a folded cascode with degenerated PMOS fold sources on PB and a
degenerated NMOS mirror, a second stage MN3 with the PB-biased load MP3, Miller capacitor with a nulling strip.
The first stage's output x is a pin: the core's start-up presets it during power-up (blocks/startup).
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from dovetail.schgen import Sch  # noqa: E402

# size parameters of the cell and their defaults (the core's instance); um.  Names avoid ngspice's function names
# (`ln` is the logarithm: a parameter LN breaks every device that uses it).
PARAMS = {
    "WPR": 12, "LPR": 2.5,      # input pair M1/M2, each (chopped: its offset averages out; a small gate keeps the
                                # charge the input chopper moves between A and B small)
    "WFO": 7.9, "LFO": 3.5,     # fold sources MF1/MF2, each (chopped likewise; the W/L of the static design)
    "WMI": 8, "LMI": 10,        # NMOS mirror MN1 (diode) / MN2, each
    "WLD": 22.5, "LLD": 5,      # second-stage load MP3 (on PB)
    "WN3": 8, "LN3": 2,         # second stage MN3
    "WTA": 4, "LTA": 8,         # tail MT (on NB)
    "WCA": 10, "LCA": 1,        # PMOS cascodes MC1/MC2
    "WCC": 56,                  # Miller capacitor, WCC x WCC um (cap_mim_m3_1)
    "LRF": 28, "LRN": 28, "LRP": 28,   # strip length of the fold-source, NMOS-mirror and MP3 degenerations
    "LRZ": 20,                  # nulling strip length
}
DEGEN = "res_xhigh_po_0p69"     # degeneration strips (about 88 kohm at l = 28)
NULL = "res_xhigh_po_0p35"      # nulling strip (about 146 kohm at l = 20)
N_SF = 2          # strips per fold-source degeneration (the PB devices MPB : MF : MP3 = 3 : 2 : 1 strips)
N_SN = 5          # strips per NMOS-mirror degeneration
N_SP3 = 1         # strips of MP3's degeneration
PORTS = [("inp", "i"), ("inn", "i"), ("out", "o"), ("VDD", "io"), ("VSS", "io"), ("PB", "i"), ("NB", "i"), ("x", "o"),
         ("CH1N", "i"), ("CH2N", "i")]
# chopper switches, pfet_01v8_lvt (W, L) um, bulk on VDD: the input chopper (gates only: no DC current) and the fold
# chopper (the fold current, a fraction of a uA).  A switch is on while its line is low: CH1N the phase with the
# pair's gates on (inn, inp) as drawn, CH2N the swapped phase; the clock cell keeps the two never low together.
SW_IN = (1, 0.35)
SW_FOLD = (2, 0.35)


def build() -> Sch:
    s = Sch(PORTS)
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    s.mos(n, "MT", "T", "NB", "VSS", "VSS", "WTA", "LTA")
    sides = ((1, "inn", "D1"), (2, "inp", "x"))    # (half, pair gate, cascode drain): D1 the mirror's diode side
    # input chopper: CH1N puts inn on M1's gate G1 and inp on M2's gate G2 (as drawn before), CH2N swaps them
    for k, g, _ in sides:
        s.mos(n, f"M{k}", f"F{k}", f"G{k}", "T", "VSS", "WPR", "LPR")
    for k, g1, g2 in ((1, "inn", "inp"), (2, "inp", "inn")):
        s.mos(p, f"SI{k}a", f"G{k}", "CH1N", g1, "VDD", *SW_IN)
        s.mos(p, f"SI{k}b", f"G{k}", "CH2N", g2, "VDD", *SW_IN)
    # fold chopper: the fold node F (pair drain and fold source) meets the cascode's source K of the same side in
    # phase 1 and of the other side in phase 2, so the pair's and the fold sources' offsets reach the output with a
    # sign that alternates, while the signal keeps its sign (its input is swapped too)
    for k, k2 in ((1, 2), (2, 1)):
        s.mos(p, f"SK{k}a", f"F{k}", "CH1N", f"K{k}", "VDD", *SW_FOLD)
        s.mos(p, f"SK{k}b", f"F{k}", "CH2N", f"K{k2}", "VDD", *SW_FOLD)
    for k, _, _ in sides:
        s.mos(p, f"MF{k}", f"SF{k}", "PB", f"F{k}", "VDD", "WFO", "LFO")
    for k, _, _ in sides:
        s.string(f"RSF{k}", N_SF, "VDD", f"SF{k}", model=DEGEN, L="LRF")
    for k, _, d in sides:
        s.mos(p, f"MC{k}", f"K{k}", "PC", d, "VDD", "WCA", "LCA")
    for k, _, d in sides:
        s.mos(n, f"MN{k}", d, "D1", f"SN{k}", "VSS", "WMI", "LMI")
    for k, _, _ in sides:
        s.string(f"RSSN{k}", N_SN, f"SN{k}", "VSS", model=DEGEN, L="LRN")
    s.mos(p, "MPC", "VDD", "PC", "PC", "VDD", 0.5, 12)
    s.mos(n, "MNPC", "PC", "NB", "VSS", "VSS", 1.0, 8.0)
    s.mos(n, "MN3", "out", "x", "VSS", "VSS", "WN3", "LN3")
    s.mos(p, "MP3", "SP3", "PB", "out", "VDD", "WLD", "LLD")
    s.string("RSP3", N_SP3, "VDD", "SP3", model=DEGEN, L="LRP")
    s.mim("CC", "CZ", "x", "WCC", "WCC")
    s.string("RZ", 1, "out", "CZ", model=NULL, L="LRZ")
    return s


SYM_HEAD = """v {{xschem version=3.4.7 file_version=1.2}}
K {{type=subcircuit
format="@name @pinlist @symname {fmt}"
template="name=x1 {tpl}"
}}
V {{}}
S {{}}
E {{}}
"""


def symbol_text(old: str) -> str:
    """amp.sym with the parameter list in its format and template; the drawing below the header is kept."""
    fmt = " ".join(f"{k}=@{k}" for k in PARAMS)
    tpl = " ".join(f"{k}={v}" for k, v in PARAMS.items())
    return SYM_HEAD.format(fmt=fmt, tpl=tpl) + old.split("E {}\n", 1)[1]


def main() -> int:
    changed = build().write(HERE / "amp.sch")
    sym = HERE / "amp.sym"
    new = symbol_text(sym.read_text())
    if sym.read_text() != new:
        sym.write_text(new)
        changed = True
    print(f"amp.sch/amp.sym {'written' if changed else 'unchanged'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
