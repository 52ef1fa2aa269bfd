"""Write an xschem schematic from a device list: each device symbol placed on a grid, every pin joined to its net
by a `lab_pin` label at the pin's coordinates (read from the symbol file), the cell's ports as ipin/opin/iopin.

The blocks' size tables live in their generator scripts (e.g. blocks/core/core_sch.py); the .sch files they write
are the sources that xschem netlists (`dovetail.netlist`), and a test holds each committed .sch equal to its
generator's output.

    s = Sch(ports=[("VDD", "io"), ("VREF", "o")])
    s.mos("nfet_01v8_lvt", "M1", d="X", g="A", s="VSS", b="VSS", W=2, L=1)
    s.string("R3", 34, "VREF", "VSS", model="res_xhigh_po_1p41", L=14)   # 34 strips in series
    s.write(path)
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from .kit import pdk_root

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PITCH = 200                 # grid pitch of device symbols (xschem units)
PER_ROW = 12
_PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)")
MOS_EXTRA = ("nf=1 mult={mult} model={model} spiceprefix=X ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
             "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
             "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def _fmt(v) -> str:
    if isinstance(v, str):
        return v
    s = f"{v:.6g}"
    return s


def symbol_pins(sym: str, blocks_dir: Path | None = None) -> dict[str, tuple[float, float]]:
    """Pin name -> (x, y) centre of the pin box in the symbol file (kit library or a block of ours)."""
    if sym.startswith("sky130_fd_pr/"):
        path = pdk_root() / "libs.tech" / "xschem" / sym
    else:
        path = (blocks_dir or Path(os.environ.get("DOVETAIL_BLOCKS_DIR") or
                               Path(__file__).resolve().parent.parent / "blocks")) / sym
    pins = {}
    for line in path.read_text().splitlines():
        m = _PIN_BOX.match(line)
        if m:
            x1, y1, x2, y2 = (float(m.group(i)) for i in range(1, 5))
            pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ValueError(f"no pins in symbol {path}")
    return pins


class Sch:
    def __init__(self, ports, blocks_dir: Path | None = None):
        """ports: [(name, 'i'|'o'|'io')] in the order the cell's pins are listed."""
        self.blocks_dir = blocks_dir
        self.lines = []
        kind = {"i": "ipin", "o": "opin", "io": "iopin"}
        for k, (name, d) in enumerate(ports):
            self.lines.append(f"C {{devices/{kind[d]}.sym}} -400 {40 * k} 0 0 {{name=p{k} lab={name}}}")
        self.n_dev = 0
        self.n_lab = 0
        self.names: set[str] = set()
        self._pins: dict[str, dict] = {}

    def _place(self) -> tuple[int, int]:
        k = self.n_dev
        self.n_dev += 1
        return PITCH * (k % PER_ROW), PITCH * (k // PER_ROW)

    def device(self, sym: str, name: str, nets: dict[str, str], attrs: str) -> None:
        if name in self.names:
            raise ValueError(f"duplicate instance name {name}")
        self.names.add(name)
        if sym not in self._pins:
            self._pins[sym] = symbol_pins(sym, self.blocks_dir)
        pins = self._pins[sym]
        if set(nets) != set(pins):
            raise ValueError(f"{name}: pins {sorted(nets)} do not match symbol {sym} pins {sorted(pins)}")
        x, y = self._place()
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {attrs}}}")
        for pin, (px, py) in pins.items():
            self.n_lab += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 0 "
                              f"{{name=l{self.n_lab} sig_type=std_logic lab={nets[pin]}}}")

    def mos(self, model: str, name: str, d: str, g: str, s: str, b: str, W, L, mult=1) -> None:
        sym = f"sky130_fd_pr/{model}.sym"
        self.device(sym, name, {"D": d, "G": g, "S": s, "B": b},
                    f"W={_fmt(W)} L={_fmt(L)} " + MOS_EXTRA.format(model=model, mult=_fmt(mult)))

    def res(self, name: str, a: str, c: str, model: str, L, b: str = "VSS") -> None:
        """One strip from net a to net c (the netlist lists a first: the symbol's pin M), body on b."""
        self.device(f"sky130_fd_pr/{model}.sym", name, {"M": a, "P": c, "B": b},
                    f"L={_fmt(L)} model={model} spiceprefix=X mult=1")

    def string(self, prefix: str, n: int, top: str, bot: str, model: str, L, b: str = "VSS") -> None:
        """n strips in series from `top` to `bot`: prefix_0 .. prefix_{n-1}, inner nodes prefix_1 .. prefix_{n-1}."""
        if n < 1:
            raise ValueError(f"{prefix}: a string needs at least one strip")
        for i in range(n):
            a = top if i == 0 else f"{prefix}_{i}"
            c = bot if i == n - 1 else f"{prefix}_{i + 1}"
            self.res(f"{prefix}_{i}", a, c, model, L, b)

    def pnp(self, name: str, e: str, b: str, c: str, model: str, m: int) -> None:
        self.device("sky130_fd_pr/pnp_05v5.sym", name, {"emitter": e, "base": b, "collector": c},
                    f"model={model} m={m} spiceprefix=X")

    def mim(self, name: str, top: str, bot: str, W, L) -> None:
        self.device("sky130_fd_pr/cap_mim_m3_1.sym", name, {"c0": top, "c1": bot},
                    f"model=cap_mim_m3_1 W={_fmt(W)} L={_fmt(L)} MF=1 spiceprefix=X")

    def text(self) -> str:
        return HEADER + "\n".join(self.lines) + "\n"

    def write(self, path: Path) -> bool:
        """Write the schematic; True when the file changed."""
        path = Path(path)
        new = self.text()
        if path.exists() and path.read_text() == new:
            return False
        path.write_text(new)
        return True
