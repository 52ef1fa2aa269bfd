"""Bench files: a power-up transient (`tran ... uic`) starts from zero, so its circuit holds no .nodeset or .ic
(ngspice starts a `uic` transient from the .nodeset values: measured Vref 0.496 V at t = 0 in tb_core with the ac
bench's op guess in it); the core's ac bench repeats the op bench's circuit line for line, plus its op guess."""
import re
from pathlib import Path

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"


def circuit_of(ctl: Path) -> Path | None:
    """The circuit file a control file runs with: tb_<name>.spice for the longest <name> that prefixes it."""
    best = None
    for cir in ctl.parent.glob("tb_*.spice"):
        if ctl.stem == cir.stem or ctl.stem.startswith(cir.stem + "_"):
            if best is None or len(cir.stem) > len(best.stem):
                best = cir
    return best


def initial_state_lines(text: str) -> list[str]:
    return [l for l in text.splitlines() if re.match(r"\s*\.(nodeset|ic)\b", l, re.I)]


def uic_offenders(blocks: Path = BLOCKS) -> list[str]:
    bad = []
    for ctl in sorted(blocks.glob("*/tb_*.ctl")):
        lines = [l for l in ctl.read_text().splitlines() if not l.lstrip().startswith("*")]
        if not any(re.search(r"^\s*tran\b.*\buic\b", l, re.I) for l in lines):
            continue
        cir = circuit_of(ctl)
        if cir is not None and initial_state_lines(cir.read_text()):
            bad.append(f"{ctl.name} (uic) runs {cir.name}, which sets an initial state")
    return bad


def test_uic_benches_start_from_zero():
    assert uic_offenders() == []


def test_uic_scan_can_fail(tmp_path):
    b = tmp_path / "blk"
    b.mkdir()
    (b / "tb_x.spice").write_text("* x\n.include {DUT}\n.nodeset v(a)=0.5\n")
    (b / "tb_x_ramp.ctl").write_text("* ramp\ntran 1u 100u uic\n")
    (b / "tb_x_ac.ctl").write_text("op\n")
    assert uic_offenders(tmp_path) == ["tb_x_ramp.ctl (uic) runs tb_x.spice, which sets an initial state"]


def test_core_ac_circuit_is_the_op_circuit():
    def body(name):
        text = (BLOCKS / "core" / name).read_text()
        return [l.strip() for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    op, ac = body("tb_core.spice"), body("tb_core_ac.spice")
    assert [l for l in ac if not l.lower().startswith(".nodeset")] == op
    assert initial_state_lines("\n".join(ac)), "the ac bench lost its op guess"
    # the Tian probe marker is a comment line: both files carry it
    for name in ("tb_core.spice", "tb_core_ac.spice"):
        assert re.search(r"^\*@tian core XAMP out\s*$", (BLOCKS / "core" / name).read_text(), re.M), name
