"""CI's budget: the CPU time (user + sys of every process `make test` ran) and the wall time of a `.ci/run`.

    python -m dovetail.cibudget USER_S SYS_S WALL_S     print both beside their limits; exit 1 past a limit,
                                                        2 when a time is not a number, negative, or no CPU work

The CPU limit (CPU_LIMIT_MIN) is the gate: CPU work does not depend on how many cores the host lends, while
wall time does (it is printed, and held at 2 cores by `make bench`'s stage times in reports/benchmark.md)."""
from __future__ import annotations

import math
import sys

CPU_LIMIT_MIN = 100.0      # user + sys of the whole of `make test`
WALL_TARGET_MIN = 60.0     # on 2 cores (taskset -c 0,1, DOVETAIL_WORKERS=2)


def verdict(user_s: float, sys_s: float, wall_s: float) -> tuple[bool, str]:
    cpu = (user_s + sys_s) / 60.0
    ok = cpu < CPU_LIMIT_MIN
    text = (f"CI CPU work: {cpu:.1f} CPU-minutes (user {user_s / 60:.1f} + sys {sys_s / 60:.1f}), limit "
            f"{CPU_LIMIT_MIN:g}: {'PASS' if ok else 'FAIL'}; wall {wall_s / 60:.1f} min (target {WALL_TARGET_MIN:g} "
            f"min on 2 cores)")
    return ok, text


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        user_s, sys_s, wall_s = (float(x) for x in argv)
    except ValueError:
        print(__doc__, file=sys.stderr)
        return 2
    # a time that did not read (.ci/run passes "nan"), a negative one, or no CPU work at all: never a pass
    if not all(math.isfinite(x) and x >= 0 for x in (user_s, sys_s, wall_s)) or user_s + sys_s <= 0 or wall_s <= 0:
        print(f"CI CPU work: the times given (user {user_s}, sys {sys_s}, wall {wall_s} s) are not a run's: FAIL",
              file=sys.stderr)
        return 2
    ok, text = verdict(user_s, sys_s, wall_s)
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
