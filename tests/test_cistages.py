"""The CI stage table (dovetail.cistages) from planted run folders: per-file sums, the sign-off taken out of the test
that set it up, the /usr/bin/time figures, and the section replaced in place."""
import json

from dovetail import cistages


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
