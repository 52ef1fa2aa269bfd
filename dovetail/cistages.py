"""CI stage times: `python -m dovetail.cistages LABEL=CLONE [LABEL=CLONE ...]` -> the "CI stages" section of
reports/benchmark.md.

Each CLONE is a clone in which `.ci/run` ran under `/usr/bin/time -v` with its output in CLONE/../run.out
(what the clean-clone runs here do); from it the section takes, per run: the wall time, the CPU time (user +
sys), the pytest verdict, each stage's time (the tests of one file; the session's sign-off of every block with
a layout, from build/flow/<block>/times.json, is its own stage and is taken out of the test that set it up),
from build/test_durations.json (tests/conftest.py writes it).  A run whose files are missing, do not read, or lack a
figure (a run.out cut off before /usr/bin/time's lines) stops it with exit 2 and nothing written: never a row of
zeros."""
from __future__ import annotations

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import ROOT

BEGIN, END = "<!-- ci-stages -->", "<!-- /ci-stages -->"


def _time_v(text: str) -> dict:
    def grab(pat, conv=float):
        m = re.search(pat, text, re.M)
        return conv(m.group(1)) if m else None

    def hms(s):
        parts = [float(x) for x in s.split(":")]
        return sum(p * 60 ** i for i, p in enumerate(reversed(parts)))
    # each figure must fill the rest of its line: a garbled one (6O0.0) does not read as its first digits
    return {"user": grab(r"User time \(seconds\): ([\d.]+)\s*$"),
            "sys": grab(r"System time \(seconds\): ([\d.]+)\s*$"),
            "wall": grab(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([\d:.]+)\s*$", hms),
            "verdict": (re.findall(r"^=*\s*(\d+ (?:passed|failed).*)$", text, re.M) or ["?"])[-1].strip("= "),
            # the run's own "EXIT n" line, else the exit status /usr/bin/time -v reports for .ci/run
            "exit": grab(r"^EXIT (\d+)\s*$", int) if re.search(r"^EXIT \d+", text, re.M)
            else grab(r"^\s*Exit status: (\d+)\s*$", int)}


def stages(clone: Path) -> dict[str, float]:
    """Seconds per stage: per test file, and the session's sign-off per block."""
    d = json.loads((clone / "build" / "test_durations.json").read_text())
    out: dict[str, float] = defaultdict(float)
    for nodeid, s in d["tests"].items():
        out[nodeid.split("::")[0]] += s
    signoff = 0.0
    for f in sorted((clone / "build" / "flow").glob("*/times.json")):
        t = json.loads(f.read_text())
        total = float(t.get("total", sum(v for v in t.values() if isinstance(v, (int, float)))))
        out[f"sign-off of {f.parent.name} (session fixture)"] = total
        signoff += total
    if signoff and "tests/test_core_char.py" in out:
        out["tests/test_core_char.py"] = max(0.0, out["tests/test_core_char.py"] - signoff)
    return dict(out)


class StagesError(ValueError):
    """A run's files are missing or do not read: the section is not written (never a row of zeros)."""


def _read_run(label: str, clone: Path) -> tuple[dict, dict]:
    try:
        st = stages(clone)
        t = _time_v((clone.parent / "run.out").read_text())
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError) as e:
        raise StagesError(f"run {label} ({clone}): {type(e).__name__}: {e}") from None
    lacking = [k for k in ("user", "sys", "wall", "exit") if t[k] is None]
    lacking += ["verdict"] if t["verdict"] == "?" else []
    if lacking:
        raise StagesError(f"run {label}: {clone.parent / 'run.out'} lacks /usr/bin/time -v's or pytest's "
                          f"{', '.join(lacking)} (cut off?)")
    if not st:
        raise StagesError(f"run {label}: {clone / 'build' / 'test_durations.json'} holds no test")
    return st, t


def section(runs: dict[str, Path]) -> str:
    got = {label: _read_run(label, c) for label, c in runs.items()}
    labels = list(got)
    lines = [BEGIN, "## CI stages", "",
             "Clean-clone runs of `.ci/run` (empty HOME, `/usr/bin/time -v`); a stage is the tests of one file, the "
             "session's sign-off is its own stage. Written by `python -m dovetail.cistages`.", "",
             "| run | wall (min) | CPU user + sys (min) | pytest | exit |", "|---|---|---|---|---|"]
    for label in labels:
        t = got[label][1]
        cpu = ((t["user"] or 0) + (t["sys"] or 0)) / 60
        lines.append(f"| {label} | {(t['wall'] or 0) / 60:.1f} | {cpu:.1f} | {t['verdict']} | {t['exit']} |")
    names = sorted({n for s, _ in got.values() for n in s}, key=lambda n: -max(s.get(n, 0) for s, _ in got.values()))
    lines += ["", "| stage | " + " | ".join(f"{l} (s)" for l in labels) + " |", "|---|" + "---|" * len(labels)]
    for n in names:
        lines.append(f"| {n} | " + " | ".join(f"{got[l][0].get(n, 0):.0f}" for l in labels) + " |")
    lines.append("| **all tests** | " + " | ".join(f"**{sum(got[l][0].values()):.0f}**" for l in labels) + " |")
    return "\n".join(lines + ["", END])


def write(runs: dict[str, Path], out: Path = ROOT / "reports" / "benchmark.md") -> Path:
    text = out.read_text() if out.is_file() else "# Harness benchmark\n"
    sec = section(runs)
    if BEGIN in text and END in text:
        text = text[:text.index(BEGIN)] + sec + text[text.index(END) + len(END):]
    else:
        text = text.rstrip() + "\n\n" + sec + "\n"
    out.write_text(text)
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    runs = {}
    for a in argv:
        label, _, path = a.rpartition("=")
        if not path:
            print(__doc__, file=sys.stderr)
            return 2
        runs[label] = Path(path)
    if not runs:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(write(runs))
    except StagesError as e:
        print(f"cistages: {e}; nothing written", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
