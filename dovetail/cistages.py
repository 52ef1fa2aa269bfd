"""CI stage times: `python -m dovetail.cistages LABEL=CLONE [LABEL=CLONE ...]` -> the "CI stages" section of
reports/benchmark.md; `python -m dovetail.cistages --readme` -> README.md's block of run times (between
README_BEGIN and README_END), written from the newest run that section records.

Each CLONE is a clone in which `.ci/run` ran under `/usr/bin/time -v` with its output in CLONE/../run.out
(what the clean-clone runs here do); from it the section takes, per run: the wall time, the CPU time (user +
sys), the pytest verdict, each stage's time (the tests of one file; the session's sign-off of every block with
a layout, from build/flow/<block>/times.json, is its own stage and is taken out of the test that set it up),
from build/test_durations.json (tests/conftest.py writes it); and what identifies the run and what it left: the size
of CLONE/build in MB (10^6 bytes, the files' own sizes), the clone's commit (git rev-parse; "not a git clone"
without CLONE/.git) and the date run.out was last written (the run's end, UTC).  A run whose files are missing, do
not read, or lack a figure (a run.out cut off before /usr/bin/time's lines) stops it with exit 2 and nothing
written: never a row of zeros.

The README block names the newest run (the latest date; runs recorded before the date column count as older, the
last of them the newest), its label, commit and date, its wall and CPU minutes and build size as the section
records them ("not recorded" for a column the section had not yet), and its longest stages.  A section without a
run, or a README without both markers, stops it with exit 2 and nothing written."""
from __future__ import annotations

import json
import re
import subprocess
import sys
import textwrap
import time
from collections import defaultdict
from pathlib import Path

from . import ROOT

BEGIN, END = "<!-- ci-stages -->", "<!-- /ci-stages -->"
README_BEGIN, README_END = "<!-- cistages:begin -->", "<!-- cistages:end -->"
BENCHMARK = ROOT / "reports" / "benchmark.md"
README = ROOT / "README.md"
NOT_RECORDED = "not recorded"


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
    t.update(_identity(label, clone))
    return st, t


def _identity(label: str, clone: Path) -> dict:
    """The run's build size (MB), commit and date (run.out's last write, UTC)."""
    size = sum(f.stat().st_size for f in (clone / "build").rglob("*") if f.is_file() and not f.is_symlink())
    commit = "not a git clone"
    if (clone / ".git").exists():
        try:
            p = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                               text=True, timeout=60)
        except (OSError, subprocess.SubprocessError) as e:
            raise StagesError(f"run {label}: git could not read the clone's commit: {e}") from None
        if p.returncode != 0 or not re.fullmatch(r"[0-9a-f]{7,40}", p.stdout.strip()):
            raise StagesError(f"run {label}: git could not read the clone's commit: {p.stderr.strip()[:200]}")
        commit = p.stdout.strip()
    date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((clone.parent / "run.out").stat().st_mtime))
    return {"build_mb": size / 1e6, "commit": commit, "date": date}


def section(runs: dict[str, Path]) -> str:
    got = {label: _read_run(label, c) for label, c in runs.items()}
    labels = list(got)
    lines = [BEGIN, "## CI stages", "",
             "Clean-clone runs of `.ci/run` (empty HOME, `/usr/bin/time -v`); a stage is the tests of one file, the "
             "session's sign-off is its own stage. Written by `python -m dovetail.cistages`.", "",
             "| run | wall (min) | CPU user + sys (min) | pytest | exit | build/ (MB) | commit | date |",
             "|---|---|---|---|---|---|---|---|"]
    for label in labels:
        t = got[label][1]
        cpu = ((t["user"] or 0) + (t["sys"] or 0)) / 60
        lines.append(f"| {label} | {(t['wall'] or 0) / 60:.1f} | {cpu:.1f} | {t['verdict']} | {t['exit']} | "
                     f"{t['build_mb']:.1f} | {t['commit']} | {t['date']} |")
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


# ------------------------------------------------------------------------------------------- README block

def _table(lines: list[str], first: str) -> list[dict[str, str]]:
    """The rows of the markdown table whose header's first cell is `first`, as {column: cell}."""
    cells = lambda l: [c.strip() for c in l.strip().strip("|").split("|")]      # noqa: E731
    for i, l in enumerate(lines):
        if l.startswith("|") and cells(l)[0] == first:
            head, rows = cells(l), []
            for r in lines[i + 2:]:
                if not r.startswith("|"):
                    break
                got = cells(r)
                if len(got) != len(head):
                    raise StagesError(f"a row of the {first!r} table has {len(got)} cells, its header "
                                      f"{len(head)}: {r.strip()}")
                rows.append(dict(zip(head, got)))
            return rows
    return []


def recorded(bench_text: str) -> tuple[list[dict[str, str]], dict[str, dict[str, float]]]:
    """The runs the "CI stages" section records (one dict per row of its run table) and, per run label, its
    stages in seconds."""
    if BEGIN not in bench_text or END not in bench_text:
        raise StagesError(f"no CI stages section ({BEGIN} ... {END})")
    lines = bench_text[bench_text.index(BEGIN):bench_text.index(END)].splitlines()
    runs = _table(lines, "run")
    stages: dict[str, dict[str, float]] = {r["run"]: {} for r in runs}
    for row in _table(lines, "stage"):
        if row["stage"].startswith("**"):
            continue
        for label in stages:
            cell = row.get(f"{label} (s)")
            if cell is not None:
                stages[label][row["stage"]] = float(cell)
    return runs, stages


def newest(runs: list[dict[str, str]]) -> dict[str, str]:
    """The newest run: the latest date; a run without one (recorded before the date column) counts as older, and
    of those the last row is the newest."""
    if not runs:
        raise StagesError("the CI stages section records no run")
    return max(enumerate(runs), key=lambda ir: (ir[1].get("date", ""), ir[0]))[1]


def readme_block(bench_text: str, source: str = "reports/benchmark.md") -> str:
    """README.md's block of run times, markers included, from the newest run of `bench_text`'s section."""
    runs, stages = recorded(bench_text)
    r = newest(runs)
    label = r["run"]
    commit = r.get("commit")
    if commit is None:       # runs recorded before the commit column name it in their label
        m = re.search(r"\bcommit ([0-9a-f]{7,40})\b", label)
        commit = f"{m.group(1)}, named in its label" if m else NOT_RECORDED
    build = r.get("build/ (MB)")
    top = sorted(stages.get(label, {}).items(), key=lambda kv: -kv[1])[:3]
    text = (f"`make test` in the newest clean-clone run that `{source}` records (\"CI stages\"), \"{label}\" "
            f"(commit {commit}; date {r.get('date', NOT_RECORDED)}): {r['wall (min)']} min wall and "
            f"{r['CPU user + sys (min)']} CPU-minutes (user + sys), pytest \"{r['pytest']}\", exit {r['exit']}; "
            + (f"it left {build} MB under `build/`" if build else f"the size it left under `build/` was {NOT_RECORDED}")
            + ("; its longest stages: " + ", ".join(f"{n} {v:.0f} s" for n, v in top) if top else "")
            + ". Written by `python -m dovetail.cistages --readme`.")
    return "\n".join([README_BEGIN, *textwrap.wrap(text, 115, break_on_hyphens=False), README_END])


def write_readme(bench: Path | None = None, readme: Path | None = None) -> Path:
    """Rewrite README.md's block from reports/benchmark.md (module paths BENCHMARK, README by default)."""
    bench, readme = bench or BENCHMARK, readme or README
    try:
        block = readme_block(bench.read_text())
        text = readme.read_text()
    except (OSError, UnicodeDecodeError, ValueError, KeyError) as e:
        raise StagesError(f"{type(e).__name__}: {e}") from None
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 or \
            text.index(README_BEGIN) > text.index(README_END):
        raise StagesError(f"{readme.name} holds not one {README_BEGIN} ... {README_END} block")
    readme.write_text(text[:text.index(README_BEGIN)] + block + text[text.index(README_END) + len(README_END):])
    return readme


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--readme"]:
        try:
            print(write_readme())
        except StagesError as e:
            print(f"cistages: {e}; nothing written", file=sys.stderr)
            return 2
        return 0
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
