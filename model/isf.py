"""The ring's impulse sensitivity function from one kicked transient.

A node (n0) is kicked by small charges dq_i at times t_i, several cycles apart, their phases spread
over the cycle. The edges (crossings of vdd/2) of a node's waveform are fitted as
    t_edge = t_first + m T + o_seg
with one period T for the whole run and one offset o_seg for each stretch between kicks (edges
within `settle` periods after a kick are left out, the ring's amplitude then still recovering).
A kick's lasting phase shift is dphi_i = -2 pi (o_i - o_{i-1}) / T (an edge that comes earlier is a
phase advance, positive), and
    Gamma(x_i) = dphi_i q_max / dq_i,
with x_i = 2 pi ((t_i - t_rise) / T mod 1) the kick's phase, t_rise a rising crossing of vdd/2 of the
kicked node itself (x = 0 at its rising mid-swing).
"""
import math

import numpy as np

TWO_PI = 2.0 * math.pi


def crossings(t, v, level, direction):
    """Times where v crosses level (linear interpolation); direction 'rise', 'fall' or 'both'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    a, b = v[:-1], v[1:]
    if direction == "rise":
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    elif direction == "fall":
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    elif direction == "both":
        idx = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    else:
        raise ValueError(f"isf: direction {direction!r}")
    fr = a[idx] / (a[idx] - b[idx])
    return t[idx] + fr * (t[idx + 1] - t[idx])


def fit_offsets(edges, kicks, t_start, settle_periods=0.75, t_period_guess=None):
    """Least-squares fit of edges (one direction of one node) to a common period and an offset for
    each stretch: before the first kick, and after each kick. Returns (T, offsets, t_first, counts).
    Raises if a stretch holds no edge."""
    e = np.asarray([x for x in edges if x >= t_start], dtype=float)
    if len(e) < 4:
        raise ValueError("isf: fewer than 4 edges after the start")
    kicks = np.asarray(kicks, dtype=float)
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("isf: kick times must increase")
    t_guess = t_period_guess or float(np.median(np.diff(e)))
    idx = np.rint((e - e[0]) / t_guess).astype(int)
    # refine the period from the run before the first kick, then re-index
    pre = e < kicks[0]
    if np.count_nonzero(pre) >= 2:
        p = np.polyfit(idx[pre], e[pre], 1)
        t_guess = p[0]
        idx = np.rint((e - e[0]) / t_guess).astype(int)
    if len(set(idx.tolist())) != len(idx):
        raise ValueError("isf: two edges fall on one cycle index (a kick too large?)")
    seg = np.searchsorted(kicks, e, side="right")  # 0 before the first kick
    nseg = len(kicks) + 1
    keep = np.ones(len(e), dtype=bool)
    for j, tk in enumerate(kicks):
        keep &= ~((e > tk) & (e < tk + settle_periods * t_guess))
    counts = np.bincount(seg[keep], minlength=nseg)
    if np.any(counts < 1):
        bad = int(np.nonzero(counts < 2)[0][0])
        raise ValueError(f"isf: stretch {bad} holds no edge")
    a = np.zeros((np.count_nonzero(keep), nseg + 1))
    a[:, 0] = idx[keep]
    a[np.arange(a.shape[0]), 1 + seg[keep]] = 1.0
    sol, *_ = np.linalg.lstsq(a, e[keep] - e[0], rcond=None)
    return float(sol[0]), sol[1:], float(e[0]), counts


def isf_from_edges(edges, kicks, dq, q_max, t_rise, t_start, settle_periods=0.75):
    """Gamma at each kick's phase: returns (x (rad), gamma, T, dphi)."""
    kicks = np.asarray(kicks, dtype=float)
    dq = np.asarray(dq, dtype=float)
    if len(dq) != len(kicks):
        raise ValueError("isf: one charge a kick")
    if q_max <= 0 or np.any(dq == 0):
        raise ValueError("isf: q_max and every kick's charge must be nonzero")
    period, off, _, _ = fit_offsets(edges, kicks, t_start, settle_periods)
    dphi = -TWO_PI * np.diff(off) / period
    x = TWO_PI * np.mod((kicks - t_rise) / period, 1.0)
    return x, dphi * q_max / dq, period, dphi


def fit_offsets_multi(series, kicks, t_start, period_guess, settle_periods=0.75):
    """Least-squares fit of several edge series (each one node's edges in one direction) to
        t = base_s + m T + o_seg,
    one period T, one base a series and one offset a stretch between kicks (o_0 = 0 before the
    first kick). Edges within settle_periods after a kick are left out. Returns (T, offsets) with
    offsets[0] = 0 and offsets[i] the offset after kick i. Raises if a stretch holds no edge."""
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("isf: kick times must increase")
    rows, ys = [], []
    nser = len(series)
    nseg = len(kicks) + 1
    counts = np.zeros(nseg, dtype=int)
    for si, edges in enumerate(series):
        e = np.asarray([x for x in edges if x >= t_start], dtype=float)
        if len(e) < 4:
            raise ValueError(f"isf: series {si} has fewer than 4 edges after the start")
        pre = e[e < kicks[0]]
        tg = period_guess
        if len(pre) >= 2:
            m0 = np.rint((pre - pre[0]) / tg)
            tg = np.polyfit(m0, pre, 1)[0]
        m = np.rint((e - e[0]) / tg).astype(int)
        if len(set(m.tolist())) != len(m):
            raise ValueError(f"isf: series {si}: two edges on one cycle index (a kick too large?)")
        seg = np.searchsorted(kicks, e, side="right")
        for ti, mi, sg in zip(e, m, seg):
            if sg > 0 and ti < kicks[sg - 1] + settle_periods * tg:
                continue
            row = np.zeros(1 + nser + nseg - 1)
            row[0] = mi
            row[1 + si] = 1.0
            if sg > 0:
                row[1 + nser + sg - 1] = 1.0
            rows.append(row)
            ys.append(ti - e[0])
            counts[sg] += 1
    if np.any(counts < 1):
        bad = int(np.nonzero(counts < 1)[0][0])
        raise ValueError(f"isf: stretch {bad} holds no edge")
    sol, *_ = np.linalg.lstsq(np.array(rows), np.array(ys), rcond=None)
    return float(sol[0]), np.concatenate([[0.0], sol[1 + nser:]])


def isf_multi(series, kicks, dq, q_max, t_rise, t_start, period_guess, settle_periods=0.75):
    """Gamma at each kick's phase from several edge series: (x (rad), gamma, T, dphi)."""
    kicks = np.asarray(kicks, dtype=float)
    dq = np.asarray(dq, dtype=float)
    if len(dq) != len(kicks):
        raise ValueError("isf: one charge a kick")
    if not q_max > 0 or np.any(dq == 0):
        raise ValueError("isf: q_max and every kick's charge must be nonzero")
    period, off = fit_offsets_multi(series, kicks, t_start, period_guess, settle_periods)
    dphi = -TWO_PI * np.diff(off) / period
    x = TWO_PI * np.mod((kicks - t_rise) / period, 1.0)
    return x, dphi * q_max / dq, period, dphi
