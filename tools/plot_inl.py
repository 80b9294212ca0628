#!/usr/bin/env python3
"""plot_inl.py: a lane interpolator's INL and DNL against code, from the bench pi_mc.

Usage: plot_inl.py CSV PNG [TITLE]

CSV: pi_mc_worst.csv (or one sample's pi_mc_sNN.csv) as benches/pi_mc.tcl writes it: a header
line `code,phase_ps,inl_ps,dnl_lsb`, then one row a window in the order run: the code (an integer
0..127), the output phase against ph0 in ps, the INL in ps (phase less the ideal line c T/128 and
the minimax offset) and the DNL in LSB of the step from this window to the next (empty in the last
window). The bench's windows are codes 0..127 and then 0 again (or, run downward, 0, 127, ..., 0):
the last row is that repeat, whose INL is not plotted (it counts in the DNL only, as the step on
the row before it). The points are drawn in code order.
Draws INL (ps) against code in the upper panel and DNL (LSB) against the code each step starts
from in the lower one, with the rows' limits (4 ps, 1 LSB) as dashed lines, and writes a small PNG
(dpi 90). Exits non-zero, with a one-line message, on a missing, empty or malformed CSV (wrong
header, a short row, a non-number, a code out of range, a DNL missing before the last row).
"""
import csv
import math
import sys

HEADER = ["code", "phase_ps", "inl_ps", "dnl_lsb"]
INL_LIMIT_PS = 4.0
DNL_LIMIT_LSB = 1.0


def fail(msg):
    print(f"plot_inl: error: {msg}", file=sys.stderr)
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
    body = rows[1:]
    if len(body) < 2:
        fail(f"{path} holds {len(body)} data rows (at least 2 needed)")
    out = []
    for n, r in enumerate(body, start=2):
        if len(r) != len(HEADER):
            fail(f"{path} line {n}: {len(r)} fields, {len(HEADER)} expected")
        last = n == len(body) + 1
        try:
            code = int(r[0])
            inl = float(r[2])
            dnl = None if (last and r[3].strip() == "") else float(r[3])
        except ValueError:
            fail(f"{path} line {n}: not a number in {','.join(r)!r}")
        if not 0 <= code <= 127:
            fail(f"{path} line {n}: code {code} out of 0..127")
        if not math.isfinite(inl) or (dnl is not None and not math.isfinite(dnl)):
            fail(f"{path} line {n}: not a finite number in {','.join(r)!r}")
        out.append((code, inl, dnl))
    return out


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: plot_inl.py CSV PNG [TITLE]")
    csv_path, png_path = argv[1], argv[2]
    title = argv[3] if len(argv) == 4 else "Interpolator INL and DNL"
    rows = read_csv(csv_path)
    # the repeat of the first code at the end counts only in the DNL; the rows are drawn in code
    # order, so that a run downward (127, 126, ..., 0) reads as one upward
    inl_rows = rows[:-1] if len(rows) > 2 and rows[-1][0] == rows[0][0] else rows
    inl_rows = sorted(inl_rows, key=lambda r: r[0])
    dnl_rows = sorted([r for r in rows if r[2] is not None], key=lambda r: r[0])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    ax1.plot([r[0] for r in inl_rows], [r[1] for r in inl_rows], marker=".", markersize=3, linewidth=0.8)
    for y in (-INL_LIMIT_PS, INL_LIMIT_PS):
        ax1.axhline(y, linestyle="--", color="k", linewidth=0.8)
    ax1.set_ylabel("INL (ps)")
    ax1.grid(True, linewidth=0.3)
    ax1.set_title(title, fontsize=9)
    ax2.plot([r[0] for r in dnl_rows], [r[2] for r in dnl_rows], marker=".", markersize=3, linewidth=0.8,
             color="tab:red")
    for y in (-DNL_LIMIT_LSB, DNL_LIMIT_LSB):
        ax2.axhline(y, linestyle="--", color="k", linewidth=0.8)
    ax2.set_xlabel("code (DNL: the step from this code to the next in the run)")
    ax2.set_ylabel("DNL (LSB)")
    ax2.grid(True, linewidth=0.3)
    fig.tight_layout()
    try:
        fig.savefig(png_path, dpi=90)
    except OSError as e:
        fail(f"cannot write {png_path}: {e.strerror}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
