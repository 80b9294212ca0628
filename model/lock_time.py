"""Lock time from reset: the logic's sequence (its constants read by name from rtl/guphi_pkg.sv,
in reference cycles) plus the loop's pull-in from the mid-window preset, over fref:

    lock_us = ( STARTUP_CYCLES + BAND_TRIALS (BAND_SETTLE_CYCLES + BAND_COUNT_CYCLES)
                + pull-in cycles + LOCK_WINDOWS x LOCK_WINDOW_CYCLES ) / fref

(every trial of the band search counted, the worst; the few cycles of the count's crossing between
trials are inside BAND_SETTLE_CYCLES). The pull-in: the event-driven loop (PFDLoop) released at
vc = VC_MID with the ring in its band at a frequency off 8 fref, until the phase error stays within
PULLIN_TOL_PS for the rest of the run.
"""
import math
import os
import re

import numpy as np
from scipy.linalg import expm

NAMES = ("STARTUP_CYCLES", "BAND_SETTLE_CYCLES", "BAND_COUNT_CYCLES", "BAND_TRIALS",
         "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS")
PULLIN_TOL_PS = 5.0


def read_constants(path):
    """{name: int} for NAMES; raises on a missing file or a missing or unparsed name."""
    if not os.path.isfile(path):
        raise ValueError(f"lock_time: no file {path}")
    with open(path) as fh:
        text = fh.read()
    text = re.sub(r"//[^\n]*", "", text)
    out = {}
    for n in NAMES:
        m = re.findall(r"localparam\s+int\s+" + n + r"\s*=\s*([^;]+);", text)
        if len(m) != 1:
            raise ValueError(f"lock_time: {path}: {len(m)} definitions of {n}, not 1")
        v = m[0].strip()
        if not re.fullmatch(r"\d+", v):
            raise ValueError(f"lock_time: {path}: {n} = {v} is not a plain integer")
        out[n] = int(v)
    return out


class PFDLoop:
    """The loop with a tri-state PFD (up set by ref's edge, dn by fb's, both reset together), the
    pump's current +-Icp, the filter (R1, C1, C2) exactly, the ring at f = f_mid + Kvco (vc - VC_MID)
    and fb its N-th edges. State (vc, v1, phi): vc and C1's node relative to VC_MID, phi the ring's
    phase in cycles."""

    def __init__(self, icp, kvco, r1, c1, c2, n, fref, f_mid):
        self.icp, self.kvco, self.n, self.fref, self.f_mid = icp, kvco, n, fref, f_mid
        self.a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0], [1 / (r1 * c1), -1 / (r1 * c1), 0],
                           [kvco, 0, 0]], dtype=float)
        self.b = np.array([1 / c2, 0, 0])

    def prop(self, x, dt, i):
        m = np.zeros((4, 4))
        m[:3, :3] = self.a * dt
        m[:3, 3] = self.b * i * dt
        m[2, 3] += self.f_mid * dt
        e = expm(m)
        return e[:3, :3] @ x + e[:3, 3]

    def edge_time(self, x, i, target, dt_max):
        """The time from state x (current i) at which the phase reaches target, within
        (0, dt_max] (the phase at dt_max is at or past it): Newton's method on the exact solution,
        the phase's slope the ring's frequency there, kept inside a bracket that bisection narrows
        where a Newton step would leave it; to 1e-16 s."""
        lo, hi = 0.0, dt_max
        f0 = self.f_mid + self.kvco * x[0]
        dt = (target - x[2]) / f0 if f0 > 0 else 0.5 * dt_max
        for _ in range(100):
            if not lo < dt < hi:
                dt = 0.5 * (lo + hi)
            xd = self.prop(x, dt, i)
            g = xd[2] - target
            if g >= 0:
                hi = dt
            else:
                lo = dt
            f = self.f_mid + self.kvco * xd[0]
            step = g / f if f > 0 else 0.0
            if hi - lo < 1e-16 or abs(step) < 1e-17:
                return dt if g >= 0 or abs(step) < 1e-17 else hi
            dt = dt - step
        return hi

    def run(self, cycles, vc0=0.0):
        """Phase error (s) of each fb edge against the nearest ref edge, and the times of fb's edges."""
        x = np.array([vc0, vc0, 0.0])
        t, up, dn = 0.0, False, False
        k_ref, m_fb = 1, 1
        tref = 1.0 / self.fref
        errs, tfb = [], []
        while k_ref <= cycles:
            i = self.icp * ((1 if up else 0) - (1 if dn else 0))
            t_ref = k_ref * tref
            # next fb edge: phi = m N; Newton on the exact solution, bounded by the next ref edge
            target = m_fb * self.n
            xe = self.prop(x, t_ref - t, i)
            if xe[2] >= target:
                dt = self.edge_time(x, i, target, t_ref - t)
                x = self.prop(x, dt, i)
                t += dt
                tfb.append(t)
                near = round(t / tref) * tref
                errs.append(t - near)
                m_fb += 1
                dn = True
            else:
                x = xe
                t = t_ref
                k_ref += 1
                up = True
            if up and dn:
                up = dn = False
        return np.array(errs), np.array(tfb)


def pullin_cycles(loop, cycles, vc0, tol_ps=PULLIN_TOL_PS):
    """Reference cycles from release to the last fb edge whose |error| exceeds tol_ps, plus one.
    Raises if the loop has not settled within the last quarter of the run."""
    errs, tfb = loop.run(cycles, vc0)
    bad = np.nonzero(np.abs(errs) > tol_ps * 1e-12)[0]
    if len(bad) == 0:
        return 0
    t_last = tfb[bad[-1]]
    c = int(math.ceil(t_last * loop.fref))
    if c > 0.75 * cycles:
        raise ValueError(f"lock_time: the loop has not settled within {cycles} cycles")
    return c


def lock_us(consts, pull_cycles, fref):
    c = consts
    total = (c["STARTUP_CYCLES"] + c["BAND_TRIALS"] * (c["BAND_SETTLE_CYCLES"] + c["BAND_COUNT_CYCLES"])
             + pull_cycles + c["LOCK_WINDOWS"] * c["LOCK_WINDOW_CYCLES"])
    return total / fref * 1e6
