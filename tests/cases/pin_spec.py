"""Write tests/cases/spec_limits_m1.json from spec/spec.toml. Run once, at milestone 1; never again."""
import json

from dovetail import ROOT, spec

_, rows = spec.load()
(ROOT / "tests" / "cases" / "spec_limits_m1.json").write_text(
    json.dumps({r.id: [r.lo, r.hi] for r in rows}, indent=1) + "\n")
