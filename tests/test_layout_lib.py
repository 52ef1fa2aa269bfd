"""flow/layout_lib.tcl's MIM keep-out (capm.10, which neither DRC deck checks, kept by construction): a shape on
a held layer must lie wholly inside the MIM outline shrunk by the band or wholly outside it grown by the band.
Each side of each edge is tried at the band and one grid step (0.005 um) past it; met2 may cross."""
import shutil
import subprocess

import pytest

from dovetail import ROOT

LIB = ROOT / "flow" / "layout_lib.tcl"


def _tcl(body: str) -> str:
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh not found"
    script = f"source {{{LIB}}}\nll::mim_keepout 0 0 10 10 0.3\n{body}\n"
    p = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    return p.stdout.split()


@pytest.mark.parametrize("box, ok", [
    ("0.3 0.3 9.7 9.7", 1), ("0.295 0.3 9.7 9.7", 0), ("0.3 0.295 9.7 9.7", 0),       # inside: left, bottom
    ("0.3 0.3 9.705 9.7", 0), ("0.3 0.3 9.7 9.705", 0),                                 # inside: right, top
    ("-5 -5 -0.3 5", 1), ("-5 -5 -0.295 5", 0), ("10.3 0 12 5", 1), ("10.295 0 12 5", 0),  # outside: left, right
    ("0 -5 5 -0.3", 1), ("0 -5 5 -0.295", 0), ("0 10.3 5 12", 1), ("0 10.295 5 12", 0),    # outside: below, above
    ("-1 4 11 5", 0)])                                                                   # straight across
def test_keepout_band(box, ok):
    assert _tcl(f"puts [ll::keepout_ok {box}]") == [str(ok)]


def test_keepout_check_holds_met1_and_li_not_met2():
    out = _tcl("foreach l {met1 li met2} {puts [catch {ll::keepout_check $l -1 4 11 5}]}")
    assert out == ["1", "1", "0"]
