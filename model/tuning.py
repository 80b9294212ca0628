"""The vco bench's tuning curves: vco_tuning.csv (band,vc,f_ghz), each band's frequency at the
control voltages of the pump's compliance window."""
import csv
import math
import os

VC_LO, VC_HI = 0.20, 0.45
VC_MID = 0.325          # the middle of the window: the preset at which the band search counts


def read_tuning(path):
    """{band: [(vc, f_hz), ...] sorted by vc}; raises on a missing or garbled file, on a band
    with fewer than 3 points, or on a set of bands that is not 0..15."""
    if not os.path.isfile(path):
        raise ValueError(f"tuning: no file {path}")
    out = {}
    with open(path, newline="") as fh:
        rd = csv.reader(fh)
        head = next(rd, None)
        if head is None or [h.strip() for h in head] != ["band", "vc", "f_ghz"]:
            raise ValueError(f"tuning: {path}: header {head}, not band,vc,f_ghz")
        for i, r in enumerate(rd, start=2):
            if not r:
                continue
            if len(r) != 3:
                raise ValueError(f"tuning: {path}:{i}: {len(r)} fields, not 3")
            try:
                b, vc, f = int(r[0]), float(r[1]), float(r[2])
            except ValueError:
                raise ValueError(f"tuning: {path}:{i}: not a number in {r}")
            if not (0 <= b <= 15 and math.isfinite(vc) and math.isfinite(f) and f > 0):
                raise ValueError(f"tuning: {path}:{i}: out of range: {r}")
            out.setdefault(b, []).append((vc, f * 1e9))
    if sorted(out) != list(range(16)):
        raise ValueError(f"tuning: {path}: bands {sorted(out)}, not 0..15")
    for b in out:
        out[b].sort()
        if len(out[b]) < 3:
            raise ValueError(f"tuning: {path}: band {b} has {len(out[b])} points, fewer than 3")
    return out


def f_at(points, vc):
    """Frequency (Hz) at vc by linear interpolation between the band's points (no extrapolation)."""
    vs = [p[0] for p in points]
    if not (vs[0] - 1e-9 <= vc <= vs[-1] + 1e-9):
        raise ValueError(f"tuning: vc {vc} outside {vs[0]}..{vs[-1]}")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 - 1e-9 <= vc <= v1 + 1e-9:
            return f0 + (f1 - f0) * (vc - v0) / (v1 - v0)
    raise ValueError("tuning: unreachable")


def kvco_at(points, vc):
    """Oscillator gain (Hz/V) at vc: the slope between the nearest points on either side (central
    difference when vc is a point that has neighbours on both sides)."""
    vs = [p[0] for p in points]
    below = [p for p in points if p[0] < vc - 1e-9]
    above = [p for p in points if p[0] > vc + 1e-9]
    if not below or not above:
        raise ValueError(f"tuning: vc {vc} has no point on one side in {vs}")
    (v0, f0), (v1, f1) = below[-1], above[0]
    return (f1 - f0) / (v1 - v0)
