"""Planted fault (issue 7): R1 mis-sized by 25 % on a copy of the core schematic must move Vref and the
TC out of their limits, so that the core's spec check fails; the same rows pass on the sources (tt, the
13-temperature sweep at 1.2 V: Vref and TC are what the fault moves)."""
import importlib.util
import re
import shutil

import pytest

from dovetail import ROOT, spec

ROWS = ("vref_nom", "vref_tc_box")


def _core_char():
    s = importlib.util.spec_from_file_location("core_char", ROOT / "blocks" / "core" / "characterize.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


def plant_r1(blocks_dir, factor=1.25):
    """Deliberate test bug: every R1 strip of a copy of the core's schematic made `factor` times longer."""
    sch = blocks_dir / "core" / "core.sch"
    text = sch.read_text()
    new, n = re.subn(r"(name=R1[a-z]?_\d+ L=)([\d.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:g}", text)
    assert n >= 1, "no R1 strip found in core.sch"
    sch.write_text(new)
    return n


@pytest.fixture(scope="module")
def rows_table():
    return {r.id: r for r in spec.load()[1]}


def test_r1_fault_caught(tmp_path, rows_table):
    copy = tmp_path / "blocks"
    shutil.copytree(ROOT / "blocks", copy)
    n = plant_r1(copy)
    got = _core_char().op_rows(("tt",), blocks_dir=copy, vdds=(1.2,))
    verdicts = {r: spec.check_row(rows_table[r], got.get(r)) for r in ROWS}
    caught = [r for r, v in verdicts.items() if v.status == "FAIL"]
    assert caught == list(ROWS), f"R1 x1.25 ({n} strips) caught by {caught}: {verdicts}"


def test_rows_pass_without_fault(rows_table):
    got = _core_char().op_rows(("tt",), vdds=(1.2,))
    for r in ROWS:
        v = spec.check_row(rows_table[r], got.get(r))
        assert v.status == "PASS", (r, v)
