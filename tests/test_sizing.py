"""Sizing search benches on a small cell subset (the full search is cached by `make`/report runs)."""
import math

import pytest

from dovetail.analysis import headroom as hd
from dovetail.analysis import sizing as sz


@pytest.fixture(scope="module")
def m():
    d = hd.core_design()
    cells = [sz.Cell("mir", 64, 8), sz.Cell("mir", 8, 1), sz.Cell("load", 16, 4), sz.Cell("lvt", 40, 10),
             sz.Cell("nat", 40, 0.9), sz.Cell("nat", 10, 0.9)]
    return d, sz.measure(d, n_mc=30, cells=cells)


def test_pelgrom_native_pair_scales(m):
    d, r = m
    s40, s10 = r["mc"]["nat_40x0.9"]["sigma_vg"], r["mc"]["nat_10x0.9"]["sigma_vg"]
    assert 1.3 < s10 / s40 < 3.0          # sqrt(4) = 2 expected; the old 0.07 mV figure was an artefact
    assert s40 > 0.5e-3


def test_mirror_cells_physical(m):
    d, r = m
    for c in ("tt", "ss"):
        big, small = r["corner"][c]["mir_64x8"], r["corner"][c]["mir_8x1"]
        assert 0.3 < big["vg_TM40"] < 0.9 and 0.03 < big["vsat"] < 0.4
        assert big["gi_T27"] > 5 and math.isfinite(big["gds02"])
    assert r["mc"]["mir_64x8"]["sigma_vg"] < r["mc"]["mir_8x1"]["sigma_vg"]


def test_search_runs(m):
    d, r = m
    res = sz.search(r, d)
    assert res["target"] == pytest.approx(1.8 / 300 * res["vref"])
    assert all(x["s_i"] > 0 for x in res["mirs"])
