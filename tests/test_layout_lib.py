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


# ----------------------------------------------------------------------------------------------- the corridor
# flow/layout_rows.tcl records every met1/met2 crossing of the corridor and stops the layout script when two nets'
# crossings come closer than the spacing (0.14 um, checked with 0.15) allowing for their half heights: a via1 pad
# 0.16 (a track's end), a via2 pad 0.185 (a jog onto a line or an entry from the left).

ROWS = ROOT / "flow" / "layout_rows.tcl"


def _corridor(body: str) -> list[str]:
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh not found"
    script = (f"source {{{LIB}}}\nsource {{{ROWS}}}\nset lr::line(A) 10.0\nset lr::line(B) 11.0\nset lr::line(C) 9.0\n"
              f"{body}\nputs [catch lr::corridor_check msg]\nputs [string map {{{{ }} _}} $msg]\n")
    p = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    return p.stdout.split()


@pytest.mark.parametrize("dy, caught", [(0.46, False), (0.455, True)])
def test_corridor_tracks_on_adjacent_lines(dy, caught):
    """Two tracks (met1 from the right, via1 pads) of two nets: at 0.46 um (0.16 + 0.16 + 0.14) they pass, one grid
    step closer they collide; their met2 jogs on lines 1 um apart never touch."""
    out = _corridor(f"lr::enter_right A 5.0\nlr::enter_right B [expr {{5.0 + {dy}}}]")
    assert out[0] == ("1" if caught else "0"), out
    if caught:
        assert "met1" in out[1] and "collides" in out[1]


@pytest.mark.parametrize("dy, caught", [(0.51, False), (0.505, True)])
def test_corridor_left_entry_across_a_jog(dy, caught):
    """An entry from the left onto line A (met2) crosses line C, where a track of C jogs on met2: at 0.51 um
    (0.185 + 0.185 + 0.14) it passes, one grid step closer it collides."""
    out = _corridor(f"lr::enter_right C 5.0 0.185\nlr::enter_left A 0.0 [expr {{5.0 + {dy}}}]")
    assert out[0] == ("1" if caught else "0"), out


def test_corridor_one_net_never_collides_and_far_lines_pass():
    assert _corridor("lr::enter_right A 5.0\nlr::enter_left A 0.0 5.0\nlr::enter_right A 5.2")[0] == "0"
    # two tracks at one height always collide (their met1 runs overlap)
    assert _corridor("lr::enter_right A 5.0\nlr::enter_right B 5.0")[0] == "1"
    # two entries from the left at one height: A's met2 ends at 10.19; B's starting 0.15 beyond passes, 0.145 collides
    assert _corridor("lr::enter_left A 0.0 5.0\nlr::enter_left B 10.34 5.0")[0] == "0"
    assert _corridor("lr::enter_left A 0.0 5.0\nlr::enter_left B 10.335 5.0")[0] == "1"


def test_free_left_takes_the_first_free_candidate():
    out = _corridor("lr::enter_right C 5.0 0.185\nputs [lr::free_left A 0.0 {5.0 5.3 5.6}]")
    assert out[0] == "5.6"
    out = _corridor("lr::enter_right C 5.0 0.185\nputs [catch {lr::free_left A 0.0 {5.0 5.3}}]")
    assert out[0] == "1"
