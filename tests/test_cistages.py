"""The CI stage table (dovetail.cistages) from planted run folders: per-file sums, the sign-off taken out of the test
that set it up, the /usr/bin/time figures, the run's build size, commit and date, and the section replaced in place;
README.md's block of run times written from the newest recorded run (`python -m dovetail.cistages --readme`)."""
import calendar
import json
import os
import subprocess
import time

import pytest

from dovetail import ROOT, cistages


def _run(tmp_path, name, durs, signoff, user, wall):
    clone = tmp_path / name / "main"
    (clone / "build" / "flow" / "startup").mkdir(parents=True)
    (clone / "build" / "test_durations.json").write_text(json.dumps({"workers": "2", "tests": durs}))
    (clone / "build" / "flow" / "startup" / "times.json").write_text(json.dumps({"drc": 4.0, "total": signoff}))
    (clone.parent / "run.out").write_text(f"==== 9 passed in {wall}s ====\n\tUser time (seconds): {user}\n"
                                          f"\tSystem time (seconds): 60.0\n"
                                          f"\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03\nEXIT 0\n")
    return clone


def test_stage_sums_and_section(tmp_path):
    a = _run(tmp_path, "a", {"tests/test_core_char.py::test_x[1]": 500.0, "tests/test_core_char.py::test_x[2]": 1.0,
                             "tests/test_flow.py::test_y": 2.5}, 150.0, 5940.0, 3723)
    s = cistages.stages(a)
    assert s["tests/test_core_char.py"] == 351.0 and s["tests/test_flow.py"] == 2.5
    assert s["sign-off of startup (session fixture)"] == 150.0
    b = _run(tmp_path, "b", {"tests/test_flow.py::test_y": 9.0}, 10.0, 600.0, 10)
    out = tmp_path / "bench.md"
    out.write_text("# Harness benchmark\n\nabove\n")
    cistages.write({"8 workers": a, "2 cores": b}, out)
    text = out.read_text()
    assert "| 8 workers | 62.0 | 100.0 | 9 passed in 3723s | 0 |" in text
    assert "| tests/test_core_char.py | 351 | 0 |" in text and "| tests/test_flow.py | 2 | 9 |" in text
    cistages.write({"8 workers": a}, out)
    text2 = out.read_text()
    assert text2.count(cistages.BEGIN) == 1 and "2 cores" not in text2 and text2.startswith("# Harness benchmark\n\nabove")


def test_exit_from_time_when_no_exit_line(tmp_path):
    """A run.out without the run's own EXIT line takes the exit status /usr/bin/time -v reports; an EXIT line wins
    when both are there (planted: a failing EXIT beside time's 0 must read 1)."""
    head = "==== 9 passed in 10s ====\n\tUser time (seconds): 60.0\n\tSystem time (seconds): 1.0\n"
    assert cistages._time_v(head + "\tExit status: 0\n")["exit"] == 0
    assert cistages._time_v(head + "\tExit status: 2\n")["exit"] == 2
    assert cistages._time_v(head + "\tExit status: 0\nEXIT 1\n")["exit"] == 1
    assert cistages._time_v(head)["exit"] is None


# ------------------------------------------------------------------------------------------- README block

def _git_clone(clone):
    """The clone made a git work tree with one commit; its short hash."""
    def git(*a):
        return subprocess.run(["git", "-C", str(clone), *a], check=True, capture_output=True, text=True,
                              env={**os.environ, "GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t",
                                   "GIT_COMMITTER_NAME": "t", "GIT_COMMITTER_EMAIL": "t@t"}).stdout.strip()
    git("init", "-q")
    (clone / "x.txt").write_text("x")
    git("add", "x.txt")
    git("commit", "-q", "-m", "x")
    return git("rev-parse", "--short=7", "HEAD")


def _dated(clone, when):
    ts = calendar.timegm(time.strptime(when, "%Y-%m-%d %H:%M"))
    os.utime(clone.parent / "run.out", (ts, ts))


def test_run_row_records_build_size_commit_and_date(tmp_path):
    a = _run(tmp_path, "a", {"tests/test_flow.py::test_y": 2.5}, 150.0, 5940.0, 3723)
    (a / "build" / "big.bin").write_bytes(b"\0" * 2_500_000)
    commit = _git_clone(a)
    _dated(a, "2026-12-17 10:00")
    b = _run(tmp_path, "b", {"tests/test_flow.py::test_y": 9.0}, 10.0, 600.0, 10)      # no git, no big file
    _dated(b, "2026-12-16 09:30")
    text = cistages.section({"new": a, "old": b})
    assert f"| new | 62.0 | 100.0 | 9 passed in 3723s | 0 | 2.5 | {commit} | 2026-12-17 10:00 UTC |" in text
    assert "| old | 62.0 | 11.0 | 9 passed in 10s | 0 | 0.0 | not a git clone | 2026-12-16 09:30 UTC |" in text
    block = cistages.readme_block(text)
    assert block.startswith(cistages.README_BEGIN) and block.endswith(cistages.README_END)
    flat = " ".join(block.split())
    assert f'"new" (commit {commit}; date 2026-12-17 10:00 UTC): 62.0 min wall and 100.0 CPU-minutes' in flat
    assert "it left 2.5 MB under `build/`" in flat and "sign-off of startup (session fixture) 150 s" in flat


@pytest.mark.parametrize("order", ["newest last", "newest first"])
def test_readme_names_the_newest_run(tmp_path, order):
    a = _run(tmp_path, "a", {"tests/test_flow.py::test_y": 2.5}, 150.0, 5940.0, 3723)
    b = _run(tmp_path, "b", {"tests/test_flow.py::test_y": 9.0}, 10.0, 600.0, 10)
    _dated(a, "2026-12-17 10:00")
    _dated(b, "2026-12-18 08:00")
    runs = {"a": a, "b": b} if order == "newest last" else {"b": b, "a": a}
    block = " ".join(cistages.readme_block(cistages.section(runs)).split())
    assert '"b" (commit not a git clone; date 2026-12-18 08:00 UTC): 62.0 min wall and 11.0 CPU-minutes' in block
    assert '"a"' not in block


OLD_SECTION = f"""{cistages.BEGIN}
## CI stages

| run | wall (min) | CPU user + sys (min) | pytest | exit |
|---|---|---|---|---|
| first (commit 1111111) | 10.0 | 20.0 | 5 passed in 600s | 0 |
| second (commit 2222222) | 30.0 | 40.0 | 6 passed in 1800s | 0 |

| stage | first (commit 1111111) (s) | second (commit 2222222) (s) |
|---|---|---|
| tests/test_a.py | 500 | 1500 |
| tests/test_b.py | 100 | 300 |
| **all tests** | **600** | **1800** |

{cistages.END}"""


def test_readme_from_runs_recorded_before_the_new_columns():
    """A section written before the build size, commit and date columns: its last run is the newest, its commit
    the one its label names, and what was not recorded is said so (no figure made up); a dated run is newer."""
    flat = " ".join(cistages.readme_block(OLD_SECTION).split())
    assert '"second (commit 2222222)" (commit 2222222, named in its label; date not recorded): 30.0 min wall and ' \
           '40.0 CPU-minutes (user + sys), pytest "6 passed in 1800s", exit 0; the size it left under `build/` ' \
           'was not recorded; its longest stages: tests/test_a.py 1500 s, tests/test_b.py 300 s.' in flat
    dated = OLD_SECTION.replace("| exit |\n|---|---|---|---|---|", "| exit | date |\n|---|---|---|---|---|---|") \
        .replace("| 20.0 | 5 passed in 600s | 0 |", "| 20.0 | 5 passed in 600s | 0 | 2026-12-18 08:00 UTC |") \
        .replace("| 40.0 | 6 passed in 1800s | 0 |", "| 40.0 | 6 passed in 1800s | 0 |  |")
    assert '"first (commit 1111111)" (commit 1111111, named in its label; date 2026-12-18 08:00 UTC)' in \
        " ".join(cistages.readme_block(dated).split())
    with pytest.raises(cistages.StagesError, match="records no run"):
        cistages.readme_block(OLD_SECTION[:OLD_SECTION.index("| first")] + "\n" + cistages.END)
    with pytest.raises(cistages.StagesError, match="3 cells, its header 2"):         # a table cut in its columns
        cistages.readme_block(OLD_SECTION.replace("| stage | first (commit 1111111) (s) |", "| stage |"))


def test_readme_block_is_what_the_command_writes():
    """README.md's run times are the block `python -m dovetail.cistages --readme` writes from the committed
    reports/benchmark.md: a figure edited by hand in it (planted on a copy of the text) differs."""
    readme = (ROOT / "README.md").read_text()
    block = cistages.readme_block((ROOT / "reports" / "benchmark.md").read_text())
    assert readme.count(cistages.README_BEGIN) == 1 and block in readme, \
        "README.md's CI run times differ from what `python -m dovetail.cistages --readme` writes"
    first = block.splitlines()[2]
    edited = readme.replace(first, first.replace("min wall", "min of wall"), 1)
    assert edited != readme and block not in edited


def test_readme_command_rewrites_only_its_block(tmp_path, monkeypatch, capsys):
    bench, readme = tmp_path / "benchmark.md", tmp_path / "README.md"
    bench.write_text("# Harness benchmark\n\n" + OLD_SECTION + "\n")
    readme.write_text(f"above\n{cistages.README_BEGIN}\nhand-written 1.0 min\n{cistages.README_END}\nbelow\n")
    monkeypatch.setattr(cistages, "BENCHMARK", bench)
    monkeypatch.setattr(cistages, "README", readme)
    assert cistages.main(["--readme"]) == 0
    text = readme.read_text()
    assert text == f"above\n{cistages.readme_block(bench.read_text())}\nbelow\n" and "hand-written" not in text
    for bad in ("above\nno markers\n", f"{cistages.README_END}\n{cistages.README_BEGIN}\n",
                f"{cistages.README_BEGIN}\n{cistages.README_END}\n" * 2):
        readme.write_text(bad)
        assert cistages.main(["--readme"]) == 2 and readme.read_text() == bad
        assert "nothing written" in capsys.readouterr().err
    readme.write_text(f"{cistages.README_BEGIN}\n{cistages.README_END}\n")
    bench.write_text("# Harness benchmark\n")                      # no CI stages section
    assert cistages.main(["--readme"]) == 2 and readme.read_text() == f"{cistages.README_BEGIN}\n{cistages.README_END}\n"
