"""Lock time from reset: the logic's sequence (its constants read by name from rtl/guphi_pkg.sv,
in reference cycles) plus the loop's pull-in from the mid-window preset, over fref:

    lock_us = ( STARTUP_CYCLES + BAND_TRIALS (BAND_SETTLE_CYCLES + BAND_COUNT_CYCLES)
                + pull-in cycles + LOCK_WINDOWS x LOCK_WINDOW_CYCLES ) / fref

(every trial of the band search counted, the worst; the few cycles of the count's crossing between
trials are inside BAND_SETTLE_CYCLES). The pull-in: the event-driven loop (PFDLoop) released at
vc = VC_MID with the ring in its band at a frequency off 8 fref, until the phase error stays within
PULLIN_TOL_PS for the rest of the run.

From a cold chip. lock_us is the time from reset at the first power-up, vc and C1's node at 0 V:
the logic runs the same cycles (its wait is STARTUP_CYCLES whatever vc is), so the sum above holds
if, and only if, vc_pre has both filter nodes at the preset before the first band is counted, so
that the trials count at the preset (the outcomes the model's search lists) and the loop is let go
with vc = C1 = preset (PFDLoop.run starts from vc = v1). vc_pre holds C1's node through a switch of
its own (cells/vc_pre.sch), and COLD_START gives the measured settling (tclsh
benches/vc_pre_check.tcl -corner C, its cold run; 2026-12-23, the vc_pre with C1's switch of 24
fins, the idle pump and the filter as drawn): from pre's rise, the time to the last |v - preset| >
COLD_TOL_MV for vc and for C1's node, and their mean errors over the four count windows at 500 MHz.
cold_start_margin() checks that the slowest of them ends before the first count at the fastest
reference the specification allows (REF_MAX_HZ, the shortest wait); lock_us raises where it does
not (a wait that does not cover a cold start gives trials at other counts and a release from
another state, which this sum does not read).

The residual. The largest mean error over a count window is COLD_START's worst trial error, -0.0022
mV (C1's node, ss, the first trial; vc -0.0015 mV): at the largest local slope of a band where it
is used (3.80 GHz/V, tt band 6: rtl/band_table.svh) under 0.01 MHz, 1.4e-4 of one count (1/64 of
8 fref, 62.5 MHz at 4 GHz), so a cold chip's count differs from the preset's only where a band's
x = M f_b / (N fref) lies within 1.4e-4 of a whole number; there the search's outcomes already take
both floor(x) and ceil(x) for every trial (model/search.py, outcomes), so the outcomes the model's
search lists are those of a cold chip. Before C1's switch (vc_pre holding vc alone, C1 charged
through R1) the trials counted at -5.99 / -3.27 / -1.78 / -0.97 mV at ss and C1 was 6.7 mV low when
the loop was let go (the same bench, 2026-12-23): counts at other vc than the preset's, which
can end with outcomes the model's search does not list.
"""
import math
import os
import re

import numpy as np
from scipy.linalg import expm

NAMES = ("STARTUP_CYCLES", "BAND_SETTLE_CYCLES", "BAND_COUNT_CYCLES", "BAND_TRIALS",
         "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS")
PULLIN_TOL_PS = 5.0

# The start from a cold chip (the module's docstring): per corner, the times (ns, from pre's rise) to
# the last |v - preset| > COLD_TOL_MV of vc and of C1's node, and the mean error (mV) of vc and of
# C1's node over each of the band search's four count windows, from vc = C1 = 0 V (tclsh
# benches/vc_pre_check.tcl -corner tt|ss|ff, figures cold_vc_0p5mv_ns, cold_c1_0p5mv_ns,
# cold_trialK_vc_mv, cold_trialK_c1_mv; 2026-12-23).
COLD_TOL_MV = 0.5
COLD_START = {
    "tt": dict(vc_ns=153.2, c1_ns=163.8, trial_vc_mv=(0.0002, 0.0002, 0.0002, 0.0002),
               trial_c1_mv=(0.0002, 0.0002, 0.0002, 0.0002)),
    "ss": dict(vc_ns=234.4, c1_ns=251.1, trial_vc_mv=(-0.0015, -0.0004, -0.0004, -0.0004),
               trial_c1_mv=(-0.0022, -0.0004, -0.0004, -0.0004)),
    "ff": dict(vc_ns=94.6, c1_ns=101.4, trial_vc_mv=(-0.0004, -0.0004, -0.0004, -0.0004),
               trial_c1_mv=(-0.0004, -0.0004, -0.0004, -0.0004)),
}
# (0.2 to 0.4 uV is the bench's own floor: the transient's end against the DC hold value. With the
# wire doubled, -cwire 0.3e-15 at ss: the same figures within 0.01 ns and 0.0001 mV.)
REF_MAX_HZ = 562.5e6   # the specification's fastest reference (437.5 to 562.5 MHz)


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


def first_count_s(consts, fref):
    """The time from the wait's first cycle (pre's rise) to the first band's count, STARTUP_CYCLES
    plus BAND_SETTLE_CYCLES reference cycles."""
    if not fref > 0:
        raise ValueError(f"lock_time: reference {fref} Hz is not positive")
    return (consts["STARTUP_CYCLES"] + consts["BAND_SETTLE_CYCLES"]) / fref


def cold_start_margin(consts, cold=None, fref=REF_MAX_HZ):
    """The time (s) from the slowest cold-start settling (vc or C1's node within COLD_TOL_MV, over
    the corners of cold, COLD_START unless given) to the first count at fref (the fastest reference
    unless given). Raises where it is not positive, or where a corner's figures are missing."""
    cold = COLD_START if cold is None else cold
    if not cold:
        raise ValueError("lock_time: no cold-start figures")
    worst = 0.0
    for corner, d in cold.items():
        for k in ("vc_ns", "c1_ns"):
            v = d.get(k)
            if not isinstance(v, (int, float)) or not (math.isfinite(v) and v >= 0):
                raise ValueError(f"lock_time: cold start at {corner}: {k} = {v!r} is not a time")
            worst = max(worst, v * 1e-9)
    margin = first_count_s(consts, fref) - worst
    if not margin > 0:
        raise ValueError(f"lock_time: from a cold chip the preset settles {worst * 1e9:.1f} ns after pre rises,"
                         f" not before the first count at {first_count_s(consts, fref) * 1e9:.1f} ns"
                         f" ({fref / 1e6:.1f} MHz): lock_us would not be the time from a cold start")
    return margin


def lock_us(consts, pull_cycles, fref):
    c = consts
    cold_start_margin(consts)
    total = (c["STARTUP_CYCLES"] + c["BAND_TRIALS"] * (c["BAND_SETTLE_CYCLES"] + c["BAND_COUNT_CYCLES"])
             + pull_cycles + c["LOCK_WINDOWS"] * c["LOCK_WINDOW_CYCLES"])
    return total / fref * 1e6
