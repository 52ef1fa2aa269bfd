"""The SKY130 kit as the benches see it: paths, corner names and the model header of every deck.

The xhigh_po temperature treatment lives here (see README, "Resistor temperature coefficient"):
in libs.tech/combined the body of sky130_fd_pr__res_xhigh_po is a behavioural resistor and ngspice 45
drops the tc1/tc2 of its `.model resbody` (and `reshead`).  Every deck therefore includes, *before* the
kit library, a copy of the kit's own xhigh_po subcircuit generated at run time in model_dir() (outside the
repository: ~/.cache/dovetail-bias/models, or $DOVETAIL_MODEL_DIR), in
which the body card's tc1/tc2 (read from the kit file, not typed here) multiply the body's resistance
through `temper` (the heads are linear resistors, whose card's tc1/tc2 ngspice applies itself).  ngspice keeps the first definition of a subcircuit name, so this copy
replaces the kit's one while everything else (mismatch, voltage coefficients, parasitic caps) stays the
kit's, with one guard: the body's field factor, which in the kit's expression turns negative a few hundred volts
across a strip, is held at or above FIELD_FLOOR (identical below about 160 V across a 28 um strip; see
res_tc_model).

For a sensitivity study the copy can be generated with the body's tc1 scaled (res_tc_model(tc1_scale=k),
model_header(..., tc1_scale=k)): the kit's own tc1 expression, read as above, multiplied by k, in a copy of its
own name (xhigh_po_tc_tc1x<k>.spice); k = 1 is the ordinary copy, unchanged.
"""
from __future__ import annotations

import hashlib
import os
import re
import threading
from pathlib import Path


CORNERS = ("tt", "ss", "ff", "sf", "fs")           # process corners of the spec
RES_CORNERS = ("ll", "hh", "hl", "lh")              # tt FETs, xhigh_po sheet and caps low/high (information)
ALL_CORNERS = CORNERS + RES_CORNERS
# Every kit device the tile instantiates (our own list of what we draw, not a list of kit files): the
# trimmed libraries keep the kit files that define these and what they reference.
DEVICES = (
    "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt",
    "sky130_fd_pr__pnp_05v5_W3p40L3p40", "sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__res_xhigh_po",
    "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_xhigh_po_0p69", "sky130_fd_pr__res_xhigh_po_1p41",
    "sky130_fd_pr__res_xhigh_po_2p85", "sky130_fd_pr__res_xhigh_po_5p73", "sky130_fd_pr__cap_mim_m3_1",
)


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
    """Section name of the combined library for a corner (tt..fs, ll..lh; `mc` = process Monte Carlo)."""
    if corner == "mc" and not mismatch:
        sec = "mc"
    elif corner in ALL_CORNERS:
        sec = corner + ("_mm" if mismatch else "")
    else:
        raise KitError(f"unknown corner {corner!r}: expected one of {', '.join(ALL_CORNERS)} or mc")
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


# the kit's field (voltage coefficient) term of the xhigh_po body, and the least value the copy lets it take
FIELD_TERM = re.compile(r"\(1-bp2\+bp2\*sqrt\(1\+\(bq2\*abs\(v\(t1,t2\)\)\*Efac\)\*\*2\)\)")
FIELD_FLOOR = 0.5


def tc1_tag(tc1_scale: float) -> str:
    """The file-name tag of a tc1 scale ('' for the kit's own tc1; 1.25 -> '_tc1x1p25')."""
    k = _check_scale(tc1_scale)
    return "" if k == 1.0 else "_tc1x" + f"{k:g}".replace(".", "p").replace("-", "m")


def _check_scale(tc1_scale) -> float:
    k = float(tc1_scale)
    if not (0.0 < k < 10.0):          # a scale, not a value: a tc1 of the kit's sign and order of magnitude
        raise KitError(f"tc1 scale {tc1_scale!r} out of range (0, 10)")
    return k


def res_tc_model(noise: bool = False, tc1_scale: float = 1.0) -> Path:
    """Write (once) and return the xhigh_po copy with the model card's tc applied through temper; with
    noise=True, the copy whose strips also carry their thermal noise (the noise-only twin below).

    tc1_scale = k (a sensitivity study of the TC treatment): the body's tc1 is the kit's own tc1 expression
    times k (`(k*(tc1))`), in both the body and its noise twin; tc2 and the heads stay the kit's.  k = 1 gives
    the ordinary copy, byte for byte."""
    k = _check_scale(tc1_scale)
    block = _clean(_xhigh_block())
    tc = res_tc_from_kit()
    if k != 1.0:
        b1, b2 = tc["resbody"]
        tc["resbody"] = (f"{k!r}*({b1})", b2)
    dt = "(temper-25)"

    def fac(name):
        t1, t2 = tc[name]
        return f"(1+({t1})*{dt}+({t2})*{dt}*{dt})"

    # body: r = {rbody*(...)} -> r = {FAC*rbody*(...)}.  The heads stay the kit's: `r = {rhead}` is a constant
    # after parsing, so they are linear resistors and ngspice applies their card's tc1/tc2 itself (measured:
    # a 0.35 x 0.5 um strip's current at -40/27/125 C equal to 12 digits with the tc written through temper),
    # and a linear resistor costs far less per Newton iteration than a behavioural one.
    new, n_body = re.subn(r"(rbody\s+t1\s+t2\s+)resbody(\s+r\s*=\s*\{)", rf"\1resbody_tc\2{fac('resbody')}*", block)
    # the field term: the kit's body factor (1-bp2+bp2*sqrt(1+(bq2*|V|*Efac)^2)), bp2 < 0, falls with the strip's
    # voltage and turns negative past a few hundred volts across a strip (about 300 V for a 28 um x 0.35 um one).
    # A Newton step of a power-up transient can land there, and a strip of negative resistance holds the circuit
    # in an absurd solution (measured: the start-up's R0 at -4.6e8 V, Vref 0.93 V, 470 uA at ss, 1.0 V, -40 C,
    # Monte Carlo seed 24).  The factor is held at or above FIELD_FLOOR; it reaches that value only past about
    # 160 V across such a strip, so every figure at the supply's 1.3 V is unchanged.
    new, n_field = re.subn(FIELD_TERM, rf"max(\g<0>,{FIELD_FLOOR!r})", new)
    if n_field != 1:
        raise KitError("the kit's xhigh_po subcircuit changed shape: cannot floor the body's field term")
    n_head = len(re.findall(r"^rend[12]\s+\S+\s+\S+\s+reshead\s+r\s*=\s*\{\s*rhead\s*\}\s*$", new, re.M))
    if n_body != 1 or n_head != 2 or not re.search(r"^\.model\s+reshead\s+r\s+tc1", new, re.M):
        raise KitError("the kit's xhigh_po subcircuit changed shape: cannot apply the resistor TC treatment")
    # thermal noise: ngspice treats a resistor whose value is an expression (v() or temper) as a behavioural
    # source and gives it no noise (measured: a strip's noise density was 0).  Each strip's body therefore
    # gets a noise-only twin: a linear resistor of the body's nominal value (the body's tc1/tc2 as instance
    # coefficients) shorted by a 0 V source, whose short-circuit noise current 4kT/R a unity CCCS copies
    # across the body.  No DC current flows in the twin; it adds nothing but the noise.  The heads, linear,
    # carry their own thermal noise.
    b1, b2 = tc["resbody"]
    twin = (f"rnoise tn 0 {{rbody}} tc1={{{b1}}} tc2={{{b2}}}\n"
            "vnoise tn 0 0\n"
            "fnoise t1 t2 vnoise 1\n")
    # Only noise benches load it: the twin changes no DC or ac figure, but its 2 extra elements per strip
    # moved a power-up transient into an absurd solution (ff, 1.2 V, -25 C: 38 mA) that it never reached
    # without them, so the transient and DC benches keep the plain copy.
    new, n_twin = re.subn(r"^(rbody\s+t1\s+t2\s.*\n)", lambda m: m.group(1) + (twin if noise else ""),
                          new, flags=re.M)
    if n_twin != 1:
        raise KitError("the kit's xhigh_po subcircuit changed shape: cannot add the strip's thermal noise")
    # the body's tc is now in the expression: a neutral model card so that nothing counts it twice
    new = re.sub(r"^\.model\s+resbody\s+r\b.*$", ".model resbody_tc r", new, flags=re.M)
    # rename the base and re-point the kit's width wrappers (_0p35 ... _5p73) to it: ngspice keeps the
    # first definition of a name, and a duplicate *base* subcircuit confuses its parameter handling
    new = re.sub(rf"\b{_SUBCKT}\b", _BASE_TC, new)
    wrappers = _wrappers().replace(f" {_SUBCKT} ", f" {_BASE_TC} ")
    out = model_dir() / (f"xhigh_po_tc{tc1_tag(k)}" + ("_noise" if noise else "") + ".spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    body = ("* Generated by dovetail.kit from the kit's " + "/".join(_RES_SRC) + " and " + "/".join(_WRAP_SRC) + ".\n"
            "* The body card's tc1/tc2, dropped by ngspice 45 for this behavioural body, applied via temper;\n"
            + (f"* SENSITIVITY STUDY: the body's tc1 is the kit's tc1 times {k!r} (dovetail.kit tc1_scale).\n"
               if k != 1.0 else "")
            + ("* each strip's thermal noise (absent for a behavioural resistor) added by a noise-only twin.\n"
               if noise else "* (no strip noise: noise benches load xhigh_po_tc_noise.spice)\n")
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


def full_lib_requested() -> bool:
    return os.environ.get("DOVETAIL_FULL_LIB", "") not in ("", "0")


def model_header(corner: str, mismatch: bool = False, res_tc: bool = True, full: bool | None = None,
                 noise: bool = False, tc1_scale: float = 1.0) -> str:
    """Lines that load the kit for one corner: the xhigh_po TC copy first, then the library section.

    By default the section comes from the trimmed per-section library (trimmed_lib()); full=True, or
    DOVETAIL_FULL_LIB=1 in the environment, loads the kit's combined library instead (cross-check).
    tc1_scale != 1 loads the copy whose body tc1 is the kit's times that scale (res_tc_model)."""
    sec = lib_section(corner, mismatch)
    if full is None:
        full = full_lib_requested()
    lines = []
    if not res_tc and _check_scale(tc1_scale) != 1.0:
        raise KitError("a tc1 scale needs the resistor TC treatment (res_tc=True)")
    if res_tc:
        lines.append(f".include {res_tc_model(noise, tc1_scale)}")
    lines.append(f".lib {combined_lib() if full else trimmed_lib(sec)} {sec}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------ trimmed libraries
#
# The combined library's sections each set a few `.param` switches and include (1) parameter files,
# (2) the `continuous/models_*` files and (3) legacy discrete models (`corners/...`, `rescap/res_*`)
# that none of our devices uses but that cost ~95 % of the 4 s parse.  trimmed_lib(sec) writes, from the
# section's own text, a library holding its `.param` lines, its parameter files, and only those model
# files that define a device in DEVICES or something such a device references (a closure over
# .subckt/.model names); legacy `rescap/*` files are followed only for the model files they include
# (the xhigh_po width wrappers live in one).  A cache key (kit file sizes/mtimes, our device list, this
# generator's version) in the file's first lines triggers regeneration when the kit changes.

_TRIM_VERSION = "2"
_INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)["']?""", re.I)
_DEF = re.compile(r"^\s*\.(subckt|model)\s+(\S+)", re.I | re.M)
_trim_lock = threading.Lock()


def section_text(sec: str) -> str:
    text = combined_lib().read_text()
    m = re.search(rf"^\.lib\s+{re.escape(sec)}\s*$(.*?)^\.endl\b", text, re.M | re.S)
    if not m:
        raise KitError(f"model section {sec!r} not found in {combined_lib()}")
    return m.group(1)


def _defined(path: Path) -> dict[str, str]:
    """{name: body} of every .subckt and .model in a kit file (model bins .0 .1 ... folded to their stem)."""
    text = path.read_text(errors="replace")
    out: dict[str, str] = {}
    for m in re.finditer(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b", text, re.M | re.S | re.I):
        out[m.group(1).lower()] = m.group(0)
    for m in re.finditer(r"^\s*\.model\s+(\S+)[^\n]*(?:\n\+[^\n]*)*", text, re.M | re.I):
        out.setdefault(re.sub(r"\.\d+$", "", m.group(1).lower()), m.group(0))
    return out


def _section_plan(sec: str) -> dict:
    """Classify the section's lines; follow rescap includes to the model files they pull in."""
    base = combined_lib().parent
    params, param_files, model_files, legacy = [], [], [], []
    for raw in section_text(sec).splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".param"):
            params.append(line)
            continue
        m = _INCLUDE.match(line)
        if not m:
            raise KitError(f"section {sec}: unexpected statement {line!r}: the trimmed library cannot mirror it")
        rel = m.group(1)
        path = (base / rel).resolve()
        if rel.startswith("continuous/models_"):
            model_files.append(path)
        elif rel.startswith("continuous/parameters_") or rel.startswith("parameters/"):
            param_files.append(path)
        else:                                   # legacy: keep only the model files it includes
            legacy.append(path)
            if rel.startswith("rescap/"):
                for l2 in path.read_text(errors="replace").splitlines():
                    m2 = _INCLUDE.match(l2.strip())
                    if m2:
                        model_files.append((path.parent / m2.group(1)).resolve())
    return dict(params=params, param_files=param_files, model_files=model_files, legacy=legacy)


def _closure(model_files: list[Path], sec: str) -> tuple[list[Path], set[str]]:
    defs = {f: _defined(f) for f in model_files}
    where: dict[str, Path] = {}
    for f in model_files:                      # first definition wins, as in ngspice
        for n in defs[f]:
            where.setdefault(n, f)
    need, todo = set(), [d.lower() for d in DEVICES]
    while todo:
        n = todo.pop()
        if n in need:
            continue
        if n not in where:      # the section itself lacks it (e.g. `mc` has no xhigh_po width wrappers):
            continue            # not listed, so check_deck_devices() names it if a deck uses it
        need.add(n)
        for tok in set(re.findall(r"[a-z_][\w]*", defs[where[n]][n].lower())):
            if tok in where and tok not in need:
                todo.append(tok)
    keep = [f for f in model_files
            if any(where.get(n) == f for n in need)
            or (not defs[f] and f.parent.name == "continuous")]   # continuous/models_global: pure .param
    return keep, need


def _trim_key(sec: str, plan: dict) -> str:
    files = [combined_lib()] + plan["param_files"] + plan["model_files"] + plan["legacy"]
    stamp = ";".join(f"{f}:{f.stat().st_size}:{f.stat().st_mtime_ns}" for f in files)
    return hashlib.sha256(f"{_TRIM_VERSION}|{sec}|{','.join(DEVICES)}|{stamp}".encode()).hexdigest()[:16]


def trimmed_lib(sec: str) -> Path:
    """Write (when missing or stale) and return the trimmed library holding section `sec`."""
    plan = _section_plan(sec)
    key = _trim_key(sec, plan)
    out = model_dir() / "trimmed" / f"{sec}.lib.spice"
    tag = f"* dovetail-trim-key {key}"
    with _trim_lock:
        if out.is_file() and out.read_text(errors="replace").splitlines()[1:2] == [tag]:
            return out
        keep, need = _closure(plan["model_files"], sec)
        lines = [f"* Trimmed copy of section {sec} of {combined_lib()} (generated by dovetail.kit; do not edit)",
                 tag,
                 "* devices: " + " ".join(sorted(need)),
                 f".lib {sec}", *plan["params"],
                 *[f".include {f}" for f in plan["param_files"]],
                 *[f".include {f}" for f in keep],
                 f".endl {sec}", ""]
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text("\n".join(lines))
        tmp.replace(out)
    return out


def trimmed_devices(path: Path) -> set[str]:
    """Device names a trimmed library provides (its `* devices:` line)."""
    for line in Path(path).read_text(errors="replace").splitlines()[:4]:
        if line.startswith("* devices:"):
            return set(line.split(":", 1)[1].split())
    raise KitError(f"{path} is not a trimmed library (no devices line)")


def check_deck_devices(deck: str) -> None:
    """Raise KitError naming device and section when a deck that loads a trimmed library instantiates a
    kit device (sky130_fd_pr__*) that the library does not provide.  Never falls back silently."""
    libs = []
    for m in re.finditer(r"^\s*\.lib\s+(\S+)\s+(\S+)", deck, re.M | re.I):
        p = Path(m.group(1))
        if p.parent.name == "trimmed" and p.is_file():
            libs.append((p, m.group(2)))
    if not libs:
        return
    joined = re.sub(r"\n\+", " ", deck)
    used = set()
    for line in joined.splitlines():
        s = line.strip()
        if s[:1].lower() != "x":
            continue
        toks = [t for t in s.split() if "=" not in t]
        if len(toks) >= 2 and toks[-1].lower().startswith("sky130_fd_pr__"):
            used.add(toks[-1].lower())
    extra = set()
    for inc in re.findall(r"^\s*\.include\s+\"?(\S+?)\"?\s*$", deck, re.M | re.I):  # the TC copy etc.
        pi = Path(inc)
        if pi.is_file() and pi.parent == model_dir():
            extra |= {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", pi.read_text(), re.M | re.I)}
    for path, sec in libs:
        have = trimmed_devices(path) | extra
        missing = sorted(used - have)
        if missing:
            raise KitError(f"device {', '.join(missing)} is not in the trimmed library of section {sec} "
                           f"({path}); add it to dovetail.kit.DEVICES (or run with DOVETAIL_FULL_LIB=1 to "
                           f"cross-check with the kit's full library)")
