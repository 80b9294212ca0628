"""Event-driven charge-pump loop: the phase-step response, and the comparison with the transistor
loop's lock.csv.

The model, one reference cycle at a time (times relative to the start, ref's k-th edge at k Tref):
  - state x = (vc, v1, p): the deviation of the control voltage (C2's node) and of C1's node from
    their values at lock, and p, how far the oscillator's excess phase has moved fb's edges earlier,
    in seconds: dp/dt = Kvco vc / f0 (Kvco in Hz/V, f0 = N fref; one extra ring cycle brings the
    N-th ring edge, fb's, one ring period 1/f0 earlier);
  - the filter, exactly: C2 dvc/dt = I - (vc - v1) / R1, C1 dv1/dt = (vc - v1) / R1;
  - fb's k-th edge at t_fb = k Tref + e0 - p(t_fb) (solved by fixed-point iteration), phase error
    e_k = t_fb - k Tref (positive: fb late);
  - the pump: a pulse of +Icp (up, fb late) from ref's edge to fb's, or of -Icp (down, fb early)
    from fb's edge to ref's, as wide as the phase error; I = 0 between pulses. Each piece of
    constant I is propagated exactly by the matrix exponential of the linear system (state and
    input together).
It starts frequency-locked (x = 0) with phase error e0. The PFD's reset overlap (both currents on
together) adds no net charge when the two currents are equal and is left out; the transistor loop's
static phase error E (its pump's charge injection and mismatch) is taken off its trace instead.

CLI (the loop bench calls it):
  python -m model.step --csv lock.csv --icp A --kvco HZ_PER_V --r1 OHM --c1 F --c2 F --n 8
         --fref HZ --step-ps S [--static-ps E] --settle-cycles K [--window-cycles W]
reads lock.csv (t_ns,vc,f_ghz,err_ps, one row a reference cycle, the first row the first cycle of
the step), runs the model from e0 = S - E, and prints
  static_ps    = E: given, or (without --static-ps) fitted from the model's own shape: the
                 transistor trace is read as err_k = E + (S - E) g_k, g the model's response to a
                 unit step (its tail included), and E is the least-squares value over the K cycles
                 (g taken at the step S - E, three passes; fit_static);
  step_err_pct = max over the first K cycles of |e_model - (err_ps - E)| / |S - E| x 100;
  with W: freq_model_ppm = -(e_model at cycle K-1 less e_model at cycle K-1-W) / (W Tref) x 1e6,
                 the mean frequency error the model predicts over the last W cycles, the locked
                 window (fb later and later: the ring slow, negative), and drift_model_ps = the
                 slope of the least-squares line through e_model over the window's W cycles (K-W
                 to K-1) times W cycles: the drift of fb - ref there as the loop bench measures
                 drift_ps from the transistor trace (a straight line through the window's errors).
                 The two differ when the window's error is not a line (the slow pole's undershoot);
it writes step_compare.csv (cycle,t_ns,err_transistor_ps,err_model_ps,diff_ps; the transistor column
is err_ps - E) beside lock.csv. A missing or garbled file or option exits non-zero.
"""
import argparse
import csv
import math
import os
import sys

import numpy as np
from scipy.linalg import expm


class StepModel:
    def __init__(self, icp, kvco_hz, r1, c1, c2, n, fref):
        for k, v in dict(icp=icp, kvco=kvco_hz, r1=r1, c1=c1, c2=c2, n=n, fref=fref).items():
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"step: {k} must be a positive finite number, got {v!r}")
        self.icp, self.kvco, self.r1, self.c1, self.c2 = icp, kvco_hz, r1, c1, c2
        self.n, self.fref = n, fref
        self.tref = 1.0 / fref
        self.f0 = n * fref
        # dx/dt = A x + b I,  x = (vc, v1, p)
        self.a = np.array([[-1.0 / (r1 * c2), 1.0 / (r1 * c2), 0.0],
                           [1.0 / (r1 * c1), -1.0 / (r1 * c1), 0.0],
                           [kvco_hz / self.f0, 0.0, 0.0]])
        self.b = np.array([1.0 / c2, 0.0, 0.0])
        self._cache = {}

    def propagate(self, x, dt, current):
        """State after dt seconds of constant pump current (exact)."""
        if dt < 0:
            raise ValueError("step: negative time interval")
        if dt == 0:
            return x.copy()
        m = np.zeros((4, 4))
        m[:3, :3] = self.a * dt
        m[:3, 3] = self.b * dt * current
        e = expm(m)
        return e[:3, :3] @ x + e[:3, 3]

    def run(self, e0, cycles):
        """Phase error (s) and control voltage deviation (V) at each of `cycles` reference edges."""
        x = np.zeros(3)
        t_now = min(0.0, e0)
        errs, vcs = [], []
        for k in range(cycles):
            tr = k * self.tref
            # fb's edge: t_fb = tr + e0 - p(t_fb); p before the pulse is known, during an up pulse
            # it moves by little: a few fixed-point steps
            x_r = self.propagate(x, max(tr - t_now, 0.0), 0.0) if tr >= t_now else None
            t_fb = tr + e0 - (x_r[2] if x_r is not None else x[2])
            for _ in range(6):
                if t_fb <= tr:
                    p = self.propagate(x, max(t_fb - t_now, 0.0), 0.0)[2]
                else:
                    p = self.propagate(x_r, t_fb - tr, self.icp)[2]
                t_fb = tr + e0 - p
            e = t_fb - tr
            t0, t1 = min(tr, t_fb), max(tr, t_fb)
            if t0 < t_now:
                raise ValueError("step: a phase error larger than a reference cycle")
            x = self.propagate(x, t0 - t_now, 0.0)
            vcs.append(x[0])
            x = self.propagate(x, t1 - t0, self.icp if e > 0 else -self.icp)
            t_now = t1
            errs.append(e)
        return np.array(errs), np.array(vcs)


def analytic_second_order(e0, t, icp, kvco_hz, r1, c1, n):
    """Phase error of the continuous loop with C2 = 0 after a phase step e0 at t = 0:
    E(s) = e0 s / (s^2 + 2 zeta wn s + wn^2), wn^2 = Icp Kvco / (N C1), zeta = R1 C1 wn / 2."""
    wn = math.sqrt(icp * kvco_hz / (n * c1))
    z = r1 * c1 * wn / 2.0
    t = np.asarray(t, dtype=float)
    if z < 1.0:
        wd = wn * math.sqrt(1.0 - z * z)
        return e0 * np.exp(-z * wn * t) * (np.cos(wd * t) - z / math.sqrt(1.0 - z * z) * np.sin(wd * t))
    if z == 1.0:
        return e0 * np.exp(-wn * t) * (1.0 - wn * t)
    r = math.sqrt(z * z - 1.0)
    s1, s2 = -wn * (z - r), -wn * (z + r)
    return e0 * (s1 * np.exp(s1 * t) - s2 * np.exp(s2 * t)) / (s1 - s2)


def read_lock_csv(path):
    """Rows of lock.csv as (t_ns, vc, f_ghz, err_ps) floats; raises on a missing or garbled file."""
    if not os.path.isfile(path):
        raise ValueError(f"step: no file {path}")
    with open(path, newline="") as fh:
        rd = csv.reader(fh)
        head = next(rd, None)
        if head is None or [h.strip() for h in head] != ["t_ns", "vc", "f_ghz", "err_ps"]:
            raise ValueError(f"step: {path}: header is {head}, not t_ns,vc,f_ghz,err_ps")
        rows = []
        for i, r in enumerate(rd, start=2):
            if not r or all(not c.strip() for c in r):
                continue
            if len(r) != 4:
                raise ValueError(f"step: {path}:{i}: {len(r)} fields, not 4")
            try:
                v = [float(c) for c in r]
            except ValueError:
                raise ValueError(f"step: {path}:{i}: not a number in {r}")
            if not all(math.isfinite(c) for c in v):
                raise ValueError(f"step: {path}:{i}: not a finite number in {r}")
            rows.append(v)
    if not rows:
        raise ValueError(f"step: {path}: no rows")
    return rows


def compare(rows, model, step_ps, static_ps, settle_cycles):
    """Returns (step_err_pct, table) with table rows (cycle, t_ns, err_tr_ps, err_model_ps, diff_ps)."""
    amp = step_ps - static_ps
    if amp == 0:
        raise ValueError("step: step equals static error: no step to compare")
    if settle_cycles < 1:
        raise ValueError("step: settle-cycles must be at least 1")
    tref_ns = 1e9 / model.fref
    c_first = round(rows[0][0] / tref_ns)
    idx = []
    for r in rows:
        k = round(r[0] / tref_ns) - c_first
        if abs(r[0] / tref_ns - round(r[0] / tref_ns)) > 0.05:
            raise ValueError(f"step: t_ns {r[0]} is not on a reference cycle of {tref_ns} ns")
        idx.append(k)
    if any(b <= a for a, b in zip(idx, idx[1:])):
        raise ValueError("step: lock.csv's cycles are not in increasing order")
    use = [(k, r) for k, r in zip(idx, rows) if k < settle_cycles]
    if len(use) < settle_cycles:
        raise ValueError(f"step: lock.csv holds {len(use)} of the first {settle_cycles} cycles")
    err, _ = model.run(amp * 1e-12, settle_cycles)
    table, worst = [], 0.0
    for k, r in use:
        tr = r[3] - static_ps
        em = err[k] * 1e12
        d = em - tr
        worst = max(worst, abs(d))
        table.append((k, r[0], tr, em, d))
    return 100.0 * worst / abs(amp), table


def fit_static(rows, model, step_ps, cycles, passes=3):
    """E (ps) of err_k = E + (S - E) g_k, least squares over the first `cycles` rows (rows as
    read_lock_csv, the first row the step's first cycle); g from the model at the step S - E."""
    if cycles < 2 or len(rows) < cycles:
        raise ValueError(f"step: {len(rows)} rows, {cycles} cycles: too few to fit the static error")
    err = np.array([r[3] for r in rows[:cycles]])
    e = float(err[-1])
    for _ in range(passes):
        amp = step_ps - e
        if abs(amp) < 1e-6:
            raise ValueError("step: the step equals the static error: nothing to fit")
        g = model.run(amp * 1e-12, cycles)[0] * 1e12 / amp
        w = 1.0 - g
        den = float(np.dot(w, w))
        if den <= 0:
            raise ValueError("step: the model's response gives no weight to the static error")
        e = float(np.dot(err - step_ps * g, w) / den)
    return e


def window_drift(errs):
    """The slope of the least-squares line through errs (one a cycle) times their count: the drift
    over the window as a straight line gives it."""
    n = len(errs)
    if n < 2:
        raise ValueError("step: a window of fewer than 2 cycles has no drift")
    k = np.arange(n, dtype=float)
    y = np.asarray(errs, dtype=float)
    kc = k - k.mean()
    return float(np.dot(kc, y - y.mean()) / np.dot(kc, kc) * n)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="model.step", description=__doc__.split("\n")[0])
    ap.add_argument("--csv", required=True)
    for name in ("icp", "kvco", "r1", "c1", "c2", "fref", "step-ps"):
        ap.add_argument("--" + name, required=True, type=float)
    ap.add_argument("--static-ps", type=float)
    ap.add_argument("--n", required=True, type=int)
    ap.add_argument("--settle-cycles", required=True, type=int)
    ap.add_argument("--window-cycles", type=int)
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    try:
        for k in ("icp", "kvco", "r1", "c1", "c2", "fref", "step_ps", "static_ps"):
            if getattr(a, k) is not None and not math.isfinite(getattr(a, k)):
                raise ValueError(f"step: --{k.replace('_', '-')} is not finite")
        model = StepModel(a.icp, a.kvco, a.r1, a.c1, a.c2, a.n, a.fref)
        rows = read_lock_csv(a.csv)
        static = a.static_ps
        if static is None:
            static = fit_static(rows, model, a.step_ps, a.settle_cycles)
        pct, table = compare(rows, model, a.step_ps, static, a.settle_cycles)
        drift = None
        if a.window_cycles is not None:
            w = a.window_cycles
            if w < 2 or w >= a.settle_cycles:
                raise ValueError(f"step: --window-cycles {w} not within 2..{a.settle_cycles - 1}")
            drift = table[-1][3] - table[-1 - w][3]
            drift_fit = window_drift([r[3] for r in table[-w:]])
        out = os.path.join(os.path.dirname(os.path.abspath(a.csv)), "step_compare.csv")
        with open(out, "w") as fh:
            fh.write("cycle,t_ns,err_transistor_ps,err_model_ps,diff_ps\n")
            for k, t, tr, em, d in table:
                fh.write(f"{k},{t:.4f},{tr:.4f},{em:.4f},{d:.4f}\n")
    except ValueError as e:
        print(str(e), file=sys.stderr)
        return 1
    print(f"static_ps = {static:.6g}")
    if drift is not None:
        print(f"drift_model_ps = {drift_fit:.6g}")
        print(f"freq_model_ppm = {-drift * 1e-12 / (a.window_cycles / a.fref) * 1e6:.6g}")
    print(f"step_err_pct = {pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
