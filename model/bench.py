"""The model bench's Python stage (benches/model.tcl runs it from the project's root):

  python -m model.bench next-band KVCO_CSV          the next band to simulate, or done
  python -m model.bench lock-point KVCO_CSV F_HZ    the band used at F_HZ, the vc there, its pump code
  python -m model.bench isf-points DIR VDD N T0     the cycle's bias points from the ISF run
  python -m model.bench figures DIR --corner C ...  the model's figures (printed as name = number)

kvco.csv: band,vc,f_hz (two rows a band, VC_A and VC_B). The band search (rtl/band_search.sv) is
taken to choose, for a target f, the band whose frequency at VC_MID (held there while it counts) is
nearest f; so a band is used over the frequencies between the midpoints to its neighbours' VC_MID
frequencies, and the bands used for 3.5-4.5 GHz are those whose share of it is not empty.
"""
import argparse
import csv
import datetime
import math
import os
import re
import sys

import numpy as np

from . import isf, lock_time, loop, noise, tuning

F_LO, F_HI = 3.5e9, 4.5e9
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


def read_kvco(path):
    """{band: (vc_a, f_a, vc_b, f_b, kvco, f_mid)}; bands contiguous, f falling with the band."""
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
    bs = sorted(out)
    if bs != list(range(bs[0], bs[-1] + 1)):
        fail(f"bench: {path}: bands {bs} are not contiguous")
    for b in bs[1:]:
        if out[b][5] >= out[b - 1][5]:
            fail(f"bench: {path}: band {b} is not slower than band {b - 1} at VC_MID")
    return out


def next_band(kv):
    lo, hi = min(kv), max(kv)
    if not (lo == 0 or kv[lo][5] >= F_HI):
        return lo - 1
    if not (hi == 15 or kv[hi][5] <= F_LO):
        return hi + 1
    return None


def cells(kv):
    """{band: (f_low, f_high)}: the frequencies for which the band search picks the band."""
    out = {}
    for b in kv:
        lo = 0.5 * (kv[b][5] + kv[b + 1][5]) if b + 1 in kv else (0.0 if b == 15 else -1.0)
        hi = 0.5 * (kv[b][5] + kv[b - 1][5]) if b - 1 in kv else (math.inf if b == 0 else -1.0)
        out[b] = (lo, hi)
    return out


def bands_used(kv):
    """Bands whose share of 3.5-4.5 GHz is not empty; needs the search of next_band finished."""
    if next_band(kv) is not None:
        fail("bench: the bands measured do not yet bound 3.5-4.5 GHz")
    used = []
    for b, (lo, hi) in cells(kv).items():
        lo = lo if lo >= 0 else 0.0          # the outermost band measured: open on its far side
        hi = hi if hi >= 0 else math.inf
        if min(hi, F_HI) > max(lo, F_LO):
            used.append(b)
    if not used:
        fail("bench: no band reaches 3.5-4.5 GHz")
    return sorted(used)


def band_for(kv, f):
    return min(kv, key=lambda b: (abs(kv[b][5] - f), b))


def vc_for(kv, b, f):
    va, fa, vb, fb, k, _ = kv[b]
    return va + (f - fa) / k


def read_band_table(path="rtl/band_table.svh"):
    if not os.path.isfile(path):
        fail(f"bench: no file {path}")
    with open(path) as fh:
        text = re.sub(r"//[^\n]*", "", fh.read())
    m = re.search(r"localparam\s+logic\s*\[3:0\]\s*BAND_ICP\s*\[16\]\s*=\s*'\{([^}]*)\}\s*;", text)
    if not m:
        fail(f"bench: {path}: no BAND_ICP [16] table")
    vals = []
    for tok in m.group(1).split(","):
        tok = tok.strip()
        mm = re.fullmatch(r"(?:4'd)?(\d+)", tok)
        if not mm or int(mm.group(1)) > 15:
            fail(f"bench: {path}: entry {tok!r} is not a code 0..15")
        vals.append(int(mm.group(1)))
    if len(vals) != 16:
        fail(f"bench: {path}: {len(vals)} entries, not 16")
    return vals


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


def cmd_isf_points(dirn, vdd, npts, t0):
    d = read_wrdata(os.path.join(dirn, "isf.txt"), 32)
    t = d[:, 0]
    kicks = read_csv(os.path.join(dirn, "kicks.csv"), ["t_s", "dq_c"], [float, float])
    k0 = kicks[0][0]
    r = isf.crossings(t, d[:, 1], vdd / 2, "rise")
    r = r[(r > 0.5 * t0) & (r < k0)]
    if len(r) < 3:
        fail("bench: fewer than 3 rising edges of n0 before the first kick")
    period = r[-1] - r[-2]
    t_r = r[-2]
    if t_r + period > k0 - 10e-12:
        t_r = r[-3]
    out = os.path.join(dirn, "points.csv")
    with open(out, "w") as fh:
        fh.write("point,x_rad," + ",".join(f"v{k}" for k in range(8)) + "\n")
        for j in range(npts):
            tj = t_r + j * period / npts
            vs = [np.interp(tj, t, d[:, 2 * k + 1]) for k in range(8)]
            fh.write(f"{j},{2 * math.pi * j / npts:.6f}," + ",".join(f"{v:.6f}" for v in vs) + "\n")
    sel = (t >= t_r) & (t <= t_r + period)
    swing = float(d[sel, 1].max() - d[sel, 1].min())
    with open(os.path.join(dirn, "isf_cycle.csv"), "w") as fh:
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


def cmd_figures(a):
    dirn = a.dir
    kv = read_kvco(os.path.join(dirn, "kvco.csv"))
    used = bands_used(kv)
    table = read_band_table(a.band_table)
    pump = {c: (iu, idn) for c, iu, idn in read_csv(os.path.join(dirn, "pump.csv"), ["code", "i_up", "i_dn"],
                                                      [int, float, float])}
    if sorted(pump) != list(range(16)):
        fail("bench: pump.csv does not hold codes 0..15")
    for c, (iu, idn) in pump.items():
        if not (iu > 0 and idn > 0):
            fail(f"bench: pump code {c}: up {iu} A, down {idn} A: not both positive")
    icp = {c: 0.5 * (iu + idn) for c, (iu, idn) in pump.items()}
    r1n, c1n, c2n = read_filter(a.netlist)
    filters = [("corner", a.rscale, a.cscale)] + [(f"r{rs}_c{cs}", rs, cs) for rs, cs in SPREAD]
    cases = []
    for b in used:
        code = table[b]
        for name, rs, cs in filters:
            bw, pk = loop.bandwidth_peaking(icp[code], kv[b][4], r1n * rs, c1n * cs, c2n * cs, 8)
            cases.append(dict(band=b, code=code, filter=name, rscale=rs, cscale=cs, icp=icp[code],
                              kvco=kv[b][4], bw=bw, peaking=pk))
    with open(os.path.join(dirn, "model_cases.csv"), "w") as fh:
        fh.write("band,code,filter,rscale,cscale,icp_ua,kvco_ghz_per_v,bw_mhz,peaking_db\n")
        for c in cases:
            fh.write(f"{c['band']},{c['code']},{c['filter']},{c['rscale']},{c['cscale']},{c['icp'] * 1e6:.4f},"
                     f"{c['kvco'] / 1e9:.4f},{c['bw'] / 1e6:.4f},{c['peaking']:.4f}\n")
    lo, hi = loop.worst(cases, "bw")
    _, pkw = loop.worst(cases, "peaking")
    for b in used:
        va, fa, vb, fb, k, fm = kv[b]
        print(f"note: band {b} used: f(VC_MID) {fm / 1e9:.4f} GHz, Kvco {k / 1e9:.3f} GHz/V, pump code {table[b]}"
              f" ({icp[table[b]] * 1e6:.2f} uA), Icp x Kvco {icp[table[b]] * k / 6e4:.3f} of 30 uA x 2 GHz/V")
    print(f"note: least bandwidth: band {lo['band']}, filter {lo['filter']}; greatest: band {hi['band']}, filter"
          f" {hi['filter']}; most peaking: band {pkw['band']}, filter {pkw['filter']}")

    # noise at the lock band
    f0 = 8 * a.fref
    lb = a.lock_band
    if lb not in used:
        fail(f"bench: lock band {lb} is not among the bands used {used}")
    rn = ring_noise(dirn, a.vdd)
    fgrid = np.unique(np.concatenate([np.logspace(4, 9, 1001), [2e8]]))
    ring = noise.ring_phase_noise(fgrid, rn["x"], rn["gamma"], rn["noise_x"], rn["white"], rn["flicker"],
                                  rn["q_max"], nodes=8)
    psp = read_wrdata(os.path.join(dirn, "pump_noise.txt"), 2)
    pw, pf = noise.fit_white_flicker(psp[:, 0], psp[:, 1] ** 2)
    duty = a.ton * a.fref
    s_pump = (pw + pf / fgrid) * duty
    s_ref = 2.0 * 10 ** (REF_DBC / 10.0)
    code = table[lb]
    r1, c1, c2 = r1n * a.rscale, c1n * a.cscale, c2n * a.cscale
    temp_k = a.temp + 273.15
    terms = noise.loop_terms(fgrid, icp[code], kv[lb][4], r1, c1, c2, 8, ring["s_phi"], s_ref, s_pump, temp_k)
    ol = noise.open_loop_terms(fgrid, kv[lb][4], r1, c1, c2, ring["s_phi"], temp_k)
    jit = noise.rms_jitter(fgrid, terms["total"], f0)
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
    print("note: jitter by source (ps): " + ", ".join(f"{k} {v * 1e12:.3f}" for k, v in parts.items())
          + f"; reference assumed at {REF_DBC:.0f} dBc/Hz flat")
    print(f"jitter_ps = {jit * 1e12:.6g}")
    print(f"bw_min_mhz = {lo['bw'] / 1e6:.6g}")
    print(f"bw_max_mhz = {hi['bw'] / 1e6:.6g}")
    print(f"peaking_db = {pkw['peaking']:.6g}")

    # lock time
    consts = lock_time.read_constants(a.pkg)
    worst_c, worst_case = 0, None
    for b in used:
        clo, chi = cells(kv)[b]
        clo = clo if clo >= 0 else 0.0       # the outermost band measured: open on its far side
        chi = chi if chi >= 0 else math.inf
        for ft in (max(clo, F_LO), min(chi, F_HI)):
            vlock = vc_for(kv, b, ft)
            pl = lock_time.PFDLoop(icp[table[b]], kv[b][4], r1, c1, c2, 8, ft / 8, kv[b][5])
            # vc starts at VC_MID; lock is vc = vlock, i.e. the ring at ft
            cyc = lock_time.pullin_cycles(pl, 1200, 0.0)
            if cyc > worst_c:
                worst_c, worst_case = cyc, (b, ft, vlock)
    lus = lock_time.lock_us(consts, worst_c, a.fref)
    if worst_case:
        print(f"note: longest pull-in {worst_c} reference cycles: band {worst_case[0]}, target"
              f" {worst_case[1] / 1e9:.3f} GHz (vc {worst_case[2]:.3f} V from {tuning.VC_MID} V)")
    print(f"lock_us = {lus:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            fail("bench: no command")
        cmd, rest = argv[0], argv[1:]
        if cmd == "next-band" and len(rest) == 1:
            nb = next_band(read_kvco(rest[0]))
            print("done" if nb is None else f"next {nb}")
        elif cmd == "lock-point" and len(rest) == 2:
            kv = read_kvco(rest[0])
            f = float(rest[1])
            b = band_for(kv, f)
            print(f"band {b} vc {vc_for(kv, b, f):.4f} code {read_band_table()[b]}")
        elif cmd == "filter" and len(rest) == 1:
            print("r1 %.6g c1 %.6g c2 %.6g" % read_filter(rest[0]))
        elif cmd == "isf-points" and len(rest) == 4:
            cmd_isf_points(rest[0], float(rest[1]), int(rest[2]), float(rest[3]))
        elif cmd == "figures":
            ap = argparse.ArgumentParser(prog="model.bench figures")
            ap.add_argument("dir")
            ap.add_argument("--corner", required=True)
            for k in ("vdd", "temp", "rscale", "cscale", "fref", "ton"):
                ap.add_argument("--" + k, required=True, type=float)
            ap.add_argument("--netlist", required=True)
            ap.add_argument("--lock-band", required=True, type=int)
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
