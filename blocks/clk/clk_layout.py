"""The clock cell's layout, placed and routed on a grid: writes the Magic paint commands that blocks/clk/clk.tcl sources.

    python3 blocks/clk/clk_layout.py OUT.tcl [MARKS_NOTE]        (clk.tcl runs it; `make layout BLOCK=clk`)

The devices are the schematic's (clk_sch.py's size table, read by running its `build()` with a recorder in place
of the schematic writer), drawn here from the kit's layers (no generator cell: 160 small MOS in generator cells with
their own contacts and routing channels would take several times the cell's line of the floorplan budget).

Scheme (microns, y up; G = 0.46 um, the routing pitch):
- Every contact column, gate and route lies on the grid.  A MOS finger spans k = 2, 4, ... columns: source and drain
  contacts on its end columns, the gate on the middle one; fingers of one diffusion share a contact column where
  the nets agree (series stacks, parallel fingers); otherwise two empty columns separate two diffusions (0.27 um
  diffusion spacing).  Fingers are at most 1.0 um wide (wider devices are split into parallel fingers).
- Rows of one polarity face each other in pairs: an "up" row has its rail (met1 on a tap strip) below, its
  source/drain pins one row above the rail and its gate pins above the diffusion; a "down" row is its mirror.  A
  pair is an NMOS row and a PMOS row (or the reverse) with a routing gap between their gate pins; pairs stack and
  share their rails (PMOS back to back in one n-well).
- A source or drain on the row's rail net is joined to the tap strip by its local-interconnect column (no pin);
  every other contact column has a pin (mcon + met1 pad) one grid row from the rail; every gate has a pin over its
  polysilicon contact, all gate pins of a row on one grid row.
- Routing: met1 and met2 on the grid (met1 preferred horizontal, met2 vertical), a negotiated-congestion maze
  router (every net's connections re-routed at each pass with the cost of shared nodes rising, until no node has
  two nets).  On a 0.46 um grid with 0.2 um wires and 0.32 um via pads, every pair of shapes of different nets
  keeps the met1/met2 spacing by construction.
- VSS rails join a met2 strap on the left-hand column, VDD rails one on the right-hand column; the signal ports
  are met2 pads on the top row.
"""
from __future__ import annotations

import heapq
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

G = 0.46            # routing pitch
WMAX = 1.0          # widest finger
TAP_H = 0.205       # half height of a tap strip (licon enclosure 0.12)
DIFF0 = 0.48        # rail centre to the diffusion's near edge
GAP = 8             # routing rows between a pair's gate-pin rows (at least 2: poly heads)
MARGIN_BOT = 2      # routing rows below the first rail
MARGIN_TOP = 3      # routing rows above the last rail (the port pads on the top one)
KEY_DEVICES = {"w": "OR0N", "l": "MB1"}     # the devices of the W and L faults (nfet_01v8_lvt 1.0/0.15, 0.42/16)
TOP_PORTS = ("NB", "HOLD", "CH1N", "CH2N", "RT0N", "RT1N", "RT2N")


def snap(v: float) -> float:
    return round(v / 0.005) * 0.005


# ------------------------------------------------------------------ the schematic's devices
def devices() -> list[dict]:
    import clk_sch

    got = []

    class Recorder:
        def __init__(self, *a, **k):
            pass

        def mos(self, model, name, d, g, s, b, W, L, mult=1):
            if mult != 1:
                raise ValueError(f"{name}: mult {mult}")
            got.append(dict(model=model, name=name, d=d, g=g, s=s, b=b, W=float(W), L=float(L)))

        def __getattr__(self, what):
            raise ValueError(f"the clock cell's layout draws MOS only, not {what}")

    real = clk_sch.Sch
    clk_sch.Sch = Recorder
    try:
        clk_sch.build()
    finally:
        clk_sch.Sch = real
    return got


# ------------------------------------------------------------------ placement
def span_cols(L: float) -> int:
    """Columns from a finger's source contact to its drain contact (even: the gate on the middle column)."""
    return 2 * math.ceil((L + 0.28) / (2 * G) - 1e-9)


def fingers(d: dict) -> list[dict]:
    nf = math.ceil(d["W"] / WMAX - 1e-9)
    w = snap(d["W"] / nf)
    if abs(w * nf - d["W"]) > 1e-6:
        raise ValueError(f"{d['name']}: W {d['W']} does not split into {nf} fingers on the grid")
    return [dict(dev=d["name"], model=d["model"], g=d["g"], w=w, L=d["L"], k=span_cols(d["L"]),
                 a=d["s"], b=d["d"]) for _ in range(nf)]


def chain(devs: list[dict]) -> list[dict]:
    """Fingers in order, each turned so that it shares its left contact with the previous finger's right one where
    the nets, the width and the model agree."""
    out = []
    for d in devs:
        for f in fingers(d):
            if out:
                p = out[-1]
                same = p["w"] == f["w"] and p["model"] == f["model"]
                if same and p["b"] == f["b"] and p["b"] != f["a"]:
                    f["a"], f["b"] = f["b"], f["a"]
                f["share"] = same and p["b"] == f["a"]
            else:
                f["share"] = False
            out.append(f)
    return out


def split_rows(seq: list[dict], n: int) -> list[list[dict]]:
    """Cut a device sequence into n runs of about equal column count (a device is never split)."""
    cost = [len(fingers(d)) * (span_cols(d["L"]) + 1) for d in seq]
    total = sum(cost)
    rows, cur, acc = [], [], 0.0
    for d, c in zip(seq, cost):
        if cur and acc + c / 2 > total * (len(rows) + 1) / n and len(rows) < n - 1:
            rows.append(cur)
            cur = []
        cur.append(d)
        acc += c
    rows.append(cur)
    return rows


class Layout:
    def __init__(self, devs, npairs=4, gap=GAP, order=None):
        self.devs = devs
        self.shapes = []            # (layer, x1, y1, x2, y2)
        self.pins = {}              # (layer, i, j) -> net  (layer 0 met1, 1 met2)
        self.blocked = {}           # (layer, i, j) -> net owning it (rails, straps)
        self.gate_of = {}           # device name -> (i, j) of its first gate pin
        self.devgeom = {}           # device name -> its fingers' gate and diffusion rectangles
        nd = [d for d in devs if d["model"].startswith("nfet")]
        pd = [d for d in devs if d["model"].startswith("pfet")]
        self.nrows = split_rows(nd, npairs)
        self.prows = split_rows(pd, npairs)
        self.npairs = npairs
        self.gap = gap

    # geometry helpers
    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def sq(self, layer, x, y, s):
        self.rect(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def x(self, i):
        return i * G

    def y(self, j):
        return j * G

    def place(self):
        # a contact whose net has no other terminal (the inner node of a series pair that shares it) gets no pin
        use = {}
        for d in self.devs:
            for t in ("d", "g", "s"):
                use[d[t]] = use.get(d[t], 0) + 1
        self.terminals = use
        # columns: 0 is the VSS strap, 1 spare; rows start at column 2
        rows = []
        y_rail = MARGIN_BOT
        for p in range(self.npairs):
            kind_up = "n" if p % 2 == 0 else "p"
            up = chain(self.nrows[p] if kind_up == "n" else self.prows[p])
            dn = chain(self.prows[p] if kind_up == "n" else self.nrows[p])
            gu = self.gate_rows(up)
            gd = self.gate_rows(dn)
            r1 = y_rail + max(gu.values(), default=3) + self.gap + max(gd.values(), default=3)
            rows.append((kind_up, +1, y_rail, up, gu))
            rows.append(("p" if kind_up == "n" else "n", -1, r1, dn, gd))
            y_rail = r1
        self.top_rail = y_rail
        self.nj = y_rail + MARGIN_TOP + 1
        width = 0
        for kind, sgn, jr, segs, gr in rows:
            width = max(width, self.row_cols(segs))
        self.ni = 2 + width + 2 + 1        # the VDD strap on the last column
        self.rails = []
        for kind, sgn, jr, segs, gr in rows:
            self.draw_row(kind, sgn, jr, segs, gr)
            self.rails.append((jr, "VSS" if kind == "n" else "VDD"))
        self.draw_rails()

    def gate_rows(self, segs):
        """Grid rows (from the rail) of each finger's gate pin: above the diffusion by the poly contact's 0.19 um to
        diffusion; neighbours that share a contact alternate between two rows (0.21 um poly head spacing)."""
        wmax = max((f["w"] for f in segs), default=0.42)
        base = math.ceil((DIFF0 + wmax + 0.275) / G - 1e-9)
        return {n: base for n in range(len(segs))}

    def row_cols(self, segs):
        c = 0
        for n, f in enumerate(segs):
            if n and not f["share"]:
                c += 2
            c += f["k"]
        return c + 1

    def draw_row(self, kind, sgn, jr, segs, grows):
        yr = self.y(jr)
        Y = lambda off: yr + sgn * off          # noqa: E731  offset from the rail, away from it
        diff, diffc = ("ndiff", "ndiffc") if kind == "n" else ("pdiff", "pdiffc")
        rail = "VSS" if kind == "n" else "VDD"
        # contact columns
        col = 2
        contacts = []           # [i, net, w, the two terminals of a two-terminal net meet here]
        gates = []              # (i, net, L, w, model, jg, dev, diffusion run)
        diffs = []              # (i1, i2, w)
        start = col
        for n, f in enumerate(segs):
            if n:
                if not f["share"]:
                    diffs.append((start, col, segs[n - 1]["w"]))
                    col += 2
                    start = col
            if not (n and f["share"]):
                contacts.append([col, f["a"], f["w"], False])
            else:
                contacts[-1][3] = segs[n - 1]["dev"] != f["dev"]
            gates.append((col + f["k"] // 2, f["g"], f["L"], f["w"], f["model"], grows[n], f["dev"], len(diffs)))
            col += f["k"]
            contacts.append([col, f["b"], f["w"], False])
        diffs.append((start, col, segs[-1]["w"]))
        # diffusion
        for i1, i2, w in diffs:
            self.rect(diff, self.x(i1) - 0.145, Y(DIFF0), self.x(i2) + 0.145, Y(DIFF0 + w))
        # contacts: licons along the width, li over them; a rail net's li runs to the tap, any other ends on a pin
        for i, net, w, two in contacts:
            x = self.x(i)
            ys = []
            t = DIFF0 + 0.145
            while t <= DIFF0 + w - 0.145 + 1e-9:
                ys.append(t)
                t += 0.34
            for t in ys:
                self.sq(diffc, x, Y(t), 0.17)
            top = ys[-1] + 0.165
            if net == rail:
                self.rect("li", x - 0.085, Y(0), x + 0.085, Y(top))
            elif two and self.terminals[net] == 2:       # the two terminals of the net meet here
                self.rect("li", x - 0.085, Y(ys[0] - 0.185), x + 0.085, Y(top))
            else:
                self.rect("li", x - 0.085, Y(G - 0.085), x + 0.085, Y(top))
                self.pin_mcon(i, jr + sgn, net)
        # gates
        for i, net, L, w, model, jg, dev, run in gates:
            x = self.x(i)
            yg = jg * G
            self.rect("poly", x - L / 2, Y(DIFF0 - 0.13), x + L / 2, Y(yg))
            self.rect("poly", x - 0.165, Y(yg - 0.165), x + 0.165, Y(yg + 0.165))
            gtype = {"nfet_01v8": "nmos", "nfet_01v8_lvt": "nmoslvt",
                     "pfet_01v8": "pmos", "pfet_01v8_lvt": "pmoslvt"}[model]
            self.rect(gtype, x - L / 2, Y(DIFF0), x + L / 2, Y(DIFF0 + w))
            i1, i2, _ = diffs[run]
            self.devgeom.setdefault(dev, []).append(dict(
                gtype=gtype, diff=diff, far=snap(Y(DIFF0 + w)), sgn=sgn,
                gate=(snap(x - L / 2), snap(min(Y(DIFF0), Y(DIFF0 + w))), snap(x + L / 2), snap(max(Y(DIFF0), Y(DIFF0 + w)))),
                run=(snap(self.x(i1) - 0.145), snap(min(Y(DIFF0), Y(DIFF0 + w))), snap(self.x(i2) + 0.145),
                     snap(max(Y(DIFF0), Y(DIFF0 + w))))))
            self.sq("polycont", x, Y(yg), 0.17)
            self.rect("li", x - 0.185, Y(yg) - 0.085, x + 0.185, Y(yg) + 0.085)
            self.pin_mcon(i, jr + sgn * jg, net)
            self.gate_of.setdefault(dev, (i, jr + sgn * jg))
        # n-well of a PMOS row: the diffusion and the tap, 0.18 um around
        if kind == "p":
            wmax = max(f["w"] for f in segs)
            self.rect("nwell", self.x(0) - 0.5, Y(-TAP_H - 0.18), self.x(self.ni - 1) + 0.5,
                      Y(DIFF0 + wmax + 0.18))

    def pin_mcon(self, i, j, net):
        key = (0, i, j)
        if key in self.pins and self.pins[key] != net:
            raise ValueError(f"pin clash at {key}: {self.pins[key]} / {net}")
        self.pins[key] = net
        x, y = self.x(i), self.y(j)
        self.sq("li", x, y, 0.17)
        self.sq("mcon", x, y, 0.17)
        self.sq("met1", x, y, 0.29)

    def draw_rails(self):
        x1, x2 = self.x(0), self.x(self.ni - 1)
        seen = set()
        for jr, net in self.rails:
            if jr in seen:
                continue
            seen.add(jr)
            y = self.y(jr)
            tap, tapc = ("psubdiff", "psubdiffcont") if net == "VSS" else ("nsubdiff", "nsubdiffcont")
            self.rect(tap, self.x(1) - 0.2, y - TAP_H, self.x(self.ni - 2) + 0.2, y + TAP_H)
            self.rect("li", self.x(1) - 0.165, y - 0.085, self.x(self.ni - 2) + 0.165, y + 0.085)
            for i in range(1, self.ni - 1):
                self.sq(tapc, self.x(i), y, 0.17)
                self.sq("mcon", self.x(i), y, 0.17)
            self.rect("met1", x1 - 0.16, y - 0.16, x2 + 0.16, y + 0.16)
            for i in range(self.ni):
                self.blocked[(0, i, jr)] = net
        # straps: VSS on column 0, VDD on the last column (met2), a via on each of their rails
        for net, i in (("VSS", 0), ("VDD", self.ni - 1)):
            js = sorted({jr for jr, n in self.rails if n == net})
            for j in range(0, self.nj):
                self.blocked[(1, i, j)] = net
            self.rect("met2", self.x(i) - 0.1, self.y(0) - 0.1, self.x(i) + 0.1, self.y(self.nj - 1) + 0.1)
            for j in js:
                self.via1(self.x(i), self.y(j))

    def via1(self, x, y):
        self.sq("met1", x, y, 0.32)
        self.sq("met2", x, y, 0.32)
        self.sq("via1", x, y, 0.26)

    # ------------------------------------------------------------------ ports
    def ports(self):
        """Signal ports: met2 pads on the top row, two columns apart, spread over the width."""
        j = self.nj - 1
        n = len(TOP_PORTS)
        step = 2
        i0 = max(2, (self.ni - step * n) // 2)
        self.port_at = {}
        for k, name in enumerate(TOP_PORTS):
            i = i0 + step * k
            self.pins[(1, i, j)] = name
            self.port_at[name] = (i, j)
        # the nodes between neighbouring port pads stay free (a planted short joins CH1N and CH2N there)
        for k in range(n - 1):
            self.blocked[(1, i0 + step * k + 1, j)] = "#"
            self.blocked[(0, i0 + step * k + 1, j)] = "#"

    # ------------------------------------------------------------------ routing
    def nets(self):
        out = {}
        for key, net in self.pins.items():
            if net in ("VSS", "VDD"):
                continue
            out.setdefault(net, []).append(key)
        return {n: sorted(p) for n, p in out.items() if len(p) > 1}

    def route(self, max_iter=60):
        nets = self.nets()
        fixed = {}
        for k, n in self.pins.items():
            fixed[k] = n
        for k, n in self.blocked.items():
            fixed.setdefault(k, n)
        hist = {}
        pres = 0.5
        routes = {}
        order = sorted(nets, key=lambda n: (self.bbox_half(nets[n]), n))
        for it in range(max_iter):
            use = {}
            for n in order:
                path = self.route_net(n, nets[n], fixed, use, hist, pres)
                if path is None:
                    raise RuntimeError(f"net {n} cannot be routed")
                routes[n] = path
                for node in path["nodes"]:
                    use.setdefault(node, set()).add(n)
            over = {k: v for k, v in use.items() if len(v) > 1}
            print(f"route pass {it + 1}: {len(over)} shared nodes", file=sys.stderr)
            self.last_over = over
            if not over:
                self.routes = routes
                return it + 1
            for k, v in over.items():
                hist[k] = hist.get(k, 0) + 1.0 * (len(v) - 1)
            pres *= 1.6
        raise RuntimeError(f"routing did not converge: {len(over)} shared nodes after {max_iter} passes")

    def bbox_half(self, pins):
        i = [p[1] for p in pins]
        j = [p[2] for p in pins]
        return (max(i) - min(i)) + (max(j) - min(j))

    def neighbours(self, node):
        l, i, j = node
        # (next node, base cost): met1 prefers x, met2 prefers y
        if l == 0:
            steps = ((1, 0, 1.0), (-1, 0, 1.0), (0, 1, 2.5), (0, -1, 2.5))
        else:
            steps = ((0, 1, 1.0), (0, -1, 1.0), (1, 0, 2.5), (-1, 0, 2.5))
        for di, dj, c in steps:
            ii, jj = i + di, j + dj
            if 0 <= ii < self.ni and 0 <= jj < self.nj:
                yield (l, ii, jj), c
        yield (1 - l, i, j), 2.0

    def route_net(self, net, pins, fixed, use, hist, pres):
        tree = {pins[0]}
        edges = []
        todo = set(pins[1:])
        while todo:
            # A* from the tree to the nearest unconnected pin
            tgt = todo

            def h(node):
                return min(abs(node[1] - t[1]) + abs(node[2] - t[2]) for t in tgt)

            dist = {}
            prev = {}
            pq = []
            for s in tree:
                dist[s] = 0.0
                heapq.heappush(pq, (h(s), 0.0, s))
            found = None
            while pq:
                f, d, node = heapq.heappop(pq)
                if d > dist.get(node, 1e18):
                    continue
                if node in tgt:
                    found = node
                    break
                for nb, c in self.neighbours(node):
                    o = fixed.get(nb)
                    if o is not None and o != net:
                        continue
                    others = len(use.get(nb, ())) - (1 if net in use.get(nb, ()) else 0)
                    cost = (c + hist.get(nb, 0.0)) * (1 + pres * others)
                    nd = d + cost
                    if nd < dist.get(nb, 1e18):
                        dist[nb] = nd
                        prev[nb] = node
                        heapq.heappush(pq, (nd + h(nb), nd, nb))
            if found is None:
                return None
            node = found
            while node not in tree:
                p = prev[node]
                edges.append((p, node))
                tree.add(node)
                node = p
            todo.discard(found)
            todo -= tree
        return {"nodes": tree, "edges": edges}

    def draw_routes(self):
        for net, r in sorted(self.routes.items()):
            for a, b in r["edges"]:
                if a[0] != b[0]:
                    self.via1(self.x(a[1]), self.y(a[2]))
                else:
                    lay = "met1" if a[0] == 0 else "met2"
                    self.rect(lay, self.x(min(a[1], b[1])) - 0.1, self.y(min(a[2], b[2])) - 0.1,
                              self.x(max(a[1], b[1])) + 0.1, self.y(max(a[2], b[2])) + 0.1)
        # port pads
        for name, (i, j) in self.port_at.items():
            self.sq("met2", self.x(i), self.y(j), 0.32)

    def marks(self):
        """Fault-planting sites: a cut on an RT1N met2 segment, the CH1N-CH2N join, a box on the RT1N port pad."""
        out = []
        r = self.routes["RT1N"]
        segs = sorted((a, b) for a, b in r["edges"] if a[0] == b[0] == 1 and a[1] == b[1])
        if not segs:
            raise RuntimeError("RT1N has no vertical met2 segment to mark")
        a, b = segs[0]
        x, ym = self.x(a[1]), (self.y(a[2]) + self.y(b[2])) / 2
        out.append(("cut", "rt1_line", "met2", x - 0.15, ym - 0.07, x + 0.15, ym + 0.07))   # 0.14: the met2 spacing
        (i1, j), (i2, _) = self.port_at["CH1N"], self.port_at["CH2N"]
        out.append(("short", "ch1_ch2", "met2", self.x(i1), self.y(j) - 0.1, self.x(i2), self.y(j) + 0.1))
        i, j = self.port_at["RT1N"]
        out.append(("net", "RT1N", "met2", self.x(i) - 0.1, self.y(j) - 0.1, self.x(i) + 0.1, self.y(j) + 0.1))
        # the size faults' devices (one finger, a diffusion of their own): the gate (its type as the layer), the
        # diffusion, and the diffusion's edge away from the rail (a line: y1 = y2) where a wider device grows
        for dev in KEY_DEVICES.values():
            fs = self.devgeom[dev]
            if len(fs) != 1 or fs[0]["run"][0] > fs[0]["gate"][0] - 0.4 or fs[0]["run"][2] < fs[0]["gate"][2] + 0.4:
                raise RuntimeError(f"{dev}: a size-fault device must be one finger on a diffusion of its own")
            f = fs[0]
            x1, y1, x2, y2 = f["run"]
            out.append(("gate", dev, f["gtype"], *f["gate"]))
            out.append(("diff", dev, f["diff"], *f["run"]))
            out.append(("far", dev, f["diff"], x1, f["far"], x2, f["far"]))
        return out

    # ------------------------------------------------------------------ output
    def tcl(self) -> str:
        lines = ["# written by blocks/clk/clk_layout.py: do not edit; the clock cell's shapes, microns",
                 f"# grid {self.ni} x {self.nj} nodes at {G} um; {len(self.devs)} devices; "
                 f"{len(self.routes)} routed nets"]
        by = {}
        for s in self.shapes:
            by.setdefault(s[0], []).append(s[1:])
        # diffusion and poly first, the device types over them, contacts, then metals
        order = ["nwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "nmos", "nmoslvt", "pmos", "pmoslvt",
                 "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "li", "mcon", "met1", "via1", "met2"]
        for layer in order:
            for x1, y1, x2, y2 in by.pop(layer, []):
                lines.append(f"box values {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}; paint {layer}")
        if by:
            raise ValueError(f"layers without a paint order: {sorted(by)}")
        # every routed net but the ports carries its schematic name on one of its pins (the extracted view's nodes
        # are then named as the schematic's: Q, K1, FT_m, ...)
        for net in sorted(self.routes):
            if net in TOP_PORTS:
                continue
            l, i, j = min(k for k, n in self.pins.items() if n == net and k[0] == 0)
            lines.append(f"box values {self.x(i):.3f} {self.y(j):.3f} {self.x(i):.3f} {self.y(j):.3f}; "
                         f"label {net} center metal1")
        for kind, name, layer, x1, y1, x2, y2 in self.marks():
            lines.append(f"ll::mark {kind} {name} {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        i = self.ni - 1
        pins = [("VDD", self.x(i), self.y(self.nj - 1)), ("VSS", self.x(0), self.y(self.nj - 1))]
        pins += [(n, self.x(p[0]), self.y(p[1])) for n, p in self.port_at.items()]
        lines.append(f"set ::clk_pins {{{' '.join(f'{{{n} {x:.3f} {y:.3f}}}' for n, x, y in pins)}}}")
        return "\n".join(lines) + "\n"


def build(npairs=4, gap=GAP):
    lay = Layout(devices(), npairs=npairs, gap=gap)
    lay.place()
    lay.ports()
    n = lay.route()
    lay.draw_routes()
    return lay, n


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else None
    lay, n = build()
    text = lay.tcl()
    print(f"clk_layout: {lay.ni} x {lay.nj} grid nodes ({lay.x(lay.ni - 1):.2f} x {lay.y(lay.nj - 1):.2f} um between the "
          f"outer nodes), {len(lay.routes)} nets routed in {n} passes", file=sys.stderr)
    if out:
        out.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
