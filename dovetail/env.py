"""Check that the EDA tools and the kit are on this machine; stop with a message naming what is missing."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

TOOLS = ("ngspice", "xschem", "magic", "netgen", "klayout", "tclsh")


def missing() -> list[str]:
    out = [f"{t} (not on PATH)" for t in TOOLS if shutil.which(t) is None]
    root = os.environ.get("PDK_ROOT")
    if not root:
        out.append("PDK_ROOT (environment variable not set)")
    else:
        kit = Path(root) / "sky130A"
        for rel in ("", "libs.tech/combined/sky130.lib.spice", "libs.tech/ngspice/spinit",
                    "libs.tech/xschem/xschemrc", "libs.tech/magic/sky130A.magicrc",
                    "libs.tech/netgen/sky130A_setup.tcl", "libs.tech/klayout/drc/sky130A_mr.drc"):
            if not (kit / rel).exists():
                out.append(f"{kit / rel} (kit file missing)")
    return out


def main() -> int:
    miss = missing()
    if miss:
        print("dovetail-bias cannot run: missing " + "; ".join(miss), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
