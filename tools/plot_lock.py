#!/usr/bin/env python3
"""plot_lock.py: the loop's lock transient, in two stacked panels against time.

Usage: plot_lock.py CSV PNG [TITLE]

CSV: a header line `t_ns,vc,f_ghz`, then one row a point: the time in ns, the control voltage
in V and the instantaneous output frequency in GHz (1/period from successive edges, at each
period's mid-time, e.g. from measure::inst_freq). Top panel: f (GHz); bottom panel: vc (V);
shared time axis (ns). Writes a small PNG (dpi 90). Exits non-zero, with a one-line message, on
a missing, empty or malformed CSV (wrong header, a short row, a non-number, time going back).
"""
import csv
import math
import sys

HEADER = ["t_ns", "vc", "f_ghz"]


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
    t, vc, f = [], [], []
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
    if len(t) < 2:
        fail(f"{path} holds {len(t)} data row(s), at least 2 needed")
    return t, vc, f


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: plot_lock.py CSV PNG [TITLE]")
    csv_path, png_path = argv[1], argv[2]
    title = argv[3] if len(argv) == 4 else "Lock transient"
    t, vc, f = read_csv(csv_path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_f, ax_v) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    ax_f.plot(t, f, linewidth=0.8)
    ax_f.set_ylabel("f (GHz)")
    ax_f.set_title(title)
    ax_f.grid(True, linewidth=0.3)
    ax_v.plot(t, vc, linewidth=0.8, color="tab:red")
    ax_v.set_ylabel("vc (V)")
    ax_v.set_xlabel("t (ns)")
    ax_v.grid(True, linewidth=0.3)
    fig.tight_layout()
    try:
        fig.savefig(png_path, dpi=90)
    except OSError as e:
        fail(f"cannot write {png_path}: {e.strerror}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
