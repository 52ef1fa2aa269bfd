# dovetail-bias

```
make characterize   # set-up + characterise the tile, print the spec table (measured | limit | brief), write reports/datasheet.md
make test           # set-up + all tests (what .ci/run runs)
```

Both commands create `.venv` from `pyproject.toml` (numpy, scipy, spicelib, pytest, matplotlib) when it is
missing and check that ngspice, xschem, magic, netgen, klayout and `$PDK_ROOT/sky130A` are present,
stopping with a message that names whatever is missing.

(README in progress; see sections below.)
