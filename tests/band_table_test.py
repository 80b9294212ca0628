"""Tests of model/band_table.py, the generator of rtl/band_table.svh (the pump code by band and by
the band search's count): the local slope and the lock vc on curves of known answer, the targets
where a count changes, the margins both ways, the product grid against the direct closed form, the
choice of a cell's code against a brute force, the rendered file read back by model/search.py, and
missing or garbled inputs, which must fail.

    .venv/bin/python -m unittest discover -s tests -p 'band_table_test.py'
"""
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from model import band_table as bt, loop, search  # noqa: E402

VS = [0.2 + 0.0125 * i for i in range(21)]


def quad_band(f0, k, c):
    """f = f0 + k (v - 0.325) + c (v - 0.325)^2 (Hz) on the 21 levels."""
    return [(v, f0 + k * (v - 0.325) + c * (v - 0.325) ** 2) for v in VS]


def ring(f_band0=7.0e9, step=1.09, k_rel=0.6, c_rel=-1.5):
    """16 bands, each 1/step of the one before at 0.325 V, gain k_rel f / V, bending c_rel f / V^2."""
    out = {}
    for b in range(16):
        f = f_band0 / step ** b
        out[b] = quad_band(f, k_rel * f, c_rel * f)
    return out


def write_csv(d, name, curves):
    p = os.path.join(d, name)
    with open(p, "w") as fh:
        fh.write("band,vc,f_ghz\n")
        for b in range(16):
            for v, f in curves[b]:
                fh.write(f"{b},{v:.4f},{f / 1e9:.6f}\n")
    return p


class Slope(unittest.TestCase):
    def test_quadratic_known(self):
        pts = quad_band(4e9, 2.5e9, -6e9)
        for vc in (0.2, 0.31, 0.325, 0.403, 0.45):
            want = 2.5e9 + 2 * -6e9 * (vc - 0.325)
            self.assertAlmostEqual(bt.local_slope(pts, vc) / want, 1.0, places=6)
        # the local slope is not the secant: at 0.403 V it is 0.626 of the 0.2-0.45 V secant (2.5 GHz/V)
        sec = (pts[-1][1] - pts[0][1]) / 0.25
        self.assertAlmostEqual(sec, 2.5e9, delta=1.0)
        self.assertAlmostEqual(bt.local_slope(pts, 0.403) / sec, (2.5e9 - 12e9 * 0.078) / 2.5e9, places=6)

    def test_rising_and_falling_differ(self):
        up = quad_band(4e9, 2.5e9, 6e9)
        dn = quad_band(4e9, 2.5e9, -6e9)
        self.assertGreater(bt.local_slope(up, 0.4), bt.local_slope(dn, 0.4) * 1.5)

    def test_outside_fails(self):
        with self.assertRaises(ValueError):
            bt.local_slope(quad_band(4e9, 2.5e9, 0.0), 0.46)
        with self.assertRaises(ValueError):
            bt.local_slope(quad_band(4e9, 2.5e9, 0.0)[:2], 0.3)

    def test_vc_of(self):
        pts = quad_band(4e9, 2.0e9, 0.0)
        self.assertAlmostEqual(bt.vc_of(pts, 4.05e9), 0.35, places=9)
        self.assertAlmostEqual(bt.vc_of(pts, 3.9e9), 0.275, places=9)
        self.assertIsNone(bt.vc_of(pts, 4.3e9))        # above 0.45 V's 4.25 GHz
        self.assertIsNone(bt.vc_of(pts, 3.7e9))        # below 0.20 V's 3.75 GHz


class Targets(unittest.TestCase):
    def test_count_changes_present(self):
        f_pre = [4.0e9] + [1e9] * 15
        t = bt.targets(f_pre)
        # band 0's count 64 f_b / f changes at f = 64 x 4 GHz / k: k = 64 -> 4 GHz, k = 60 -> 4.2667
        for k in (60, 64, 70):
            f = 64 * 4.0e9 / k
            self.assertTrue(any(abs(x - f) < 1e-3 for x in t), k)
            self.assertTrue(any(0 < f - x < 1e-6 * f for x in t), k)      # just below
            self.assertTrue(any(0 < x - f < 1e-6 * f for x in t), k)      # just above
        self.assertEqual(min(t), 3.5e9)
        self.assertEqual(max(t), 4.5e9)
        self.assertEqual(t, sorted(t))


class Margins(unittest.TestCase):
    def test_three_margins(self):
        self.assertAlmostEqual(float(bt.margin_of(9e6, 0.5)), 0.4, places=9)     # 15 MHz side: 6/15
        self.assertAlmostEqual(float(bt.margin_of(7e6, 0.5)), 1 / 6, places=9)   # 6 MHz side
        self.assertAlmostEqual(float(bt.margin_of(9e6, 1.8)), 0.1, places=9)     # peaking
        self.assertLess(float(bt.margin_of(5.4e6, 0.5)), 0)
        self.assertLess(float(bt.margin_of(16e6, 0.5)), 0)
        self.assertLess(float(bt.margin_of(9e6, 2.2)), 0)

    def test_grid_matches_direct(self):
        figs = bt.Figures(points=200)
        for ci in range(3):
            for fi, (r1, c1, c2, _, _) in enumerate(bt.filters(ci)):
                for p in (3.1e4, 6e4, 1.3e5):
                    bw, pk = loop.bandwidth_peaking(p, 1.0, r1, c1, c2, bt.N_DIV)
                    gb, gp = figs.at(ci, fi, p)
                    self.assertAlmostEqual(float(gb) / bw, 1.0, delta=2e-3)
                    self.assertAlmostEqual(float(gp), pk, delta=5e-3)
        with self.assertRaises(ValueError):
            figs.at(0, 0, 1e9)

    def test_filters(self):
        f = bt.filters(1)                              # ss: its own 1.2 / 1.1 and the four extremes
        self.assertAlmostEqual(f[0][0], 7.2e3)
        self.assertAlmostEqual(f[0][1], 33e-12)
        self.assertAlmostEqual(f[0][2], 1.98e-12)
        self.assertAlmostEqual(min(x[0] for x in f), 6e3 * 0.8)      # the extremes replace rscale
        self.assertAlmostEqual(max(x[0] for x in f), 7.2e3)
        self.assertAlmostEqual(max(x[1] for x in f), 33e-12)
        self.assertAlmostEqual(min(x[1] for x in f), 27e-12)
        self.assertEqual(len(f), 5)
        self.assertAlmostEqual(bt.filters(2)[0][0], 4.8e3)          # ff's own 0.8


class Choose(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figs = bt.Figures(points=200)

    def brute(self, cs, code):
        worst = math.inf
        for c in cs:
            for g in bt.GAINS:
                for r1, c1, c2, _, _ in bt.filters(c["ci"]):
                    bw, pk = loop.bandwidth_peaking(c["i_unit"] * (1 + code) * c["kvco"] * g, 1.0, r1, c1, c2, bt.N_DIV)
                    worst = min(worst, float(bt.margin_of(bw, pk)))
        return worst

    def case(self, band, n, k, ci=0):
        return dict(corner=bt.CORNERS[ci], ci=ci, f=4e9, band=band, n=n, fail=False, vc=0.33, kvco=k,
                    i_unit=bt.IBIAS_A[ci] / 4)

    def test_cells_take_their_own_code(self):
        # band 3: a count of 68 locks where the gain is 4 GHz/V, a count of 60 where it is 1.2: the
        # FAST column's code is lower than the SLOW one's, each the brute force's best
        cs = [self.case(3, 68, 4.0e9), self.case(3, 60, 1.2e9), self.case(3, 64, 2.2e9)]
        cm = bt.code_margins(cs, self.figs)
        t, cellm = bt.choose(cs, cm, {b: 7 for b in range(16)}, bounds=range(58, 70))
        best = {n: max(range(16), key=lambda c: (self.brute([x], c), -c)) for n, x in ((68, cs[0]), (60, cs[1]))}
        self.assertEqual(t.code(3, 68), best[68])
        self.assertEqual(t.code(3, 60), best[60])
        self.assertLess(t.code(3, 68), t.code(3, 60))
        self.assertTrue(t.n_slow < 64 < t.n_fast)
        self.assertEqual(t.code(5, 64), 7)                       # no case: the fallback
        # swapped gains: the codes swap sides
        cs2 = [self.case(3, 68, 1.2e9), self.case(3, 60, 4.0e9), self.case(3, 64, 2.2e9)]
        t2, _ = bt.choose(cs2, bt.code_margins(cs2, self.figs), {b: 7 for b in range(16)}, bounds=range(58, 70))
        self.assertEqual(t2.code(3, 68), best[60])
        self.assertEqual(t2.code(3, 60), best[68])

    def test_out_of_span_is_worst(self):
        c = self.case(3, 64, 2e9)
        c["vc"], c["kvco"] = None, None
        cm = bt.code_margins([c], self.figs)
        self.assertTrue(all(x == -math.inf for x in cm[0]))


class Generator(unittest.TestCase):
    def run_main(self, args):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = bt.main(args)
        return rc, out.getvalue(), err.getvalue()

    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as d:
            curves = ring()
            ps = [write_csv(d, f"{c}.csv", curves) for c in bt.CORNERS]
            out = os.path.join(d, "band_table.svh")
            rc, so, se = self.run_main(ps + ["--vpre", "0.325,0.31,0.337", "--out", out, "--step", "5e6",
                                             "--run", "a test ring", "--vpre-run", "a test preset"])
            self.assertEqual(rc, 0, se)
            t = search.read_table(out)
            self.assertIsNotNone(t.fast)
            self.assertLess(t.n_slow, t.n_fast)
            with open(out) as fh:
                text = fh.read()
            self.assertTrue(text.startswith("// Generated by model/band_table.py"))
            self.assertIn("a test ring", text)
            self.assertIn("0.3250 / 0.3100 / 0.3370 V", text)
            # the file's own figures agree with --check of it
            rc, so2, se = self.run_main(ps + ["--vpre", "0.325,0.31,0.337", "--check", out, "--step", "5e6"])
            self.assertEqual(rc, 0, se)
            line = [l for l in so2.splitlines() if l.startswith("least_margin_pct")][0]
            self.assertIn(line, text)
            # a bending ring (gain falling with vc): the count columns differ somewhere
            self.assertTrue(t.fast != t.mid or t.slow != t.mid)

    def test_doubled_load(self):
        """--doubled adds each corner's cases at the doubled wire load to the same cells: a ring
        10 % slower there uses a band that the specified load never uses, which then takes its
        code from its own cases (named tt/2w...), not from the fallback; its files must exist."""
        with tempfile.TemporaryDirectory() as d:
            ps = [write_csv(d, f"{c}.csv", ring()) for c in bt.CORNERS]
            slow = {b: [(v, 0.90 * f) for v, f in pts] for b, pts in ring().items()}
            ps2 = [write_csv(d, f"{c}2.csv", slow) for c in bt.CORNERS]
            curves = {c: bt.tuning.read_tuning(p) for c, p in zip(bt.CORNERS, ps)}
            slow_c = {c: bt.tuning.read_tuning(p) for c, p in zip(bt.CORNERS, ps2)}
            vpre = [0.325, 0.31, 0.337]
            one = bt.cases(curves, vpre, step=5e6)
            both = bt.cases(curves, vpre, step=5e6, doubled=slow_c)
            self.assertEqual(sorted({c["corner"] for c in both}), ["ff", "ff/2w", "ss", "ss/2w", "tt", "tt/2w"])
            self.assertEqual(len([c for c in both if "/" not in c["corner"]]), len(one))
            new_bands = {c["band"] for c in both} - {c["band"] for c in one}
            self.assertTrue(new_bands, "the slower ring should reach a band the specified load does not")
            out = os.path.join(d, "t.svh")
            rc, so, se = self.run_main(ps + ["--doubled"] + ps2 + ["--vpre", "0.325,0.31,0.337", "--out", out,
                                             "--step", "5e6", "--run", "r1", "--run2", "r2 doubled"])
            self.assertEqual(rc, 0, se)
            with open(out) as fh:
                text = fh.read()
            self.assertIn("r2 doubled", text)
            self.assertIn("--doubled TT2_CSV SS2_CSV FF2_CSV", text)
            self.assertIn("/2w", text)
            rc, _, se = self.run_main(ps + ["--doubled", ps2[0], ps2[1], os.path.join(d, "none.csv"),
                                            "--vpre", "0.325,0.31,0.337", "--out", os.path.join(d, "y.svh")])
            self.assertEqual(rc, 1)
            self.assertFalse(os.path.exists(os.path.join(d, "y.svh")))

    def test_bad_inputs(self):
        with tempfile.TemporaryDirectory() as d:
            ps = [write_csv(d, f"{c}.csv", ring()) for c in bt.CORNERS]
            rc, _, se = self.run_main(ps[:2] + [os.path.join(d, "none.csv"), "--vpre", "0.325,0.31,0.337",
                                                "--out", os.path.join(d, "x.svh")])
            self.assertEqual(rc, 1)
            self.assertIn("no file", se)
            for bad in ("0.325,0.31", "0.325,0.31,x", "0.325,0.31,0.6"):
                rc, _, se = self.run_main(ps + ["--vpre", bad, "--out", os.path.join(d, "x.svh")])
                self.assertEqual(rc, 1, bad)
            with open(ps[1], "a") as fh:
                fh.write("3,0.3,abc\n")
            rc, _, se = self.run_main(ps + ["--vpre", "0.325,0.31,0.337", "--out", os.path.join(d, "x.svh")])
            self.assertEqual(rc, 1)
            self.assertFalse(os.path.exists(os.path.join(d, "x.svh")))

    def test_committed_table(self):
        t = search.read_table(os.path.join(ROOT, "rtl", "band_table.svh"))
        self.assertIsNotNone(t.fast)
        self.assertLess(t.n_slow, t.n_fast)
        with open(os.path.join(ROOT, "rtl", "band_table.svh")) as fh:
            head = fh.readline()
        self.assertTrue(head.startswith("// Generated by model/band_table.py"))


if __name__ == "__main__":
    unittest.main()
