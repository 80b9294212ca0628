"""Phase noise by source, open and closed loop, from the model bench's phase_noise.csv.

    .venv/bin/python tools/plot_noise.py PHASE_NOISE_CSV OUT_PNG "TITLE"

The CSV (benches/model.tcl, model/bench.py): f_hz, open_ring, open_r1 (the free-running oscillator's
terms), ring, reference, pump, r1, total (closed loop), each S_phi in rad^2/Hz, single-sided; the plot
shows L = S_phi / 2 in dBc/Hz. Exits non-zero on a missing or garbled file.
"""
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLS = ["f_hz", "open_ring", "open_r1", "ring", "reference", "pump", "r1", "total"]


def read(path):
    with open(path, newline="") as fh:
        rd = csv.reader(fh)
        head = next(rd, None)
        if head != COLS:
            raise ValueError(f"plot_noise: {path}: header {head}, not {','.join(COLS)}")
        data = {c: [] for c in COLS}
        for i, r in enumerate(rd, start=2):
            if len(r) != len(COLS):
                raise ValueError(f"plot_noise: {path}:{i}: {len(r)} fields")
            for c, v in zip(COLS, r):
                x = float(v)
                if not math.isfinite(x) or x < 0:
                    raise ValueError(f"plot_noise: {path}:{i}: {v}")
                data[c].append(x)
    if len(data["f_hz"]) < 10:
        raise ValueError(f"plot_noise: {path}: too few rows")
    return data


def db(v):
    return [10 * math.log10(max(x / 2.0, 1e-300)) for x in v]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        d = read(argv[0])
    except (OSError, ValueError) as e:
        print(str(e), file=sys.stderr)
        return 1
    f = d["f_hz"]
    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=90)
    ax.semilogx(f, db(d["open_ring"]), "k:", lw=1.2, label="ring, open loop (ISF + .noise)")
    ax.semilogx(f, db(d["open_r1"]), ":", color="tab:green", lw=1.2, label="R1, open loop")
    ax.semilogx(f, db(d["ring"]), color="tab:blue", label="ring, closed loop")
    ax.semilogx(f, db(d["r1"]), color="tab:green", label="R1 (4kTR1)")
    ax.semilogx(f, db(d["pump"]), color="tab:red", label="pump (.noise, x duty)")
    ax.semilogx(f, db(d["reference"]), color="tab:purple", label="reference (assumed -150 dBc/Hz)")
    ax.semilogx(f, db(d["total"]), "k", lw=2, label="total, closed loop")
    ax.axvspan(1e4, 2e8, color="0.93", zorder=0)
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-180, -40)
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title(argv[2], fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
