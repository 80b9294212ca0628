#!/usr/bin/env python3
"""plot_tuning.py: the oscillator's tuning curves, one line a band.

Usage: plot_tuning.py CSV PNG [TITLE]

CSV: a header line `band,vc,f_ghz`, then one row a point: the band code (an integer), the
control voltage in V and the frequency in GHz. Draws f (GHz) against vc (V), one line a band
(points sorted by vc), with the 3.5 and 4.5 GHz limits of the output range as dashed lines, and
writes a small PNG (dpi 90). Exits non-zero, with a one-line message, on a missing, empty or
malformed CSV (wrong header, a short row, a non-number, a non-integer band).
"""
import csv
import math
import sys

HEADER = ["band", "vc", "f_ghz"]


def fail(msg):
    print(f"plot_tuning: error: {msg}", file=sys.stderr)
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
    bands = {}
    for n, r in enumerate(rows[1:], start=2):
        if len(r) != len(HEADER):
            fail(f"{path} line {n}: {len(r)} fields, {len(HEADER)} expected")
        try:
            band = int(r[0])
            vc = float(r[1])
            f = float(r[2])
        except ValueError:
            fail(f"{path} line {n}: not a number in {','.join(r)!r}")
        if not (math.isfinite(vc) and math.isfinite(f)):
            fail(f"{path} line {n}: not a finite number in {','.join(r)!r}")
        bands.setdefault(band, []).append((vc, f))
    if not bands:
        fail(f"{path} holds a header and no data")
    return bands


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: plot_tuning.py CSV PNG [TITLE]")
    csv_path, png_path = argv[1], argv[2]
    title = argv[3] if len(argv) == 4 else "Tuning curves"
    bands = read_csv(csv_path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for band in sorted(bands):
        pts = sorted(bands[band])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", markersize=3,
                linewidth=1, label=f"band {band}")
    for f in (3.5, 4.5):
        ax.axhline(f, linestyle="--", color="k", linewidth=0.8)
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(title)
    ax.grid(True, linewidth=0.3)
    ncol = 2 if len(bands) > 8 else 1
    ax.legend(fontsize=6, ncol=ncol, loc="best")
    fig.tight_layout()
    try:
        fig.savefig(png_path, dpi=90)
    except OSError as e:
        fail(f"cannot write {png_path}: {e.strerror}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
