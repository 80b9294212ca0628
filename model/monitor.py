"""The phase monitor's count: a model of the 2^16-sample counter, fed with simulated waveforms.

benches/monitor.tcl runs it from the project's root:

  python -m model.monitor PAIRS_CSV --f-mon-hz F --t-rise-ps TR --t-fall-ps TF --period-ps T
                          --periods M [--samples N] [--csv OUT]

What it models. In the chip, mon_ring's clock (frequency f_mon) clocks mon_flop, which decides the
sign of the XOR's dual-rail output y - yb, and the logic (rtl/mon_count.sv) counts the ones over
N = 2^16 clocks. The transient of the transistor mux, XOR and flop (the bench's acc part) gives,
for each pair read, y - yb over M whole input periods [w0, w0 + M T) (w0 a rising edge of the a
input, T the input period): the times of its rising crossings r_i and falling crossings f_i of 0.
The flop's aperture (the bench's aper part): a rising y - yb is still taken as 1 when it arrives up
to t_rise after the clock's mid-swing, a falling one is taken as 0 when it arrives up to t_fall after
it. So at a clock instant t the flop decides 1 when t lies in one of the intervals

    [r_i - t_rise, f_i - t_fall)                                  (the signal as the flop resolves it)

each XOR pulse of width w is seen as w - (t_fall - t_rise). The equations:

    t_n = t_0 + n / f_mon,   n = 0 .. N-1,   t_0 = w0             (the sample instants)
    u_n = (t_n - w0) mod (M T)                                    (folded into the window)
    q_n = 1 if w0 + u_n lies in a resolved interval, else 0       (the flop's decisions)
    C   = sum_n q_n                                               (the count)
    R   = C / N x T / 2                                           (the reading, ps)

The time scale is the logic's (docs/registers.md, "A reading is a duty ratio"): for two clocks of
period T apart by dt (0 <= dt <= T/2) the XOR is high 2 dt a period, so C / N = 2 dt / T and a full
count stands for T / 2 (one count is T / 131072, 0.0019 ps at 4 GHz).

The transient measurement D of a pair (|t_b - t_a| at the mux inputs, the mean of the rising- and
falling-edge differences at vdd/2) is the bench's; this module compares. The common offset
O = mean(R) - mean(D) over the eight adjacent ring pairs (the logic's MONMEAN register is their mean
reading; the eight spacings add up to T, so mean(D) is T/8 and O is what the reading chain adds to
every reading) is taken off every reading:

    e = R - O - D    (for the eight adjacent pairs: (R_k - mean R) - (D_k - mean D), spacing
                      against the mean of the eight)

Figures (ps): err_ps = largest |e| over every pair; spacing_err_ps over the eight adjacent pairs;
offset_err_ps over those of them whose spacing is set off from T/8 by a known amount; lane_err_ps
over the lane pairs; raw_err_ps and lane_raw_err_ps the same without O taken off; common_offset_ps
= O. count_quant_ps: the count's own quantisation at this f_mon: the largest |R - w| for ideal XOR
pulses (two pulses of width w a period, w each pair's D) over 16 start phases t_0 = w0 + j T / 16.
flop_agree, flop_disagree: at the real clock edges of the transient (its sclk), the rule above
against the transistor flop's q (edges within 2 ps of a resolved edge are left out).

PAIRS_CSV (written by the bench; every field required): pair,kind,sa,sb,setoff_ps,measurement_ps,
w0_ps,level0,rises_ps,falls_ps,clk_ps,q. kind is spacing (one of the eight adjacent ring pairs, in
order) or lane; level0 is y - yb > 0 (1) or not (0) at w0 - MARGIN_PS; rises_ps and falls_ps are
the crossings of y - yb within [w0 - MARGIN_PS, w0 + M T + MARGIN_PS], space-separated; clk_ps and
q the clock's rising mid-swing instants in the window and the flop's output after each. A missing,
empty or garbled file or field, crossings that do not alternate or a window without them, or a
missing option fails with a non-zero exit.
"""
import argparse
import csv
import math
import os
import sys

import numpy as np

N_SAMPLES = 65536
MARGIN_PS = 40.0          # crossings are given this far either side of the window
COLUMNS = ["pair", "kind", "sa", "sb", "setoff_ps", "measurement_ps", "w0_ps", "level0",
           "rises_ps", "falls_ps", "clk_ps", "q"]


def fail(msg):
    raise ValueError(msg)


def finite(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        fail(f"monitor: {what} is not a number: {x!r}")
    if not math.isfinite(v):
        fail(f"monitor: {what} is not finite: {x!r}")
    return v


def numbers(text, what):
    return np.array([finite(t, what) for t in text.split()], dtype=float)


def resolved_edges(level0, rises, falls, t_rise, t_fall):
    """The resolved signal's edges: (times, starting level). Rising crossings move by -t_rise,
    falling ones by -t_fall; the crossings must alternate, starting with the opposite of level0."""
    if level0 not in (0, 1):
        fail(f"monitor: level0 must be 0 or 1, not {level0!r}")
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) == 0 or len(falls) == 0:
        fail("monitor: y - yb does not cross 0 both ways in the window")
    t = np.concatenate([rises, falls])
    d = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(t, kind="stable")
    t, d = t[order], d[order]
    expect = np.arange(len(t)) % 2 == (0 if level0 == 0 else 1)   # True where a rise is due
    if not np.array_equal(d == 1, expect):
        fail("monitor: the crossings of y - yb do not alternate from the level at the window's start")
    moved = np.where(d == 1, t - t_rise, t - t_fall)
    if np.any(np.diff(moved) <= 0):
        fail("monitor: a pulse of y - yb is shorter than the flop's aperture offset")
    return moved, level0


def decide(times, edges, level0):
    """The flop's decision at each instant: level0 flipped by every resolved edge at or before it."""
    k = np.searchsorted(edges, times, side="right")
    return (level0 + k) % 2


def count(w0, level0, rises, falls, f_mon_hz, t_rise, t_fall, period_ps, periods, n=N_SAMPLES, t0_ps=None):
    """The count C of n samples at t_n = t_0 + n / f_mon folded into [w0, w0 + periods T)."""
    if not (f_mon_hz > 0 and period_ps > 0 and periods >= 1 and n >= 1):
        fail("monitor: f_mon, the period, the periods and the samples must be positive")
    edges, lv = resolved_edges(level0, rises, falls, t_rise, t_fall)
    span = periods * period_ps
    lo, hi = w0 - MARGIN_PS, w0 + span + MARGIN_PS
    if edges[0] < lo - MARGIN_PS or edges[-1] > hi + MARGIN_PS:
        fail("monitor: crossings given outside the window and its margins")
    t0 = w0 if t0_ps is None else t0_ps
    ts = 1e12 / f_mon_hz                                  # the sample period, ps
    u = np.mod(t0 - w0 + np.arange(n, dtype=float) * ts, span)
    return int(decide(w0 + u, edges, lv).sum())


def reading_ps(c, period_ps, n=N_SAMPLES):
    """The logic's reading: a full count is T / 2."""
    return c / n * period_ps / 2.0


def ideal_count(w, f_mon_hz, period_ps, t0_ps, n=N_SAMPLES):
    """Ideal XOR of two clocks w apart (0 < w < T/2): high on [0, w) and [T/2, T/2 + w) of each
    period; n samples at t0 + k / f_mon."""
    if not 0 < w < period_ps / 2:
        fail(f"monitor: an ideal pulse of {w} ps does not fit half a period")
    u = np.mod(t0_ps + np.arange(n, dtype=float) * 1e12 / f_mon_hz, period_ps / 2.0)
    return int((u < w).sum())


def errors(rows):
    """rows: dicts with kind, setoff_ps, measurement_ps, reading_ps. Adds raw_err_ps and err_ps
    (the common offset of the eight adjacent pairs taken off) and returns the figures."""
    spc = [r for r in rows if r["kind"] == "spacing"]
    if len(spc) != 8:
        fail(f"monitor: {len(spc)} adjacent ring pairs, not 8")
    offset = (np.mean([r["reading_ps"] for r in spc]) - np.mean([r["measurement_ps"] for r in spc]))
    for r in rows:
        r["raw_err_ps"] = r["reading_ps"] - r["measurement_ps"]
        r["err_ps"] = r["raw_err_ps"] - offset

    def worst(sel, key="err_ps"):
        if not sel:
            fail("monitor: no pair of a kind the figures need")
        return max(abs(r[key]) for r in sel)

    lanes = [r for r in rows if r["kind"] == "lane"]
    setoff = [r for r in spc if r["setoff_ps"] != 0]
    return {
        "err_ps": worst(rows),
        "spacing_err_ps": worst(spc),
        "offset_err_ps": worst(setoff),
        "lane_err_ps": worst(lanes),
        "raw_err_ps": worst(rows, "raw_err_ps"),
        "lane_raw_err_ps": worst(lanes, "raw_err_ps"),
        "common_offset_ps": float(offset),
    }


def read_pairs(path):
    if not os.path.isfile(path):
        fail(f"monitor: no file {path}")
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames is None or [h.strip() for h in rd.fieldnames] != COLUMNS:
            fail(f"monitor: {path}: header {rd.fieldnames}, not {','.join(COLUMNS)}")
        rows = []
        for i, r in enumerate(rd, start=2):
            if any(r.get(c) is None for c in COLUMNS):
                fail(f"monitor: {path}:{i}: a field is missing")
            kind = r["kind"].strip()
            if kind not in ("spacing", "lane"):
                fail(f"monitor: {path}:{i}: kind {kind!r} is neither spacing nor lane")
            lv = r["level0"].strip()
            if lv not in ("0", "1"):
                fail(f"monitor: {path}:{i}: level0 {lv!r} is neither 0 nor 1")
            q = r["q"].split()
            if any(x not in ("0", "1") for x in q):
                fail(f"monitor: {path}:{i}: q holds a value that is neither 0 nor 1")
            clk = numbers(r["clk_ps"], f"{path}:{i}: clk_ps")
            if len(clk) != len(q):
                fail(f"monitor: {path}:{i}: {len(clk)} clock edges but {len(q)} q values")
            try:
                sa, sb = int(r["sa"]), int(r["sb"])
            except ValueError:
                fail(f"monitor: {path}:{i}: garbled select")
            meas = finite(r["measurement_ps"], f"{path}:{i}: measurement_ps")
            if meas <= 0:
                fail(f"monitor: {path}:{i}: measurement_ps must be positive")
            rows.append(dict(pair=r["pair"].strip(), kind=kind, sa=sa, sb=sb,
                             setoff_ps=finite(r["setoff_ps"], f"{path}:{i}: setoff_ps"),
                             measurement_ps=meas,
                             w0_ps=finite(r["w0_ps"], f"{path}:{i}: w0_ps"), level0=int(lv),
                             rises=numbers(r["rises_ps"], f"{path}:{i}: rises_ps"),
                             falls=numbers(r["falls_ps"], f"{path}:{i}: falls_ps"),
                             clk=clk, q=np.array([int(x) for x in q], dtype=int)))
    if not rows:
        fail(f"monitor: {path}: no rows")
    return rows


def flop_check(r, t_rise, t_fall, guard_ps=2.0):
    """The rule against the transistor flop at the transient's own clock edges: (agree, disagree)."""
    edges, lv = resolved_edges(r["level0"], r["rises"], r["falls"], t_rise, t_fall)
    ok = bad = 0
    for t, q in zip(r["clk"], r["q"]):
        if np.min(np.abs(edges - t)) < guard_ps:
            continue
        if decide(np.array([t]), edges, lv)[0] == q:
            ok += 1
        else:
            bad += 1
    return ok, bad


def run(path, f_mon_hz, t_rise, t_fall, period_ps, periods, n, out_csv):
    rows = read_pairs(path)
    agree = disagree = 0
    quant = 0.0
    for r in rows:
        c = count(r["w0_ps"], r["level0"], r["rises"], r["falls"], f_mon_hz, t_rise, t_fall,
                  period_ps, periods, n)
        r["count"] = c
        r["reading_ps"] = reading_ps(c, period_ps, n)
        a, b = flop_check(r, t_rise, t_fall)
        r["flop_agree"], r["flop_disagree"] = a, b
        agree += a
        disagree += b
        w = r["measurement_ps"]
        for j in range(16):
            qc = ideal_count(w, f_mon_hz, period_ps, j * period_ps / 16, n)
            quant = max(quant, abs(reading_ps(qc, period_ps, n) - w))
    fig = errors(rows)
    fig["samples"] = n
    fig["count_quant_ps"] = quant
    fig["flop_agree"] = agree
    fig["flop_disagree"] = disagree
    if out_csv:
        with open(out_csv, "w", newline="") as fh:
            wr = csv.writer(fh)
            wr.writerow(["pair", "measurement_ps", "count", "reading_ps", "err_ps", "kind", "sa", "sb",
                         "setoff_ps", "raw_err_ps", "flop_agree", "flop_disagree"])
            for r in rows:
                wr.writerow([r["pair"], f"{r['measurement_ps']:.4f}", r["count"], f"{r['reading_ps']:.4f}",
                             f"{r['err_ps']:.4f}", r["kind"], r["sa"], r["sb"], f"{r['setoff_ps']:g}",
                             f"{r['raw_err_ps']:.4f}", r["flop_agree"], r["flop_disagree"]])
    return fig, rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m model.monitor", description=__doc__.split("\n")[0])
    ap.add_argument("pairs")
    ap.add_argument("--f-mon-hz", type=float, required=True)
    ap.add_argument("--t-rise-ps", type=float, required=True)
    ap.add_argument("--t-fall-ps", type=float, required=True)
    ap.add_argument("--period-ps", type=float, required=True)
    ap.add_argument("--periods", type=int, required=True)
    ap.add_argument("--samples", type=int, default=N_SAMPLES)
    ap.add_argument("--csv", default="")
    a = ap.parse_args(argv)
    for name in ("f_mon_hz", "t_rise_ps", "t_fall_ps", "period_ps"):
        finite(getattr(a, name), name)
    try:
        fig, _ = run(a.pairs, a.f_mon_hz, a.t_rise_ps, a.t_fall_ps, a.period_ps, a.periods, a.samples, a.csv)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k in ("err_ps", "spacing_err_ps", "offset_err_ps", "lane_err_ps", "raw_err_ps", "lane_raw_err_ps",
              "common_offset_ps", "count_quant_ps", "samples", "flop_agree", "flop_disagree"):
        print(f"{k} = {fig[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
