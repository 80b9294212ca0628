"""Generator of rtl/band_table.svh: the pump code by band and by the band search's final count.

The loop's bandwidth and peaking go with the product Icp x Kvco (model/loop.py), Icp = I_unit
(1 + code), I_unit = ibias / 4, and Kvco the band's LOCAL slope at the control voltage where the
loop settles. Where that is depends on the count: the search (model/search.py, the logic as built)
counts each band at the preset v_pre that vc_pre holds, and picks, of the two bands that bracket
M = BAND_COUNT_CYCLES counts, the one whose whole count n (floor or ceil of M f_band / (N f_ref))
lies nearer M. A band chosen with n above M runs faster at the preset than 8 f_ref, so the loop
settles below the preset; n below M, above it. The bands' tuning curves bend (the slope falls
towards the window's top), so one code a band leaves the loop's bandwidth spread over the band's
ends. The logic therefore takes the code from one of three columns by the count:

    n >= ICP_N_FAST   BAND_ICP_FAST[b]   (vc well below the preset)
    n <= ICP_N_SLOW   BAND_ICP_SLOW[b]   (vc well above it)
    otherwise         BAND_ICP[b]        (the register table's reset value; near the preset)

The closed form that chooses them, per corner (tt, ss, ff) and wire load (cwire 0.15 fF as
specified; with --doubled, 0.30 fF too, each load's cases added to the same cells):
    tuning     the vco bench's tuning at that corner and load (vco_tuning.csv; a dense run:
               VCO_LEVELS; the doubled load: signoff sim ... --at cwire=3e-16);
    v_pre      the preset vc_pre holds at that corner (benches/vc_pre_check.tcl's vhold_v: a DC
               level, the same at both wire loads);
    targets    f = 3.5-4.5 GHz on a 1 MHz grid, plus, for every band b and whole k, the targets
               where band b's count changes (f = M f_b(v_pre) / k, and 1e-9 either side), each
               with f_ref = f / 8;
    outcomes   every (band, n) the search can end with (search.outcomes: each trial floor or ceil);
    lock vc    the band's tuning curve solved for f (linear between the tuning points); a lock vc
               outside the curve's span (0.20-0.45 V) is a miss of its own (no code mends it);
    gain       the local slope there (local_slope: the derivative of the least-squares quadratic
               through the 5 tuning points nearest vc), times 0.97, 1 and 1.03 (robustness);
    filter     R1 6k, C1 30p, C2 1.8p times the corner's rscale/cscale (tt 1.0/1.0, ss 1.2/1.1,
               ff 0.8/0.9), and the four extremes of the spread, R1 x 0.8/1.2 and C x 0.9/1.1,
               which replace the corner's scales (as the model bench takes them);
    figures    loop.bandwidth_peaking (N = 8) of each case;
    margin     least of (bw - 6 MHz)/6 MHz, (15 MHz - bw)/15 MHz, (2 dB - peaking)/2 dB.
The table: for each pair of bounds (ICP_N_SLOW < ICP_N_FAST, counts 56 to 72), each band's code in
each column is the code of the largest least margin over the cases that land in that cell; the
bounds are those whose cells' margins, sorted, are greatest in order (the least first). A cell
that no case reaches takes its band's middle code (or, if the band has no case in the middle, the
nearest column's); a band that no case reaches (used at no corner) takes, in every column, the code
whose product at tt's preset and local slope is nearest in ratio to the filter's design product
30 uA x 2 GHz/V (best_code, the rule of the single-column table).

Figures are read off a log grid of the product (400 points, 2e3 to 2e6 A Hz/V, loop.bandwidth_peaking
at each, linear in log-log between them); the worst cases are computed again directly.

    .venv/bin/python -m model.band_table TT_CSV SS_CSV FF_CSV --vpre VTT,VSS,VFF [--out OUT]
        [--doubled TT2_CSV SS2_CSV FF2_CSV] [--run "WHICH RUN"] [--vpre-run "WHICH RUN"] [--check TABLE]
        (OUT default rtl/band_table.svh; --check TABLE writes nothing and prints TABLE's closed-form
        figures and worst cases, e.g. the table before; WHICH RUN: command, corners, date, commit)
"""
import bisect
import math
import sys

import numpy as np

from . import loop, search, tuning

DESIGN_PRODUCT = 30e-6 * 2e9                  # A x Hz/V
CORNERS = ("tt", "ss", "ff")
IBIAS_A = (14.96e-6, 11.91e-6, 20.05e-6)      # tt, ss, ff
OWN_SCALE = ((1.0, 1.0), (1.2, 1.1), (0.8, 0.9))   # rscale, cscale of tt, ss, ff
SPREAD = ((0.8, 0.9), (0.8, 1.1), (1.2, 0.9), (1.2, 1.1))   # rscale, cscale
GAINS = (0.97, 1.0, 1.03)
R1_OHM, C1_F, C2_F = 6e3, 30e-12, 1.8e-12
N_DIV = 8
M_COUNT = 64
F_LO, F_HI = 3.5e9, 4.5e9
BW_MIN, BW_MAX, PK_MAX = 6e6, 15e6, 2.0
BOUND_RANGE = range(56, 73)


# ---- the rule of the single-column table (kept: the code of a band no case reaches)
def log_ratio(i_unit, code, kvco_hz, product=DESIGN_PRODUCT):
    if not (kvco_hz > 0 and math.isfinite(kvco_hz)):
        raise ValueError(f"band_table: gain {kvco_hz} is not positive")
    return abs(math.log(i_unit * (1 + code) * kvco_hz / product))


def best_code(kvcos_and_units, product=DESIGN_PRODUCT):
    """The code with the least worst |log ratio| over [(kvco_hz, i_unit), ...]."""
    if not kvcos_and_units:
        raise ValueError("band_table: no corner to choose a code for")
    return min(range(16), key=lambda c: (max(log_ratio(i, c, k, product) for k, i in kvcos_and_units), c))


def used_bands(f_mid):
    """{band: True/False} from the bands' frequencies at VC_MID (Hz), a list of 16 (the
    single-column table's rule of use: the band's cell between its neighbours' midpoints)."""
    out = {}
    for b in range(16):
        lo = 0.5 * (f_mid[b] + f_mid[b + 1]) if b < 15 else 0.0
        hi = 0.5 * (f_mid[b] + f_mid[b - 1]) if b > 0 else math.inf
        out[b] = min(hi, F_HI) > max(lo, F_LO)
    return out


# ---- tuning: the lock point and its local slope
def local_slope(points, vc, npts=5):
    """Oscillator gain (Hz/V) at vc: the derivative at vc of the least-squares quadratic through
    the npts tuning points nearest vc (a band's points [(vc, f_hz), ...] sorted by vc)."""
    if len(points) < 3:
        raise ValueError(f"band_table: {len(points)} tuning points, fewer than 3")
    vs = [p[0] for p in points]
    if not (vs[0] - 1e-9 <= vc <= vs[-1] + 1e-9):
        raise ValueError(f"band_table: vc {vc} outside the tuning's {vs[0]}..{vs[-1]} V")
    k = min(npts, len(points))
    near = sorted(range(len(points)), key=lambda i: (abs(vs[i] - vc), i))[:k]
    x = np.array([vs[i] - vc for i in near])
    y = np.array([points[i][1] for i in near])
    deg = 2 if k >= 3 else 1
    coef = np.polyfit(x, y, deg)
    return float(coef[-2])


def vc_of(points, f):
    """The vc (V) at which a band runs at f (linear between its points), or None outside its span."""
    fs = [p[1] for p in points]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) - 1e-3 <= f <= max(f0, f1) + 1e-3 and f1 != f0:
            return v0 + (v1 - v0) * (f - f0) / (f1 - f0)
    if fs and abs(f - fs[0]) <= 1e-3:
        return points[0][0]
    return None


def targets(f_pre, m=M_COUNT, step=1e6):
    """Target frequencies (Hz): the grid over 3.5-4.5 GHz and the points where a band's count
    changes (M f_b / k) with 1e-9 either side, sorted."""
    out = set(F_LO + step * i for i in range(int(round((F_HI - F_LO) / step)) + 1))
    for fb in f_pre:
        for k in range(1, 4 * m):
            f = m * fb / k
            for e in (-1e-9, 0.0, 1e-9):
                g = f * (1 + e)
                if F_LO <= g <= F_HI:
                    out.add(g)
    return sorted(out)


def conditions(curves_by_corner, doubled=None):
    """[(name, ci, curves)]: each corner at the specified wire load, then (doubled: {corner:
    curves} at 0.30 fF) each corner at the doubled load, named "<corner>/2w"."""
    out = [(corner, ci, curves_by_corner[corner]) for ci, corner in enumerate(CORNERS)]
    if doubled:
        out += [(corner + "/2w", ci, doubled[corner]) for ci, corner in enumerate(CORNERS)]
    return out


def cases(curves_by_corner, vpre, m=M_COUNT, tol=5, step=1e6, doubled=None):
    """Every case of the closed form: a dict per (condition, target, outcome) with corner (the
    condition's name: tt, ss, ff, or tt/2w... at the doubled wire load), ci, f, band, n, fail,
    vc (None: outside the band's span), kvco (Hz/V at vc), i_unit (A)."""
    out = []
    for corner, ci, curves in conditions(curves_by_corner, doubled):
        f_pre = [tuning.f_at(curves[b], vpre[ci]) for b in range(16)]
        for f in targets(f_pre, m, step):
            for band, n, flag in search.outcomes(f_pre, f / N_DIV, m, tol):
                vc = vc_of(curves[band], f)
                k = local_slope(curves[band], vc) if vc is not None else None
                out.append(dict(corner=corner, ci=ci, f=f, band=band, n=n, fail=flag, vc=vc,
                                kvco=k, i_unit=IBIAS_A[ci] / 4.0))
    return out


# ---- the loop's figures over the product
def filters(ci):
    """The corner's own filter and the four extremes of the spread, which replace the corner's
    rscale and cscale (as the model bench takes them): [(r1, c1, c2, rscale, cscale), ...]."""
    return [(R1_OHM * r, C1_F * c, C2_F * c, r, c) for r, c in (OWN_SCALE[ci],) + SPREAD]


class Figures:
    """bw (Hz) and peaking (dB) of each corner's filters over the product Icp x Kvco (A Hz/V),
    read off a log grid (linear in log-log between its points)."""

    def __init__(self, lo=2e3, hi=2e6, points=400):
        self.lp = np.linspace(math.log(lo), math.log(hi), points)
        self.lo, self.hi = lo, hi
        self.grid = {}
        for ci in range(3):
            for fi, (r1, c1, c2, _, _) in enumerate(filters(ci)):
                bw, pk = [], []
                for p in np.exp(self.lp):
                    b, k = loop.bandwidth_peaking(p, 1.0, r1, c1, c2, N_DIV)
                    bw.append(math.log(b))
                    pk.append(k)
                self.grid[ci, fi] = (np.array(bw), np.array(pk))

    def at(self, ci, fi, product):
        product = np.asarray(product, dtype=float)
        if np.any(product < self.lo) or np.any(product > self.hi):
            raise ValueError(f"band_table: a product outside the grid {self.lo:g}..{self.hi:g}")
        lp = np.log(product)
        bw, pk = self.grid[ci, fi]
        return np.exp(np.interp(lp, self.lp, bw)), np.interp(lp, self.lp, pk)


def margin_of(bw, pk):
    """The three margins (fractions of their limits) and the least of them, elementwise."""
    a = (np.asarray(bw) - BW_MIN) / BW_MIN
    b = (BW_MAX - np.asarray(bw)) / BW_MAX
    c = (PK_MAX - np.asarray(pk)) / PK_MAX
    return np.minimum(np.minimum(a, b), c)


def code_margins(cs, figs):
    """Array [case, code]: each case's least margin over gains and filters at each code
    (-inf for a case whose lock vc is outside its band's span)."""
    out = np.full((len(cs), 16), -np.inf)
    codes = np.arange(16)
    for ci in range(3):
        idx = [i for i, c in enumerate(cs) if c["ci"] == ci and c["vc"] is not None]
        if not idx:
            continue
        k = np.array([cs[i]["kvco"] for i in idx])
        iu = IBIAS_A[ci] / 4.0
        worst = np.full((len(idx), 16), np.inf)
        for g in GAINS:
            prod = iu * (1 + codes)[None, :] * (g * k)[:, None]
            for fi in range(len(SPREAD) + 1):
                bw, pk = figs.at(ci, fi, prod)
                worst = np.minimum(worst, margin_of(bw, pk))
        out[idx, :] = worst
    return out


def choose(cs, cm, fallback, bounds=BOUND_RANGE):
    """(Table, cell margins) of the largest sorted cell margins over the pairs of bounds.
    cm: code_margins(cs); fallback: {band: code} for bands that no case reaches."""
    bands_n = {}
    for i, c in enumerate(cs):
        bands_n.setdefault((c["band"], c["n"]), []).append(i)
    # least margin by (band, n, code)
    mbn = {key: cm[idx, :].min(axis=0) for key, idx in bands_n.items()}
    best = None
    for n_slow in bounds:
        for n_fast in bounds:
            if n_fast <= n_slow:
                continue
            t = search.Table([0] * 16, [0] * 16, [0] * 16, n_fast, n_slow)
            cols = {"fast": [None] * 16, "mid": [None] * 16, "slow": [None] * 16}
            cellm = {}
            for b in range(16):
                for col in cols:
                    ms = [v for (bb, n), v in mbn.items() if bb == b and t.column(n) == col]
                    if not ms:
                        continue
                    m = np.min(np.array(ms), axis=0)
                    code = int(np.argmax(m))            # ties: the smaller code
                    cols[col][b] = code
                    cellm[b, col] = float(m[code])
            key = sorted(cellm.values())
            if best is None or key > best[0]:
                best = (key, n_fast, n_slow, cols, cellm)
    _, n_fast, n_slow, cols, cellm = best
    for b in range(16):
        have = [cols[c][b] for c in ("mid", "fast", "slow") if cols[c][b] is not None]
        if not have:
            for c in cols:
                cols[c][b] = fallback[b]
            continue
        if cols["mid"][b] is None:
            cols["mid"][b] = cols["fast"][b] if cols["fast"][b] is not None else cols["slow"][b]
        for c in ("fast", "slow"):
            if cols[c][b] is None:
                cols[c][b] = cols["mid"][b]
    return search.Table(cols["mid"], cols["fast"], cols["slow"], n_fast, n_slow), cellm


def fallback_codes(curves_by_corner, vpre):
    curves = curves_by_corner["tt"]
    out = {}
    for b in range(16):
        k = local_slope(curves[b], vpre[0])
        out[b] = best_code([(k, IBIAS_A[0] / 4.0)])
    return out


def evaluate_grid(cs, table, figs):
    rows = []
    bad = []
    for c in cs:
        if c["vc"] is None:
            bad.append(c)
            continue
        code = table.code(c["band"], c["n"])
        for g in GAINS:
            p = c["i_unit"] * (1 + code) * c["kvco"] * g
            for fi, (_, _, _, r, cc) in enumerate(filters(c["ci"])):
                bw, pk = figs.at(c["ci"], fi, p)
                rows.append(dict(c, code=code, gain=g, product=p, rspread=r, cspread=cc, fi=fi,
                                 bw=float(bw), pk=float(pk), margin=float(margin_of(bw, pk))))
    if not rows:
        raise ValueError("band_table: no case to evaluate")
    return dict(bw_min=min(rows, key=lambda r: r["bw"]), bw_max=max(rows, key=lambda r: r["bw"]),
                peaking=max(rows, key=lambda r: r["pk"]), margin=min(rows, key=lambda r: r["margin"]),
                out_of_span=bad, n=len(rows))


def redo(row):
    """A worst case's bandwidth and peaking computed directly (loop.bandwidth_peaking)."""
    r1, c1, c2, _, _ = filters(row["ci"])[row["fi"]]
    return loop.bandwidth_peaking(row["product"], 1.0, r1, c1, c2, N_DIV)


def describe(row):
    return (f"{row['corner']}, {row['f'] / 1e9:.4f} GHz, band {row['band']}, count {row['n']}, code {row['code']}, "
            f"vc {row['vc']:.3f} V, slope {row['kvco'] / 1e9:.3f} GHz/V x {row['gain']:.2f}, "
            f"R1 x {row['rspread']:.2f}, C x {row['cspread']:.2f}")


def summary(ev):
    """Lines: the three figures (computed directly) with their worst cases, and the least margin."""
    lines = []
    bw0, _ = redo(ev["bw_min"])
    bw1, _ = redo(ev["bw_max"])
    _, pk = redo(ev["peaking"])
    lines.append(f"bw_min_mhz = {bw0 / 1e6:.3f}   ({describe(ev['bw_min'])})")
    lines.append(f"bw_max_mhz = {bw1 / 1e6:.3f}   ({describe(ev['bw_max'])})")
    lines.append(f"peaking_db = {pk:.3f}   ({describe(ev['peaking'])})")
    m = min((bw0 - BW_MIN) / BW_MIN, (BW_MAX - bw1) / BW_MAX, (PK_MAX - pk) / PK_MAX)
    lines.append(f"least_margin_pct = {100 * m:.2f}")
    lines.append(f"out_of_span = {len(ev['out_of_span'])}")
    return lines, m


def render(table, cs, figs, command, run="", vpre_run="", vpre=None, ev_lines=(), run2=""):
    arr = lambda col: ", ".join(f"4'd{c}" for c in col)
    lines = [
        "// Generated by model/band_table.py; do not edit. Command:",
        f"//   {command}",
        "// TT_CSV, SS_CSV, FF_CSV: the vco bench's tuning (vco_tuning.csv) at tt, ss and ff, of the run",
        "//   " + (run or "(no run named: --run)"),
    ] + ([
        "// TT2_CSV, SS2_CSV, FF2_CSV: the same at the doubled wire load (cwire 0.30 fF), of the run",
        "//   " + (run2 or "(no run named: --run2)"),
    ] if run2 else []) + [
        "// v_pre (the preset vc_pre holds while the search counts) " +
        " / ".join(f"{v:.4f}" for v in vpre) + " V at tt / ss / ff, of the run",
        "//   " + (vpre_run or "(no run named: --vpre-run)"),
        "// The pump code (Icp = ibias/4 x (1 + code); ibias 14.96 / 11.91 / 20.05 uA at tt / ss / ff) by",
        "// band b3:0 and by the band search's final count n of the chosen band: n >= ICP_N_FAST the",
        "// column BAND_ICP_FAST (the loop settles well below the preset), n <= ICP_N_SLOW BAND_ICP_SLOW",
        "// (well above it), otherwise BAND_ICP (the register table's reset values). Each cell's code",
        "// has the largest least margin of bandwidth (6-15 MHz) and peaking (2 dB) over every outcome",
        "// of the search (model/search.py) that lands in it for 3.5-4.5 GHz at each corner's preset",
        "// (and wire load: a corner name with /2w is its doubled load's case),",
        "// with the local slope where it locks x 0.97 / 1 / 1.03 and the corner's filter alone and at",
        "// R1 x 0.8/1.2, C x 0.9/1.1 (model/band_table.py's header has the rule).",
        "// Per band and column: code; lock vc and Icp x Kvco / (30 uA x 2 GHz/V) over the cases in it",
        "// (at gain x 1), with their corners and loads; the cell's least margin in %. '-': no case.",
    ]
    cell = {}
    for c in cs:
        if c["vc"] is None:
            continue
        col = table.column(c["n"])
        code = table.code(c["band"], c["n"])
        r = c["i_unit"] * (1 + code) * c["kvco"] / DESIGN_PRODUCT
        cell.setdefault((c["band"], col), []).append((c["vc"], r, c["corner"]))
    cm = code_margins([c for c in cs if c["vc"] is not None], figs)
    good = [c for c in cs if c["vc"] is not None]
    cellm = {}
    for i, c in enumerate(good):
        key = (c["band"], table.column(c["n"]))
        v = cm[i, table.code(c["band"], c["n"])]
        cellm[key] = min(cellm.get(key, math.inf), v)
    lines.append("//   band  column  code  vc (V)         product / design  margin %  corners")
    for b in range(16):
        for col, arrname in (("fast", table.fast), ("mid", table.mid), ("slow", table.slow)):
            code = arrname[b]
            got = cell.get((b, col))
            if not got:
                lines.append(f"//   {b:4d}  {col:6s}  {code:4d}  -")
                continue
            v = [g[0] for g in got]
            r = [g[1] for g in got]
            names = sorted({g[2] for g in got}, key=lambda n: (n.endswith("/2w"), CORNERS.index(n.split("/")[0])))
            crn = ",".join(names)
            lines.append(f"//   {b:4d}  {col:6s}  {code:4d}  {min(v):.3f}-{max(v):.3f}    "
                         f"{min(r):.3f}-{max(r):.3f}       {100 * cellm[b, col]:6.1f}    {crn}")
    lines.append("// Closed-form figures of this table (worst over corners, targets, outcomes, gains, filters):")
    lines += [f"//   {l}" for l in ev_lines]
    lines += [
        f"localparam int ICP_N_FAST = {table.n_fast};   // count >= this: column BAND_ICP_FAST",
        f"localparam int ICP_N_SLOW = {table.n_slow};   // count <= this: column BAND_ICP_SLOW; otherwise BAND_ICP",
        f"localparam logic [3:0] BAND_ICP_FAST [16] = '{{{arr(table.fast)}}};",
        f"localparam logic [3:0] BAND_ICP [16] = '{{{arr(table.mid)}}};",
        f"localparam logic [3:0] BAND_ICP_SLOW [16] = '{{{arr(table.slow)}}};",
    ]
    return "\n".join(lines) + "\n"


def parse_vpre(text):
    try:
        v = [float(x) for x in text.split(",")]
    except ValueError:
        raise ValueError(f"band_table: --vpre {text!r} is not three numbers")
    if len(v) != 3 or not all(0.2 <= x <= 0.45 for x in v):
        raise ValueError(f"band_table: --vpre {text!r}: three presets in 0.20..0.45 V (tt, ss, ff)")
    return v


def main(argv=None):
    import argparse
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="model.band_table")
    ap.add_argument("tuning", nargs=3, help="vco_tuning.csv at tt, ss, ff")
    ap.add_argument("--doubled", nargs=3, default=None, metavar=("TT2_CSV", "SS2_CSV", "FF2_CSV"),
                    help="vco_tuning.csv at tt, ss, ff with the wire doubled (cwire 0.30 fF)")
    ap.add_argument("--run2", default="", help="the doubled load's tuning run (command, date, commit)")
    ap.add_argument("--vpre", required=True, help="the presets at tt, ss, ff (V), e.g. 0.325,0.310,0.337")
    ap.add_argument("--out", default="rtl/band_table.svh")
    ap.add_argument("--run", default="")
    ap.add_argument("--vpre-run", default="")
    ap.add_argument("--check", default="", help="print this table's closed-form figures; write nothing")
    ap.add_argument("--step", type=float, default=1e6, help="the targets' grid step (Hz)")
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    try:
        vpre = parse_vpre(a.vpre)
        curves = {corner: tuning.read_tuning(p) for corner, p in zip(CORNERS, a.tuning)}
        doubled = ({corner: tuning.read_tuning(p) for corner, p in zip(CORNERS, a.doubled)}
                   if a.doubled else None)
        cs = cases(curves, vpre, step=a.step, doubled=doubled)
        figs = Figures()
        if a.check:
            t = search.read_table(a.check)
            lines, _ = summary(evaluate_grid(cs, t, figs))
            print("\n".join(lines))
            return 0
        good = [c for c in cs if c["vc"] is not None]
        t, _ = choose(good, code_margins(good, figs), fallback_codes(curves, vpre))
        lines, _ = summary(evaluate_grid(cs, t, figs))
    except ValueError as e:
        print(str(e), file=sys.stderr)
        return 1
    cmd = (".venv/bin/python -m model.band_table TT_CSV SS_CSV FF_CSV --vpre " + a.vpre +
           (" --doubled TT2_CSV SS2_CSV FF2_CSV" if a.doubled else "") +
           (f" --out {a.out}" if a.out != "rtl/band_table.svh" else ""))
    with open(a.out, "w") as fh:
        fh.write(render(t, cs, figs, cmd, a.run, a.vpre_run, vpre, lines, (a.run2 or "(no run named: --run2)") if a.doubled else ""))
    print("\n".join(lines))
    print(f"band_table: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
