# Two GDS files of one cell compared shape by shape, in KLayout (dovetail.flow.drc drives it):
#
#   klayout -b -r flow/gds_compare.py -rd a=A.gds -rd b=B.gds -rd top=CELL
#
# For every layer/datatype of either file, the merged polygons of the whole hierarchy under CELL are XORed;
# the texts (labels) are compared as (layer, datatype, string, x, y) sets.  Prints, one line each:
#   CMP: layer L/D N          N polygons in the XOR of layer L/D (only layers that differ)
#   CMP: text A|B L/D S x y    a text in one file only
#   CMP: shapes N             the polygon count of A under CELL (a file that reads as empty is no match)
#   CMP: done                 the comparison ran to its end
# An unreadable file or a missing cell is an error (KLayout exits non-zero, no "CMP: done").
import pya


def _load(path, top):
    lay = pya.Layout()
    lay.read(path)
    cell = lay.cell(top)
    if cell is None:
        raise RuntimeError(f"{path}: no cell {top}")
    return lay, cell


def _texts(lay, cell):
    out = set()
    for li in lay.layer_indexes():
        info = lay.get_info(li)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.add((info.layer, info.datatype, t.string, t.x, t.y))
            it.next()
    return out


la, ca = _load(a, top)          # noqa: F821 (a, b, top arrive from -rd)
lb, cb = _load(b, top)          # noqa: F821
if abs(la.dbu - lb.dbu) > 1e-12:
    raise RuntimeError(f"database units differ: {la.dbu} and {lb.dbu}")
layers = {}
for lay, key in ((la, "a"), (lb, "b")):
    for li in lay.layer_indexes():
        info = lay.get_info(li)
        layers.setdefault((info.layer, info.datatype), {})[key] = li
shapes = 0
for (ln, dt), idx in sorted(layers.items()):
    ra = pya.Region(ca.begin_shapes_rec(idx["a"])) if "a" in idx else pya.Region()
    rb = pya.Region(cb.begin_shapes_rec(idx["b"])) if "b" in idx else pya.Region()
    shapes += ra.count()
    x = ra ^ rb
    if not x.is_empty():
        print(f"CMP: layer {ln}/{dt} {x.count()}")
ta, tb = _texts(la, ca), _texts(lb, cb)
for side, only in (("A", ta - tb), ("B", tb - ta)):
    for ln, dt, s, x0, y0 in sorted(only):
        print(f"CMP: text {side} {ln}/{dt} {s} {x0} {y0}")
print(f"CMP: shapes {shapes}")
print("CMP: done")
