#!/usr/bin/env python3
"""plot_lock.py: the loop's lock transient, in three stacked panels against time.

Usage: plot_lock.py CSV PNG [TITLE]

CSV: a header line `t_ns,vc,f_ghz,err_ps`, then one row a point (the loop bench writes one a
reference cycle): the time in ns, the control voltage in V, the output frequency in GHz and the
phase error fb - ref at the pfd in ps. Panels: f (GHz), vc (mV), phase error (ps); shared time
axis (ns). Writes a small PNG (dpi 90). Exits non-zero, with a one-line message, on
a missing, empty or malformed CSV (wrong header, a short row, a non-number, time going back).
"""
import csv
import math
import sys

HEADER = ["t_ns", "vc", "f_ghz", "err_ps"]


def fail(msg):
    print(f"plot_lock: error: {msg}", file=sys.stderr)
    sys.exit(1)


def read_csv(path):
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


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: plot_lock.py CSV PNG [TITLE]")
    csv_path, png_path = argv[1], argv[2]
    title = argv[3] if len(argv) == 4 else "Lock transient"
    t, vc, f, err = read_csv(csv_path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_f, ax_v, ax_e) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.0))
    ax_f.plot(t, f, linewidth=0.8, marker=".", markersize=2)
    ax_f.set_ylabel("f (GHz)")
    ax_f.set_title(title, fontsize=9)
    ax_f.grid(True, linewidth=0.3)
    ax_f.ticklabel_format(axis="y", useOffset=False)
    ax_v.plot(t, [1e3 * v for v in vc], linewidth=0.8, color="tab:red")
    ax_v.set_ylabel("vc (mV)")
    ax_v.grid(True, linewidth=0.3)
    ax_v.ticklabel_format(axis="y", useOffset=False)
    ax_e.plot(t, err, linewidth=0.8, marker=".", markersize=2, color="tab:green")
    ax_e.set_ylabel("fb - ref (ps)")
    ax_e.set_xlabel("t (ns)")
    ax_e.grid(True, linewidth=0.3)
    fig.tight_layout()
    try:
        fig.savefig(png_path, dpi=90)
    except OSError as e:
        fail(f"cannot write {png_path}: {e.strerror}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
