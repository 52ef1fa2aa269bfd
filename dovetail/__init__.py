"""dovetail-bias: benches, measures, hand analysis and spec checks for the SKY130 bias tile."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
BLOCKS = ("core", "amp", "startup", "clk", "mirrors", "sink", "tile")
