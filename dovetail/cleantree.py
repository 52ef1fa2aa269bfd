"""`make test` leaves the working tree as it found it: everything the tests write lies under build/ (ignored).

    python -m dovetail.cleantree snapshot FILE   record git's view of the tree (status and a digest of the diff)
    python -m dovetail.cleantree check FILE      exit 1, naming the paths, if the tree changed since the snapshot

Outside a git checkout (no .git at the root) both do nothing (exit 0) and say so.  In a checkout, git missing from
PATH or failing, or a snapshot that is missing or does not read, is a failure (exit 1), never a pass."""
from __future__ import annotations

import hashlib
import json
import subprocess
import sys
from pathlib import Path

from . import ROOT


class TreeError(RuntimeError):
    """git could not give the tree's state in a checkout."""


def state(root: Path | None = None) -> dict | None:
    """{"status": [porcelain lines], "diff": sha256 of `git diff` of tracked files}, or None outside a checkout
    (no .git at the root).  TreeError in a checkout whose state git cannot give (git missing, git failing)."""
    root = root or ROOT
    if not (Path(root) / ".git").exists():
        return None
    try:
        st = subprocess.run(["git", "status", "--porcelain=v1", "-uall"], cwd=root, capture_output=True, text=True)
        df = subprocess.run(["git", "diff", "--no-ext-diff", "--binary"], cwd=root, capture_output=True)
    except OSError as e:
        raise TreeError(f"git could not run: {e}") from None
    for p in (st, df):
        if p.returncode != 0:
            err = p.stderr if isinstance(p.stderr, str) else p.stderr.decode(errors="replace")
            raise TreeError(f"{' '.join(p.args[:2])} exited {p.returncode}: {err.strip()[:300]}")
    return {"status": sorted(st.stdout.splitlines()), "diff": hashlib.sha256(df.stdout).hexdigest()}


def changed(before: dict, after: dict) -> list[str]:
    """What differs: status lines that appeared or went, and a note when tracked files' contents moved."""
    b, a = set(before["status"]), set(after["status"])
    out = [f"new: {l}" for l in sorted(a - b)] + [f"gone: {l}" for l in sorted(b - a)]
    if before["diff"] != after["diff"] and not out:
        out.append("the contents of already modified tracked files changed")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("snapshot", "check"):
        print(__doc__, file=sys.stderr)
        return 2
    f = Path(argv[1])
    try:
        now = state()
    except TreeError as e:
        print(f"cleantree: {e}: the tree is not checked", file=sys.stderr)
        return 1
    if now is None:
        print("cleantree: not a git checkout, nothing checked", file=sys.stderr)
        return 0
    if argv[0] == "snapshot":
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps(now))
        return 0
    if not f.is_file():
        print(f"cleantree: no snapshot {f}", file=sys.stderr)
        return 1
    try:
        before = json.loads(f.read_text())
        diff = changed(before, now)
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as e:
        print(f"cleantree: snapshot {f} does not read ({type(e).__name__}: {e})", file=sys.stderr)
        return 1
    if diff:
        print("make test changed the working tree (tests must write only under build/):", file=sys.stderr)
        for line in diff[:40]:
            print(f"  {line}", file=sys.stderr)
        return 1
    print("working tree unchanged by the tests", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
