"""The model bench's Python stage (benches/model.tcl runs it from the project's root):

  python -m model.bench next-band KVCO_CSV PRESET_CSV       the next band to measure, or done
  python -m model.bench extend KVCO_CSV PRESET_CSV          the levels to add to each band used, or done
  python -m model.bench lock-point KVCO_CSV PRESET_CSV F_HZ the search's band at F_HZ, its count, vc, code
  python -m model.bench pump-points KVCO_CSV PRESET_CSV F_HZ
                                                            every search case's (code, lock vc), and the lock
                                                            case's at F_HZ: `pump CODE VC` lines
  python -m model.bench isf-points DIR VDD N T0 [TAG]       the cycle's bias points from the ISF run (TAG 0: its unkicked start)
  python -m model.bench figures DIR --corner C ...          the model's figures (printed as name = number)

preset.csv: v_pre, the control voltage at which vc_pre holds the filter's node with pre high at the
corner (the bench's DC operating point). kvco.csv: band,vc,f_hz, each band at v_pre and on a grid of
1/30 V about it (v_pre + k / 30 V), as far as the band is used. The band search as built
(model/search.py, rtl/band_search.sv) counts every band at v_pre: for a target f = 8 fref it ends
with one of the outcomes (band, count) that the trials' whole counts (floor or ceil) allow; the
loop then locks that band where its tuning f_b(vc) = f, and the band's oscillator gain there is its
local slope (local_slope: a least-squares quadratic through the four points about vc); the pump
code is the band table's (rtl/band_table.svh, search.read_table) for that band and count, and its
up and down currents those of the pump at that lock vc (pump_vc.csv): each case is taken with both
(loop_cases says why).
"""
import argparse
import csv
import datetime
import math
import os
import re
import sys

# one thread for the linear algebra: the pull-in's 4 x 4 matrix exponentials ran 70 times slower
# with the BLAS library's threads on a machine whose cores the simulations hold (2026-12-22)
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import numpy as np  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from . import isf, lock_time, loop, noise, search, tuning  # noqa: E402

F_LO, F_HI = 3.5e9, 4.5e9
F_STEP = 5e6                      # the targets' grid over F_LO-F_HI (plus where a count changes)
GRID_V = 1.0 / 30.0               # the tuning grid about the preset (V)
K_FIRST = (-2, -1, 0, 1, 2)       # every band's first levels: v_pre + k GRID_V
LEVEL_LO, LEVEL_HI = 0.15, 0.50   # no level outside these (V)
REF_DBC = -150.0                  # the reference's phase noise assumed: flat, dBc/Hz
SPREAD = [(0.8, 0.9), (0.8, 1.1), (1.2, 0.9), (1.2, 1.1)]


def fail(msg):
    raise ValueError(msg)


def read_csv(path, header, types):
    if not os.path.isfile(path):
        fail(f"bench: no file {path}")
    with open(path, newline="") as fh:
        rd = csv.reader(fh)
        head = next(rd, None)
        if head is None or [h.strip() for h in head] != header:
            fail(f"bench: {path}: header {head}, not {','.join(header)}")
        rows = []
        for i, r in enumerate(rd, start=2):
            if not r:
                continue
            if len(r) != len(header):
                fail(f"bench: {path}:{i}: {len(r)} fields, not {len(header)}")
            try:
                v = [t(c) for t, c in zip(types, r)]
            except ValueError:
                fail(f"bench: {path}:{i}: garbled row {r}")
            if any(isinstance(x, float) and not math.isfinite(x) for x in v):
                fail(f"bench: {path}:{i}: not a finite number in {r}")
            rows.append(v)
    if not rows:
        fail(f"bench: {path}: no rows")
    return rows


def read_preset(path):
    """The control voltage at which vc_pre holds the filter's node with pre high (V), from
    preset.csv (one row, v_pre)."""
    rows = read_csv(path, ["v_pre"], [float])
    if len(rows) != 1:
        fail(f"bench: {path}: {len(rows)} rows, not 1")
    v = rows[0][0]
    if not LEVEL_LO < v < LEVEL_HI:
        fail(f"bench: {path}: preset {v} V is out of {LEVEL_LO}-{LEVEL_HI} V")
    return v


def read_points(path):
    """kvco.csv: {band: [(vc, f_hz), ...] sorted by vc}: at least 3 points a band, f rising with vc at
    every step, bands contiguous."""
    pts = {}
    for b, vc, f in read_csv(path, ["band", "vc", "f_hz"], [int, float, float]):
        if not 0 <= b <= 15:
            fail(f"bench: {path}: band {b} is not 0..15")
        if f <= 0:
            fail(f"bench: {path}: band {b} frequency {f}")
        pts.setdefault(b, []).append((vc, f))
    for b, p in pts.items():
        p.sort()
        if len(p) < 3:
            fail(f"bench: {path}: band {b} has {len(p)} points, fewer than 3")
        for (v1, f1), (v2, f2) in zip(p, p[1:]):
            if v2 - v1 < 1e-6:
                fail(f"bench: {path}: band {b} has two points at vc {v1}")
            if f2 <= f1:
                fail(f"bench: {path}: band {b}: f does not rise from vc {v1} to {v2} ({f1} to {f2} Hz)")
    bs = sorted(pts)
    if bs != list(range(bs[0], bs[-1] + 1)):
        fail(f"bench: {path}: bands {bs} are not contiguous")
    return pts


def level(v_pre, k):
    """The k-th level of the tuning grid: v_pre + k / 30 V."""
    return round(v_pre + k * GRID_V, 6)


def local_slope(p, vc):
    """df/dvc (Hz/V) at vc of a band's tuning points p = [(vc, f), ...] sorted by vc: the slope at
    vc of the least-squares quadratic through the points of the interval that holds vc and one
    more on either side (4 points; 3 in a first or last interval). Raises for fewer than 3 points,
    vc outside the points, or a slope that is not positive."""
    if len(p) < 3:
        fail(f"bench: {len(p)} tuning points, fewer than 3: no local slope")
    v = np.array([a for a, _ in p], dtype=float)
    f = np.array([b for _, b in p], dtype=float)
    if not (v[0] - 1e-9 <= vc <= v[-1] + 1e-9):
        fail(f"bench: vc {vc} V lies outside the tuning points {v[0]}-{v[-1]} V")
    i = int(np.searchsorted(v, vc, side="right")) - 1
    i = min(max(i, 0), len(v) - 2)
    lo, hi = max(0, i - 1), min(len(v), i + 3)
    if hi - lo < 3:
        lo, hi = (0, 3) if lo == 0 else (len(v) - 3, len(v))
    c = np.polyfit(v[lo:hi] - vc, f[lo:hi], 2)
    s = float(c[1])
    if not (s > 0 and math.isfinite(s)):
        fail(f"bench: the local slope at vc {vc} V is {s} Hz/V: f does not rise there")
    return s


def f_at(p, vc):
    """f (Hz) at vc on the band's PCHIP interpolant (vc within the points)."""
    v = [a for a, _ in p]
    if not (v[0] - 1e-9 <= vc <= v[-1] + 1e-9):
        fail(f"bench: vc {vc} V lies outside the tuning points {v[0]}-{v[-1]} V")
    return float(PchipInterpolator(v, [b for _, b in p])(vc))


def vc_for(p, f):
    """The vc at which the band's PCHIP interpolant runs at f, or None where f lies outside the
    band's points (the interpolant rises, as read_points requires of the points)."""
    v = [a for a, _ in p]
    fs = [b for _, b in p]
    if not fs[0] <= f <= fs[-1]:
        return None
    pc = PchipInterpolator(v, fs)
    if f == fs[0]:
        return v[0]
    if f == fs[-1]:
        return v[-1]
    return float(brentq(lambda x: float(pc(x)) - f, v[0], v[-1], xtol=1e-9))


def presets(kv, v_pre):
    """{band: f at the preset} of the bands measured; each band must run slower than the one
    before it."""
    fp = {b: f_at(kv[b], v_pre) for b in kv}
    for b in sorted(fp)[1:]:
        if fp[b] >= fp[b - 1]:
            fail(f"bench: band {b} is not slower than band {b - 1} at the preset {v_pre} V")
    return fp


def next_band(kv, v_pre, m=64):
    """The next band to measure, or None: the fastest band measured must pass every trial for
    targets up to 4.5 GHz (f at the preset >= 4.5 GHz, or band 0) and the slowest fail every trial
    for targets down to 3.5 GHz (f at the preset <= (M - 1) / M x 3.5 GHz, so that even the count's
    ceiling stays under M; or band 15); then the search's bracket never holds a band not measured."""
    fp = presets(kv, v_pre)
    lo, hi = min(fp), max(fp)
    if not (lo == 0 or fp[lo] >= F_HI):
        return lo - 1
    if not (hi == 15 or fp[hi] <= F_LO * (m - 1) / m):
        return hi + 1
    return None


def fill16(fp):
    """The 16 bands' preset frequencies for search.outcomes: the bands measured as measured; a band
    not measured 10 % faster (or slower) a band than the fastest (slowest) measured, which only
    sets its trial's verdict (next_band's bounds make it pass or fail every target)."""
    lo, hi = min(fp), max(fp)
    return [fp[b] if b in fp else (fp[lo] * 1.1 ** (lo - b) if b < lo else fp[hi] / 1.1 ** (b - hi))
            for b in range(16)]


def targets(fp, m=64):
    """Targets 8 fref over 3.5-4.5 GHz: a 5 MHz grid, and either side (1e-9 in ratio) of every
    target at which a band's count m f_b / (8 fref) is a whole number (where an outcome changes)."""
    fs = set(float(x) for x in np.linspace(F_LO, F_HI, int(round((F_HI - F_LO) / F_STEP)) + 1))
    for f in fp.values():
        for n in range(1, 4 * m):
            ft = m * f / n
            if F_LO < ft < F_HI:
                fs.add(ft * (1 - 1e-9))
                fs.add(ft * (1 + 1e-9))
    return sorted(fs)


def search_cases(kv, v_pre, m=64, tol=5):
    """Every (target, band, count, fail) the band search as built (model/search.py) can end with at
    the targets of targets(), each with the band's lock vc (None where the band's points do not
    reach f) and, where it has one, the local slope there."""
    fp = presets(kv, v_pre)
    f16 = fill16(fp)
    out = []
    for f in targets(fp, m):
        for b, n, flag in search.outcomes(f16, f / search.N_DIV, m, tol):
            if b not in kv:
                fail(f"bench: the search picks band {b}, not measured, at {f / 1e9:.4f} GHz")
            vc = vc_for(kv[b], f)
            out.append(dict(f=f, band=b, count=n, fail=flag, vc=vc,
                            slope=None if vc is None else local_slope(kv[b], vc), f_pre=fp[b]))
    return out


def extend(kv, v_pre, m=64, tol=5):
    """{band: [levels]}: the grid levels to add to each band whose points do not reach the vc of
    every target the search leaves it in use for: up to one grid level beyond the first past the
    vc estimated from the end point and its local slope (a straight line; the slope falls towards
    the window's ends, so the estimate falls short, and the next call adds more where it still
    does). Raises where a level would leave LEVEL_LO-LEVEL_HI."""
    need = {}
    for c in search_cases(kv, v_pre, m, tol):
        if c["vc"] is not None:
            continue
        p = kv[c["band"]]
        (v0, f0), (v1, f1) = p[0], p[-1]
        if c["f"] > f1:
            v = v1 + (c["f"] - f1) / local_slope(p, v1)
            k = math.ceil((v - v_pre) / GRID_V - 1e-6) + 1
        else:
            v = v0 - (f0 - c["f"]) / local_slope(p, v0)
            k = math.floor((v - v_pre) / GRID_V + 1e-6) - 1
        need.setdefault(c["band"], set()).add(k)
    out = {}
    for b, ks in need.items():
        have = [round((v - v_pre) / GRID_V) for v, _ in kv[b]]
        lv = []
        kmin, kmax = min(min(ks), min(have)), max(max(ks), max(have))
        for k in range(kmin, kmax + 1):
            if k in have:
                continue
            v = level(v_pre, k)
            if not LEVEL_LO <= v <= LEVEL_HI:
                fail(f"bench: band {b} is used out to vc {v:.3f} V, past {LEVEL_LO}-{LEVEL_HI} V")
            lv.append(v)
        out[b] = lv
    return out


def lock_point(kv, v_pre, f0, m=64, tol=5):
    """The search's outcome at f0 (the band, its count, the lock vc): of the outcomes, the one that
    most of the 32 choices of floor or ceil in the trials give (ties: the faster band, then the
    count nearer M)."""
    fp = presets(kv, v_pre)
    f16 = fill16(fp)
    ch = [search.counts(f, f0 / search.N_DIV, m) for f in f16]
    tally = {}
    for bits in range(32):
        b, n, flag, _ = search.search(lambda i, bb: ch[bb][(bits >> i) & 1], m, tol)
        tally[(b, n, flag)] = tally.get((b, n, flag), 0) + 1
    (b, n, flag), _ = min(tally.items(), key=lambda kv_: (-kv_[1], kv_[0][0], abs(kv_[0][1] - m)))
    if b not in kv:
        fail(f"bench: the search picks band {b}, not measured, at {f0 / 1e9:.4f} GHz")
    vc = vc_for(kv[b], f0)
    if vc is None:
        fail(f"bench: band {b}'s points do not reach {f0 / 1e9:.4f} GHz")
    return b, n, flag, vc


# tools/plot_lock.py's readers of a run folder of the model bench before 2026-12-22 (kvco.csv of two
# points a band, 0.275 and 0.375 V; the band nearest 8 fref at VC_MID; the band table's one
# column). The model bench itself reads kvco.csv with read_points and takes the band search as built
# (model/search.py).
def read_kvco(path):
    """{band: (vc_a, f_a, vc_b, f_b, kvco, f_mid)} of a two-point kvco.csv."""
    pts = {}
    for b, vc, f in read_csv(path, ["band", "vc", "f_hz"], [int, float, float]):
        if f <= 0:
            fail(f"bench: {path}: band {b} frequency {f}")
        pts.setdefault(b, []).append((vc, f))
    out = {}
    for b, p in pts.items():
        if len(p) != 2:
            fail(f"bench: {path}: band {b} has {len(p)} points, not 2")
        (va, fa), (vb, fb) = sorted(p)
        k = (fb - fa) / (vb - va)
        if k <= 0:
            fail(f"bench: {path}: band {b}: gain {k} is not positive")
        out[b] = (va, fa, vb, fb, k, fa + k * (tuning.VC_MID - va))
    return out


def band_for(kv, f):
    return min(kv, key=lambda b: (abs(kv[b][5] - f), b))


def read_band_table(path="rtl/band_table.svh"):
    """The band table's BAND_ICP column (search.read_table's mid column)."""
    try:
        return search.read_table(path).mid
    except ValueError as e:
        fail(str(e).replace("search:", "bench:", 1))



SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(tok):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", tok.strip().lower())
    if not m:
        fail(f"bench: {tok!r} is not a SPICE number")
    return float(m.group(1)) * (SUFFIX[m.group(2)] if m.group(2) else 1.0)


def read_filter(netlist):
    """Nominal R1, C1, C2 of the lpf subcircuit in the netlist (before rscale, cscale)."""
    if not os.path.isfile(netlist):
        fail(f"bench: no file {netlist}")
    with open(netlist) as fh:
        text = fh.read()
    m = re.search(r"^\s*\.subckt\s+lpf\s.*?^\s*\.ends", text, re.S | re.M | re.I)
    if not m:
        fail(f"bench: {netlist}: no subcircuit lpf")
    body = m.group(0)
    out = {}
    for name, scale in (("R1", "rscale"), ("C1", "cscale"), ("C2", "cscale")):
        mm = re.search(r"^\s*" + name + r"\s+\S+\s+\S+\s+\{([^*}]+)\*" + scale + r"\}", body, re.M | re.I)
        if not mm:
            fail(f"bench: lpf's {name} is not of the form {{VALUE*{scale}}}")
        out[name] = spice_number(mm.group(1))
    return out["R1"], out["C1"], out["C2"]


def read_wrdata(path, ncols=None):
    if not os.path.isfile(path):
        fail(f"bench: no file {path}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        fail(f"bench: {path}: {e}")
    if d.shape[0] < 2 or (ncols and d.shape[1] != ncols) or not np.all(np.isfinite(d)):
        fail(f"bench: {path}: garbled ({d.shape})")
    return d


def cmd_isf_points(dirn, vdd, npts, t0, tag=""):
    """points{tag}.csv and isf_cycle{tag}.csv from isf{tag}.txt and kicks{tag}.csv: NPTS points of
    the last whole rising-to-rising cycle of n0 before the first kick, and that cycle's swing."""
    d = read_wrdata(os.path.join(dirn, f"isf{tag}.txt"), 32)
    t = d[:, 0]
    kicks = read_csv(os.path.join(dirn, f"kicks{tag}.csv"), ["t_s", "dq_c"], [float, float])
    k0 = kicks[0][0]
    r = isf.crossings(t, d[:, 1], vdd / 2, "rise")
    r = r[(r > 0.5 * t0) & (r < k0)]
    if len(r) < 3:
        fail("bench: fewer than 3 rising edges of n0 before the first kick")
    period = r[-1] - r[-2]
    t_r = r[-2]
    if t_r + period > k0 - 10e-12:
        t_r = r[-3]
    out = os.path.join(dirn, f"points{tag}.csv")
    with open(out, "w") as fh:
        fh.write("point,x_rad," + ",".join(f"v{k}" for k in range(8)) + "\n")
        for j in range(npts):
            tj = t_r + j * period / npts
            vs = [np.interp(tj, t, d[:, 2 * k + 1]) for k in range(8)]
            fh.write(f"{j},{2 * math.pi * j / npts:.6f}," + ",".join(f"{v:.6f}" for v in vs) + "\n")
    sel = (t >= t_r) & (t <= t_r + period)
    swing = float(d[sel, 1].max() - d[sel, 1].min())
    with open(os.path.join(dirn, f"isf_cycle{tag}.csv"), "w") as fh:
        fh.write("t_rise,period,v_swing\n")
        fh.write(f"{t_r:.9e},{period:.6e},{swing:.6f}\n")
    return 0


def ring_noise(dirn, vdd):
    """ISF and device noise of the ring: dict for noise.ring_phase_noise plus what was measured."""
    cyc = read_csv(os.path.join(dirn, "isf_cycle.csv"), ["t_rise", "period", "v_swing"], [float] * 3)[0]
    t_r, period, swing = cyc
    pts = read_csv(os.path.join(dirn, "points.csv"), ["point", "x_rad"] + [f"v{k}" for k in range(8)],
                   [int] + [float] * 9)
    cn = read_csv(os.path.join(dirn, "cnode.csv"), ["point", "c_f"], [int, float])
    if [r[0] for r in cn] != [r[0] for r in pts]:
        fail("bench: cnode.csv and points.csv list different points")
    c_mid = cn[0][1]          # point 0: n0 at vdd/2, rising
    if not (1e-15 < c_mid < 1e-12):
        fail(f"bench: n0's capacitance {c_mid} F is out of range")
    q_max = c_mid * swing
    nx, nw, nf = [], [], []
    for p in pts:
        sp = read_wrdata(os.path.join(dirn, f"noise_p{p[0]:02d}.txt"), 2)
        w, fl = noise.fit_white_flicker(sp[:, 0], sp[:, 1] ** 2)
        nx.append(p[1]); nw.append(w); nf.append(fl)
    d = read_wrdata(os.path.join(dirn, "isf.txt"), 32)
    t = d[:, 0]
    kicks = read_csv(os.path.join(dirn, "kicks.csv"), ["t_s", "dq_c"], [float, float])
    kt = np.array([k[0] for k in kicks])
    kq = np.array([k[1] for k in kicks])
    series = []
    for k in range(8):
        v = d[:, 2 * (8 + k) + 1]
        for direction in ("rise", "fall"):
            series.append(isf.crossings(t, v, vdd / 2, direction))
    x, g, per, dphi = isf.isf_multi(series, kt, kq, q_max, t_r, 0.5 * t_r, period)
    full = kq == kq.max()
    half = ~full
    # linearity: each half kick against the full kicks' Gamma at its phase
    lin = []
    gmax = np.max(np.abs(g[full]))
    for xi, gi in zip(x[half], g[half]):
        gf = float(noise.periodic_interp(xi, x[full], g[full]))
        if abs(gf) > 0.3 * gmax:
            lin.append(gi / gf)
    if not lin:
        fail("bench: no half kick fell where Gamma is large enough to check linearity")
    return dict(x=x[full], gamma=g[full], noise_x=np.array(nx), white=np.array(nw),
                flicker=np.array(nf), q_max=q_max, c_node=c_mid, swing=swing, period=per,
                lin=lin, dq_ratio=float(kq.max() / q_max), c_mean=float(np.mean([r[1] for r in cn])))


def read_pump(path):
    """{code: (i_up, i_dn)} (A) from pump.csv, the pump at VC_MID; codes 0..15, both currents
    positive."""
    pump = {c: (iu, idn) for c, iu, idn in read_csv(path, ["code", "i_up", "i_dn"], [int, float, float])}
    if sorted(pump) != list(range(16)):
        fail("bench: pump.csv does not hold codes 0..15")
    for c, (iu, idn) in pump.items():
        if not (iu > 0 and idn > 0):
            fail(f"bench: pump code {c}: up {iu} A, down {idn} A: not both positive")
    return pump


# The pump's currents at each case's own lock vc (benches/model.tcl, 3b: bias + cp with the output
# held, a DC sweep in 0.1 mV steps read at each case's vc). The lock vcs are taken to 0.1 mV (vc_key): over the
# cases' vcs either current moves by at most 0.031 % a mV (the sweeps of `signoff sim
# signoff/guphi.toml model --corner tt|ss`, 2026-12-23), so 0.05 mV is under 2e-5 of it.
def vc_key(vc):
    """A lock vc (V) as the key of the pump's DC points: rounded to 0.1 mV."""
    return round(float(vc), 4)


def pump_points(cases, table, extra=()):
    """The sorted (code, vc_key) pairs at which the pump's currents are needed: each search case's
    code (table.code(band, count)) at its lock vc, and each (band, count, vc) of extra (the lock
    case of the jitter). A case with no lock vc is an error."""
    pts = set()
    for c in list(cases) + [dict(band=b, count=n, vc=v, f=0.0) for b, n, v in extra]:
        if c["vc"] is None:
            fail(f"bench: band {c['band']} at {c['f'] / 1e9:.4f} GHz has no lock vc within its points")
        pts.add((table.code(c["band"], c["count"]), vc_key(c["vc"])))
    return sorted(pts)


def read_pump_at(path):
    """{(code, vc_key): (i_up, i_dn)} (A) from pump_vc.csv (code,vc,i_up,i_dn): the pump's up and
    down currents at each case's lock vc. Both must be positive, each (code, vc) listed once."""
    out = {}
    for c, v, iu, idn in read_csv(path, ["code", "vc", "i_up", "i_dn"], [int, float, float, float]):
        if not 0 <= c <= 15:
            fail(f"bench: {path}: code {c} is not 0..15")
        if not (iu > 0 and idn > 0):
            fail(f"bench: {path}: code {c} at {v} V: up {iu} A, down {idn} A: not both positive")
        k = (c, vc_key(v))
        if k in out:
            fail(f"bench: {path}: code {c} at {v} V listed twice")
        out[k] = (iu, idn)
    return out


def pump_at(pump, code, vc):
    """(i_up, i_dn) of the code at the lock vc from read_pump_at's table; a pair not in it fails
    (no current is guessed)."""
    k = (code, vc_key(vc))
    if k not in pump:
        fail(f"bench: no pump current of code {code} at vc {k[1]:.4f} V (pump_vc.csv)")
    return pump[k]


def loop_cases(cases, table, pump, filters, r1n, c1n, c2n, n_div=8):
    """Each search case under each filter (name, rscale, cscale) and with each of the pump's two
    currents at its lock vc: its code (table.code(band, count)), Icp, the local slope as Kvco, and
    the closed loop's bandwidth and peaking.

    In lock the loop's small-signal gain is the current of the wider pulse, the one whose edge the
    phase error moves: up's where fb lags (Icp = i_up), dn's where ref lags (Icp = i_dn). Which one
    depends on the sign of the static phase error, which the model does not know, so each case is
    taken with both (pump = "up", "dn": two rows) and every figure's extreme is over both."""
    out = []
    memo = {}
    for c in cases:
        if c["vc"] is None:
            fail(f"bench: band {c['band']} at {c['f'] / 1e9:.4f} GHz has no lock vc within its points")
        code = table.code(c["band"], c["count"])
        i_up, i_dn = pump_at(pump, code, c["vc"])
        for name, rs, cs in filters:
            for side, icp in (("up", i_up), ("dn", i_dn)):
                key = (icp, c["slope"], rs, cs)
                if key not in memo:
                    memo[key] = loop.bandwidth_peaking(icp, c["slope"], r1n * rs, c1n * cs, c2n * cs, n_div)
                bw, pk = memo[key]
                out.append(dict(c, code=code, filter=name, rscale=rs, cscale=cs, pump=side, icp=icp,
                                i_up=i_up, i_dn=i_dn, kvco=c["slope"], bw=bw, peaking=pk))
    return out


def describe(c, corner):
    return (f"{corner}, target {c['f'] / 1e9:.4f} GHz, band {c['band']}, count {c['count']}"
            f"{' (search fail flag)' if c['fail'] else ''}, code {c['code']} ({c['pump']} {c['icp'] * 1e6:.2f} uA;"
            f" up {c['i_up'] * 1e6:.2f}, dn {c['i_dn'] * 1e6:.2f} uA at its vc), vc"
            f" {c['vc']:.4f} V, local slope {c['kvco'] / 1e9:.3f} GHz/V, filter {c['filter']}"
            f" (R1 x {c['rscale']}, C x {c['cscale']})")


def write_cases(path, cases):
    with open(path, "w") as fh:
        fh.write("f_ghz,band,count,fail,code,vc,kvco_ghz_per_v,filter,rscale,cscale,pump,icp_ua,bw_mhz,peaking_db\n")
        for c in cases:
            fh.write(f"{c['f'] / 1e9:.6f},{c['band']},{c['count']},{int(c['fail'])},{c['code']},{c['vc']:.5f},"
                     f"{c['kvco'] / 1e9:.4f},{c['filter']},{c['rscale']},{c['cscale']},{c['pump']},{c['icp'] * 1e6:.4f},"
                     f"{c['bw'] / 1e6:.4f},{c['peaking']:.4f}\n")


def lock_groups(cases):
    """Of the search cases, for each (band, code) and pump current (up, dn: loop_cases) the cases at
    its lowest and its highest target: those furthest from the band's preset frequency, whose
    pull-in is the longest."""
    groups = {}
    for c in cases:
        groups.setdefault((c["band"], c["code"], c.get("pump", "")), []).append(c)
    out = []
    for key in sorted(groups):
        g = groups[key]
        lo = min(g, key=lambda c: c["f"])
        hi = max(g, key=lambda c: c["f"])
        out.extend([lo] if lo is hi else [lo, hi])
    return out


def pullin(c, v_pre, r1, c1, c2, n_div=8, cycles=1200):
    """Reference cycles of the loop's pull-in for a search case: the loop released at the preset
    (the ring at the band's preset frequency), locking at the case's target; the ring's gain over
    the pull-in the secant from the preset to the lock vc (the local slope where the two meet)."""
    dv = c["vc"] - v_pre
    k = (c["f"] - c["f_pre"]) / dv if abs(dv) > 1e-4 else c["kvco"]
    if not k > 0:
        fail(f"bench: the secant from the preset to vc {c['vc']} V of band {c['band']} is {k} Hz/V")
    pl = lock_time.PFDLoop(c["icp"], k, r1, c1, c2, n_div, c["f"] / n_div, c["f_pre"])
    return lock_time.pullin_cycles(pl, cycles, 0.0), k


def cmd_figures(a):
    dirn = a.dir
    kv = read_points(os.path.join(dirn, "kvco.csv"))
    v_pre = read_preset(os.path.join(dirn, "preset.csv"))
    m, tol = search.read_constants(a.pkg)
    table = search.read_table(a.band_table)
    pump = read_pump_at(os.path.join(dirn, "pump_vc.csv"))
    r1n, c1n, c2n = read_filter(a.netlist)
    filters = [("corner", a.rscale, a.cscale)] + [(f"r{rs}_c{cs}", rs, cs) for rs, cs in SPREAD]
    fp = presets(kv, v_pre)
    sc = search_cases(kv, v_pre, m, tol)
    cases = loop_cases(sc, table, pump, filters, r1n, c1n, c2n)
    write_cases(os.path.join(dirn, "model_cases.csv"), cases)
    lo, hi = loop.worst(cases, "bw")
    _, pkw = loop.worst(cases, "peaking")
    used = sorted({c["band"] for c in sc})
    nfail = sum(1 for c in sc if c["fail"])
    print(f"note: preset v_pre = {v_pre:.4f} V; {len(set(c['f'] for c in sc))} targets over"
          f" {F_LO / 1e9}-{F_HI / 1e9} GHz, {len(sc)} search outcomes ({nfail} with the fail flag), bands used {used}")
    for b in used:
        g = [c for c in cases if c["band"] == b and c["filter"] == "corner"]
        cnts = sorted({c["count"] for c in g})
        codes = sorted({c["code"] for c in g})
        print(f"note: band {b}: f(v_pre) {fp[b] / 1e9:.4f} GHz, used for {min(c['f'] for c in g) / 1e9:.4f}-"
              f"{max(c['f'] for c in g) / 1e9:.4f} GHz at vc {min(c['vc'] for c in g):.4f}-{max(c['vc'] for c in g):.4f} V"
              f" ({len(kv[b])} points {kv[b][0][0]:.4f}-{kv[b][-1][0]:.4f} V), local slope"
              f" {min(c['kvco'] for c in g) / 1e9:.3f}-{max(c['kvco'] for c in g) / 1e9:.3f} GHz/V, counts"
              f" {cnts[0]}-{cnts[-1]}, codes {codes}, bandwidth at the corner's filter"
              f" {min(c['bw'] for c in g) / 1e6:.3f}-{max(c['bw'] for c in g) / 1e6:.3f} MHz")
    out_win = [c for c in sc if not tuning.VC_LO <= c["vc"] <= tuning.VC_HI]
    if out_win:
        w = max(out_win, key=lambda c: abs(c["vc"] - tuning.VC_MID))
        print(f"note: {len(out_win)} outcomes lock outside the pump's window {tuning.VC_LO}-{tuning.VC_HI} V"
              f" (furthest: band {w['band']} at {w['f'] / 1e9:.4f} GHz, vc {w['vc']:.4f} V)")
    ratio = [c["i_dn"] / c["i_up"] for c in cases]
    print(f"note: the pump at each case's lock vc ({len(pump)} DC points, pump_vc.csv): down / up"
          f" {min(ratio):.4f}-{max(ratio):.4f}; each case taken with both currents")
    print(f"note: least bandwidth {lo['bw'] / 1e6:.4f} MHz: {describe(lo, a.corner)}")
    print(f"note: greatest bandwidth {hi['bw'] / 1e6:.4f} MHz: {describe(hi, a.corner)}")
    print(f"note: most peaking {pkw['peaking']:.4f} dB: {describe(pkw, a.corner)}")

    # noise at the lock band
    f0 = 8 * a.fref
    lb, ln, _, lvc = lock_point(kv, v_pre, f0, m, tol)
    if (lb, ln) != (a.lock_band, a.lock_count):
        fail(f"bench: the lock case at {f0 / 1e9} GHz is band {lb} count {ln}, not {a.lock_band} {a.lock_count}")
    lk = local_slope(kv[lb], lvc)
    code = table.code(lb, ln)
    i_up, i_dn = pump_at(pump, code, lvc)
    print(f"note: at {f0 / 1e9:.3f} GHz the search picks band {lb} (count {ln}, code {code}); vc {lvc:.4f} V,"
          f" local slope {lk / 1e9:.3f} GHz/V; the pump there up {i_up * 1e6:.3f}, dn {i_dn * 1e6:.3f} uA")
    rn = ring_noise(dirn, a.vdd)
    fgrid = np.unique(np.concatenate([np.logspace(4, 9, 1001), [2e8]]))
    ring = noise.ring_phase_noise(fgrid, rn["x"], rn["gamma"], rn["noise_x"], rn["white"], rn["flicker"],
                                  rn["q_max"], nodes=8)
    psp = read_wrdata(os.path.join(dirn, "pump_noise.txt"), 2)
    pw, pf = noise.fit_white_flicker(psp[:, 0], psp[:, 1] ** 2)
    duty = a.ton * a.fref
    s_pump = (pw + pf / fgrid) * duty
    s_ref = 2.0 * 10 ** (REF_DBC / 10.0)
    r1, c1, c2 = r1n * a.rscale, c1n * a.cscale, c2n * a.cscale
    temp_k = a.temp + 273.15
    # the loop's gain with either pump current (loop_cases): the one of the greater jitter
    by_side = {side: noise.loop_terms(fgrid, i, lk, r1, c1, c2, 8, ring["s_phi"], s_ref, s_pump, temp_k)
               for side, i in (("up", i_up), ("dn", i_dn))}
    jit_side = {side: noise.rms_jitter(fgrid, t["total"], f0) for side, t in by_side.items()}
    side = max(jit_side, key=lambda k: (jit_side[k], k))
    terms = by_side[side]
    ol = noise.open_loop_terms(fgrid, lk, r1, c1, c2, ring["s_phi"], temp_k)
    jit = jit_side[side]
    parts = {k: noise.rms_jitter(fgrid, terms[k], f0) for k in ("ring", "reference", "pump", "r1")}
    with open(os.path.join(dirn, "phase_noise.csv"), "w") as fh:
        fh.write("f_hz,open_ring,open_r1,ring,reference,pump,r1,total\n")
        for i, f in enumerate(fgrid):
            fh.write(f"{f:.6e},{ol['ring'][i]:.6e},{ol['r1'][i]:.6e},{terms['ring'][i]:.6e},"
                     f"{terms['reference'][i]:.6e},{terms['pump'][i]:.6e},{terms['r1'][i]:.6e},"
                     f"{terms['total'][i]:.6e}\n")
    with open(os.path.join(dirn, "isf.csv"), "w") as fh:
        fh.write("x_rad,gamma\n")
        for xi, gi in sorted(zip(rn["x"], rn["gamma"])):
            fh.write(f"{xi:.5f},{gi:.6f}\n")
    with open(os.path.join(dirn, "noise_points.csv"), "w") as fh:
        fh.write("x_rad,white_a2_per_hz,flicker_a2,corner_hz\n")
        for xi, w, fl in zip(rn["noise_x"], rn["white"], rn["flicker"]):
            fh.write(f"{xi:.5f},{w:.6e},{fl:.6e},{fl / w:.6e}\n")
    with open(os.path.join(dirn, "run.txt"), "w") as fh:
        fh.write(f"signoff sim signoff/guphi.toml model --corner {a.corner}, {datetime.date.today().isoformat()}\n")
    lin = rn["lin"]
    print(f"note: ISF at band {lb}: q_max {rn['q_max'] * 1e15:.2f} fC (C_node {rn['c_node'] * 1e15:.2f} fF at"
          f" mid-swing, mean over the cycle {rn['c_mean'] * 1e15:.2f} fF; swing {rn['swing']:.3f} V), kick"
          f" {rn['dq_ratio'] * 100:.2f} % of q_max, Gamma_rms {ring['gamma_rms']:.3f}, Gamma_dc"
          f" {ring['gamma_dc']:.3f}, Gamma_eff_rms {ring['gamma_eff_rms']:.3f}; half kicks gave"
          f" {', '.join(f'{v:.3f}' for v in lin)} of the full kicks' Gamma x (linear: 1)")
    for v in lin:
        if not 0.8 < v < 1.25:
            fail(f"bench: a half kick's Gamma is {v:.3f} of the full kicks': the kick is not small enough")
    i1 = int(np.argmin(abs(fgrid - 1e6)))
    print(f"note: free-running ring L(1 MHz) = {10 * math.log10(ring['s_phi'][i1] / 2):.1f} dBc/Hz"
          f" (S_i,white,max {rn['white'].max():.3e} A^2/Hz)")
    print(f"note: pump noise on: {pw:.3e} A^2/Hz white, flicker corner {pf / pw:.3e} Hz, duty {duty:.4f}")
    print(f"note: jitter with the up current {jit_side['up'] * 1e12:.4f} ps, with the down current"
          f" {jit_side['dn'] * 1e12:.4f} ps: the {side} current's")
    print("note: jitter by source (ps): " + ", ".join(f"{k} {v * 1e12:.3f}" for k, v in parts.items())
          + f"; reference assumed at {REF_DBC:.0f} dBc/Hz flat")
    print(f"jitter_ps = {jit * 1e12:.6g}")
    print(f"bw_min_mhz = {lo['bw'] / 1e6:.6g}")
    print(f"bw_max_mhz = {hi['bw'] / 1e6:.6g}")
    print(f"peaking_db = {pkw['peaking']:.6g}")

    # lock time: the same outcomes and codes, each released at the preset, at the corner's filter
    consts = lock_time.read_constants(a.pkg)
    worst_c, worst_case = -1, None
    for c in lock_groups([c for c in cases if c["filter"] == "corner"]):
        cyc, k = pullin(c, v_pre, r1, c1, c2)
        if cyc > worst_c:
            worst_c, worst_case = cyc, dict(c, secant=k)
    lus = lock_time.lock_us(consts, worst_c, a.fref)
    w = worst_case
    print(f"note: longest pull-in {worst_c} reference cycles: {a.corner}, target {w['f'] / 1e9:.4f} GHz, band"
          f" {w['band']}, count {w['count']}, code {w['code']} ({w['pump']} {w['icp'] * 1e6:.2f} uA), vc"
          f" {w['vc']:.4f} V from the preset {v_pre:.4f} V"
          f" (secant {w['secant'] / 1e9:.3f} GHz/V)")
    print(f"lock_us = {lus:.6g}")
    return 0


def band_table_arg(rest):
    """The band table's path of a command's arguments KVCO_CSV PRESET_CSV F_HZ [--band-table FILE]:
    rtl/band_table.svh unless the last two name another; any other fourth argument fails."""
    if len(rest) == 5:
        if rest[3] != "--band-table":
            fail(f"bench: unknown argument {rest[3]}")
        return rest[4]
    return "rtl/band_table.svh"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            fail("bench: no command")
        cmd, rest = argv[0], argv[1:]
        if cmd == "next-band" and len(rest) == 2:
            m, _ = search.read_constants()
            nb = next_band(read_points(rest[0]), read_preset(rest[1]), m)
            print("done" if nb is None else f"next {nb}")
        elif cmd == "extend" and len(rest) == 2:
            m, tol = search.read_constants()
            ext = {b: lv for b, lv in extend(read_points(rest[0]), read_preset(rest[1]), m, tol).items() if lv}
            print("\n".join(f"extend {b} " + " ".join(f"{v:.6f}" for v in lv) for b, lv in sorted(ext.items()))
                  if ext else "done")
        elif cmd == "lock-point" and len(rest) in (3, 5):
            table = band_table_arg(rest)
            m, tol = search.read_constants()
            kv = read_points(rest[0])
            b, n, _, vc = lock_point(kv, read_preset(rest[1]), float(rest[2]), m, tol)
            print(f"band {b} vc {vc:.5f} count {n} code {search.read_table(table).code(b, n)}")
        elif cmd == "pump-points" and len(rest) in (3, 5):
            table = band_table_arg(rest)
            m, tol = search.read_constants()
            kv = read_points(rest[0])
            v_pre = read_preset(rest[1])
            b, n, _, vc = lock_point(kv, v_pre, float(rest[2]), m, tol)
            pts = pump_points(search_cases(kv, v_pre, m, tol), search.read_table(table), [(b, n, vc)])
            print("\n".join(f"pump {c} {v:.4f}" for c, v in pts))
        elif cmd == "filter" and len(rest) == 1:
            print("r1 %.6g c1 %.6g c2 %.6g" % read_filter(rest[0]))
        elif cmd == "isf-points" and len(rest) in (4, 5):
            cmd_isf_points(rest[0], float(rest[1]), int(rest[2]), float(rest[3]), *rest[4:])
        elif cmd == "figures":
            ap = argparse.ArgumentParser(prog="model.bench figures")
            ap.add_argument("dir")
            ap.add_argument("--corner", required=True)
            for k in ("vdd", "temp", "rscale", "cscale", "fref", "ton"):
                ap.add_argument("--" + k, required=True, type=float)
            ap.add_argument("--netlist", required=True)
            ap.add_argument("--lock-band", required=True, type=int)
            ap.add_argument("--lock-count", required=True, type=int)
            ap.add_argument("--band-table", default="rtl/band_table.svh")
            ap.add_argument("--pkg", default="rtl/guphi_pkg.sv")
            return cmd_figures(ap.parse_args(rest))
        else:
            fail(f"bench: unknown command or arguments: {' '.join(argv)}")
    except ValueError as e:
        print(str(e), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
