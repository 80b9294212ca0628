"""The loop's equations (continuous time, the pump's average current).

Loop filter (cells/lpf.sch): R1 in series with C1, C2 across, from vc to ground:

    Z(s) = (1 + s R1 C1) / ( s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)) )

Phase detector and pump: Kpd = Icp / (2 pi) A/rad. Oscillator: Kvco in Hz/V (2 pi Kvco rad/s/V).
Open loop, divider N:

    G(s) = Kpd (2 pi Kvco) Z(s) / (N s) = Icp Kvco Z(s) / (N s)     (Kvco in Hz/V)

(the same G written with Kvco in rad/s/V is Icp Kvco Z / (2 pi N s)), and the closed loop from the
reference's phase to the output's, divided by N:

    H(s) = G / (1 + G).

The -3 dB bandwidth is the lowest frequency above the peak at which |H| falls to 1/sqrt(2); the
peaking is 20 log10 of the largest |H|. Both on a logarithmic grid, refined by bisection on |H|.
"""
import math

import numpy as np

TWO_PI = 2.0 * math.pi


def z_filter(s, r1, c1, c2):
    """Impedance of R1 + C1 in series, C2 across (ohm), at complex frequency s (rad/s)."""
    s = np.asarray(s, dtype=complex)
    ct = c1 + c2
    return (1.0 + s * r1 * c1) / (s * ct * (1.0 + s * r1 * c1 * c2 / ct))


def open_loop(f, icp, kvco_hz, r1, c1, c2, n):
    """G at frequency f (Hz): icp in A, kvco_hz in Hz/V."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return icp * kvco_hz * z_filter(s, r1, c1, c2) / (n * s)


def closed_loop(f, icp, kvco_hz, r1, c1, c2, n):
    """H = G / (1 + G) at frequency f (Hz)."""
    g = open_loop(f, icp, kvco_hz, r1, c1, c2, n)
    return g / (1.0 + g)


def check_positive(**kw):
    for k, v in kw.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"loop: {k} must be a positive finite number, got {v!r}")


def bandwidth_peaking(icp, kvco_hz, r1, c1, c2, n, fmin=1e3, fmax=1e11, points=4000):
    """(-3 dB bandwidth in Hz, peaking in dB) of |H|. Raises if |H| never falls to 1/sqrt(2)."""
    check_positive(icp=icp, kvco_hz=kvco_hz, r1=r1, c1=c1, n=n)
    if not (c2 >= 0 and math.isfinite(c2)):
        raise ValueError(f"loop: c2 must be >= 0, got {c2!r}")
    f = np.logspace(math.log10(fmin), math.log10(fmax), points)
    mag = np.abs(closed_loop(f, icp, kvco_hz, r1, c1, c2, n))
    ipk = int(np.argmax(mag))
    # refine the peak by golden-section search between the neighbours of the grid's maximum
    lo, hi = f[max(ipk - 1, 0)], f[min(ipk + 1, len(f) - 1)]
    m = lambda x: float(abs(closed_loop(x, icp, kvco_hz, r1, c1, c2, n)))
    gr = (math.sqrt(5) - 1) / 2
    a, b = math.log(lo), math.log(hi)
    for _ in range(80):
        x1 = b - gr * (b - a)
        x2 = a + gr * (b - a)
        if m(math.exp(x1)) > m(math.exp(x2)):
            b = x2
        else:
            a = x1
    peak = max(m(math.exp(0.5 * (a + b))), float(mag[ipk]))
    below = np.nonzero(mag[ipk:] < 1.0 / math.sqrt(2.0))[0]
    if len(below) == 0:
        raise ValueError("loop: |H| does not fall to -3 dB below fmax")
    j = ipk + int(below[0])
    lo, hi = math.log(f[j - 1]), math.log(f[j])
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if m(math.exp(mid)) >= 1.0 / math.sqrt(2.0):
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi)), 20.0 * math.log10(peak)


def second_order(icp, kvco_hz, r1, c1, n):
    """Natural frequency (rad/s) and damping of the loop with C2 = 0:
    wn^2 = Icp Kvco / (N C1), zeta = R1 C1 wn / 2 (Kvco in Hz/V)."""
    wn = math.sqrt(icp * kvco_hz / (n * c1))
    return wn, r1 * c1 * wn / 2.0


def second_order_bw_peaking(wn, zeta):
    """Closed forms for H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2):
    w_3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)); the peak of |H|^2 at
    x = (w/wn)^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2). Returns (f_3dB in Hz, peaking in dB)."""
    a = 1.0 + 2.0 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a * a + 1.0))
    x = (math.sqrt(1.0 + 8.0 * zeta ** 2) - 1.0) / (4.0 * zeta ** 2)
    h2 = (1.0 + 4.0 * zeta ** 2 * x) / ((1.0 - x) ** 2 + 4.0 * zeta ** 2 * x)
    return w3 / TWO_PI, 10.0 * math.log10(h2)


def worst(cases, key):
    """The case (a dict) with the largest value of key, and the one with the smallest:
    (case_min, case_max). Raises on an empty list or a value that is not a finite number."""
    if not cases:
        raise ValueError("loop: no cases to pick a worst from")
    for c in cases:
        v = c.get(key)
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"loop: case {c} has no finite {key}")
    lo = min(cases, key=lambda c: c[key])
    hi = max(cases, key=lambda c: c[key])
    return lo, hi
