#!/usr/bin/env python3
"""plot_flow.py: a floorplan picture of guphi_ctrl's routed block, from the flow's final DEF.

Usage: plot_flow.py DEF PNG RUN [--lef LEF]...

DEF: the routed block, build/flow/results/asap7/guphi_ctrl/base/6_final.def (flow/flow.tcl's
6_final stage). LEF: the cells' sizes, classes and pin directions; by default the kit's cell LEF,
$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef (give --lef again for each further
cell library the flow used). RUN: the run the DEF comes from (commit and date), printed under the
plot. `make flow-plot` runs it on the flow's DEF into docs/plots/flow_routed.png.

Reads from the DEF the die (DIEAREA), the rows, every component's master, place and orientation,
the ports (PINS), the special nets' wiring (SPECIALNETS: rails, stripes and their vias) and which
nets are clocks (NETS, USE CLOCK, or a net on a register's clock pin). Draws with matplotlib (a
1000 x 1000 px PNG, dpi 100):
  - the die and the core (the rows' extent) outlined, the rows' edges, every 20th row named;
  - every cell as its LEF box, coloured by kind: flip-flops and latches; the clock tree (CTS's
    clkbuf/clkload cells); the other drivers of clock nets (each register's clock inverter);
    hold buffers (hold*); repair buffers (place*, rebuffer*, split*, wire*, clone*); port
    buffers (input*, output*); logic; well taps; decaps; fillers;
  - the power grid by layer: the M1 and M2 followpin rails (VDD solid, VSS dotted), the M5
    stripes (named VDD/VSS at the top), the via stacks from the rails up to M5 and the V1 cuts;
  - the signal ports on the die edge, an input pointing in and an output pointing out, each named
    with a leader line;
  - an inset with a 4 um square of the south-west corner at full detail (rails, vias, cells);
  - in the title the die W x H, the core and the utilisation: the area of every cell but the
    fillers and decaps (the kit's CORE SPACER class; taps counted, as OpenROAD's
    report_design_area counts them) over the rows' area.
Prints what it drew: the cells by kind (count, area), the utilisation, the grid's shapes by layer,
the ports by side. Exits non-zero with a one-line message on a missing or garbled DEF or LEF: no
DIEAREA, no UNITS, no ROW, no COMPONENTS, a component of a master the LEF lacks, an unplaced
component, a non-number where a coordinate belongs, a DEF that stops before END DESIGN, a LEF with
no MACRO or a macro with no SIZE.

docs/plots/flow_routed.png: `make flow-plot FLOW_DEF=... FLOW_RUN=...` on the 6_final.def of the
flow bench's run of 86b9634 (signoff sim signoff/guphi.toml flow, 2026-12-22 03:16 to 03:24 UTC):
the 37.07 um square die, a core of 121 rows of 32.99 um, 12002 cells (715 flip-flops, 92 CTS
cells, 714 register clock inverters, 453 hold buffers, 3939 logic), 684.55 um2 of cells in
1077.91 um2 of rows, 63.5 % (the run's 6_report.log: "Design area 685 um^2 64% utilization"); the
grid of M1 + M2 rails and 7 M5 stripes a net; 117 signal ports (E 61, S 39, N 10, W 7).
"""
import argparse
import os
import re
import sys
from collections import Counter, defaultdict

KIT_LEF = os.path.join("platforms", "asap7", "lef", "asap7sc7p5t_28_R_1x_220121a.lef")

# kind: legend text, face colour. Fill, decap and tap in light greys so the active cells stand out.
KINDS = [
    ("flop", "flip-flops and latches", "#1f5fbf"),
    ("cts", "clock tree (CTS clkbuf/clkload)", "#e0161b"),
    ("clkdrv", "clock inverters (other drivers of clock nets)", "#ff9da0"),
    ("hold", "hold buffers (hold*)", "#ff8c00"),
    ("repair", "repair buffers (place*, rebuffer*, split*)", "#9b30d9"),
    ("port", "port buffers (input*, output*)", "#00a6a6"),
    ("logic", "logic", "#58b858"),
    ("tap", "well taps", "#6e6e6e"),
    ("decap", "decaps", "#c9c9c9"),
    ("fill", "fillers", "#ececec"),
]
KIND_NAMES = [k for k, _, _ in KINDS]
SEQUENTIAL = re.compile(r"^(DFF|SDF|DHL|DLL|ICG|ASYNC_DFF)", re.I)
CTS_NAME = re.compile(r"^(clkbuf|clkload|clkinv|cts)", re.I)
HOLD_NAME = re.compile(r"^hold\d")
REPAIR_NAME = re.compile(r"^(place|rebuffer|split|wire|clone|max_length|max_cap|repair)\d")
PORT_NAME = re.compile(r"^(input|output)\d")
# power-grid colours by layer
LAYER_COLOUR = {"M1": "#7a4a00", "M2": "#0050a0", "M3": "#a000a0", "M4": "#008060", "M5": "#d4a000",
                "M6": "#606000", "M7": "#600060"}


class FlowPlotError(Exception):
    """A missing or garbled input, with the message the command prints."""


# ---------------------------------------------------------------------------------------------
# LEF: macro sizes, classes and pin directions/uses; the sites' sizes.

def read_lef(path, macros=None, sites=None):
    macros = {} if macros is None else macros
    sites = {} if sites is None else sites
    try:
        with open(path) as fh:
            lines = fh.readlines()
    except OSError as e:
        raise FlowPlotError(f"cannot read LEF {path}: {e.strerror}")
    cur = site = pin = None
    found = 0

    def num(tok, n):
        try:
            return float(tok)
        except ValueError:
            raise FlowPlotError(f"{path} line {n}: {tok!r} is not a number")

    for n, line in enumerate(lines, start=1):
        t = line.split("#", 1)[0].replace(";", " ").split()
        if not t:
            continue
        k = t[0]
        if cur is None and site is None:
            if k == "MACRO" and len(t) > 1:
                cur = {"name": t[1], "w": None, "h": None, "cls": "", "pins": {}}
                found += 1
            elif k == "SITE" and len(t) > 1:
                site = {"name": t[1], "w": None, "h": None}
            continue
        if site is not None:
            if k == "SIZE" and len(t) >= 4:
                site["w"], site["h"] = num(t[1], n), num(t[3], n)
            elif k == "END" and len(t) > 1 and t[1] == site["name"]:
                sites[site["name"]] = site
                site = None
            continue
        if pin is not None:
            if k == "DIRECTION" and len(t) > 1:
                cur["pins"][pin]["dir"] = t[1]
            elif k == "USE" and len(t) > 1:
                cur["pins"][pin]["use"] = t[1]
            elif k == "END" and len(t) > 1 and t[1] == pin:
                pin = None
            continue
        if k == "CLASS":
            cur["cls"] = " ".join(t[1:])
        elif k == "SIZE" and len(t) >= 4 and t[2] == "BY":
            cur["w"], cur["h"] = num(t[1], n), num(t[3], n)
        elif k == "PIN" and len(t) > 1:
            pin = t[1]
            cur["pins"][pin] = {"dir": "", "use": "SIGNAL"}
        elif k == "END" and len(t) > 1 and t[1] == cur["name"]:
            if cur["w"] is None:
                raise FlowPlotError(f"{path}: macro {cur['name']} has no SIZE")
            macros[cur["name"]] = cur
            cur = None
    if cur is not None:
        raise FlowPlotError(f"{path}: macro {cur['name']} has no END (truncated LEF?)")
    if not found:
        raise FlowPlotError(f"{path}: no MACRO (not a cell LEF?)")
    return macros, sites


# ---------------------------------------------------------------------------------------------
# DEF: statements (tokens up to ';'; an END SECTION line has none).

def def_statements(path):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise FlowPlotError(f"cannot read DEF {path}: {e.strerror}")
    text = re.sub(r"(?m)^\s*#.*$", "", text)  # comment lines
    toks = text.split()
    st = []
    i, n = 0, len(toks)
    while i < n:
        t = toks[i]
        if t == "END" and not st and i + 1 < n:
            yield ["END", toks[i + 1]]
            i += 2
            continue
        if t == ";":
            if st:
                yield st
            st = []
        else:
            st.append(t)
        i += 1
    if st:
        yield st


class Def:
    def __init__(self):
        self.design = ""
        self.dbu = None
        self.die = None  # (x0, y0, x1, y1) dbu
        self.rows = []  # (name, site, x, y, orient, nx, ny, sx, sy) dbu
        self.comps = []  # (name, master, x, y, orient) dbu
        self.pins = []  # dict name, net, dir, use, layer, x, y (dbu)
        self.swires = []  # (net, layer, width, shape, [(x, y), ...]) dbu
        self.svias = []  # (net, via, x, y) dbu
        self.vias = {}  # via name -> {"layers": [...], "cuts": [(dx, dy), ...]} (dbu)
        self.clock_nets = set()
        self.net_conns = {}  # net -> [(inst, pin)] for clock detection
        self.sites = {}  # from the LEF: site name -> {"w", "h"} um
        self.sections = set()
        self.ended = False


def _num(tok, st, path):
    try:
        return int(float(tok))
    except ValueError:
        raise FlowPlotError(f"{path}: {tok!r} is not a number in `{' '.join(st[:12])} ...`")


def _points(toks, i, st, path, prev=None):
    """Parse '( x y [ext] )' at toks[i]; '*' repeats prev's coordinate. Returns (pt, next i)."""
    if toks[i] != "(":
        raise FlowPlotError(f"{path}: expected '(' in `{' '.join(st[:12])} ...`")
    try:
        j = toks.index(")", i)
    except ValueError:
        raise FlowPlotError(f"{path}: a point with no ')' in `{' '.join(st[:12])} ...`")
    xs = toks[i + 1:j]
    if len(xs) < 2:
        raise FlowPlotError(f"{path}: a point with fewer than two coordinates in `{' '.join(st[:12])} ...`")
    x = prev[0] if xs[0] == "*" and prev else _num(xs[0], st, path)
    y = prev[1] if xs[1] == "*" and prev else _num(xs[1], st, path)
    return (x, y), j + 1


def _section_statement(d, section, st, path):
    if section == "COMPONENTS":
        _component(d, st, path)
    elif section == "PINS":
        _pin(d, st, path)
    elif section == "SPECIALNETS":
        _special(d, st, path)
    elif section == "NETS":
        _net(d, st)
    elif section == "VIAS":
        _via(d, st, path)


def read_def(path):
    d = Def()
    section = None
    for st in def_statements(path):
        k = st[0]
        if k == "END":
            if st[1] == "DESIGN":
                d.ended = True
            section = None
            continue
        if section is None:
            if k == "DESIGN" and len(st) > 1:
                d.design = st[1]
            elif k == "UNITS" and len(st) >= 4:
                d.dbu = _num(st[3], st, path)
            elif k == "DIEAREA":
                pts, i = [], 1
                while i < len(st) and st[i] == "(":
                    p, i = _points(st, i, st, path)
                    pts.append(p)
                if len(pts) < 2:
                    raise FlowPlotError(f"{path}: DIEAREA has fewer than two points")
                xs, ys = [p[0] for p in pts], [p[1] for p in pts]
                d.die = (min(xs), min(ys), max(xs), max(ys))
            elif k == "ROW":
                if len(st) < 6:
                    raise FlowPlotError(f"{path}: a short ROW statement `{' '.join(st)}`")
                nx = ny = 1
                sx = sy = 0
                if "DO" in st:
                    j = st.index("DO")
                    nx, ny = _num(st[j + 1], st, path), _num(st[j + 3], st, path)
                    if "STEP" in st:
                        j = st.index("STEP")
                        sx, sy = _num(st[j + 1], st, path), _num(st[j + 2], st, path)
                d.rows.append((st[1], st[2], _num(st[3], st, path), _num(st[4], st, path), st[5],
                               nx, ny, sx, sy))
            elif k in ("COMPONENTS", "PINS", "SPECIALNETS", "NETS", "VIAS"):
                section = k
                d.sections.add(k)
            elif k in ("PROPERTYDEFINITIONS", "NONDEFAULTRULES", "BLOCKAGES", "REGIONS", "GROUPS",
                       "FILLS", "STYLES", "SLOTS", "SCANCHAINS", "PINPROPERTIES"):
                section = k
            continue
        if k != "-":
            continue
        try:
            _section_statement(d, section, st, path)
        except IndexError:
            raise FlowPlotError(f"{path}: a short statement in {section}: `{' '.join(st[:12])} ...`")
    if not d.ended:
        raise FlowPlotError(f"{path}: the DEF stops before END DESIGN (truncated?)")
    if d.dbu is None:
        raise FlowPlotError(f"{path}: no UNITS DISTANCE MICRONS")
    if d.die is None:
        raise FlowPlotError(f"{path}: no DIEAREA")
    if not d.rows:
        raise FlowPlotError(f"{path}: no ROW")
    if "COMPONENTS" not in d.sections:
        raise FlowPlotError(f"{path}: no COMPONENTS section")
    return d


def _component(d, st, path):
    name, master = st[1], st[2]
    for key in ("PLACED", "FIXED", "COVER"):
        if key in st:
            j = st.index(key)
            (x, y), i = _points(st, j + 1, st, path)
            if i >= len(st):
                raise FlowPlotError(f"{path}: component {name} has no orientation")
            d.comps.append((name, master, x, y, st[i]))
            return
    raise FlowPlotError(f"{path}: component {name} ({master}) is not placed")


def _via(d, st, path):
    """A via of the VIAS section: its layers and, for a generated array, its cuts' offsets."""
    v = {"layers": [], "cuts": [(0.0, 0.0)]}
    if "LAYERS" in st:
        j = st.index("LAYERS")
        v["layers"] = st[j + 1:j + 4]
        if "CUTSIZE" in st and "CUTSPACING" in st:
            a, b = st.index("CUTSIZE"), st.index("CUTSPACING")
            px = _num(st[a + 1], st, path) + _num(st[b + 1], st, path)
            py = _num(st[a + 2], st, path) + _num(st[b + 2], st, path)
            rows = cols = 1
            if "ROWCOL" in st:
                c = st.index("ROWCOL")
                rows, cols = _num(st[c + 1], st, path), _num(st[c + 2], st, path)
            v["cuts"] = [((ci - (cols - 1) / 2) * px, (ri - (rows - 1) / 2) * py)
                         for ri in range(rows) for ci in range(cols)]
    else:
        v["layers"] = [st[j + 1] for j in range(len(st) - 1) if st[j] == "RECT"]
    d.vias[st[1]] = v


def _pin(d, st, path):
    p = {"name": st[1], "net": st[1], "dir": "", "use": "SIGNAL", "layer": "", "x": None, "y": None}
    i = 2
    while i < len(st):
        t = st[i]
        if t == "NET":
            p["net"] = st[i + 1]
        elif t == "DIRECTION":
            p["dir"] = st[i + 1]
        elif t == "USE":
            p["use"] = st[i + 1]
        elif t == "LAYER" and not p["layer"]:
            p["layer"] = st[i + 1]
        elif t in ("PLACED", "FIXED", "COVER") and p["x"] is None:
            (p["x"], p["y"]), i = _points(st, i + 1, st, path)
            continue
        i += 1
    d.pins.append(p)


def _special(d, st, path):
    net = st[1]
    i = 2
    while i < len(st):
        if st[i] in ("ROUTED", "NEW", "FIXED", "COVER", "SHIELD") and i + 2 < len(st) \
                and (st[i] == "NEW" or st[i - 1] == "+"):
            if st[i] == "SHIELD":
                i += 1
            layer, width = st[i + 1], _num(st[i + 2], st, path)
            i += 3
            shape = ""
            while i + 1 < len(st) and st[i] == "+":
                if st[i + 1] == "SHAPE":
                    shape = st[i + 2]
                    i += 3
                elif st[i + 1] in ("MASK", "STYLE"):
                    i += 3
                else:
                    break
            pts, prev = [], None
            while i < len(st) and st[i] not in ("NEW", "+", ";"):
                if st[i] == "(":
                    prev, i = _points(st, i, st, path, prev)
                    pts.append(prev)
                elif st[i] == "MASK":
                    i += 2
                elif st[i] == "DO":  # a via array: DO nx BY ny STEP sx sy
                    i += 7
                else:  # a via at the last point
                    if prev is None:
                        raise FlowPlotError(f"{path}: special net {net}: via {st[i]} before any point")
                    d.svias.append((net, st[i], prev[0], prev[1]))
                    i += 1
            if len(pts) > 1:
                d.swires.append((net, layer, width, shape, pts))
            continue
        i += 1


def _net(d, st):
    name = st[1]
    conns = []
    i = 2
    while i < len(st) and st[i] == "(":
        j = st.index(")", i)
        if j - i >= 3:
            conns.append((st[i + 1], st[i + 2]))
        i = j + 1
    if "USE" in st:
        j = st.index("USE")
        if j + 1 < len(st) and st[j + 1] == "CLOCK":
            d.clock_nets.add(name)
    d.net_conns[name] = conns


# ---------------------------------------------------------------------------------------------
# what the picture needs: cell boxes by kind, utilisation, the grid.

def cell_box(comp, m, dbu):
    _, _, x, y, orient = comp
    w, h = m["w"] * dbu, m["h"] * dbu
    if orient in ("E", "W", "FE", "FW"):
        w, h = h, w
    return x, y, w, h


def classify(d, macros):
    """Each component's kind; raises on a master the LEF lacks."""
    unknown = {}
    for c in d.comps:
        if c[1] not in macros:
            unknown.setdefault(c[1], c[0])
    if unknown:
        names = sorted(unknown)
        more = f" and {len(names) - 3} more" if len(names) > 3 else ""
        raise FlowPlotError("master(s) the LEF lacks: " + ", ".join(
            f"{m} (component {unknown[m]})" for m in names[:3]) + more)
    inst_master = {c[0]: c[1] for c in d.comps}
    # clock nets: USE CLOCK, or a net on a pin the LEF marks USE CLOCK (a register's clock)
    clock = set(d.clock_nets)
    for net, conns in d.net_conns.items():
        for inst, pin in conns:
            m = macros.get(inst_master.get(inst, ""))
            if m and m["pins"].get(pin, {}).get("use") == "CLOCK":
                clock.add(net)
                break
    drivers = set()
    for net in clock:
        for inst, pin in d.net_conns.get(net, ()):
            m = macros.get(inst_master.get(inst, ""))
            if m and m["pins"].get(pin, {}).get("dir") == "OUTPUT":
                drivers.add(inst)
    kinds = []
    for name, master, *_ in d.comps:
        m = macros[master]
        cls = m["cls"].upper()
        if "WELLTAP" in cls:
            k = "tap"
        elif "SPACER" in cls or master.upper().startswith(("FILL", "DECAP")):
            k = "decap" if master.upper().startswith("DECAP") else "fill"
        elif SEQUENTIAL.match(master):
            k = "flop"
        elif CTS_NAME.match(name):
            k = "cts"
        elif name in drivers:
            k = "clkdrv"
        elif HOLD_NAME.match(name):
            k = "hold"
        elif REPAIR_NAME.match(name):
            k = "repair"
        elif PORT_NAME.match(name):
            k = "port"
        else:
            k = "logic"
        kinds.append(k)
    return kinds


def summarise(d, macros, kinds):
    dbu = d.dbu
    count, area = Counter(), Counter()
    for comp, k in zip(d.comps, kinds):
        m = macros[comp[1]]
        count[k] += 1
        area[k] += m["w"] * m["h"]
    row_area = 0.0
    rx0 = ry0 = float("inf")
    rx1 = ry1 = float("-inf")
    for _, site, x, y, orient, nx, ny, sx, sy in d.rows:
        s = d.sites.get(site)
        if s is None or s["w"] is None:
            raise FlowPlotError(f"row site {site} is not in the LEF (its size is unknown)")
        sw, sh = s["w"] * dbu, s["h"] * dbu
        w = (nx - 1) * sx + sw if nx > 1 else sw
        h = (ny - 1) * sy + sh if ny > 1 else sh
        row_area += (w / dbu) * (h / dbu)
        rx0, ry0, rx1, ry1 = min(rx0, x), min(ry0, y), max(rx1, x + w), max(ry1, y + h)
    placed = sum(a for k, a in area.items() if k not in ("fill", "decap"))
    x0, y0, x1, y1 = d.die
    return {
        "count": count, "area": area, "row_area": row_area, "cell_area": placed,
        "util": placed / row_area, "core": (rx0, ry0, rx1, ry1),
        "die_w": (x1 - x0) / dbu, "die_h": (y1 - y0) / dbu,
    }


def load(def_path, lef_paths):
    macros, sites = {}, {}
    for lef in lef_paths:
        read_lef(lef, macros, sites)
    d = read_def(def_path)
    d.sites = sites
    kinds = classify(d, macros)
    return d, macros, kinds, summarise(d, macros, kinds)


def pin_side(d, p):
    x0, y0, x1, y1 = d.die
    dist = {"W": p["x"] - x0, "E": x1 - p["x"], "S": p["y"] - y0, "N": y1 - p["y"]}
    return min(dist, key=dist.get)


def via_layers(d, name):
    if name in d.vias:
        ls = d.vias[name]["layers"]
        return [l for l in ls if l.upper().startswith("V")] or ls
    m = re.match(r"^VIA(\d)(\d)", name, re.I)
    return [f"V{m.group(1)}"] if m else [name]


# ---------------------------------------------------------------------------------------------
# drawing

def spread(pos, gap, lo, hi):
    """Label positions near pos (sorted), at least gap apart, inside [lo, hi] where they fit."""
    out = list(pos)
    for i in range(1, len(out)):
        out[i] = max(out[i], out[i - 1] + gap)
    if out and out[-1] > hi:
        out[-1] = hi
        for i in range(len(out) - 2, -1, -1):
            out[i] = min(out[i], out[i + 1] - gap)
    if out and out[0] < lo:
        shift = lo - out[0]
        out = [o + shift for o in out]
    return out


def draw_block(ax, d, macros, kinds, full, lw_scale=1.0):
    from matplotlib.collections import LineCollection, PolyCollection
    dbu = d.dbu
    by_kind = defaultdict(list)
    for comp, k in zip(d.comps, kinds):
        x, y, w, h = cell_box(comp, macros[comp[1]], dbu)
        x, y, w, h = x / dbu, y / dbu, w / dbu, h / dbu
        by_kind[k].append([(x, y), (x + w, y), (x + w, y + h), (x, y + h)])
    colour = {k: c for k, _, c in KINDS}
    for k in reversed(KIND_NAMES):
        if by_kind[k]:
            ax.add_collection(PolyCollection(by_kind[k], facecolors=colour[k], edgecolors="#505050",
                                             linewidths=0.12 * lw_scale, zorder=2))
    # the rows' edges
    segs = []
    for _, site, x, y, _, nx, ny, sx, sy in d.rows:
        s = d.sites[site]
        w = ((nx - 1) * sx / dbu + s["w"]) if nx > 1 else s["w"]
        segs.append([(x / dbu, y / dbu), (x / dbu + w, y / dbu)])
    ax.add_collection(LineCollection(segs, colors="#9a9a9a", linewidths=0.2 * lw_scale, zorder=2.5))
    # the grid: rails and stripes by layer, VDD solid, VSS dotted
    for net, layer, width, shape, pts in d.swires:
        if width <= 0:
            continue
        c = LAYER_COLOUR.get(layer, "#000000")
        xs, ys = [p[0] / dbu for p in pts], [p[1] / dbu for p in pts]
        vertical = xs[0] == xs[-1]
        if shape == "FOLLOWPIN" or width / dbu < 0.05:
            ls = "-" if net.upper().startswith("VDD") else (0, (2, 2))
            lw = {"M1": 1.0, "M2": 0.45}.get(layer, 0.4) * lw_scale
            ax.plot(xs, ys, color=c, lw=lw, ls=ls, zorder=3 if layer == "M1" else 3.2,
                    solid_capstyle="butt")
        else:
            half = width / dbu / 2
            if vertical:
                rect = [(xs[0] - half, min(ys)), (xs[0] + half, min(ys)), (xs[0] + half, max(ys)),
                        (xs[0] - half, max(ys))]
            else:
                rect = [(min(xs), ys[0] - half), (max(xs), ys[0] - half), (max(xs), ys[0] + half),
                        (min(xs), ys[0] + half)]
            hatch = None if net.upper().startswith("VDD") else "////"
            ax.add_collection(PolyCollection([rect], facecolors=c, alpha=0.45, edgecolors=c,
                                             linewidths=0.6 * lw_scale, hatch=hatch, zorder=4))
    # vias, in the inset only (at full view they would hide the stripes): the V1 cuts along the
    # rails (every cut of a VIAS-section array), the stacks V2 to V4 where a stripe crosses a rail
    if full:
        return
    v1x, v1y, stx, sty = [], [], [], []
    for net, via, x, y in d.svias:
        if any(l.upper() == "V1" for l in via_layers(d, via)):
            _via_array(d, via, x, y, v1x, v1y)
        else:
            stx.append(x / dbu)
            sty.append(y / dbu)
    if v1x:
        ax.plot(v1x, v1y, ls="none", marker="s", ms=2.2, color="#202020", mew=0, zorder=5)
    if stx:
        ax.plot(stx, sty, ls="none", marker="s", ms=6, mfc="none", mec="#000000", mew=1.0,
                zorder=5.2)


def _via_array(d, via, x, y, xs, ys):
    """The cuts of a via of the VIAS section (a generated array), else one cut at its point."""
    cuts = d.vias[via]["cuts"] if via in d.vias else [(0.0, 0.0)]
    for dx, dy in cuts:
        xs.append((x + dx) / d.dbu)
        ys.append((y + dy) / d.dbu)


def um2(a):
    return f"{a:.0f}" if a >= 10 else f"{a:.1f}" if a >= 1 else f"{a:.3f}"


def draw(def_path, png, run, d, macros, kinds, s):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch, Rectangle

    dbu = d.dbu
    x0, y0, x1, y1 = [v / dbu for v in d.die]
    cx0, cy0, cx1, cy1 = [v / dbu for v in s["core"]]
    W, H = x1 - x0, y1 - y0
    fig = plt.figure(figsize=(10, 10), dpi=100)
    margin = 0.095 * max(W, H)
    ax = fig.add_axes([0.0, 0.035, 0.69, 0.895])
    ax.set_xlim(x0 - margin, x1 + margin)
    ax.set_ylim(y0 - margin, y1 + margin)
    ax.set_aspect("equal")
    ax.axis("off")
    draw_block(ax, d, macros, kinds, full=True)
    ax.add_patch(Rectangle((x0, y0), W, H, fill=False, ec="black", lw=1.2, zorder=6))
    ax.add_patch(Rectangle((cx0, cy0), cx1 - cx0, cy1 - cy0, fill=False, ec="#d00000", lw=0.8,
                           ls="--", zorder=6))
    # every 20th row named inside the die's west margin
    for i, (name, _, rx, ry, orient, *_r) in enumerate(sorted(d.rows, key=lambda r: r[3])):
        if i % 20 == 0:
            ax.text(cx0 - 0.1, ry / dbu + 0.135, f"{name} {orient}", fontsize=3.6, ha="right",
                    va="center", color="#404040", zorder=7)
    # the vertical stripes named at the top, one label a group less than 1 um wide (a VSS/VDD
    # pair sits 0.29 um apart), the nets in x order
    stripes = sorted((pts[0][0] / dbu, max(p[1] for p in pts) / dbu, net, layer)
                     for net, layer, width, shape, pts in d.swires
                     if shape == "STRIPE" and width / dbu >= 0.05 and pts[0][0] == pts[-1][0])
    groups = []
    for st in stripes:
        if groups and st[0] - groups[-1][-1][0] < 1.0 and st[3] == groups[-1][-1][3]:
            groups[-1].append(st)
        else:
            groups.append([st])
    for g in groups:
        ax.text(sum(t[0] for t in g) / len(g), max(t[1] for t in g) + 0.15,
                "/".join(t[2] for t in g) + "\n" + g[0][3], fontsize=4.3, ha="center",
                va="bottom", color="#6a5000", zorder=7)
    # ports: markers on the edge, names spread along each side with leader lines
    sig = [p for p in d.pins if p["x"] is not None and p["use"] not in ("POWER", "GROUND")]
    sides = defaultdict(list)
    for p in sig:
        sides[pin_side(d, p)].append(p)
    gap = 0.0105 * (W + 2 * margin)
    off = 0.018 * (W + 2 * margin)
    for side, ps in sides.items():
        horiz = side in ("N", "S")
        ps.sort(key=lambda p: p["x"] if horiz else p["y"])
        pos = [(p["x"] if horiz else p["y"]) / dbu for p in ps]
        lo, hi = (x0 - margin * 0.6, x1 + margin * 0.6) if horiz else (y0 - margin * 0.6, y1 + margin * 0.6)
        lab = spread(pos, gap, lo, hi)
        for p, q, l in zip(ps, pos, lab):
            inp = p["dir"].upper().startswith("IN")
            c = "#006400" if inp else "#b00000"
            marker = {("W", True): ">", ("W", False): "<", ("E", True): "<", ("E", False): ">",
                      ("S", True): "^", ("S", False): "v", ("N", True): "v", ("N", False): "^"}[(side, inp)]
            if horiz:
                ey = y0 if side == "S" else y1
                sgn = -1 if side == "S" else 1
                ax.plot([q], [ey], marker=marker, ms=3.2, color=c, mew=0, zorder=8)
                ax.plot([q, q, l], [ey + sgn * 0.25, ey + sgn * off * 0.6, ey + sgn * off],
                        color="#808080", lw=0.3, zorder=7)
                ax.text(l, ey + sgn * (off + 0.1), p["name"], rotation=90, fontsize=4.3, color=c,
                        ha="center", va="top" if side == "S" else "bottom", zorder=8)
            else:
                ex = x0 if side == "W" else x1
                sgn = -1 if side == "W" else 1
                ax.plot([ex], [q], marker=marker, ms=3.2, color=c, mew=0, zorder=8)
                ax.plot([ex + sgn * 0.25, ex + sgn * off * 0.6, ex + sgn * off], [q, q, l],
                        color="#808080", lw=0.3, zorder=7)
                ax.text(ex + sgn * (off + 0.1), l, p["name"], fontsize=4.3, color=c,
                        ha="left" if side == "E" else "right", va="center", zorder=8)
    # scale bar
    ax.plot([x0, x0 + 5], [y0 - margin * 0.9] * 2, color="black", lw=1.5)
    ax.text(x0 + 2.5, y0 - margin * 0.85, "5 um", fontsize=6, ha="center", va="bottom")

    # the inset: a 4 um square (at most the die) at the core's south-west corner
    z = min(4.0, W, H)
    zx0, zy0 = max(x0, cx0 - 0.15 * z), max(y0, cy0 - 0.1 * z)
    ins = fig.add_axes([0.715, 0.075, 0.275, 0.275])
    ins.set_xlim(zx0, zx0 + z)
    ins.set_ylim(zy0, zy0 + z)
    ins.set_aspect("equal")
    ins.set_xticks([])
    ins.set_yticks([])
    draw_block(ins, d, macros, kinds, full=False, lw_scale=2.0)
    ins.add_patch(Rectangle((cx0, cy0), cx1 - cx0, cy1 - cy0, fill=False, ec="#d00000", lw=1.0,
                            ls="--", zorder=6))
    ins.set_title(f"inset: {z:g} x {z:g} um at the core's south-west corner\n(x {zx0:.2f} to "
                  f"{zx0 + z:.2f} um, y {zy0:.2f} to {zy0 + z:.2f} um), the vias drawn", fontsize=6.5)
    ax.add_patch(Rectangle((zx0, zy0), z, z, fill=False, ec="black", lw=0.8, zorder=9))
    ax.text(zx0 + z * 1.02, zy0 + z * 1.02, "inset", fontsize=5, zorder=9)

    # legend
    handles = []
    for k, text, c in KINDS:
        n = s["count"].get(k, 0)
        handles.append(Patch(fc=c, ec="#505050", lw=0.4,
                             label=f"{text}: {n}, {um2(s['area'].get(k, 0.0))} um2"))
    layers = Counter((l, sh) for _, l, w, sh, _ in d.swires if w > 0)
    for (layer, shape), n in sorted(layers.items()):
        what = "rails (followpin)" if shape == "FOLLOWPIN" else "stripes"
        if shape == "FOLLOWPIN":
            h = Line2D([], [], color=LAYER_COLOUR.get(layer, "k"), lw=1.5, label=f"{layer} {what}: {n}")
        else:
            h = Patch(fc=LAYER_COLOUR.get(layer, "k"), alpha=0.45, ec=LAYER_COLOUR.get(layer, "k"),
                      label=f"{layer} {what}: {n}")
        handles.append(h)
    handles.append(Line2D([], [], color="k", lw=0.8, label="VDD solid / unhatched"))
    handles.append(Line2D([], [], color="k", lw=0.8, ls=(0, (2, 2)), label="VSS dotted / hatched"))
    nv1 = sum(1 for _, v, *_r in d.svias if any(l.upper() == "V1" for l in via_layers(d, v)))
    nstack = len({(x, y) for _, v, x, y in d.svias
                  if not any(l.upper() == "V1" for l in via_layers(d, v))})
    handles.append(Line2D([], [], ls="none", marker="s", ms=2.5, color="#202020",
                          label=f"V1 cuts, M1 to M2 rail (inset): {nv1} arrays"))
    handles.append(Line2D([], [], ls="none", marker="s", ms=5, mfc="none", mec="k",
                          label=f"via stacks, rail to stripe (inset): {nstack}"))
    nin = sum(1 for p in sig if p["dir"].upper().startswith("IN"))
    handles.append(Line2D([], [], ls="none", marker=">", ms=5, color="#006400",
                          label=f"input ports: {nin}"))
    handles.append(Line2D([], [], ls="none", marker=">", ms=5, color="#b00000",
                          label=f"output ports: {len(sig) - nin}"))
    handles.append(Line2D([], [], color="black", lw=1.2, label=f"die {W:.2f} x {H:.2f} um"))
    handles.append(Line2D([], [], color="#d00000", lw=0.8, ls="--",
                          label=f"core (rows) {cx1 - cx0:.2f} x {cy1 - cy0:.2f} um"))
    handles.append(Line2D([], [], color="#9a9a9a", lw=0.8, label=f"row edges: {len(d.rows)} rows"))
    fig.legend(handles=handles, loc="upper left", bbox_to_anchor=(0.705, 0.925), fontsize=6.3,
               frameon=False, handlelength=1.6, borderaxespad=0.0, labelspacing=0.55)

    fig.suptitle(f"{d.design or 'block'}, routed: die {W:.2f} x {H:.2f} um, utilisation "
                 f"{100 * s['util']:.1f} % ({um2(s['cell_area'])} um2 of cells in "
                 f"{um2(s['row_area'])} um2 of rows; fillers and decaps not counted)",
                 fontsize=10, y=0.975)
    sides_txt = ", ".join(f"{k} {len(v)}" for k, v in sorted(sides.items()))
    fig.text(0.5, 0.945, f"{sum(s['count'].values())} cells, {len(sig)} signal ports ({sides_txt}); "
             f"power and ground on the M5 stripes", fontsize=7.5, ha="center")
    fig.text(0.01, 0.012, f"run: {run}\nfrom {def_path} (tools/plot_flow.py)", fontsize=7,
             ha="left", va="bottom")
    # an adaptive palette of 128 colours keeps the PNG small (the figure has few colours)
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(256, method=Image.Quantize.FASTOCTREE).save(png, optimize=True)
    return sides


def main(argv=None):
    ap = argparse.ArgumentParser(description="floorplan picture of a routed DEF")
    ap.add_argument("def_path", metavar="DEF")
    ap.add_argument("png", metavar="PNG")
    ap.add_argument("run", metavar="RUN", help="the run the DEF comes from (commit, date)")
    ap.add_argument("--lef", action="append", help="cell LEF (default: the kit's, from FLOW_HOME)")
    a = ap.parse_args(argv)
    try:
        lefs = a.lef
        if not lefs:
            fh = os.environ.get("FLOW_HOME")
            if not fh:
                raise FlowPlotError("FLOW_HOME is not set (the OpenROAD flow's folder, for the kit's "
                                    "cell LEF), and no --lef given")
            lefs = [os.path.join(fh, KIT_LEF)]
        if not a.run.strip():
            raise FlowPlotError("the run label is empty (name the commit and date)")
        d, macros, kinds, s = load(a.def_path, lefs)
        os.makedirs(os.path.dirname(os.path.abspath(a.png)), exist_ok=True)
        sides = draw(a.def_path, a.png, a.run, d, macros, kinds, s)
    except FlowPlotError as e:
        print(f"plot_flow: error: {e}", file=sys.stderr)
        return 1
    dbu = d.dbu
    print(f"plot_flow: {d.design}: die {s['die_w']:.3f} x {s['die_h']:.3f} um, core "
          f"{(s['core'][2] - s['core'][0]) / dbu:.3f} x {(s['core'][3] - s['core'][1]) / dbu:.3f} um, "
          f"{len(d.rows)} rows")
    for k, text, _ in KINDS:
        print(f"plot_flow: {k:7s} {s['count'].get(k, 0):6d} cells {s['area'].get(k, 0.0):8.2f} um2  ({text})")
    print(f"plot_flow: utilisation {100 * s['util']:.2f} % ({s['cell_area']:.2f} um2 of cells but "
          f"fillers and decaps, in {s['row_area']:.2f} um2 of rows)")
    layers = Counter((n, l, sh) for n, l, w, sh, _ in d.swires if w > 0)
    print("plot_flow: grid: " + (", ".join(f"{n} {l} {sh.lower() or 'wire'} {c}"
                                           for (n, l, sh), c in sorted(layers.items())) or "none"))
    vias = Counter("+".join(via_layers(d, v)) for _, v, *_r in d.svias)
    print("plot_flow: grid vias: " + (", ".join(f"{k} {c}" for k, c in sorted(vias.items())) or "none"))
    print("plot_flow: ports: " + (", ".join(f"{k} {len(v)}" for k, v in sorted(sides.items())) or "none"))
    print(f"plot_flow: wrote {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
