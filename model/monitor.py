"""The phase monitor's count: a model of the 2^16-sample counter, fed with simulated waveforms.

benches/monitor_spec.tcl (the row's bench) and benches/monitor.tcl run it from the project's root:

  python -m model.monitor PAIRS_CSV... --f-mon-hz F --thresholds-ps RISE1 RISE0 FALL1 FALL0
                          --period-ps T --periods M [--samples N] [--sweep-pct P --points K]
                          [--csv OUT] [--jobs J]

(--jobs: the samples' passes in J processes; the figures and OUT are those of one process.)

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

A lane is read as the logic reads it (rtl/mon_sweep.sv): the pairs file gives it against two ring
references (kind lane_ref, LANE_REF_STEPS: r0, the phase the lane leads by T/8 to 3T/8, nearest
T/4, then r0 + 4). The lane's reading is

    R = (R0 + T/2 - R1) / 2                                                         (lane_mean)

each reading referred to r0 by the ring's nominal spacing, and its measurement D the same sum of
the two pairs' measurements: the lane's lead on the mean of its two references. e = R - D, the
mean of the two pairs' errors with their senses (+, -), in which O cancels. A pair of kind lane
(one reference, two rows) is read as a spacing pair is (e = R - O - D; benches/monitor.tcl).

The lane's sampling edge (its rising edge; kind static, LANE_STATIC): the XOR's duty reads the
mean of a lane's rising and falling edges, so the logic also reads three inputs each against the
park code (mon_mux's code 15: that path's output held low, so that the XOR gives the other input
itself), each both ways (the input on path a, then on path b): S0 = r0, S4 = r0 + 4, SL = the lane.
Such a count is the input's high time h over T, so on the reading's scale (a full count T/2)
S = h / 2; its measurement D_S is h / 2 of that input at the mux's input (the bench's). A lane's
rising edge is its mean edge less h_L / 2, and the reading is how far the lane precedes, so the
time by which its rising edge precedes the mean of its references' rising edges (r0's, and r0 + 4's less T/2) is

    E = R + SL - (S0 + S4) / 2                                                      (lane_edge)

with its measurement D_E = D + D_SL - (D_S0 + D_S4) / 2 (the same sum of the transient's values:
the lane's rising-edge lead on those references' rising edges). The path's and the flop's own
distortion of a pulse (the same in the three static readings, read on the same two paths) cancel
in SL - (S0 + S4) / 2, as the offset O cancels in R. e = E - D_E.

Figures (ps): err_ps = largest |e| over every pair; spacing_err_ps over the eight adjacent pairs;
offset_err_ps over those of them whose spacing is set off from T/8 by a known amount; lane_err_ps
over the lanes (each lane's edge E and, where read, its mean R: both are lane phases that the
logic gives, MONEDGE and MONLANE); lane_edge_err_ps over the edges alone, lane_mean_err_ps over
the means alone; static_raw_err_ps the largest |S - D_S| of the static readings (what the pulse's
path and the flop take off a lone pulse, before it cancels in E; a note); lane_first_err_ps over the lanes read against r0 alone (R0 - O - D0, a note: the
reading before the mean of two); raw_err_ps and lane_raw_err_ps the same without O taken off;
common_offset_ps = O. count_quant_ps: the count's own quantisation at this f_mon: the largest |R - w| for ideal XOR
pulses (two pulses of width w a period, w each pair's D) over 16 start phases t_0 = w0 + j T / 16.
flop_agree, flop_disagree: at the real clock edges of the transient (its sclk), the rule above
against the transistor flop's q (edges within 2 ps of a resolved edge are left out).

The logic's ratio check (rtl/mon_sweep.sv, the register document's "The ratio check"): each count
also counts the reference cycles over its samples, refs = 2^16 T_mon / T_ref = 4096 T_mon / (T/2)
(T_ref = 8 T), exact to one count: floor or ceil of that. A count is near when q refs lies within
near_w(q) = q + ceil(7.2 / q) of a multiple of 4096 for some q = 1..NEAR_QMAX = 12, and the logic flags the reading
(MONNEAR): it is no reading. A frequency is read (its errors count) when either of floor and ceil
of its refs passes the check (a reading the logic may give as valid); one that neither passes is
rejected. Besides the sweep's grid and the exact ratios p/q (q <= 6, all rejected), the sweep reads
each zone's edges: on either side of every exact ratio of q <= NEAR_QMAX the frequency nearest it
that the check may pass (refs one count short of the first passing whole count, so that its ceil or floor passes).

PAIRS_CSV (written by the bench; every field required): pair,kind,sa,sb,setoff_ps,measurement_ps,
w0_ps,level0,rises_ps,falls_ps,clk_ps,q. kind is spacing (one of the eight adjacent ring pairs, in
order), lane_ref (a lane against one of its two references, in order), lane (a lane against one
reference) or static (an input against the park code 15, named PREFIX-static-lane or
PREFIX-static-phR, PREFIX the lane's pairs' name before its last "-"; a lane read against its
references needs its three); level0 is y - yb > 0 (1) or not (0) at w0 - MARGIN_PS; rises_ps and falls_ps are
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


def thresholds(th):
    """th: (rise1, rise0, fall1, fall0), ps: the latest arrival of a rising (falling) y - yb after
    the clock's mid-swing that the flop still takes, after a decision of 1 and of 0."""
    try:
        vals = [float(x) for x in th]
    except (TypeError, ValueError):
        fail(f"monitor: thresholds {th!r} are not four numbers")
    if len(vals) != 4 or not all(math.isfinite(v) for v in vals):
        fail(f"monitor: thresholds {th!r} are not four finite numbers (rise1 rise0 fall1 fall0)")
    return tuple(vals)


def decide_seq(times, level0, rises, falls, th, prev0=0):
    """The flop's decisions at the instants TIMES (in the order the clock takes them), each with the
    thresholds after the previous decision: after a 1 the crossings move by -rise1 and -fall1,
    after a 0 by -rise0 and -fall0. prev0 is the decision before the first instant."""
    r1, r0, f1, f0 = thresholds(th)
    e1, lv = resolved_edges(level0, rises, falls, r1, f1)
    e0, _ = resolved_edges(level0, rises, falls, r0, f0)
    d1 = decide(times, e1, lv)
    d0 = decide(times, e0, lv)
    q = np.where(d0 == d1, d0, -1)
    for i in np.nonzero(q < 0)[0]:
        p = q[i - 1] if i > 0 else prev0
        q[i] = d1[i] if p else d0[i]
    return q


def count(w0, level0, rises, falls, f_mon_hz, th, period_ps, periods, n=N_SAMPLES, t0_ps=None):
    """The count C of n samples at t_n = t_0 + n / f_mon folded into [w0, w0 + periods T), each
    decision with the thresholds TH (rise1, rise0, fall1, fall0) after the previous one."""
    if not (f_mon_hz > 0 and period_ps > 0 and periods >= 1 and n >= 1):
        fail("monitor: f_mon, the period, the periods and the samples must be positive")
    r1, r0, f1, f0 = thresholds(th)
    edges, lv = resolved_edges(level0, rises, falls, min(r1, r0), max(f1, f0))
    span = periods * period_ps
    lo, hi = w0 - MARGIN_PS, w0 + span + MARGIN_PS
    if edges[0] < lo - MARGIN_PS or edges[-1] > hi + MARGIN_PS:
        fail("monitor: crossings given outside the window and its margins")
    t0 = w0 if t0_ps is None else t0_ps
    ts = 1e12 / f_mon_hz                                  # the sample period, ps
    u = np.mod(t0 - w0 + np.arange(n, dtype=float) * ts, span)
    return int(decide_seq(w0 + u, lv, rises, falls, th).sum())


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


# A lane read as the logic reads it (rtl/mon_sweep.sv): against two ring references, as offsets
# from the first, r0 (the phase that the lane leads by T/8 to 3T/8, nearest T/4): r0, then r0 + 4.
LANE_REF_STEPS = (0, 4)


def lane_mean(groups, period_ps):
    """A lane's result as the logic computes it, from its two merged references (dicts with ring,
    reading_ps, measurement_ps, in LANE_REF_STEPS order): (R0 + T/2 - R1) / 2, each reading referred
    to r0 by the ring's nominal spacing (the lane's lead on the mean of r0 and r0 + 4 - T/2). The
    measurement D is the same combination of the two pairs' transient measurements, so reading - D
    is the mean of the two errors with their senses (+, -); an offset common to every reading
    cancels. Returns (reading_ps, measurement_ps, the references used)."""
    if len(groups) != len(LANE_REF_STEPS):
        fail(f"monitor: a lane read against {len(groups)} references, not {len(LANE_REF_STEPS)}")
    r0 = groups[0]["ring"]
    for g, step in zip(groups, LANE_REF_STEPS):
        if g["ring"] != (r0 + step) % 8:
            fail(f"monitor: a lane's references are not r0, r0 + 4 ({[x['ring'] for x in groups]})")
    comb = lambda key: (groups[0][key] + period_ps / 2.0 - groups[1][key]) / 2.0
    return comb("reading_ps"), comb("measurement_ps"), [g["ring"] for g in groups]


# mon_mux's park code: that path's output held low (cells/mon_mux.sch), the static level a lone
# input is read against
PARK = 15
# a lane's static readings, in the logic's order: r0, r0 + 4, the lane (rtl/mon_sweep.sv)
LANE_STATIC = ("ref0", "ref4", "lane")


def lane_edge(mean, statics):
    """A lane's sampling (rising) edge as the logic computes it: E = R + SL - (S0 + S4) / 2, from
    its mean (lane_mean's reading and measurement) and its three merged static readings (dicts with
    reading_ps, measurement_ps, keyed by LANE_STATIC). Returns (reading_ps, measurement_ps)."""
    if sorted(statics) != sorted(LANE_STATIC):
        fail(f"monitor: a lane's static readings are {sorted(statics)}, not {sorted(LANE_STATIC)}")
    comb = lambda m, key: m + statics["lane"][key] - (statics["ref0"][key] + statics["ref4"][key]) / 2.0
    return comb(mean[0], "reading_ps"), comb(mean[1], "measurement_ps")


def errors(rows, period_ps=None, lanes_out=None):
    """rows: dicts with pair, kind, setoff_ps, measurement_ps, reading_ps (a pair read both ways, a
    then b and b then a, has two rows of the same pair name: its reading is their mean). Adds
    raw_err_ps and err_ps (the common offset of the eight adjacent pairs taken off) to each row and
    returns the figures. Rows of kind lane_ref (with sa, sb: one of them the lane's pin, 8 or 9,
    the other its ring reference) are a lane's two references (LANE_REF_STEPS, in that order): the
    lane's reading is lane_mean's (PERIOD_PS needed), a pair of kind lane in the figures; each
    lane_ref row gets its own error (reading - O - measurement, a note) and LANES_OUT, a list,
    gets each lane's entry (lane, name, r0, refs, measurement_ps, reading_ps, err_ps)."""
    pairs = {}
    order = []
    for r in rows:
        key = r.get("pair", id(r))
        if key not in pairs:
            pairs[key] = []
            order.append(key)
        pairs[key].append(r)
    merged = []
    for key in order:
        g = pairs[key]
        if len(g) > 2 or any(x["kind"] != g[0]["kind"] or abs(x["measurement_ps"] - g[0]["measurement_ps"]) > 1.0
                             for x in g):
            fail(f"monitor: pair {key!r} is given more than twice, or with different kinds, or with measurements "
                 "more than 1 ps apart")
        # the pair's measurement: the mean of its windows' (each order is its own window)
        meas = float(np.mean([x["measurement_ps"] for x in g]))
        merged.append(dict(name=key, kind=g[0]["kind"], setoff_ps=g[0]["setoff_ps"], measurement_ps=meas,
                           reading_ps=float(np.mean([x["reading_ps"] for x in g])), rows=g))
    spc = [r for r in merged if r["kind"] == "spacing"]
    if len(spc) != 8:
        fail(f"monitor: {len(spc)} adjacent ring pairs, not 8")
    offset = (np.mean([r["reading_ps"] for r in spc]) - np.mean([r["measurement_ps"] for r in spc]))
    for m in merged:
        m["raw_err_ps"] = m["reading_ps"] - m["measurement_ps"]
        # a static reading's own error is a note; O is the pairs' offset, not a lone pulse's
        m["err_ps"] = m["raw_err_ps"] - (offset if m["kind"] != "static" else 0.0)
        for r in m["rows"]:
            r["raw_err_ps"] = r["reading_ps"] - r["measurement_ps"]
            r["err_ps"] = r["raw_err_ps"] - (offset if m["kind"] != "static" else 0.0)
            r["pair_err_ps"] = m["err_ps"]
    # the lanes read against their references: one entry of kind lane each
    refs = [m for m in merged if m["kind"] == "lane_ref"]
    by_lane = {}
    for m in refs:
        sa, sb = m["rows"][0]["sa"], m["rows"][0]["sb"]
        if (sa >= 8) == (sb >= 8) or max(sa, sb) > 9:
            fail(f"monitor: lane_ref pair {m['name']!r} is not a lane pin (8, 9) against a ring phase (0..7)")
        m["ring"] = min(sa, sb)
        by_lane.setdefault(max(sa, sb), []).append(m)
    # the static readings, by their lane's name prefix: each an input against the park code
    statics = {}
    for m in merged:
        if m["kind"] != "static":
            continue
        for r in m["rows"]:
            if sorted((r["sa"], r["sb"])) != sorted((m["rows"][0]["sa"], m["rows"][0]["sb"])) \
                    or (r["sa"] == PARK) == (r["sb"] == PARK) or max(r["sa"], r["sb"]) > PARK:
                fail(f"monitor: static pair {m['name']!r} is not one input (0..9) against the park code {PARK}")
        pin = min(m["rows"][0]["sa"], m["rows"][0]["sb"])
        if pin > 9 or "-static-" not in m["name"]:
            fail(f"monitor: static pair {m['name']!r} is not named PREFIX-static-WHAT for an input 0..9")
        prefix, what = m["name"].rsplit("-static-", 1)
        m["pin"] = pin
        g = statics.setdefault(prefix, {})
        if what in g:
            fail(f"monitor: static reading {m['name']!r} given twice")
        g[what] = m
    first_of = {}
    lanes = []
    used_static = set()
    for pin, groups in by_lane.items():
        if period_ps is None:
            fail("monitor: a lane read against its references needs the period")
        rd, ms, used = lane_mean(groups, period_ps)
        prefix = groups[0]["name"].rsplit("-", 1)[0]
        e = dict(kind="lane", setoff_ps=0, measurement_ps=ms, reading_ps=rd, rows=[], lane=pin - 8,
                 r0=groups[0]["ring"], refs=used, first=groups[0])
        e["raw_err_ps"] = rd - ms
        e["err_ps"] = e["raw_err_ps"]       # the signs of the two readings cancel the offset
        e["name"] = "%s-mean-%s" % (prefix, "-".join("ph%d" % x for x in used))
        lanes.append(e)
        # the lane's sampling edge, from its three static readings
        g = statics.get(prefix)
        if g is None:
            fail(f"monitor: lane {prefix!r} has no static readings (the lane, r0, r0 + 4 against the park code)")
        want = {"lane": pin, "ph%d" % used[0]: used[0], "ph%d" % used[1]: used[1]}
        if sorted(g) != sorted(want) or any(g[w]["pin"] != p for w, p in want.items()):
            fail(f"monitor: lane {prefix!r}'s static readings are {sorted(g)}, not {sorted(want)} "
                 "(the lane and its two references)")
        used_static.add(prefix)
        er, em = lane_edge((rd, ms), {"ref0": g["ph%d" % used[0]], "ref4": g["ph%d" % used[1]], "lane": g["lane"]})
        x = dict(kind="lane_edge", setoff_ps=0, measurement_ps=em, reading_ps=er, rows=[], lane=pin - 8,
                 r0=used[0], refs=used, mean=e)
        x["raw_err_ps"] = er - em
        x["err_ps"] = x["raw_err_ps"]       # O cancels in R, the static offset in SL - (S0 + S4) / 2
        x["name"] = "%s-edge-%s" % (prefix, "-".join("ph%d" % v for v in used))
        e["edge"] = x
        lanes.append(x)
        first_of[pin] = groups[0]
        if lanes_out is not None:
            lanes_out.append(e)
            lanes_out.append(x)
    for prefix in statics:
        if prefix not in used_static:
            fail(f"monitor: static readings {prefix!r} belong to no lane read against its references")

    def worst(sel, key="err_ps"):
        if not sel:
            fail("monitor: no pair of a kind the figures need")
        return max(abs(r[key]) for r in sel)

    figs_pairs = [m for m in merged if m["kind"] not in ("lane_ref", "static")] + lanes
    lanes_all = [r for r in figs_pairs if r["kind"] in ("lane", "lane_edge")]
    if not lanes_all and any(m["kind"] != "spacing" for m in merged):
        fail("monitor: pairs of a lane, but no lane read against its references")
    st = [m for m in merged if m["kind"] == "static"]
    setoff = [r for r in spc if r["setoff_ps"] != 0]
    both = [m for m in merged if len(m["rows"]) == 2]
    swap = max((abs(m["rows"][0]["reading_ps"] - m["rows"][1]["reading_ps"]) for m in both), default=0.0)
    out = {
        "err_ps": worst(figs_pairs),
        "spacing_err_ps": worst(spc),
        "offset_err_ps": worst(setoff),
        "raw_err_ps": worst(figs_pairs, "raw_err_ps"),
        "common_offset_ps": float(offset),
        "swap_diff_ps": float(swap),
        "swapped_pairs": len(both),
    }
    # the lanes' figures where this transient reads a lane (a file of the eight pairs alone, the
    # bench's deck p, has none: run() needs them from some file)
    if lanes_all:
        out.update({
            "lane_err_ps": worst(lanes_all),
            "lane_edge_err_ps": max((abs(r["err_ps"]) for r in lanes_all if r["kind"] == "lane_edge"), default=0.0),
            "lane_mean_err_ps": max((abs(r["err_ps"]) for r in lanes_all if r["kind"] == "lane"), default=0.0),
            "static_raw_err_ps": max((abs(m["raw_err_ps"]) for m in st), default=0.0),
            "lane_raw_err_ps": worst(lanes_all, "raw_err_ps"),
            # the same lanes read against their first reference alone (as the logic read them
            # before the mean of two): a note, not the row's figure
            "lane_first_err_ps": max((abs(m["err_ps"]) for m in first_of.values()), default=0.0),
        })
    return out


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
            if kind not in ("spacing", "lane", "lane_ref", "static"):
                fail(f"monitor: {path}:{i}: kind {kind!r} is not spacing, lane, lane_ref or static")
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


def flop_check(r, th, guard_ps=2.0):
    """The rule against the transistor flop at the transient's own clock edges: (agree, disagree).
    Each edge's decision takes the thresholds after the transistor flop's previous q; the first
    edge (no previous q in the window) and edges within guard_ps of a resolved edge are left out."""
    r1, r0, f1, f0 = thresholds(th)
    e1, lv = resolved_edges(r["level0"], r["rises"], r["falls"], r1, f1)
    e0, _ = resolved_edges(r["level0"], r["rises"], r["falls"], r0, f0)
    ok = bad = 0
    for i in range(1, len(r["clk"])):
        t, q, p = r["clk"][i], r["q"][i], r["q"][i - 1]
        edges = e1 if p else e0
        if np.min(np.abs(edges - t)) < guard_ps:
            continue
        if decide(np.array([t]), edges, lv)[0] == q:
            ok += 1
        else:
            bad += 1
    return ok, bad


def sweep_freqs(f_mon_hz, sweep_pct, points):
    """The free-running clock's frequencies read: f_mon (1 + x), x from -sweep_pct to +sweep_pct %
    in POINTS equal steps (POINTS odd, so that f_mon itself is one)."""
    if points < 1 or points % 2 == 0 or sweep_pct < 0 or (points > 1 and sweep_pct == 0):
        fail("monitor: the sweep needs an odd count of points and a positive span (or 1 point, 0 %)")
    return f_mon_hz * (1 + np.linspace(-sweep_pct, sweep_pct, points) / 100.0)


def ratio_freqs(f_mon_hz, period_ps, sweep_pct, qmax=6):
    """The frequencies within +-sweep_pct % of f_mon where T_mon / (T/2) is exactly p/q, q <= qmax:
    there the 2^16 samples fall on q phases of the XOR's half period only, the count's worst case."""
    half = period_ps / 2.0
    lo = 1e12 / (f_mon_hz * (1 + sweep_pct / 100.0)) / half
    hi = 1e12 / (f_mon_hz * (1 - sweep_pct / 100.0)) / half
    out = set()
    for q in range(1, qmax + 1):
        for p in range(int(math.floor(lo * q)), int(math.ceil(hi * q)) + 1):
            r = p / q
            if lo <= r <= hi and math.gcd(p, q) == 1:
                out.add(1e12 / (r * half))
    return np.array(sorted(out))


NEAR_QMAX = 12            # rtl/guphi_pkg.sv MON_NEAR_QMAX


def near_w(q):
    """rtl/guphi_pkg.sv mon_near_w: q + ceil(7.2 / q), in 1/4096."""
    return q + (72 + 10 * q - 1) // (10 * q)


def refs_exact(f_mon_hz, period_ps, n=N_SAMPLES):
    """The reference cycles over n samples of f_mon, T_ref = 8 T (not rounded)."""
    return n * 1e12 / f_mon_hz / (8.0 * period_ps)


def near(refs):
    """The logic's check of a whole count refs: q refs within near_w(q) of a multiple of 4096,
    some q = 1..NEAR_QMAX (the low 12 bits of q refs below w or above 4096 - w)."""
    r = int(refs)
    if r != refs or r < 0:
        fail(f"monitor: refs {refs!r} is not a whole count")
    for q in range(1, NEAR_QMAX + 1):
        x = (q * r) % 4096
        if x < near_w(q) or x > 4096 - near_w(q):
            return True
    return False


def read_at(f_mon_hz, period_ps, n=N_SAMPLES):
    """True when the logic may take a reading at f_mon as valid: floor or ceil of refs passes."""
    x = refs_exact(f_mon_hz, period_ps, n)
    return not near(math.floor(x)) or not near(math.ceil(x))


def edge_freqs(f_mon_hz, period_ps, sweep_pct, n=N_SAMPLES):
    """Either side of each exact ratio p/q (q <= NEAR_QMAX) in the span: the frequency nearest it at
    which the check may pass (refs = R - 1 + 1e-3 for R the first passing count above, R + 1 - 1e-3
    for R the first below). Frequencies outside the span are left out."""
    lo_f, hi_f = f_mon_hz * (1 - sweep_pct / 100.0), f_mon_hz * (1 + sweep_pct / 100.0)
    out = set()
    for f in ratio_freqs(f_mon_hz, period_ps, sweep_pct, qmax=NEAR_QMAX):
        x = refs_exact(f, period_ps, n)
        up = math.ceil(x)
        while near(up):
            up += 1
        dn = math.floor(x)
        while near(dn):
            dn -= 1
        for refs in (up - 1 + 1e-3, dn + 1 - 1e-3):
            fe = n * 1e12 / (refs * 8.0 * period_ps)
            if lo_f <= fe <= hi_f:
                if not read_at(fe, period_ps, n):
                    fail("monitor: a zone's edge that the check does not pass")
                out.add(fe)
    return np.array(sorted(out))


def ratio_err(f_mon_hz, period_ps, sweep_pct, points=1201, n=N_SAMPLES):
    """The count's own error over a fine sweep of f_mon (no circuit): the largest |R - w| of ideal
    XOR pulses of width w = T/8, 3T/16 and T/4 (t_0 = 0) at POINTS frequencies over +-sweep_pct %.
    Near a ratio T_mon / (T/2) = p/q of small q the samples fall on q phases only and this is large;
    frequencies that the logic's check rejects (read_at) are left out."""
    worst, where = 0.0, f_mon_hz
    for f in sweep_freqs(f_mon_hz, sweep_pct, points):
        if not read_at(f, period_ps, n):
            continue
        for w in (period_ps / 8, 3 * period_ps / 16, period_ps / 4):
            e = abs(reading_ps(ideal_count(w, f, period_ps, 0.0, n), period_ps, n) - w)
            if e > worst:
                worst, where = e, f
    return worst, where


def sample_pass(task):
    """One sample's pass (run's): the flop check and the count's quantisation over its rows, then at
    each frequency that is read (its index fi, f) the counts and errors(rows). Returns (agree,
    disagree, quant, [(fi, f, figures, the rows' csv fields after the sample's index)], rows)."""
    rows, freqs, read, th, f_mon_hz, period_ps, periods, n = task
    agree = disagree = 0
    quant = 0.0
    for r in rows:
        a, b = flop_check(r, th)
        agree += a
        disagree += b
        w = r["measurement_ps"]
        if r["kind"] != "static" and w < period_ps / 2:
            for j in range(16):
                qc = ideal_count(w, f_mon_hz, period_ps, j * period_ps / 16, n)
                quant = max(quant, abs(reading_ps(qc, period_ps, n) - w))
    per_f = []
    for fi, f in enumerate(freqs):
        if not read[fi]:
            continue
        for r in rows:
            c = count(r["w0_ps"], r["level0"], r["rises"], r["falls"], f, th, period_ps, periods, n)
            r["count"] = c
            r["reading_ps"] = reading_ps(c, period_ps, n)
        lanes = []
        fig = errors(rows, period_ps, lanes)
        out = [[f"{f / 1e9:.6f}", r["pair"], r["sa"], r["sb"], f"{r['measurement_ps']:.4f}",
                r["count"], f"{r['reading_ps']:.4f}", f"{r['pair_err_ps']:.4f}", r["kind"],
                f"{r['setoff_ps']:g}", f"{r['raw_err_ps']:.4f}"] for r in rows]
        # each lane's mean of two and its edge (their counts on the logic's scale, T/2 = n)
        out += [[f"{f / 1e9:.6f}", e["name"], 8 + e["lane"], e["r0"], f"{e['measurement_ps']:.4f}",
                 int(round(e["reading_ps"] / (period_ps / 2.0) * n)), f"{e['reading_ps']:.4f}", f"{e['err_ps']:.4f}",
                 e["kind"], "0", f"{e['raw_err_ps']:.4f}"] for e in lanes]
        per_f.append((fi, f, fig, out))
    return agree, disagree, quant, per_f, rows


def run(paths, f_mon_hz, th, period_ps, periods, n, out_csv, sweep_pct=0.0, points=1, jobs=1):
    """Each file of PATHS is one sample (one transient); every sample is read at every frequency of
    the sweep (the grid, the exact ratios of q <= 6 and the zones' edges) that the logic's check
    may pass (read_at); the others are rejected. The figures are the worst over samples and the
    frequencies read. JOBS > 1 runs the samples' passes (and ratio_err) in that many processes;
    the figures are the same."""
    if isinstance(paths, str):
        paths = [paths]
    if not paths:
        fail("monitor: no pairs file")
    th = thresholds(th)
    grid = sweep_freqs(f_mon_hz, sweep_pct, points)
    extra = ratio_freqs(f_mon_hz, period_ps, sweep_pct) if sweep_pct > 0 else np.array([])
    edges = edge_freqs(f_mon_hz, period_ps, sweep_pct, n) if sweep_pct > 0 else np.array([])
    freqs = np.concatenate([grid, extra, edges])
    read = np.array([read_at(f, period_ps, n) for f in freqs], dtype=bool)
    if not read[len(grid) // 2]:
        fail("monitor: the logic's ratio check rejects f_mon itself: no nominal reading")
    nominal_i = len(grid) // 2
    worst_grid = 0.0
    samples = [read_pairs(p) for p in paths]
    tasks = [(rows, freqs, read, th, f_mon_hz, period_ps, periods, n) for rows in samples]
    if jobs > 1 and len(samples) > 1:
        # the samples' passes side by side, one process each (at most JOBS); each pass is the same
        # computation as in one process, and the figures are gathered below in the samples' order
        import multiprocessing
        with multiprocessing.get_context("fork").Pool(min(jobs, len(samples))) as pool:
            ratio = pool.apply_async(ratio_err, (f_mon_hz, period_ps, sweep_pct), dict(n=n)) if sweep_pct > 0 else None
            passes = pool.map(sample_pass, tasks, chunksize=1)
            ratio = ratio.get() if ratio is not None else None
    else:
        passes = [sample_pass(t) for t in tasks]
        ratio = None
    agree = disagree = 0
    quant = 0.0
    worst = {}
    where = {}
    out_rows = []
    nominal = {}
    samples = []
    for si, (a, b, q, per_f, rows) in enumerate(passes):
        agree += a
        disagree += b
        quant = max(quant, q)
        samples.append(rows)
        for fi, f, fig, rrows in per_f:
            if fi < len(grid):
                worst_grid = max(worst_grid, fig["err_ps"])
            if fi == nominal_i:
                for k, v in fig.items():
                    nominal[k] = max(nominal.get(k, 0.0), abs(v)) if k != "common_offset_ps" else v
            for k, v in fig.items():
                key = k if k != "common_offset_ps" else "common_offset_abs_ps"
                v = abs(v)
                if key not in worst or v > worst[key]:
                    worst[key] = v
                    where[key] = (si, f)
            for r in rrows:
                out_rows.append([si] + r)
    missing = [k for k in LANE_FIGURES if k not in worst]
    if missing:
        fail(f"monitor: no pairs file reads a lane against its references ({', '.join(missing)} unmeasured)")
    fig = dict(worst)
    fig["err_ps_nominal_f"] = nominal["err_ps"]
    fig["common_offset_ps_nominal_f"] = nominal["common_offset_ps"]
    fig["worst_sample"] = where["err_ps"][0]
    fig["worst_f_mon_ghz"] = where["err_ps"][1] / 1e9
    fig["samples"] = n
    fig["mc_samples"] = len(samples)
    fig["f_points"] = len(grid)
    fig["ratio_points"] = len(extra)
    fig["edge_points"] = len(edges)
    fig["rejected_points"] = int((~read).sum())
    fig["rejected_grid_points"] = int((~read[:len(grid)]).sum())
    fig["err_ps_grid"] = worst_grid
    fig["count_quant_ps"] = quant
    if sweep_pct > 0:
        fig["ratio_err_ps"], fw = ratio if ratio is not None else ratio_err(f_mon_hz, period_ps, sweep_pct, n=n)
        fig["ratio_err_f_mon_ghz"] = fw / 1e9
    else:
        fig["ratio_err_ps"], fig["ratio_err_f_mon_ghz"] = 0.0, f_mon_hz / 1e9
    fig["flop_agree"] = agree
    fig["flop_disagree"] = disagree
    if out_csv:
        with open(out_csv, "w", newline="") as fh:
            wr = csv.writer(fh)
            wr.writerow(["sample", "f_mon_ghz", "pair", "sa", "sb", "measurement_ps", "count", "reading_ps",
                         "err_ps", "kind", "setoff_ps", "raw_err_ps"])
            wr.writerows(out_rows)
    return fig, samples


LANE_FIGURES = ("lane_err_ps", "lane_edge_err_ps", "lane_mean_err_ps", "static_raw_err_ps", "lane_raw_err_ps",
                "lane_first_err_ps")
FIGURES = ("err_ps", "spacing_err_ps", "offset_err_ps", "lane_err_ps", "lane_edge_err_ps", "lane_mean_err_ps",
           "static_raw_err_ps", "lane_first_err_ps", "raw_err_ps", "lane_raw_err_ps",
           "common_offset_abs_ps", "swap_diff_ps", "swapped_pairs", "err_ps_nominal_f",
           "common_offset_ps_nominal_f", "worst_sample", "worst_f_mon_ghz", "count_quant_ps", "samples",
           "mc_samples", "f_points", "ratio_points", "edge_points", "rejected_points", "rejected_grid_points", "err_ps_grid", "flop_agree", "flop_disagree", "ratio_err_ps", "ratio_err_f_mon_ghz")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m model.monitor", description=__doc__.split("\n")[0])
    ap.add_argument("pairs", nargs="+")
    ap.add_argument("--f-mon-hz", type=float, required=True)
    ap.add_argument("--thresholds-ps", type=float, nargs=4, required=True,
                    metavar=("RISE1", "RISE0", "FALL1", "FALL0"))
    ap.add_argument("--period-ps", type=float, required=True)
    ap.add_argument("--periods", type=int, required=True)
    ap.add_argument("--samples", type=int, default=N_SAMPLES)
    ap.add_argument("--sweep-pct", type=float, default=0.0)
    ap.add_argument("--points", type=int, default=1)
    ap.add_argument("--csv", default="")
    ap.add_argument("--jobs", type=int, default=1, help="processes for the samples' passes (the figures do not change)")
    a = ap.parse_args(argv)
    try:
        for name in ("f_mon_hz", "period_ps", "sweep_pct"):
            finite(getattr(a, name), name)
        if a.jobs < 1:
            fail(f"monitor: --jobs {a.jobs} is not a count of processes")
        fig, _ = run(a.pairs, a.f_mon_hz, a.thresholds_ps, a.period_ps, a.periods, a.samples, a.csv,
                     a.sweep_pct, a.points, a.jobs)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k in FIGURES:
        print(f"{k} = {fig[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
