#!/usr/bin/env python3
"""plot_lock.py: the loop's lock transient against time, and the phase-domain model's cold start.

Usage: plot_lock.py CSV PNG [TITLE] [--notes LOG --nsettle N --nlock N] [--corner C]
                    [--model-dir DIR] [--band-table SVH] [--pkg SV]

CSV: the loop bench's lock.csv: a header line `t_ns,vc,f_ghz,err_ps`, then one row a reference
cycle of the closed loop (benches/loop.tcl, run 3): the cycle's end in ns from the closed loop's
start (cycle c ends at c Tref), the control voltage in V, the mean frequency of ph0 over the cycle
in GHz and the phase error fb - ref at the pfd in ps (positive: fb late). Panels: f (GHz), vc (mV),
phase error (ps) on a shared time axis (ns).

--notes, --nsettle, --nlock (given together): the bench's notes (its command.log, one `name =
value` line a figure) and its window. The bench runs NSETTLE + NLOCK reference cycles and takes its
figures over the last NLOCK (cycles NSETTLE + 1 .. NSETTLE + NLOCK, from NSETTLE Tref to (NSETTLE
+ NLOCK) Tref); lock.csv holds neither number, so they are given, and checked: lock.csv must hold
NSETTLE + NLOCK rows one Tref apart ending at (NSETTLE + NLOCK) Tref, and where the notes say that
LOOP_NSETTLE or LOOP_NLOCK was set they must agree. The window is shaded on every panel, and the
static phase error E (the notes' phase_err_ps: the model's step shape fitted to the whole trace,
its slow tail included) drawn on the phase panel as a horizontal line with its value.

--model-dir: a model bench's run folder at one corner (benches/model.tcl: kvco.csv, pump.csv,
cells.spice, header.spice, run.txt, command.log). Two more panels: the model's cold start from
reset at 8 fref (fref = 1 / Tref of lock.csv), as model/lock_time.py counts lock_us: STARTUP_CYCLES
on band 8 at VC_MID, the band search's successive approximation (rtl/band_search.sv) with each
trial's band at VC_MID over its BAND_SETTLE_CYCLES + BAND_COUNT_CYCLES (the trials marked, pass or
fail), lock_us's BAND_TRIALS slots in all, then the pull-in of the model's event-driven loop
(lock_time.PFDLoop from vc = VC_MID on the chosen band: Kvco of kvco.csv, the pump current of the
band's code in rtl/band_table.svh from pump.csv, R1, C1, C2 of cells.spice times the header's
rscale and cscale) until its phase error stays within PULLIN_TOL_PS (lock_time.pullin_cycles),
then LOCK_WINDOWS x LOCK_WINDOW_CYCLES of lock detect: the lock. The frequency is the mean over
each fb cycle (N / the time between fb edges), as lock.csv's. lock_us charges BAND_TRIALS trials,
the most the search takes; a slot the search at this target does not use is drawn as not run and
counted. A band outside kvco.csv is decided by its measured neighbour and drawn without a
frequency. The model bench's own lock_us (its command.log) is the worst over the bands it uses and
their edges, not this target's: it is printed beside. --corner C: both run folders' header.spice
must be of corner C.

Writes a small PNG (dpi 80). Exits non-zero, with a one-line message, on a missing, empty or
malformed input (wrong header, a short row, a non-number, time going back, a window that does not
fit, a figure missing from the notes, a corner that differs).
"""
import os

# one thread for numpy's linear algebra: the model's 4 x 4 matrix exponentials gain nothing from more
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import argparse
import csv
import math
import re
import sys
import textwrap

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

HEADER = ["t_ns", "vc", "f_ghz", "err_ps"]


class InputError(Exception):
    pass


def fail(msg):
    raise InputError(msg)


def read_csv(path):
    """(t, vc, f, err) lists of lock.csv; raises InputError on a missing or garbled file."""
    try:
        with open(path, newline="") as fh:
            rows = list(csv.reader(fh))
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    rows = [r for r in rows if any(c.strip() for c in r)]
    if not rows:
        fail(f"{path} is empty")
    head = [c.strip() for c in rows[0]]
    if head != HEADER:
        fail(f"{path}: header is {','.join(head)!r}, expected {','.join(HEADER)!r}")
    t, vc, f, err = [], [], [], []
    for n, r in enumerate(rows[1:], start=2):
        if len(r) != len(HEADER):
            fail(f"{path} line {n}: {len(r)} fields, {len(HEADER)} expected")
        try:
            x = [float(c) for c in r]
        except ValueError:
            fail(f"{path} line {n}: not a number in {','.join(r)!r}")
        if not all(math.isfinite(c) for c in x):
            fail(f"{path} line {n}: not a finite number in {','.join(r)!r}")
        if t and x[0] < t[-1]:
            fail(f"{path} line {n}: time goes back ({t[-1]} then {x[0]})")
        t.append(x[0])
        vc.append(x[1])
        f.append(x[2])
        err.append(x[3])
    if len(t) < 2:
        fail(f"{path} holds {len(t)} data row(s), at least 2 needed")
    return t, vc, f, err


def read_notes(path):
    """The bench's notes (command.log): {figure: float} of its `name = number` lines, and {knob:
    int} of its `note: LOOP_NSETTLE = N from the environment` lines. A figure line whose value is
    not a number, or a figure given twice with two values, fails."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    figs, knobs = {}, {}
    for n, line in enumerate(text.splitlines(), start=1):
        m = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                fail(f"{path} line {n}: {m.group(1)} = {m.group(2)!r} is not a number")
            if not math.isfinite(v):
                fail(f"{path} line {n}: {m.group(1)} = {m.group(2)} is not finite")
            if m.group(1) in figs and figs[m.group(1)] != v:
                fail(f"{path} line {n}: {m.group(1)} given twice ({figs[m.group(1)]} and {v})")
            figs[m.group(1)] = v
        m = re.match(r"note: (LOOP_NSETTLE|LOOP_NLOCK) = (\S+) from the environment", line.strip())
        if m:
            if not re.fullmatch(r"\d+", m.group(2)):
                fail(f"{path} line {n}: {m.group(1)} = {m.group(2)!r} is not a count")
            knobs[m.group(1)] = int(m.group(2))
    if not figs:
        fail(f"{path} holds no `name = number` figure line")
    return figs, knobs


def figure(figs, name, path):
    if name not in figs:
        fail(f"{path} has no figure {name}")
    return figs[name]


def window(t, nsettle, nlock, knobs=None):
    """(tref_ns, t0_ns, t1_ns) of the locked window, the last nlock of nsettle + nlock reference
    cycles; checks that t holds one row a cycle, cycle c at c Tref, and the notes' knobs."""
    for name, v in (("NSETTLE", nsettle), ("NLOCK", nlock)):
        if not (isinstance(v, int) and v >= 0):
            fail(f"{name} {v!r} is not a count")
    if nlock < 2:
        fail(f"NLOCK {nlock}: a window of fewer than 2 cycles")
    for knob, v in (knobs or {}).items():
        want = nsettle if knob == "LOOP_NSETTLE" else nlock
        if v != want:
            fail(f"the bench's notes say {knob} = {v}, the window given has {want}")
    if len(t) != nsettle + nlock:
        fail(f"lock.csv holds {len(t)} cycles, not NSETTLE + NLOCK = {nsettle} + {nlock}")
    tref = t[-1] / len(t)
    for c, tc in enumerate(t, start=1):
        if abs(tc - c * tref) > 1e-3 * tref:
            fail(f"lock.csv row {c}: t = {tc} ns, not {c} x Tref = {c * tref:.4f} ns")
    return tref, nsettle * tref, (nsettle + nlock) * tref


# ---- the model's cold start ------------------------------------------------------------------

def header_corner_params(path):
    """(corner, rscale, cscale) of a run folder's header.spice (`* CORNER` first, .param lines)."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    m = re.match(r"\*\s*(\S+)", text)
    if not m:
        fail(f"{path}: no `* CORNER` first line")
    out = []
    for p in ("rscale", "cscale"):
        mm = re.findall(r"^\s*\.param\s+" + p + r"\s*=\s*(\S+)", text, re.M)
        if len(mm) != 1:
            fail(f"{path}: {len(mm)} .param {p} lines, not 1")
        try:
            out.append(float(mm[0]))
        except ValueError:
            fail(f"{path}: {p} = {mm[0]!r} is not a number")
    return m.group(1), out[0], out[1]


def header_corner(path):
    try:
        with open(path) as fh:
            first = fh.readline()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    m = re.match(r"\*\s*(\S+)", first)
    if not m:
        fail(f"{path}: no `* CORNER` first line")
    return m.group(1)


def band_search(kv, f0, m_count):
    """rtl/band_search.sv on the bands' frequencies at VC_MID (kv: model.bench.read_kvco): the
    successive approximation from band 8, the last passing and the smallest failing band, the one
    whose count is nearer M (a tie: the passing one), band 0 counted when every trial fails. The
    count is the real number M f / f0. Returns ([(band, f_hz or None, n or None, passed)], chosen
    band). A band outside kvco.csv is decided by its measured neighbour (a faster band than one
    that passes passes, a slower band than one that fails fails) with no frequency; when such a
    band is one of the two the choice is made between, that fails."""
    lo, hi = min(kv), max(kv)

    def verdict(b):
        if b in kv:
            f = kv[b][5]
            n = m_count * f / f0
            return f, n, n >= m_count
        if b < lo and kv[lo][5] >= f0:
            return None, None, True
        if b > hi and kv[hi][5] < f0:
            return None, None, False
        fail(f"the band search tries band {b}, outside kvco.csv's bands {lo}..{hi}, whose verdict"
             " its measured neighbour does not decide")

    trials = []
    have_pass = have_fail = False
    pass_code = fail_code = None
    pass_n = fail_n = None
    code = 8
    for bit in (3, 2, 1, 0):
        f, n, ok = verdict(code)
        trials.append((code, f, n, ok))
        if ok:
            have_pass, pass_code, pass_n = True, code, n
        elif not have_fail or code < fail_code:
            have_fail, fail_code, fail_n = True, code, n
        kept = code if ok else code & ~(1 << bit)
        if bit > 0:
            code = kept | (1 << (bit - 1))
    if not have_pass:
        f, n, ok = verdict(0)
        trials.append((0, f, n, ok))
        if ok:
            have_pass, pass_code, pass_n = True, 0, n
        elif not have_fail or 0 < fail_code:
            have_fail, fail_code, fail_n = True, 0, n
    for h, c, n in ((have_pass, pass_code, pass_n), (have_fail, fail_code, fail_n)):
        if h and n is None and have_pass and have_fail:
            fail(f"the band search chooses between band {pass_code} and band {fail_code}; band {c}"
                 " is not in kvco.csv")
    pick_pass = have_pass and (not have_fail or (pass_n - m_count) <= (m_count - fail_n))
    return trials, (pass_code if pick_pass else fail_code)


def model_inputs(model_dir, band_table, pkg):
    """What the model bench's lock time is computed from, read from its run folder and the RTL."""
    sys.path.insert(0, ROOT)
    from model import bench, lock_time
    try:
        kv = bench.read_kvco(os.path.join(model_dir, "kvco.csv"))
        rows = bench.read_csv(os.path.join(model_dir, "pump.csv"), ["code", "i_up", "i_dn"],
                              [int, float, float])
        table = bench.read_band_table(band_table)
        r1, c1, c2 = bench.read_filter(os.path.join(model_dir, "cells.spice"))
        consts = lock_time.read_constants(pkg)
    except ValueError as e:
        fail(str(e))
    pump = {c: 0.5 * (iu + idn) for c, iu, idn in rows}
    if sorted(pump) != list(range(16)) or not all(v > 0 for v in pump.values()):
        fail(f"{os.path.join(model_dir, 'pump.csv')}: not codes 0..15 with positive currents")
    corner, rscale, cscale = header_corner_params(os.path.join(model_dir, "header.spice"))
    run_path = os.path.join(model_dir, "run.txt")
    try:
        with open(run_path) as fh:
            run = fh.read().strip()
    except OSError as e:
        fail(f"cannot read {run_path}: {e.strerror}")
    if not run:
        fail(f"{run_path} is empty")
    lock_us = None
    log = os.path.join(model_dir, "command.log")
    if os.path.isfile(log):
        figs, _ = read_notes(log)
        lock_us = figs.get("lock_us")
    return dict(kv=kv, icp=pump, table=table, r1=r1 * rscale, c1=c1 * cscale, c2=c2 * cscale,
                consts=consts, corner=corner, run=run, lock_us=lock_us)


def cold_start(mi, fref, n=8, cycles=1200):
    """The model's lock from reset at n fref: the band search's trials, the pull-in and the lock
    time, in the order and lengths of model/lock_time.py's lock_us. Times in reference cycles."""
    sys.path.insert(0, ROOT)
    from model import bench, lock_time
    import numpy as np
    c = mi["consts"]
    f0 = n * fref
    kv = mi["kv"]
    trials, band = band_search(kv, f0, c["BAND_COUNT_CYCLES"])
    if len(trials) > c["BAND_TRIALS"]:
        fail(f"{len(trials)} band trials, more than BAND_TRIALS = {c['BAND_TRIALS']}")
    if band not in kv:
        fail(f"the band search chose band {band}, not in kvco.csv")
    code = mi["table"][band]
    slot = c["BAND_SETTLE_CYCLES"] + c["BAND_COUNT_CYCLES"]
    t_search = c["STARTUP_CYCLES"]
    t_release = t_search + c["BAND_TRIALS"] * slot
    loop = lock_time.PFDLoop(mi["icp"][code], kv[band][4], mi["r1"], mi["c1"], mi["c2"], n, fref,
                             kv[band][5])
    try:
        pull = lock_time.pullin_cycles(loop, cycles, 0.0)
    except ValueError as e:
        fail(str(e))
    errs, tfb = loop.run(cycles, 0.0)
    t_lock = t_release + pull + c["LOCK_WINDOWS"] * c["LOCK_WINDOW_CYCLES"]
    fcyc = n / np.diff(tfb)
    return dict(trials=trials, band=band, code=code, nearest=bench.band_for(kv, f0),
                kvco=kv[band][4], icp=mi["icp"][code], f_mid=kv[band][5],
                f_startup=kv[8][5] if 8 in kv else None, slot=slot, t_search=t_search,
                t_release=t_release, pull=pull, t_pull_end=t_release + pull, t_lock=t_lock,
                lock_us=lock_time.lock_us(c, pull, fref),
                t_err=t_release + tfb * fref, err_ps=errs * 1e12,
                t_f=t_release + tfb[1:] * fref, f_hz=fcyc, f0=f0,
                nwin=f"{c['LOCK_WINDOWS']} x {c['LOCK_WINDOW_CYCLES']}")


# ---- drawing -----------------------------------------------------------------------------------

def parse_args(argv):
    ap = argparse.ArgumentParser(prog="plot_lock.py", add_help=True)
    ap.add_argument("csv")
    ap.add_argument("png")
    ap.add_argument("title", nargs="?", default="Lock transient")
    ap.add_argument("--notes")
    ap.add_argument("--nsettle", type=int)
    ap.add_argument("--nlock", type=int)
    ap.add_argument("--corner")
    ap.add_argument("--model-dir")
    ap.add_argument("--band-table", default=os.path.join(ROOT, "rtl", "band_table.svh"))
    ap.add_argument("--pkg", default=os.path.join(ROOT, "rtl", "guphi_pkg.sv"))
    try:
        a = ap.parse_args(argv)
    except SystemExit:
        fail("usage: plot_lock.py CSV PNG [TITLE] [--notes LOG --nsettle N --nlock N] [--corner C]"
             " [--model-dir DIR] [--band-table SVH] [--pkg SV]")
    given = [x is not None for x in (a.notes, a.nsettle, a.nlock)]
    if any(given) and not all(given):
        fail("--notes, --nsettle and --nlock go together")
    return a


def main(argv):
    a = parse_args(argv[1:])
    t, vc, f, err = read_csv(a.csv)
    win = None
    if a.notes:
        figs, knobs = read_notes(a.notes)
        e_ps = figure(figs, "phase_err_ps", a.notes)
        tref, t0, t1 = window(t, a.nsettle, a.nlock, knobs)
        win = (t0, t1, e_ps, figs)
    else:
        tref = t[-1] / len(t)
    if a.corner:
        hc = header_corner(os.path.join(os.path.dirname(os.path.abspath(a.csv)), "header.spice"))
        if hc != a.corner:
            fail(f"lock.csv's run is of corner {hc}, not {a.corner}")
    cs = None
    if a.model_dir:
        mi = model_inputs(a.model_dir, a.band_table, a.pkg)
        if a.corner and mi["corner"] != a.corner:
            fail(f"the model's run is of corner {mi['corner']}, not {a.corner}")
        cs = cold_start(mi, 1.0 / (tref * 1e-9))
        cs["run"], cs["corner"], cs["lock_us_fig"] = mi["run"], mi["corner"], mi["lock_us"]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    npan = 5 if cs else 3
    fig = plt.figure(figsize=(8.0, 2.05 * npan + 1.2))
    gs = fig.add_gridspec(npan, 1, left=0.1, right=0.97, top=1 - 0.75 / fig.get_figheight(),
                          bottom=0.75 / fig.get_figheight(), hspace=0.12 if not cs else 0.42,
                          height_ratios=[1] * npan)
    ax_e = fig.add_subplot(gs[2])
    ax_f = fig.add_subplot(gs[0], sharex=ax_e)
    ax_v = fig.add_subplot(gs[1], sharex=ax_e)
    fig.suptitle("\n".join(textwrap.wrap(a.title, 125)), fontsize=8, y=1 - 0.1 / fig.get_figheight(),
                 va="top")
    ax_f.plot(t, f, linewidth=0.8, marker=".", markersize=2)
    ax_f.set_ylabel("f (GHz)", fontsize=8)
    ax_f.set_title("the closed transistor loop (lock.csv, one point a reference cycle)", fontsize=8)
    ax_v.plot(t, [1e3 * v for v in vc], linewidth=0.8, color="tab:red")
    ax_v.set_ylabel("vc (mV)", fontsize=8)
    ax_e.plot(t, err, linewidth=0.8, marker=".", markersize=2, color="tab:green", label="fb - ref")
    ax_e.set_ylabel("fb - ref (ps)", fontsize=8)
    ax_e.set_xlabel("t from the closed loop's start (ns)", fontsize=8)
    for ax in (ax_f, ax_v, ax_e):
        ax.grid(True, linewidth=0.3)
        ax.ticklabel_format(axis="y", useOffset=False)
        ax.tick_params(labelsize=7)
    ax_f.tick_params(labelbottom=False)
    ax_v.tick_params(labelbottom=False)
    if win:
        t0, t1, e_ps, figs = win
        for ax in (ax_f, ax_v, ax_e):
            ax.axvspan(t0, t1, color="tab:blue", alpha=0.08, linewidth=0)
        ax_e.axhline(e_ps, color="black", linewidth=0.8, linestyle="--",
                     label=f"E = {e_ps:.2f} ps: the static phase error (phase_err_ps, the step model's\nfit to the whole trace, its slow tail included)")
        lab = (f"locked window (shaded): cycles {a.nsettle + 1}..{a.nsettle + a.nlock}"
               f" (NSETTLE {a.nsettle}, NLOCK {a.nlock}), {t0:g} to {t1:g} ns")
        extra = [f"{k} {figs[k]:g}" for k in ("freq_err_ppm", "step_ps", "settle_ns") if k in figs]
        ax_e.text(0.99, 0.95, lab + ("\n" + ", ".join(extra) if extra else ""),
                  transform=ax_e.transAxes, ha="right", va="top", fontsize=7)
        ax_e.legend(fontsize=7, loc="center right")
    if cs:
        ax_p = fig.add_subplot(gs[4])
        ax_m = fig.add_subplot(gs[3], sharex=ax_p)
        draw_model(ax_m, ax_p, cs, fref_hz=1.0 / (tref * 1e-9))
        fig.text(0.01, 0.08 / fig.get_figheight(), f"model: {cs['run']}: its run folder's kvco.csv,"
                 " pump.csv, cells.spice (lpf), header.spice (rscale, cscale);\n"
                 "rtl/band_table.svh (BAND_ICP), rtl/guphi_pkg.sv (the sequence's cycles)",
                 fontsize=7, va="bottom")
    try:
        fig.savefig(a.png, dpi=80)
    except OSError as e:
        fail(f"cannot write {a.png}: {e.strerror}")
    return 0


def draw_model(ax_m, ax_p, cs, fref_hz):
    us = 1e6 / fref_hz                      # a reference cycle in us
    ax_m.set_title(f"the phase-domain model's cold start at {cs['corner']}, {cs['f0'] / 1e9:g} GHz,"
                   " from reset (model/lock_time.py, as lock_us counts it)", fontsize=8)
    ts = cs["t_search"]
    known = [tr[1] for tr in cs["trials"] if tr[1] is not None] + [cs["f0"]]
    if cs["f_startup"] is not None:
        known.append(cs["f_startup"])
        ax_m.hlines(cs["f_startup"] / 1e9, 0, ts * us, color="tab:gray", linewidth=1.2)
        ax_m.text(0.5 * ts * us, cs["f_startup"] / 1e9, "start-up: band 8 at VC_MID", fontsize=6,
                  ha="center", va="top")
    ylo, yhi = min(known) / 1e9 - 0.12, max(known) / 1e9 + 0.22
    for k, (b, fb, n, ok) in enumerate(cs["trials"]):
        a, e = ts + k * cs["slot"], ts + (k + 1) * cs["slot"]
        col = "tab:green" if ok else "tab:red"
        word = "pass" if ok else "fail"
        if fb is None:
            y = yhi - 0.06
            ax_m.plot([0.5 * (a + e) * us], [y], marker="^", color=col, markersize=6)
            ax_m.text(0.5 * (a + e) * us, y - 0.03, f"b{b} {word}\n(f not in\nkvco.csv)",
                      fontsize=6, ha="center", va="top")
        else:
            ax_m.hlines(fb / 1e9, a * us, e * us, color=col, linewidth=2)
            ax_m.plot([e * us], [fb / 1e9], marker="o", color=col, markersize=3)
            ax_m.text(0.5 * (a + e) * us, fb / 1e9 + 0.01, f"b{b} {word}\nn {n:.1f}", fontsize=6,
                      ha="center", va="bottom")
    for k in range(len(cs["trials"]), (cs["t_release"] - ts) // cs["slot"]):
        a, e = ts + k * cs["slot"], ts + (k + 1) * cs["slot"]
        ax_m.hlines(cs["f_mid"] / 1e9, a * us, e * us, color="tab:gray", linewidth=1.2, linestyle=":")
        ax_m.text(0.5 * (a + e) * us, cs["f_mid"] / 1e9 - 0.01, f"trial {k + 1}:\nnot run,\n"
                  "counted\nby lock_us", fontsize=6, ha="center", va="top")
    ax_m.plot(cs["t_f"] * us, cs["f_hz"] / 1e9, linewidth=0.9, color="tab:blue",
              label=f"pull-in on band {cs['band']} (pump code {cs['code']}, {cs['icp'] * 1e6:.2f} uA;"
                    f" Kvco {cs['kvco'] / 1e9:.3f} GHz/V), mean f of each fb cycle")
    ax_m.axhline(cs["f0"] / 1e9, color="black", linewidth=0.6, linestyle="--")
    ax_m.set_ylim(ylo, yhi)
    ax_m.set_ylabel("f (GHz), model", fontsize=8)
    ax_m.legend(fontsize=6, loc="lower right")
    ax_m.tick_params(labelbottom=False)
    ax_p.plot(cs["t_err"] * us, cs["err_ps"], linewidth=0.8, color="tab:green", label="fb - ref")
    ax_p.set_yscale("symlog", linthresh=5.0)
    emax = max(50.0, float(max(cs["err_ps"].max(), -cs["err_ps"].min())))
    emin = float(cs["err_ps"].min())
    ax_p.set_ylim(min(-60.0, 1.5 * emin), 1.6 * emax)
    ticks = [v for v in (-500, -50, -5, 0, 5, 50, 500) if min(-60.0, 1.5 * emin) <= v <= 1.6 * emax]
    ax_p.set_yticks(ticks)
    ax_p.set_yticklabels([f"{v:g}" for v in ticks])
    ax_p.minorticks_off()
    ax_p.set_ylabel("fb - ref (ps), model", fontsize=8)
    ax_p.set_xlabel("t from reset (us)", fontsize=8)
    fig_lock = cs["lock_us_fig"]
    for ax in (ax_m, ax_p):
        ax.axvline(cs["t_release"] * us, color="tab:gray", linewidth=0.6)
        ax.axvline(cs["t_pull_end"] * us, color="tab:gray", linewidth=0.6, linestyle=":")
        ax.axvline(cs["t_lock"] * us, color="black", linewidth=0.9)
        ax.grid(True, linewidth=0.3)
        ax.tick_params(labelsize=7)
        ax.set_xlim(0, (cs["t_lock"] + 30) * us)
    ax_p.axhspan(-5, 5, color="tab:green", alpha=0.12, linewidth=0)
    txt = (f"released at VC_MID at {cs['t_release'] * us:.3f} us; within +-5 ps (PULLIN_TOL_PS, shaded)"
           f" from {cs['t_pull_end'] * us:.3f} us, {cs['pull']} cycles;\nlocked at {cs['lock_us']:.3f} us"
           f" (then {cs['nwin']} cycles of lock detect)")
    if fig_lock is not None:
        txt += f"; the model bench's lock_us {fig_lock:g} us: its worst over the bands it uses"
    ax_p.text(0.01, 0.03, txt, transform=ax_p.transAxes, fontsize=6, va="bottom")
    ax_p.legend(fontsize=6, loc="upper right")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except InputError as e:
        print(f"plot_lock: error: {e}", file=sys.stderr)
        sys.exit(1)
