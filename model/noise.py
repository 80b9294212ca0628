"""Noise by source to the output, and integrated jitter (the method: "Phase noise and jitter from
simulated sensitivities", the project's notes on noise).

All spectra single-sided: S_phi in rad^2/Hz (S_phi = 2 L, L the single-sided phase noise in linear
units), currents in A^2/Hz, voltages in V^2/Hz.

The free-running ring, each of `nodes` equal, independent nodes (the ring's symmetry: one node's ISF
and noise stand for all), q_max = C_node V_swing, the node's noise current S_i(x, f) = W(x) + F(x)/f
at the cycle's phase x (cyclostationary; W white, F the flicker coefficient):

    L_white(f)   = nodes * mean_x[ Gamma(x)^2 W(x) ] / (8 pi^2 q_max^2 f^2)
                 (= Gamma_eff,rms^2 S_i,max / (8 pi^2 q_max^2 f^2), Gamma_eff = Gamma alpha,
                  alpha^2 = W(x) / W_max)
    L_flicker(f) = nodes * ( mean_x[ Gamma(x) sqrt(F(x)) ] )^2 / (8 pi^2 q_max^2 f^3)
                 (only the ISF's mean converts the slow noise; alpha for the flicker part from its
                  own F(x); with F(x) / F_max = W(x) / W_max this is the note's
                  f_1/f^3 = f_1/f (Gamma_eff,dc / Gamma_eff,rms)^2)
    S_phi,ring   = 2 (L_white + L_flicker)

In the loop (Kvco in Hz/V, s = j 2 pi f, Z the filter, H = G / (1 + G), G = Icp Kvco Z / (N s)):

    ring      |1 - H|^2 S_phi,ring
    reference |H|^2 N^2 S_phi,ref
    pump      |H N 2 pi / Icp|^2 S_i,pump
    R1        |1 - H|^2 (Kvco / f)^2 |Z_C2 / (Z_C2 + R1 + Z_C1)|^2 4 k T R1

Jitter at the carrier f0: sigma_t = sqrt( integral of the total over 10 kHz to 200 MHz ) / (2 pi f0),
the integral taken piecewise as a power law between grid points (exact for a flat or a 1/f^n
spectrum).
"""
import math

import numpy as np

from . import loop

K_BOLTZMANN = 1.380649e-23
TWO_PI = 2.0 * math.pi


def integrate_powerlaw(f, s):
    """Integral of s(f) df over the grid f, s taken as a power law between adjacent points."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ValueError("noise: integrate needs two equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("noise: a spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("noise: frequencies must be positive and increasing")
    if np.any(s < 0):
        raise ValueError("noise: a spectral density is negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 == 0.0 or s2 == 0.0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        m = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(m + 1.0) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (m + 1.0) * ((f2 / f1) ** (m + 1.0) - 1.0)
    return total


def rms_jitter(f, s_phi, f0, f_lo=1e4, f_hi=2e8):
    """Integrated rms jitter (s) of s_phi (rad^2/Hz, single-sided) from f_lo to f_hi at carrier f0."""
    f = np.asarray(f, dtype=float)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"noise: the grid {f[0]:.3g}-{f[-1]:.3g} Hz does not span {f_lo:.3g}-{f_hi:.3g} Hz")
    keep = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    return math.sqrt(integrate_powerlaw(f[keep], np.asarray(s_phi)[keep])) / (TWO_PI * f0)


def fit_white_flicker(f, s):
    """S(f) = W + F / f by least squares on the relative error. Returns (W, F); raises on garbage."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if len(f) < 3 or f.shape != s.shape:
        raise ValueError("noise: a spectrum needs at least 3 points")
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(f > 0)):
        raise ValueError("noise: a spectrum holds a value that is not a positive finite number")
    a = np.stack([1.0 / s, 1.0 / (f * s)], axis=1)
    (w, fl), *_ = np.linalg.lstsq(a, np.ones_like(s), rcond=None)
    w, fl = max(w, 0.0), max(fl, 0.0)
    if w <= 0.0:
        raise ValueError("noise: no white floor in the spectrum")
    return float(w), float(fl)


def _periodic_mean(x, y):
    """Mean over one cycle (x in radians, 0..2 pi) of samples y(x), periodic trapezoid."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    xx = np.concatenate([x, [x[0] + TWO_PI]])
    yy = np.concatenate([y, [y[0]]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(xx)) / TWO_PI)


def periodic_interp(xq, x, y):
    """Linear interpolation of y(x) (x in radians, periodic in 2 pi) at xq."""
    x = np.mod(np.asarray(x, dtype=float), TWO_PI)
    order = np.argsort(x)
    x, y = x[order], np.asarray(y, dtype=float)[order]
    return np.interp(np.mod(xq, TWO_PI), x, y, period=TWO_PI)


def ring_phase_noise(f, gamma_x, gamma, noise_x, white, flicker, q_max, nodes=8):
    """S_phi of the free-running ring (rad^2/Hz) and its parts: dict with keys s_phi, l_white,
    l_flicker, gamma_rms, gamma_dc, gamma_eff_rms, w_max."""
    if q_max <= 0 or not math.isfinite(q_max):
        raise ValueError("noise: q_max must be positive")
    g = np.asarray(gamma, dtype=float)
    if len(g) < 8 or not np.all(np.isfinite(g)):
        raise ValueError("noise: the ISF needs at least 8 finite points")
    w = periodic_interp(gamma_x, noise_x, white)
    fl = periodic_interp(gamma_x, noise_x, flicker)
    w_max = float(np.max(white))
    cw = _periodic_mean(gamma_x, g * g * w)
    cf = _periodic_mean(gamma_x, g * np.sqrt(fl)) ** 2
    f = np.asarray(f, dtype=float)
    lw = nodes * cw / (8 * math.pi ** 2 * q_max ** 2 * f ** 2)
    lf = nodes * cf / (8 * math.pi ** 2 * q_max ** 2 * f ** 3)
    return dict(s_phi=2.0 * (lw + lf), l_white=lw, l_flicker=lf,
                gamma_rms=math.sqrt(_periodic_mean(gamma_x, g * g)),
                gamma_dc=_periodic_mean(gamma_x, g),
                gamma_eff_rms=math.sqrt(cw / w_max), w_max=w_max)


def loop_terms(f, icp, kvco_hz, r1, c1, c2, n, s_ring, s_ref, s_pump, temp_k):
    """Each source's S_phi at the output (rad^2/Hz), closed loop: dict ring, reference, pump, r1,
    total. s_ring, s_ref (rad^2/Hz) and s_pump (A^2/Hz) are arrays on f or scalars."""
    f = np.asarray(f, dtype=float)
    s = 1j * TWO_PI * f
    h = loop.closed_loop(f, icp, kvco_hz, r1, c1, c2, n)
    hp = np.abs(1.0 - h) ** 2
    zc1 = 1.0 / (s * c1)
    zc2 = 1.0 / (s * c2)
    div = np.abs(zc2 / (zc2 + r1 + zc1)) ** 2
    out = dict(
        ring=hp * s_ring,
        reference=np.abs(h) ** 2 * n ** 2 * s_ref * np.ones_like(f),
        pump=np.abs(h * n * TWO_PI / icp) ** 2 * s_pump,
        r1=hp * (kvco_hz / f) ** 2 * div * 4.0 * K_BOLTZMANN * temp_k * r1,
    )
    out["total"] = out["ring"] + out["reference"] + out["pump"] + out["r1"]
    return out


def open_loop_terms(f, kvco_hz, r1, c1, c2, s_ring, temp_k):
    """The free-running oscillator's terms (no loop): ring, and R1's noise through the filter
    into vc (the pump's output open)."""
    f = np.asarray(f, dtype=float)
    s = 1j * TWO_PI * f
    zc1 = 1.0 / (s * c1)
    zc2 = 1.0 / (s * c2)
    div = np.abs(zc2 / (zc2 + r1 + zc1)) ** 2
    return dict(ring=np.asarray(s_ring) * np.ones_like(f),
                r1=(kvco_hz / f) ** 2 * div * 4.0 * K_BOLTZMANN * temp_k * r1)
