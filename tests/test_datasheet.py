"""The datasheet and the block reports it is built from (dovetail/datasheet.py, dovetail/characterize.py).

- The committed block reports are what their data gives: blocks/<b>/report.md equals render_report() of the
  committed blocks/<b>/report.json, and every published report names its run (command, commit, date).
- The committed datasheet is what the published reports give (built again here, plots into a scratch folder),
  and every figure of its specification table equals the figure of the block report it names (read from both
  markdown files); a figure changed in either fails.
- On made-up reports: the typical and worst figures and the extracted view land in their columns, a missing
  report or one that does not read is said so or is an error, the row's source is the first of its blocks that
  measured it, and every plot labels both axes with a unit and names its run.
- Publishing: only a complete run (full mode, every view, no error) replaces a committed report; the CI short form,
  a run under the tests, or one without the extracted view never does.
"""
import json
import re
import shutil

import pytest

from dovetail import ROOT, characterize as C, datasheet as D, spec

PUBLISHED = [b for b in ("core", "amp", "startup", "mirrors", "sink", "tile")
             if (ROOT / "blocks" / b / "report.md").is_file()]


# ----------------------------------------------------------------------------------------- the committed files

@pytest.mark.parametrize("block", PUBLISHED)
def test_committed_report_is_its_data(block, monkeypatch):
    f = ROOT / "blocks" / block / "report.json"
    assert f.is_file(), f"blocks/{block}/report.md has no report.json beside it: publish it with make characterize"
    data = json.loads(f.read_text())
    assert (ROOT / "blocks" / block / "report.md").read_text() == C.render_report(data)
    run = data["run"]
    assert run["command"].startswith("python -m dovetail.characterize") and run["commit"] and run["date"]
    # the run that made the committed report was a complete one (judged as outside the tests, where
    # $DOVETAIL_REPORTS alone would refuse every run)
    monkeypatch.delenv("DOVETAIL_REPORTS", raising=False)
    ok, why = C.publishable(block, run["mode"], tuple(v for v, s in run["views"].items()
                                                      if not s.startswith(("not run", "error"))), False)
    assert ok, why
    # every plot the report shows is committed beside it
    for rows in data["views"].values():
        for e in rows.values():
            if isinstance(e, dict) and e.get("image"):
                assert (ROOT / "blocks" / block / e["image"]).is_file(), e["image"]


def test_committed_datasheet_is_built_from_the_published_reports(tmp_path):
    text, figures = D.build(ROOT, plots_dir=tmp_path)
    assert (ROOT / "reports" / "datasheet.md").read_text() == text
    for name in re.findall(r"\]\(datasheet/(\S+?\.png)\)", text):
        assert (ROOT / "reports" / "datasheet" / name).is_file(), name
    for b, d in D.load_reports(ROOT).items():
        assert D.run_text(d["run"]) in text, b


def _table_rows(md: str) -> dict:
    """{row id: [cells]} of a markdown table whose first cell names the row (`id` or (`id`))."""
    out = {}
    for line in md.splitlines():
        m = re.match(r"^\| (?:[^|]*\(`(\w+)`\)|(\w+)) \|(.*)\|\s*$", line)
        if m:
            out[m.group(1) or m.group(2)] = [c.strip() for c in m.group(3).split("|")]
    return out


def datasheet_figures_against_reports(sheet: str, reports: dict) -> list[str]:
    """Where the datasheet's specification table disagrees with the block reports' tables (report.md text):
    typical, schematic worst and extracted worst, row by row."""
    bad = []
    for rid, cells in _table_rows(sheet).items():
        m = re.fullmatch(r"(\w+) report, \S+", cells[7]) if len(cells) == 8 else None
        if m is None:
            continue
        block = m.group(1)
        rep = _table_rows(reports[block]).get(rid)
        if rep is None:
            bad.append(f"{rid}: not in the {block} report")
            continue
        typ, worst, xworst = cells[0], cells[1], cells[3]
        verdicts = rep[-1].split(" / ")
        if "extracted" in reports[block].split("\n| row |", 1)[1].splitlines()[0]:
            want = (rep[0], _err(rep[1], verdicts[0]), _err(rep[3], verdicts[-1]))
        else:
            want = (rep[0], _err(rep[1], verdicts[0]), "-")
        if (typ, worst, xworst) != want:
            bad.append(f"{rid}: datasheet {(typ, worst, xworst)} against the {block} report {want}")
    return bad


def _err(figure: str, verdict: str) -> str:
    """What the datasheet prints for a report's worst figure: ERROR where the report has none ('-') because that
    view's verdict is an error; the report's figure otherwise."""
    return "ERROR" if figure == "-" and verdict.startswith("ERROR") else figure


def test_every_datasheet_figure_equals_its_block_report():
    sheet = (ROOT / "reports" / "datasheet.md").read_text()
    reports = {b: (ROOT / "blocks" / b / "report.md").read_text() for b in PUBLISHED}
    assert datasheet_figures_against_reports(sheet, reports) == []
    assert sum(1 for c in _table_rows(sheet).values() if len(c) == 8 and c[1] not in ("-", "ERROR")) >= \
        min(1, len(PUBLISHED))


# ----------------------------------------------------------------------------------------- made-up reports

def _rows_for(block, value_of, typ_of=None):
    rows = {}
    for r in spec.rows_for(block, spec.load()[1]):
        v = value_of(r)
        if v is None:
            continue
        e = {"value": v, "bench": "made-up", "corner": "ss", "vdd": 1.0, "temp": -40.0}
        if typ_of:
            e["typ"] = typ_of(r)
        rows[r.id] = e
    return rows


def _made_up_root(tmp_path, extracted=True, data=True):
    """Deliberate test bug: a copy of the blocks' symbols, schematics and floorplan with made-up published reports
    (every row inside its limit, typical figures distinct from the worst ones)."""
    root = tmp_path / "root"
    for b in ("core", "amp", "startup", "tile"):
        (root / "blocks" / b).mkdir(parents=True)
        for suffix in (".sym", ".sch"):
            src = ROOT / "blocks" / b / f"{b}{suffix}"
            if src.is_file():
                shutil.copy(src, root / "blocks" / b / src.name)
    shutil.copy(ROOT / "blocks" / "tile" / "floorplan.toml", root / "blocks" / "tile" / "floorplan.toml")
    mid = lambda r: (r.lo + r.hi) / 2 if r.lo is not None and r.hi is not None else \
        (r.lo * 1.1 + 0.1 if r.lo is not None else r.hi * 0.9)
    run = {"command": "python -m dovetail.characterize --full", "commit": "abc1234", "date": "2026-12-18 04:00",
           "mode": {"mc": 40, "full": True, "ci": False, "seed0": 1}, "views": {"schematic": "run"}, "seconds": 1}
    for b in ("core", "amp", "startup"):
        views = {"schematic": _rows_for(b, mid, lambda r: mid(r) * 1.01)}
        r = dict(run)
        if b == "startup" and extracted:
            views["extracted"] = _rows_for(b, lambda r: mid(r) * 0.99)
            r["views"] = {"schematic": "run", "extracted": "sign-off run"}
        d = {"block": b, "run": r, "views": views}
        if b == "startup" and extracted:
            d["extracted_note"] = "made-up"
            d["layout"] = {"w_um": 96.56, "h_um": 41.625, "source": "x.gds"}
        (root / "blocks" / b / "report.json").write_text(json.dumps(d))
    if data:
        core = json.loads((root / "blocks" / "core" / "report.json").read_text())
        t = [-40.0, 27.0, 125.0]
        core["views"]["schematic"].update({
            "info_vref_curves": {"value": 40.0, "unit": "ppm/C", "what": "x", "data": {
                "vdd": 1.2, "curves": [{"corner": c, "temp": t, "vref": [0.5, 0.502, 0.499]} for c in ("tt", "ss")],
                "box": {"corner": "ss", "vdd": 1.0, "tmin": -40.0, "tmax": 125.0, "vmin": 0.499, "vmax": 0.502,
                        "tc_ppm": 36.4}}},
            "info_psrr_curves": {"value": 0.0, "unit": "dB", "what": "x", "data": {"curves": [
                {"label": "typical", "corner": "tt", "vdd": 1.2, "temp": 27.0, "f": [1, 1e3, 1e6], "psrr_db": [60, 40, 25]}]}},
            "info_noise_spectrum": {"value": 0.6, "unit": "uV/rtHz", "what": "x", "data": {"curves": [
                {"label": "typical", "corner": "tt", "vdd": 1.2, "temp": 27.0, "f": [100, 1e3, 1e4], "uv_rthz": [1.5, 0.6, 0.3]}]}},
            "info_spread_samples": {"value": 3.0, "unit": "%", "what": "x", "data": {
                "vtt": 0.502, "window_pct": 2.0, "samples": {"tt": [0.50, 0.501, 0.503, 0.504]}, "worst_corner": "tt"}}})
        (root / "blocks" / "core" / "report.json").write_text(json.dumps(core))
        su = json.loads((root / "blocks" / "startup" / "report.json").read_text())
        su["views"]["schematic"]["info_startup_wave"] = {"value": 17.0, "unit": "us", "what": "x", "data": {
            "ramp_end_us": 10.0, "limit_us": 20.0, "curves": [{"label": "slowest", "corner": "sf", "vdd": 1.3,
                                                               "temp": -40.0, "t_us": [0, 10, 27, 60],
                                                               "vref": [0, 0.3, 0.5, 0.5], "vfinal": 0.5,
                                                               "t_settle_us": 17.0}]}}
        (root / "blocks" / "startup" / "report.json").write_text(json.dumps(su))
    return root


def test_made_up_reports_land_in_their_columns(tmp_path):
    root = _made_up_root(tmp_path)
    text, figures = D.build(root, plots_dir=tmp_path / "plots")
    rows = _table_rows(text)
    r = next(r for r in spec.load()[1] if r.id == "startup_time")
    su = json.loads((root / "blocks" / "startup" / "report.json").read_text())["views"]
    cells = rows["startup_time"]
    assert cells[0] == D.fig(su["schematic"]["startup_time"], r.unit, "typ")
    assert cells[1] == D.fig(su["schematic"]["startup_time"], r.unit)
    assert cells[3] == D.fig(su["extracted"]["startup_time"], r.unit)
    assert cells[0] != cells[1] != cells[3]           # typical, worst and extracted are three different figures
    assert cells[7] == "startup report, abc1234"      # startup_time: the row's first block that measured it
    assert "96.56 x 41.62 um" in text or "96.56 x 41.63 um" in text
    reports = {b: C.render_report(json.loads((root / "blocks" / b / "report.json").read_text()))
               for b in ("core", "amp", "startup")}
    assert datasheet_figures_against_reports(text, reports) == []
    for name in ("vref_temperature.png", "psrr.png", "noise.png", "startup.png", "mc_histogram.png"):
        assert (tmp_path / "plots" / name).is_file(), name
    assert text.count("From `python -m dovetail.characterize --full` at abc1234") == 5


def bug_change_one_figure(text: str, rid: str) -> str:
    """Deliberate test bug: the worst schematic figure of one row of a datasheet changed in its last digit."""
    line = next(l for l in text.splitlines() if f"(`{rid}`)" in l)
    cells = line.split("|")
    m = re.match(r"\s*([-\d.]+)(.*)", cells[3])
    cells[3] = f" {m.group(1)[:-1]}{(int(m.group(1)[-1]) + 1) % 10}{m.group(2)}"
    return text.replace(line, "|".join(cells))


def bug_error_figure(text: str, rid: str) -> str:
    """Deliberate test bug: the worst schematic figure of one row of a datasheet printed as ERROR."""
    line = next(l for l in text.splitlines() if f"(`{rid}`)" in l)
    cells = line.split("|")
    cells[3] = " ERROR "
    return text.replace(line, "|".join(cells))


def test_error_figure_matches_only_an_error_verdict():
    """A datasheet's ERROR stands for a report's '-' whose verdict for that view is an error, never for a measured
    figure nor for a '-' that passed or was not run."""
    assert _err("-", "ERROR: loop probe failed") == "ERROR"
    assert _err("-", "PASS") == "-" and _err("-", "") == "-"
    assert _err("1.5 mV", "ERROR: x") == "1.5 mV"


@pytest.mark.parametrize("rid", ["vref_nom", "startup_off_current"])
def test_error_in_place_of_a_figure_is_found(tmp_path, rid):
    root = _made_up_root(tmp_path)
    text, _ = D.build(root, plots_dir=None)
    reports = {b: C.render_report(json.loads((root / "blocks" / b / "report.json").read_text()))
               for b in ("core", "amp", "startup")}
    bad = datasheet_figures_against_reports(bug_error_figure(text, rid), reports)
    assert len(bad) == 1 and bad[0].startswith(rid), bad


@pytest.mark.parametrize("rid", ["vref_nom", "startup_off_current"])
def test_one_changed_figure_is_found(tmp_path, rid):
    root = _made_up_root(tmp_path)
    text, _ = D.build(root, plots_dir=None)
    reports = {b: C.render_report(json.loads((root / "blocks" / b / "report.json").read_text()))
               for b in ("core", "amp", "startup")}
    bad = datasheet_figures_against_reports(bug_change_one_figure(text, rid), reports)
    assert len(bad) == 1 and bad[0].startswith(rid), bad


def test_row_source_is_the_first_of_its_blocks_that_measured_it():
    """startup_time is measured by the start-up's and the core's reports: the start-up's (first of the row's blocks)
    is taken whichever report is read first; a row only the later block measured comes from that one."""
    row = next(r for r in spec.load()[1] if r.id == "startup_time")
    a = {"startup": {"views": {"schematic": {"startup_time": {"value": 17.0}}}},
         "core": {"views": {"schematic": {"startup_time": {"value": 16.0}}}}}
    assert D.source_block(row, a) == "startup"
    assert D.source_block(row, dict(reversed(list(a.items())))) == "startup"
    del a["startup"]["views"]["schematic"]["startup_time"]
    assert D.source_block(row, a) == "core"
    assert D.source_block(row, {}) is None


def test_missing_or_garbled_reports(tmp_path):
    root = _made_up_root(tmp_path)
    (root / "blocks" / "amp" / "report.json").unlink()
    text, _ = D.build(root, plots_dir=None)
    assert "| op-amp open-loop DC gain (`amp_gain`) | - | - | - | - | - | >= 60 dB | NO MEASUREMENT |" in text
    (root / "blocks" / "core" / "report.json").write_text('{"block": "core", "views": {')
    with pytest.raises(D.DatasheetError, match="unreadable"):
        D.load_reports(root)
    (root / "blocks" / "core" / "report.json").write_text('{"block": "amp", "run": {}, "views": {}}')
    with pytest.raises(D.DatasheetError, match="not a block report"):
        D.load_reports(root)


def test_plots_say_when_their_data_is_missing(tmp_path):
    text, _ = D.build(_made_up_root(tmp_path, data=False), plots_dir=tmp_path / "plots")
    assert text.count("Not available:") == 5 and not (tmp_path / "plots").exists() or \
        not list((tmp_path / "plots").glob("*.png"))


def test_every_plot_labels_its_axes_with_units(tmp_path, monkeypatch):
    root = _made_up_root(tmp_path)
    labels = {}

    def keep(plt, fig_, name, out_dir):
        ax = fig_.axes[0]
        labels[name] = (ax.get_xlabel(), ax.get_ylabel())
        plt.close(fig_)
        return name
    monkeypatch.setattr(D, "_save", keep)
    D.build(root, plots_dir=tmp_path / "plots")
    assert len(labels) == 5
    for name, (x, y) in labels.items():
        assert re.search(r"\(\w+(/\w+)?\)$", x) and re.search(r"\(\w+(/\w+)?\)$", y), (name, x, y)


# ----------------------------------------------------------------------------------------- publishing

FULL = {"mc": 40, "full": True, "ci": False, "seed0": 1}


@pytest.mark.parametrize("mode, views, failed, ok", [
    (FULL, ("schematic", "extracted"), False, True),
    (dict(FULL, full=False), ("schematic", "extracted"), False, False),      # not the full mode
    (dict(FULL, ci=True), ("schematic", "extracted"), False, False),         # the CI short form
    (FULL, ("schematic",), False, False),                                    # the extracted view not run
    (FULL, ("extracted",), False, False),                                    # the schematic not run (make signoff)
    (FULL, ("schematic", "extracted"), True, False)])                        # an error in the block's run
def test_only_a_complete_run_is_published(monkeypatch, mode, views, failed, ok):
    monkeypatch.delenv("DOVETAIL_REPORTS", raising=False)
    assert C.publishable("startup", mode, views, failed)[0] is ok
    # the core has no layout: its schematic alone is every view it has
    assert C.publishable("core", mode, ("schematic",), failed)[0] is (mode == FULL and not failed)


def test_a_test_run_is_never_published(monkeypatch):
    monkeypatch.setenv("DOVETAIL_REPORTS", "/tmp/x")
    assert not C.publishable("core", FULL, ("schematic",), False)[0]


def test_publish_copies_the_report_and_its_plots(tmp_path, monkeypatch):
    stage, pub = tmp_path / "stage", tmp_path / "pub"
    stage.mkdir()
    pub.mkdir()
    monkeypatch.setattr(C, "staging_dir", lambda b: stage)
    monkeypatch.setattr(C, "published_dir", lambda b: pub)
    data = {"block": "core", "run": {}, "views": {"schematic": {"info_x": {"image": "a.png"}}}}
    (stage / "report.json").write_text(json.dumps(data))
    (stage / "report.md").write_text("r")
    (pub / "old.png").write_text("o")
    with pytest.raises(FileNotFoundError, match="a.png"):
        C.publish("core")                     # the report shows a plot that was not written: nothing is published
    assert (pub / "old.png").is_file() and not (pub / "report.md").exists()
    (stage / "a.png").write_text("p")
    C.publish("core")
    assert sorted(f.name for f in pub.iterdir()) == ["a.png", "report.json", "report.md"]


def test_views_line():
    line = C.views_line({"core": {"schematic": "run"}, "startup": {"schematic": "run", "extracted": "sign-off reused"}})
    assert line == "views characterised: core: schematic; startup: schematic, extracted (sign-off reused)"


# ----------------------------------------------------------------------------------------- sign-off reuse

def _verdicts(build, gds, flow_mod, ok=True):
    for step in C.SIGNOFF_STEPS:
        (build / "flow" / "startup").mkdir(parents=True, exist_ok=True)
        (build / "flow" / "startup" / f"{step}.json").write_text(json.dumps(
            {"ok": ok, "data": {"inputs": flow_mod.digests([gds] + flow_mod.flow_files())}}))
    (build / "extract" / "startup").mkdir(parents=True, exist_ok=True)
    (build / "extract" / "startup" / "startup.spice").write_text("x")


@pytest.mark.parametrize("damage, ok", [(None, True), ("not clean", False), ("stale", False), ("other flow", False),
                                        ("no extraction", False), ("no verdict", False)])
def test_signoff_is_reused_only_when_every_verdict_stands(tmp_path, monkeypatch, damage, ok):
    """Each step's verdict clean, its judged files unchanged, given by this flow, and the extraction there: the
    sign-off is reused; one step not clean, one judged file changed, a verdict without the flow's files, no
    extraction or a verdict missing: it runs again."""
    from dovetail import flow
    build = tmp_path / "build"
    monkeypatch.setattr(C, "BUILD", build)
    gds = tmp_path / "startup.gds"
    gds.write_text("layout")
    _verdicts(build, gds, flow)
    f = build / "flow" / "startup" / "lvs.json"
    if damage == "not clean":
        f.write_text(json.dumps({**json.loads(f.read_text()), "ok": False}))
    elif damage == "stale":
        gds.write_text("a newer layout")
    elif damage == "other flow":
        f.write_text(json.dumps({"ok": True, "data": {"inputs": flow.digests([gds])}}))
    elif damage == "no extraction":
        (build / "extract" / "startup" / "startup.spice").unlink()
    elif damage == "no verdict":
        f.unlink()
    got, why = C.signoff_stands("startup")
    assert got is ok, why
    assert ok or why
