"""The sign-off flow's readers and gates (dovetail/flow.py) on committed tool outputs (tests/cases/flow/).

No EDA tool runs here.  The fixtures are real outputs of Magic 8.3.629, netgen 1.5.321 and KLayout 0.30.8
with the sky130A kit on a small development cell (`devstart`: two nfets and a pfet, routed on met1/met2)
and its planted faults; tests/cases/flow/README.md says which run made which file.  Every gate has a case
on each side of its limit, and a case over several rules or devices where exactly one fails.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from dovetail import ROOT, flow

CASES = Path(__file__).parent / "cases" / "flow"


def read(name: str) -> str:
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------------------- netgen

def test_netgen_clean_report_passes():
    v = flow.parse_netgen(read("netgen_clean.txt"), read("netgen_clean_console.txt"), top="devstart")
    assert v["ok"], v["reason"]
    assert v["final"] == "Circuits match uniquely."
    assert v["property_errors"] == [] and v["black_boxes"] == [] and not v["pins_failed"]


def test_netgen_match_with_property_error_fails():
    """The report ends 'Circuits match uniquely.' and then says 'Property errors were found.': a failure.
    Three devices are compared; exactly one (W of MS, 1.5 % off) is reported."""
    text = read("netgen_property.txt")
    v = flow.parse_netgen(text, "", top="devstart")
    assert v["final"] == "Circuits match uniquely."
    assert not v["ok"]
    assert "property errors" in v["reason"]
    assert len(v["property_errors"]) == 1 and v["property_errors"][0].startswith("w circuit1:")
    assert len(re.findall(r"^\s*sky130_fd_pr__\S+fet\S* \(\d+\)", text, re.M)) >= 2   # several device kinds compared


def test_netgen_within_tolerance_passes():
    """W of MS 0.5 % off: netgen's 1 % tolerance accepts it, and so does the reader."""
    v = flow.parse_netgen(read("netgen_within_tolerance.txt"), "", top="devstart")
    assert v["ok"], v["reason"]


def test_netgen_one_property_line_more_fails():
    """The clean report plus only the property-error sentence is a failure (just past the gate)."""
    v = flow.parse_netgen(read("netgen_clean.txt") + "\nProperty errors were found.\n", "", top="devstart")
    assert not v["ok"] and "property errors" in v["reason"]


def test_netgen_pin_mismatch_fails():
    v = flow.parse_netgen(read("netgen_pins.txt"), "", top="devstart")
    assert not v["ok"] and v["pins_failed"]
    assert "failed pin matching" in v["reason"]


def test_netgen_no_match_fails():
    v = flow.parse_netgen(read("netgen_nomatch.txt"), "", top="devstart")
    assert not v["ok"]
    assert v["final"] == "Netlists do not match."


def test_netgen_empty_cell_of_ours_fails_despite_unique_match():
    """Layout cell sub1 empty, schematic sub1 with a device: netgen ends 'Circuits match uniquely.' (both
    sides' sub1 become black boxes of the same pins).  The reader fails it, from the report alone
    ('disconnected node') and from the console ('contains no devices')."""
    rep, log = read("netgen_blackbox.txt"), read("netgen_blackbox_console.txt")
    assert re.search(r"^Final result: Circuits match uniquely\.", rep, re.M)
    for v in (flow.parse_netgen(rep, log, top="top"), flow.parse_netgen(rep, "", top="top")):
        assert not v["ok"]
        assert v["black_boxes"] == ["sub1"], v["black_boxes"]
    # the kit's own devices are black boxes too, and are not counted against us
    assert "sky130_fd_pr__nfet_01v8_lvt is a placeholder" in rep


def test_netgen_undefined_cell_of_ours_fails():
    v = flow.parse_netgen(read("netgen_undefined.txt"), read("netgen_undefined_console.txt"), top="top")
    assert not v["ok"] and "sub1" in v["black_boxes"]


def test_netgen_kit_cell_names():
    assert flow._kit_cell("sky130_fd_pr__nfet_01v8_lvt")
    assert flow._kit_cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    assert flow._kit_cell("sky130_fd_pr__res_xhigh_po_0p35")
    assert not flow._kit_cell("sky130_fd_pr__nfet_01v8_lvt_K4KKM2")     # a generated cell of ours
    assert not flow._kit_cell("startup")


@pytest.mark.parametrize("report", [None, "", "   \n"])
def test_netgen_missing_or_empty_report_fails(report):
    v = flow.parse_netgen(report, "", top="devstart")
    assert not v["ok"] and v["reason"]


def test_netgen_error_in_console_fails():
    v = flow.parse_netgen(read("netgen_clean.txt"), "Error in SPICE file read: No file x.spice\n", top="devstart")
    assert not v["ok"] and "netgen error" in v["reason"]


def test_netgen_report_of_another_top_cell_fails():
    assert flow.parse_netgen(read("netgen_clean.txt"), "", top="devstart")["ok"]
    assert not flow.parse_netgen(read("netgen_clean.txt"), "", top="startup")["ok"]


def test_netgen_report_cut_after_its_final_result_fails():
    """The property report cut right after "Final result: Circuits match uniquely." (the sentence "Property errors
    were found." and the console lost): its property line still fails it."""
    text = read("netgen_property.txt")
    cut = text[: text.index("Final result: Circuits match uniquely.") + len("Final result: Circuits match uniquely.\n")]
    assert "Property errors were found" not in cut
    v = flow.parse_netgen(cut, "", top="devstart")
    assert not v["ok"] and v["property_errors"] and "property errors" in v["reason"]
    # the clean report cut at the same place has no property line and passes
    clean = read("netgen_clean.txt")
    assert flow.parse_netgen(clean[: clean.index("Final result:") + len("Final result: Circuits match uniquely.\n")],
                             "", top="devstart")["ok"]


def test_netgen_report_without_final_result_fails():
    text = re.sub(r"^Final result:.*$", "", read("netgen_clean.txt"), flags=re.M)
    v = flow.parse_netgen(text, "", top="devstart")
    assert not v["ok"] and "no final result" in v["reason"]


# ----------------------------------------------------------------------------------------- KLayout

def test_lyrdb_clean():
    d = flow.parse_lyrdb(read("lyrdb_clean.lyrdb"))
    assert d["total"] == 0 and d["rules"] == {}
    assert d["categories"] > 100            # the feol/beol rules were declared (they ran)
    assert d["top_cell"] == "devstart"
    assert flow.klayout_drc_verdict(d)[0]


def _with_item(text: str, rule: str, mult: int = 1) -> str:
    """Deliberate test bug: one item of `rule` (multiplicity `mult`) added to a copy of a clean KLayout report."""
    item = (f"  <item>\n   <tags/>\n   <category>'{rule}'</category>\n   <cell>devstart</cell>\n"
            f"   <visited>false</visited>\n   <multiplicity>{mult}</multiplicity>\n  </item>\n")
    return text.replace(" <items>\n", " <items>\n" + item, 1)


def test_lyrdb_one_item_fails_zero_passes():
    clean = read("lyrdb_clean.lyrdb")
    assert " <items>\n" in clean
    one = flow.parse_lyrdb(_with_item(clean, "m2.1"))
    assert one["total"] == 1 and one["rules"] == {"m2.1": 1}
    ok, why = flow.klayout_drc_verdict(one)
    assert not ok and why == "m2.1: 1"


def test_lyrdb_multiplicity_counts():
    d = flow.parse_lyrdb(_with_item(read("lyrdb_clean.lyrdb"), "li.3", 3))
    assert d["rules"] == {"li.3": 3}


def test_lyrdb_met1_spacing_only_rule_of_many():
    """A met1 gap of 0.135 um: one rule of the ~240 the deck ran has an item, every other rule none."""
    d = flow.parse_lyrdb(read("lyrdb_m1_spacing.lyrdb"))
    assert d["rules"] == {"m1.2": 1}
    assert d["categories"] == flow.parse_lyrdb(read("lyrdb_clean.lyrdb"))["categories"]
    assert not flow.klayout_drc_verdict(d)[0]


def test_lyrdb_several_rules_counted():
    d = flow.parse_lyrdb(read("lyrdb_multi.lyrdb"))
    assert d["rules"] == {"m1.2": 2, "m2.1": 1} and d["total"] == 3


def _deck_text() -> str:
    return (flow.kit_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc").read_text()


def test_klayout_rule_groups_of_the_kit_deck():
    """The rules the deck declares under feol, beol and offgrid are exactly the categories of a report of the
    deck run with the three switches on (the clean fixture): none more, none fewer."""
    groups = flow.klayout_rule_groups(_deck_text())
    assert all(groups[g] for g in flow.KLAYOUT_GROUPS)
    assert set().union(*groups.values()) == set(flow.parse_lyrdb(read("lyrdb_clean.lyrdb"))["names"])
    assert flow.judge_lyrdb(read("lyrdb_clean.lyrdb"), "devstart", _deck_text())["total"] == 0


def _without_categories(text: str, names: set) -> str:
    """Deliberate test bug: a report of the deck as if run with some of its rules switched off (their categories
    removed, the report otherwise well formed)."""
    out = re.sub(r"  <category>\s*<name>'?([^<']+)'?</name>.*?</category>\n",
                 lambda m: "" if m.group(1) in names else m.group(0), text, flags=re.S)
    assert out != text
    return out


@pytest.mark.parametrize("group", ["FEOL", "BEOL", "OFFGRID"])
def test_report_with_one_group_switched_off_fails(group):
    """A report without the rules of one group alone (feol=0, beol=0 or offgrid=0), zero items: not a pass."""
    groups = flow.klayout_rule_groups(_deck_text())
    text = _without_categories(read("lyrdb_clean.lyrdb"), groups[group])
    assert flow.parse_lyrdb(text)["total"] == 0
    with pytest.raises(flow.ParseError, match=group.lower()):
        flow.judge_lyrdb(text, "devstart", _deck_text())


def test_report_with_one_rule_missing_fails():
    one = sorted(flow.klayout_rule_groups(_deck_text())["BEOL"])[0]
    with pytest.raises(flow.ParseError, match=re.escape(one)):
        flow.judge_lyrdb(_without_categories(read("lyrdb_clean.lyrdb"), {one}), "devstart", _deck_text())


def test_report_of_another_cell_fails():
    with pytest.raises(flow.ParseError, match="not startup"):
        flow.judge_lyrdb(read("lyrdb_clean.lyrdb"), "startup", _deck_text())


def test_lyrdb_without_rules_is_not_a_pass():
    """The deck run without -rd feol=1 -rd beol=1 declares no rule and reports nothing: not a zero."""
    with pytest.raises(flow.ParseError, match="no rule"):
        flow.parse_lyrdb(read("lyrdb_noflags.lyrdb"))


@pytest.mark.parametrize("text", [None, "", "<report-database><categories>",
                                  "<?xml version='1.0'?><other/>"])
def test_lyrdb_missing_or_unreadable(text):
    with pytest.raises(flow.ParseError):
        flow.parse_lyrdb(text)


def test_lyrdb_truncated():
    clean = read("lyrdb_clean.lyrdb")
    with pytest.raises(flow.ParseError):
        flow.parse_lyrdb(clean[: len(clean) // 2])


# ----------------------------------------------------------------------------------------- Magic DRC

def test_magic_drc_clean():
    d = flow.parse_magic_drc(read("magic_drc_clean.out"))
    assert d == {"total": 0, "cells": {}, "rules": {}}
    assert flow.magic_drc_verdict(d)[0]


def test_magic_drc_met1_spacing():
    d = flow.parse_magic_drc(read("magic_drc_m1_spacing.out"))
    assert d["total"] > 0
    assert list(d["rules"]) == ["Metal1 spacing < 0.14um (met1.2)"]
    assert not flow.magic_drc_verdict(d)[0]


def test_magic_drc_met1_at_the_rule_passes():
    assert flow.magic_drc_verdict(flow.parse_magic_drc(read("magic_drc_m1_spacing_at_rule.out")))[0]


def test_magic_drc_several_rules():
    d = flow.parse_magic_drc(read("magic_drc_multi.out"))
    assert set(d["rules"]) == {"Metal1 spacing < 0.14um (met1.2)", "Metal2 width < 0.14um (met2.1)"}
    assert d["rules"]["Metal2 width < 0.14um (met2.1)"] == 1


def test_magic_drc_error_inside_a_subcell():
    d = flow.parse_magic_drc(read("magic_drc_subcell.out"))
    assert d["cells"].get("sky130_fd_pr__nfet_01v8_lvt_K4KKM2") == 1
    ok, why = flow.magic_drc_verdict(d)
    assert not ok and "met2.1" in why


def test_magic_drc_one_error_without_rule_text_fails():
    text = read("magic_drc_clean.out").replace("FLOW: drc_total 0", "FLOW: drc_total 1")
    d = flow.parse_magic_drc(text)
    ok, why = flow.magic_drc_verdict(d)
    assert not ok and "no rule text" in why


@pytest.mark.parametrize("edit", ["unfinished", "error", "no_total", "bad_total", "empty"])
def test_magic_drc_unreadable(edit):
    text = read("magic_drc_clean.out")
    if edit == "unfinished":
        text = text.replace("FLOW: done", "")
    elif edit == "error":
        text = text.replace("FLOW: done", "FLOW: error no devstart.mag")
    elif edit == "no_total":
        text = re.sub(r"^FLOW: drc_total.*$", "", text, flags=re.M)
    elif edit == "bad_total":
        text = text.replace("FLOW: drc_total 0", "FLOW: drc_total ")
    else:
        text = ""
    with pytest.raises(flow.ParseError):
        flow.parse_magic_drc(text)


CMP_EQUAL = "CMP: shapes 11391\nCMP: done\n"


def test_drc_verdict_needs_both_decks_and_the_views():
    clean_m = flow.parse_magic_drc(read("magic_drc_clean.out"))
    clean_k = flow.parse_lyrdb(read("lyrdb_clean.lyrdb"))
    bad_k = flow.parse_lyrdb(read("lyrdb_m1_spacing.lyrdb"))
    views = flow.parse_gds_compare(CMP_EQUAL)
    assert flow.drc_verdict({"magic": dict(clean_m), "klayout": dict(clean_k), "views": dict(views)}) == (True, "")
    ok, why = flow.drc_verdict({"magic": dict(clean_m), "klayout": dict(bad_k), "views": dict(views)})
    assert not ok and why == "klayout: m1.2: 1"
    ok, why = flow.drc_verdict({"magic": dict(clean_m), "klayout": {"error": "no KLayout report"}, "views": dict(views)})
    assert not ok and "klayout" in why
    assert not flow.drc_verdict({"magic": dict(clean_m), "views": dict(views)})[0]
    assert not flow.drc_verdict({"magic": dict(clean_m), "klayout": dict(clean_k)})[0]          # views not run
    ok, why = flow.drc_verdict({"magic": dict(clean_m), "klayout": dict(clean_k),
                                "views": flow.parse_gds_compare("CMP: layer 68/20 1\n" + CMP_EQUAL)})
    assert not ok and why.startswith("views: the .mag and the GDS differ: layer 68/20")


# ----------------------------------------------------------------------------------------- the views (.mag = GDS)

@pytest.mark.parametrize("extra, ok", [("", True), ("CMP: layer 68/20 1\n", False),
                                       ("CMP: text B 68/5 VREF 1200 300\n", False),
                                       ("CMP: layer 66/44 3\nCMP: layer 68/20 1\n", False)])
def test_gds_compare_verdict(extra, ok):
    """Equal views pass; one polygon or one label on one layer alone, or several layers, fail."""
    d = flow.parse_gds_compare(extra + CMP_EQUAL)
    assert flow.views_verdict(d)[0] is ok


@pytest.mark.parametrize("text", [None, "", "CMP: shapes 11391\n", "CMP: done\n", "CMP: shapes 0\nCMP: done\n",
                                  "CMP: shapes x\nCMP: done\n"])
def test_gds_compare_unreadable_is_no_match(text):
    """An unfinished comparison, one without a shape count, or one that found no shape is an error, never equal."""
    with pytest.raises(flow.ParseError):
        flow.parse_gds_compare(text)


# ----------------------------------------------------------------------------------------- tool messages

def test_read_problems_of_a_clean_run_are_none():
    """The harmless lines of a normal run (open-file limit, GDS read note, the generator's snap note, the DRC's
    "No errors found.") and the flow's own result lines are not problems."""
    text = ("WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]\n"
            "Warning: Calma reading is not undoable!  I hope that's OK.\n"
            "Warning:  snap setting is also changing units.  This usage is deprecated\n"
            "and may be removed in the future.  Use \"units\" to change units, and\n"
            "change units before setting snap to keep this message from appearing.\n"
            "No errors found.\nFLOW: drc_rule 2 Metal1 spacing < 0.14um (met1.2)\nFLOW: error none\nFLOW: done\n")
    assert flow.read_problems(text) == []
    assert flow.read_problems(read("magic_drc_clean.out")) == []


@pytest.mark.parametrize("line", [
    "Cell sky130_fd_pr__nfet_01v8_lvt_GS3GA9 couldn't be read",
    "Cell sky130_fd_pr__nfet_01v8_lvt_GS3GA9 is unavailable.  It could not be expanded.",
    "File startup contained format error",
    'Error while reading cell "sky130_fd_pr__pfet_01v8_lvt_BRSYNH" (byte position 281169): Unexpected EOF.',
    "CIF file read warning: CIF style sky130(): units rescaled by factor of 5 / 1",
    "Creating new cell",
    "Warning: Ports \"VREF\" and \"PG\" are electrically shorted.",
    "Warning:  snap setting is also changing units.  This usage is deprecated and more"])
def test_read_problems_each_message_fails(line):
    """Each read error or warning Magic printed on a damaged layout (measured: a device .mag removed, the top
    .mag cut to 40 %, the GDS cut to 60 %), and any other warning, among harmless lines, is found alone."""
    text = "Using NULL graphics device.\nWarning: Calma reading is not undoable!  I hope that's OK.\n" + line + "\nFLOW: done\n"
    assert flow.read_problems(text) == [line.strip()]


def test_klayout_read_problems():
    harmless = ("/opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc:53: warning: already initialized constant "
                "DRC::DRCEngine::FEOL\n/opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc:44: warning: previous "
                "definition of FEOL was here\n")
    assert flow.read_problems(harmless, flow.KLAYOUT_HARMLESS) == []
    bad = "ERROR: In sky130A_mr.drc: 'source': Unexpected end-of-file (position=281160) in Layout::read\n"
    assert len(flow.read_problems(harmless + bad, flow.KLAYOUT_HARMLESS)) == 1
    # a Magic harmless line is no excuse in KLayout's messages, and the other way round
    assert flow.read_problems("Warning: Calma reading is not undoable!  I hope that's OK.\n", flow.KLAYOUT_HARMLESS)
    assert flow.read_problems(harmless, flow.MAGIC_HARMLESS)


# ----------------------------------------------------------------------------------------- extraction

PORTS = ["VREF", "PG", "VDD", "VSS"]


def test_wrap_keeps_schematic_port_order():
    raw = read("devstart_rc_raw.spice")
    assert "**FLOATING" in raw
    for ports in (PORTS, list(reversed(PORTS))):
        text = flow.wrap_extracted(raw, "devstart", ports, "devstart__rc")
        assert "**FLOATING" not in text
        assert flow.subckt_ports(text, "devstart") == ports
        inner = flow.subckt_ports(text, "devstart__rc")
        xline = re.search(r"^Xext (.*) devstart__rc$", text, re.M).group(1).split()
        assert xline == inner                     # by name: each inner port gets the pin of the same name
        assert not re.search(r"^\.subckt devstart_flat", text, re.M)


def test_wrap_ties_substrate_to_ground():
    raw = read("devstart_c_raw.spice").replace(".subckt devstart VREF PG VDD VSS", ".subckt devstart VREF PG VDD VSS VSUBS")
    text = flow.wrap_extracted(raw, "devstart", PORTS, "devstart__c")
    assert re.search(r"^Xext VREF PG VDD VSS VSS devstart__c$", text, re.M)


@pytest.mark.parametrize("case", ["extra_port", "missing_pin", "no_ground", "no_top"])
def test_wrap_rejects(case):
    raw = read("devstart_c_raw.spice")
    ports = PORTS
    if case == "extra_port":
        raw = raw.replace(".subckt devstart VREF PG VDD VSS", ".subckt devstart VREF PG VDD VSS KX")
    elif case == "missing_pin":
        ports = PORTS + ["VBN"]
    elif case == "no_ground":
        raw = raw.replace(".subckt devstart VREF PG VDD VSS", ".subckt devstart VREF PG VDD VSS VSUBS")
        raw = raw.replace(" VSS", " GNDX")
        ports = ["VREF", "PG", "VDD", "GNDX"]
    else:
        raw = raw.replace(".subckt devstart ", ".subckt other ")
    with pytest.raises(flow.FlowError):
        flow.wrap_extracted(raw, "devstart", ports, "devstart__c")


def test_device_census():
    d = flow.device_census(read("devstart_rc_raw.spice"))
    assert d["devices"] == {"sky130_fd_pr__nfet_01v8_lvt": 2, "sky130_fd_pr__pfet_01v8_lvt": 1}
    assert d["resistors"] > 0 and d["capacitors"] > 0
    c = flow.device_census(read("devstart_c_raw.spice"))
    assert c["devices"] == d["devices"] and c["resistors"] == 0


@pytest.mark.parametrize("line", ["X9 a b c d mydev w=1 l=1", "X9 a b c d sky130_fd_pr__nfet_01v8_lvt l=1",
                                  "M9 a b c d nmos w=1u l=1u"])
def test_device_census_rejects(line):
    text = read("devstart_c_raw.spice").replace(".ends", line + "\n.ends")
    with pytest.raises(flow.FlowError):
        flow.device_census(text)


def test_topology_rc_equals_c_only():
    """The R+C and C-only extractions of the same layout connect the same device terminals; dropping a
    single resistor (the one from pin PG to the device's drain node) detaches a device: they differ."""
    rc, c = read("devstart_rc_raw.spice"), read("devstart_c_raw.spice")
    ref = flow.topology(c, "devstart")
    assert flow.topology(rc, "devstart_flat") == ref
    assert re.search(r"^R0 PG PG\.t0 ", rc, re.M)
    assert flow.topology(re.sub(r"^R0 PG PG\.t0 .*\n", "", rc, flags=re.M), "devstart_flat") != ref
    # a MOS's source and drain may come out swapped between the two extractions
    swapped = re.sub(r"^(X2) (\S+) (\S+) (\S+) ", r"\1 \4 \3 \2 ", c, flags=re.M)
    assert swapped != c and flow.topology(swapped, "devstart") == ref


# ----------------------------------------------------------------------------------------- marks, kit, CLI

def test_marks():
    m = flow.read_marks(CASES / "devstart.marks")
    assert {x["kind"] for x in m} == {"pin", "cut", "short", "net"}
    assert sorted(x["name"] for x in m if x["kind"] == "pin") == sorted(PORTS)
    cut = flow.mark(m, "cut", "mk_gate")
    assert cut["layer"] == "met1" and cut["box"][0] < cut["box"][2] and cut["box"][1] < cut["box"][3]
    with pytest.raises(flow.ParseError):
        flow.mark(m, "cut", "nothing")
    assert flow.magic_layer("met1") == "metal1" and flow.magic_layer("li") == "locali"
    with pytest.raises(flow.ParseError):
        flow.magic_layer("met9")


def test_marks_bad_line(tmp_path):
    f = tmp_path / "x.marks"
    f.write_text("pin VREF met1 0 0 1\n")
    with pytest.raises(flow.ParseError):
        flow.read_marks(f)
    f.write_text("pin VREF met1 0 0 1 a\n")
    with pytest.raises(flow.ParseError):
        flow.read_marks(f)


def test_wrong_kit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError, match="kit not found"):
        flow.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(flow.FlowError, match="PDK_ROOT"):
        flow.kit_root()


def test_plant_refuses_the_real_layout():
    with pytest.raises(flow.FlowError, match="copies only"):
        flow.plant("startup", flow.BUILD / "layout" / "startup", [("erase", "met1", 0, 0, 1, 1)])


def test_cli_rejects_unknown_block():
    p = subprocess.run([sys.executable, "-m", "dovetail.flow", "drc", "--block", "nosuch"], cwd=ROOT,
                       capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert p.returncode != 0 and "nosuch" in p.stderr


def test_hang_guard_stops_the_whole_process_group(tmp_path):
    """A run that outlives its guard is an error, and the processes it started are stopped with it."""
    pidfile = tmp_path / "child.pid"
    with pytest.raises(flow.FlowError, match="hung"):
        flow._run(["sh", "-c", f"sleep 300 & echo $! > {pidfile}; wait"], tmp_path, tmp_path / "log", guard=1)
    child = int(pidfile.read_text())
    for _ in range(50):
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        if Path(f"/proc/{child}/stat").is_file() and Path(f"/proc/{child}/stat").read_text().split()[2] == "Z":
            break
        time.sleep(0.1)
    else:
        raise AssertionError(f"child {child} still running")


# ----------------------------------------------------------------------------------------- port order

SU_PINS = ["VREF", "PG", "A", "B", "X", "GC", "NB", "PB", "VDD", "VSS", "EN"]     # EN: the clock cell's hold, after VSS


def _port_tree(tmp_path, bench_line="Xsu vref pg_su a b x gc nb pb vdd_su 0 en startup"):
    """A blocks tree holding the start-up's committed symbol and one bench instance of it."""
    bd = tmp_path / "blocks"
    (bd / "startup").mkdir(parents=True)
    (bd / "startup" / "startup.sym").write_text((ROOT / "blocks" / "startup" / "startup.sym").read_text())
    (bd / "core").mkdir()
    (bd / "core" / "tb_x.spice").write_text(f"* bench\n.include x\n{bench_line}\nXother a b c other\n.end\n")
    return bd


def _subckt(ports):
    return f"* netlist\n.subckt startup {' '.join(ports)}\nXM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=1 L=1\n.ends\n"


def _swap(ports, a, b):
    """Deliberate test bug: two ports of a `.subckt` line swapped."""
    out = list(ports)
    i, j = out.index(a), out.index(b)
    out[i], out[j] = out[j], out[i]
    return out


def test_port_order_agrees(tmp_path):
    bd = _port_tree(tmp_path)
    assert flow.symbol_pins("startup", bd) == SU_PINS
    assert flow.port_order("startup", _subckt(SU_PINS), bd, extracted_text=_subckt(SU_PINS)) == []
    # the committed benches of every block instantiate the start-up in its symbol's order
    assert flow.port_order("startup", _subckt(SU_PINS)) == []


@pytest.mark.parametrize("a, b", [("VREF", "PG"), ("VDD", "VSS"), ("A", "B"), ("VSS", "EN")])
@pytest.mark.parametrize("where", ["schematic", "extracted", "bench"])
def test_port_order_two_ports_swapped_fails(tmp_path, a, b, where):
    """Two ports swapped in the schematic netlist's `.subckt` line, in the extracted view's, or in a bench's
    positional instance: each alone is found."""
    swapped = _swap(SU_PINS, a, b)
    nodes = {"VREF": "vref", "PG": "pg_su", "A": "a", "B": "b", "X": "x", "GC": "gc", "NB": "nb", "PB": "pb",
             "VDD": "vdd_su", "VSS": "0", "EN": "en"}
    bench = "Xsu " + " ".join(nodes[p] for p in (swapped if where == "bench" else SU_PINS)) + " startup"
    bd = _port_tree(tmp_path, bench)
    got = flow.port_order("startup", _subckt(swapped if where == "schematic" else SU_PINS), bd,
                          extracted_text=_subckt(swapped if where == "extracted" else SU_PINS))
    assert len(got) == 1, got
    assert {"schematic": "the schematic netlist", "extracted": "the extracted view", "bench": "tb_x.spice Xsu"}[where] in got[0]


@pytest.mark.parametrize("line", ["Xsu vref pg_su a b x gc nb pb vdd_su 0 startup",
                                  "Xsu vref pg_su a b x gc nb pb vdd_su 0 en extra startup"])
def test_port_order_instance_with_a_node_missing_or_extra_fails(tmp_path, line):
    assert len(flow.port_order("startup", _subckt(SU_PINS), _port_tree(tmp_path, line))) == 1


def test_port_order_unreadable_inputs_fail(tmp_path):
    """A netlist without the cell's `.subckt` line is found; a symbol that is missing or declares no pin is an
    error, never an empty list."""
    bd = _port_tree(tmp_path)
    assert flow.port_order("startup", "* nothing\n", bd)
    (bd / "startup" / "startup.sym").write_text("v {xschem version=3.4.4}\nK {type=subcircuit}\n")
    with pytest.raises(flow.FlowError, match="no pin"):
        flow.port_order("startup", _subckt(SU_PINS), bd)
    (bd / "startup" / "startup.sym").unlink()
    with pytest.raises(flow.FlowError, match="no symbol"):
        flow.port_order("startup", _subckt(SU_PINS), bd)


def test_verdict_inputs_and_staleness(tmp_path):
    a, b = tmp_path / "a.gds", tmp_path / "b.tcl"
    a.write_text("one")
    b.write_text("two")
    d = {"inputs": flow.digests([a, b])}
    assert flow.stale_inputs(d) == []
    a.write_text("one, redrawn")
    assert flow.stale_inputs(d) == [f"{a.resolve()} (changed)"]
    a.unlink()
    assert flow.stale_inputs(d) == [f"{a.resolve()} (gone)"]
    assert flow.stale_inputs({}) and flow.stale_inputs(None) and flow.stale_inputs({"inputs": {}})
    with pytest.raises(flow.FlowError, match="missing"):
        flow.digests([a])
