"""The band search as built (rtl/band_search.sv) and the pump code that the logic takes from its
result (rtl/guphi_ctrl.sv through the band table, rtl/band_table.svh), in Python, for the model
bench, the band table's generator and the loop bench.

The count. While the search runs, vc_pre holds the control voltage at its preset v_pre, so a band
b runs at f_b = f_b(v_pre). A trial counts fb's rising edges (fb = f_b / N, N = 8) over M =
BAND_COUNT_CYCLES reference cycles: with x = M f_b / (N f_ref) the count is a whole number,
floor(x + phi) for the window's phase phi in [0, 1) to fb's edges, so floor(x) or ceil(x); the
logic cannot choose which (counts(f_b, f_ref) gives both).

The search. Successive approximation over the band's 4 bits from code 8, each trial's verdict
n >= M ("fast enough"); it ends with c, the largest code that passed, and the smallest code that
failed (c + 1); of the two the one whose count lies nearer M (a tie: the faster, c); every trial
slow: a fifth trial of band 0; every trial fast: band 15 (no slower neighbour). fail: the chosen
count more than CAL_TOL_COUNTS from M. search() mirrors the RTL's registers step by step, with the
count of each trial from a function; outcomes() gives every (band, count) that some choice of
floor or ceil in each trial can give.

The pump code. The logic takes the chosen band's code from its table by the count (a band whose
count lies well above M runs below the preset once locked, one well below M above it): three
columns, n >= N_FAST (FAST), n <= N_SLOW (SLOW), else MID. read_table() reads the three columns
and the two bounds from rtl/band_table.svh (BAND_ICP_FAST, BAND_ICP, BAND_ICP_SLOW,
ICP_N_FAST, ICP_N_SLOW); a file with the single column BAND_ICP and no bounds is a table whose
code does not depend on the count (every count takes BAND_ICP[b]).

    python -m model.search code BAND COUNT [--table PATH]     the pump code the logic takes
    python -m model.search counts F_BAND_HZ F_REF_HZ           the whole counts a trial can give
"""
import math
import os
import re
import sys

N_DIV = 8


def fail(msg):
    raise ValueError(msg)


def read_constants(path="rtl/guphi_pkg.sv"):
    """BAND_COUNT_CYCLES and CAL_TOL_COUNTS from the logic's package."""
    if not os.path.isfile(path):
        fail(f"search: no file {path}")
    with open(path) as fh:
        text = re.sub(r"//[^\n]*", "", fh.read())
    out = {}
    for name in ("BAND_COUNT_CYCLES", "CAL_TOL_COUNTS"):
        m = re.search(r"localparam\s+int\s+" + name + r"\s*=\s*(\d+)\s*;", text)
        if not m:
            fail(f"search: {path}: no localparam int {name}")
        out[name] = int(m.group(1))
    return out["BAND_COUNT_CYCLES"], out["CAL_TOL_COUNTS"]


def counts(f_band, f_ref, m=64):
    """The whole counts a trial of a band at f_band (Hz) can give: (floor(x), ceil(x))."""
    if not (f_band > 0 and f_ref > 0 and math.isfinite(f_band) and math.isfinite(f_ref)):
        fail(f"search: frequencies {f_band}, {f_ref} are not positive")
    x = m * f_band / (N_DIV * f_ref)
    lo = math.floor(x)
    return (lo, lo) if x == lo else (lo, lo + 1)


def search(count_of, m=64, tol=5):
    """Run the search with count_of(trial_index, band) -> whole count; returns
    (band, count, fail, trials) with trials the list of (band, count) in order."""
    code, bitpos, extra = 8, 3, False
    have_pass = have_fail = False
    pass_code = fail_code = pass_n = fail_n = None
    trials = []
    while True:
        n = count_of(len(trials), code)
        if not isinstance(n, int) or n < 0:
            fail(f"search: count {n!r} of band {code} is not a whole count")
        trials.append((code, n))
        ok = n >= m
        had_pass = have_pass
        if ok:
            have_pass, pass_code, pass_n = True, code, n
        elif not have_fail or code < fail_code:
            have_fail, fail_code, fail_n = True, code, n
        if extra:
            break
        if bitpos == 0:
            if not had_pass and not ok:
                extra, code = True, 0
                continue
            break
        mask = 1 << bitpos
        kept = code if ok else code & ~mask
        code = kept | (mask >> 1)
        bitpos -= 1
    err_p = (pass_n - m) if have_pass else None
    err_f = (m - fail_n) if have_fail else None
    pick_pass = have_pass and (not have_fail or err_p <= err_f)
    if pick_pass:
        return pass_code, pass_n, err_p > tol, trials
    return fail_code, fail_n, err_f > tol, trials


def outcomes(f_pre, f_ref, m=64, tol=5):
    """Every (band, count, fail) the search can end with for the bands' preset frequencies f_pre
    (Hz, a list of 16, band 0 fastest) at reference f_ref, over each trial's floor or ceil."""
    if len(f_pre) != 16:
        fail(f"search: {len(f_pre)} band frequencies, not 16")
    choices = [counts(f, f_ref, m) for f in f_pre]
    out = set()
    # at most 5 trials: enumerate each trial's choice of floor (0) or ceil (1)
    for bits in range(32):
        band, n, flag, trials = search(lambda i, b: choices[b][(bits >> i) & 1], m, tol)
        out.add((band, n, flag))
    return sorted(out)


class Table:
    """The pump code by band and count, as the logic takes it."""

    def __init__(self, mid, fast=None, slow=None, n_fast=None, n_slow=None):
        for col in (mid, fast, slow):
            if col is not None and (len(col) != 16 or any(not (0 <= c <= 15) for c in col)):
                fail(f"search: a table column {col} is not 16 codes 0..15")
        if (fast is None) != (slow is None) or (fast is None) != (n_fast is None) or (n_fast is None) != (n_slow is None):
            fail("search: a table needs both count columns and both bounds, or neither")
        if n_fast is not None and not n_slow < n_fast:
            fail(f"search: bounds N_SLOW {n_slow} and N_FAST {n_fast} are not in order")
        self.mid, self.fast, self.slow = list(mid), fast and list(fast), slow and list(slow)
        self.n_fast, self.n_slow = n_fast, n_slow

    def column(self, n):
        if self.fast is None:
            return "mid"
        if n >= self.n_fast:
            return "fast"
        if n <= self.n_slow:
            return "slow"
        return "mid"

    def code(self, band, n):
        if not 0 <= band <= 15:
            fail(f"search: band {band} is not 0..15")
        return getattr(self, self.column(n))[band]


def _array(text, name, path):
    m = re.search(r"localparam\s+logic\s*\[3:0\]\s*" + name + r"\s*\[16\]\s*=\s*'\{([^}]*)\}\s*;", text)
    if not m:
        return None
    vals = []
    for tok in m.group(1).split(","):
        mm = re.fullmatch(r"(?:4'd)?(\d+)", tok.strip())
        if not mm or int(mm.group(1)) > 15:
            fail(f"search: {path}: {name} entry {tok.strip()!r} is not a code 0..15")
        vals.append(int(mm.group(1)))
    if len(vals) != 16:
        fail(f"search: {path}: {name} has {len(vals)} entries, not 16")
    return vals


def _int(text, name, path):
    m = re.search(r"localparam\s+int\s+" + name + r"\s*=\s*(\d+)\s*;", text)
    return int(m.group(1)) if m else None


def read_table(path="rtl/band_table.svh"):
    if not os.path.isfile(path):
        fail(f"search: no file {path}")
    with open(path) as fh:
        text = re.sub(r"//[^\n]*", "", fh.read())
    mid = _array(text, "BAND_ICP", path)
    if mid is None:
        fail(f"search: {path}: no BAND_ICP [16] table")
    return Table(mid, _array(text, "BAND_ICP_FAST", path), _array(text, "BAND_ICP_SLOW", path),
                 _int(text, "ICP_N_FAST", path), _int(text, "ICP_N_SLOW", path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) >= 3 and argv[0] == "code":
            table = "rtl/band_table.svh"
            rest = argv[3:]
            if rest[:1] == ["--table"] and len(rest) == 2:
                table = rest[1]
            elif rest:
                fail(f"search: unknown arguments {' '.join(rest)}")
            print(read_table(table).code(int(argv[1]), int(argv[2])))
        elif len(argv) == 3 and argv[0] == "counts":
            m, _ = read_constants()
            print("%d %d" % counts(float(argv[1]), float(argv[2]), m))
        else:
            fail(f"search: unknown command or arguments: {' '.join(argv)}")
    except ValueError as e:
        print(str(e), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
