"""The SKY130 kit as the benches see it: paths, corner names and the model header of every deck.

The xhigh_po temperature treatment lives here (see README, "Resistor temperature coefficient"):
in libs.tech/combined the body of sky130_fd_pr__res_xhigh_po is a behavioural resistor and ngspice 45
drops the tc1/tc2 of its `.model resbody` (and `reshead`).  Every deck therefore includes, *before* the
kit library, a copy of the kit's own xhigh_po subcircuit generated at run time in model_dir() (outside the
repository: ~/.cache/dovetail-bias/models, or $DOVETAIL_MODEL_DIR), in
which the model card's tc1/tc2 (read from the kit file, not typed here) multiply the body and head
resistances through `temper`.  ngspice keeps the first definition of a subcircuit name, so this copy
replaces the kit's one while everything else (mismatch, voltage coefficients, parasitic caps) stays the
kit's.
"""
from __future__ import annotations

import os
import re
import threading
from pathlib import Path


CORNERS = ("tt", "ss", "ff", "sf", "fs")


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the sky130A kit cannot be found")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise KitError(f"kit not found: {kit} (PDK_ROOT={root})")
    return kit


def combined_lib() -> Path:
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise KitError(f"model library missing: {lib}")
    return lib


def spiceinit() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "spinit"


def lib_section(corner: str, mismatch: bool = False) -> str:
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}: expected one of {', '.join(CORNERS)}")
    sec = corner + ("_mm" if mismatch else "")
    text = combined_lib().read_text()
    if not re.search(rf"^\.lib\s+{sec}\s*$", text, re.M):
        raise KitError(f"model section {sec!r} not found in {combined_lib()}")
    return sec


_RES_SRC = ("libs.tech", "combined", "continuous", "models_resistors.spice")
_SUBCKT = "sky130_fd_pr__res_xhigh_po"
_BASE_TC = "dovetail_xhigh_po_tc"
_WRAP_SRC = ("libs.tech", "combined", "rescap", "sky130_fd_pr__model__res.model.spice")


def _wrappers() -> str:
    src = pdk_root().joinpath(*_WRAP_SRC)
    found = re.findall(rf"^\.subckt\s+{_SUBCKT}_\w+\s.*?^\.ends\s+{_SUBCKT}_\w+\s*$", src.read_text(), re.M | re.S)
    if len(found) < 5:
        raise KitError(f"xhigh_po width wrappers not found in {src}")
    return "\n".join(found)


def res_tc_from_kit() -> dict[str, tuple[str, str]]:
    """tc1/tc2 expressions of the resbody and reshead model cards, as the kit writes them."""
    text = _xhigh_block()
    out = {}
    for name in ("resbody", "reshead"):
        m = re.search(rf"^\.model\s+{name}\s+r\s+tc1\s*=\s*(\{{[^}}]*\}}|\S+)\s+tc2\s*=\s*(\{{[^}}]*\}}|\S+)",
                      text, re.M)
        if not m:
            raise KitError(f"tc1/tc2 of model {name} not found in the kit's xhigh_po subcircuit")
        out[name] = (m.group(1).strip("{}"), m.group(2).strip("{}"))
    return out


def _xhigh_block() -> str:
    src = pdk_root().joinpath(*_RES_SRC)
    text = src.read_text()
    m = re.search(rf"^\.subckt\s+{_SUBCKT}\s.*?^\.ends\s+{_SUBCKT}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"subcircuit {_SUBCKT} not found in {src}")
    return m.group(0)


def _clean(block: str) -> str:
    """Drop comments and join continuation lines, keeping the kit's statements unchanged."""
    lines = []
    for raw in block.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            rest = line.lstrip()[1:].strip()
            if rest:
                lines[-1] += " " + rest
        else:
            lines.append(line)
    # one .param per statement keeps ngspice from reading them as subcircuit formals
    out = []
    for line in lines:
        if line.lstrip().lower().startswith(".param"):
            for m in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                out.append(f".param {m.group(1)} = {m.group(2)}")
        else:
            out.append(line)
    return "\n".join(out)


def res_tc_model() -> Path:
    """Write (once) and return the xhigh_po copy with the model card's tc applied through temper."""
    block = _clean(_xhigh_block())
    tc = res_tc_from_kit()
    dt = "(temper-25)"

    def fac(name):
        t1, t2 = tc[name]
        return f"(1+({t1})*{dt}+({t2})*{dt}*{dt})"

    # body: r = {rbody*(...)} -> r = {FAC*rbody*(...)}; heads: r = {rhead} -> r = {FAC*rhead}
    new, n_body = re.subn(r"(rbody\s+t1\s+t2\s+)resbody(\s+r\s*=\s*\{)", rf"\1resbody_tc\2{fac('resbody')}*", block)
    new, n_head = re.subn(r"(\s)reshead(\s+r\s*=\s*\{)", rf"\1reshead_tc\2{fac('reshead')}*", new)
    if n_body != 1 or n_head != 2:
        raise KitError("the kit's xhigh_po subcircuit changed shape: cannot apply the resistor TC treatment")
    # the tc is now in the expression: neutral model cards so that nothing counts it twice
    new = re.sub(r"^\.model\s+(resbody|reshead)\s+r\b.*$", r".model \1_tc r", new, flags=re.M)
    # rename the base and re-point the kit's width wrappers (_0p35 ... _5p73) to it: ngspice keeps the
    # first definition of a name, and a duplicate *base* subcircuit confuses its parameter handling
    new = re.sub(rf"\b{_SUBCKT}\b", _BASE_TC, new)
    wrappers = _wrappers().replace(f" {_SUBCKT} ", f" {_BASE_TC} ")
    out = model_dir() / "xhigh_po_tc.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = ("* Generated by dovetail.kit from the kit's " + "/".join(_RES_SRC) + " and " + "/".join(_WRAP_SRC) + ".\n"
            "* The model card's tc1/tc2, dropped by ngspice 45 for this behavioural body, applied via temper.\n"
            + new + "\n" + wrappers + "\n")
    if not out.exists() or out.read_text() != body:
        tmp = out.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")   # parallel workers: write whole, then rename
        tmp.write_text(body)
        tmp.replace(out)
    return out


def model_dir() -> Path:
    """Where run-time copies derived from the kit go: outside the repository (nothing of the kit is committed)."""
    d = Path(os.environ.get("DOVETAIL_MODEL_DIR") or Path.home() / ".cache" / "dovetail-bias" / "models")
    d.mkdir(parents=True, exist_ok=True)
    return d


def model_header(corner: str, mismatch: bool = False, res_tc: bool = True) -> str:
    """Lines that load the kit for one corner: the xhigh_po TC copy first, then the combined library."""
    sec = lib_section(corner, mismatch)
    lines = []
    if res_tc:
        lines.append(f".include {res_tc_model()}")
    lines.append(f".lib {combined_lib()} {sec}")
    return "\n".join(lines) + "\n"
