"""Tests of model/search.py, the band search as built and the pump code by count: known answers
against rtl/band_search.sv's rules, both orders of the bracket's two errors, the count's floor and
ceil, and missing or garbled tables that must fail.

    .venv/bin/python -m unittest discover -s tests -p 'search_test.py'
"""
import os
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from model import search  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "search", "band_table_counts.svh")


def fixed(counts16):
    return lambda i, b: counts16[b]


class Counts(unittest.TestCase):
    def test_whole_and_between(self):
        self.assertEqual(search.counts(4e9, 500e6), (64, 64))
        self.assertEqual(search.counts(4.03e9, 500e6), (64, 65))      # x = 64.48
        self.assertEqual(search.counts(3.97e9, 500e6), (63, 64))      # x = 63.52
        self.assertEqual(search.counts(8e9, 500e6), (128, 128))       # a factor of 2 shows

    def test_bad(self):
        for f in (0.0, -1.0, float("nan")):
            with self.assertRaises(ValueError):
                search.counts(f, 500e6)

    def test_constants(self):
        self.assertEqual(search.read_constants(os.path.join(ROOT, "rtl", "guphi_pkg.sv")), (64, 5))


class Search(unittest.TestCase):
    # counts falling with the band; bands 3 and 4 bracket M = 64
    def counts(self, c3, c4):
        c = [90, 84, 78, c3, c4, 58, 55, 52, 50, 48, 46, 44, 42, 40, 38, 36]
        return c

    def test_bracket_nearer_either_order(self):
        b, n, f, tr = search.search(fixed(self.counts(66, 61)))
        self.assertEqual((b, n, f), (3, 66, False))                   # err 2 against 3
        self.assertEqual([t[0] for t in tr], [8, 4, 2, 3])
        b, n, f, _ = search.search(fixed(self.counts(68, 62)))
        self.assertEqual((b, n, f), (4, 62, False))                   # err 4 against 2

    def test_tie_takes_faster(self):
        b, n, _, _ = search.search(fixed(self.counts(66, 62)))
        self.assertEqual((b, n), (3, 66))

    def test_fail_flag(self):
        b, n, f, _ = search.search(fixed(self.counts(71, 56)))        # 7 and 8 counts off
        self.assertEqual((b, n, f), (3, 71, True))
        b, n, f, _ = search.search(fixed(self.counts(69, 59)))        # 5 and 5: within
        self.assertEqual((b, n, f), (3, 69, False))

    def test_all_slow_tries_band_0(self):
        b, n, f, tr = search.search(fixed([60] * 16))
        self.assertEqual([t[0] for t in tr], [8, 4, 2, 1, 0])
        self.assertEqual((b, n, f), (0, 60, False))

    def test_all_fast_is_15(self):
        b, n, f, tr = search.search(fixed([70] * 16))
        self.assertEqual([t[0] for t in tr], [8, 12, 14, 15])
        self.assertEqual((b, n, f), (15, 70, True))

    def test_outcomes_floor_and_ceil(self):
        # band 3 at x = 66.5 (66 or 67), band 4 at x = 61.5 (61 or 62): err_p 2..3, err_f 2..3
        fr = 500e6
        f = [4e9 * x / 64 for x in (90, 84, 78, 66.5, 61.5, 58, 55, 52, 50, 48, 46, 44, 42, 40, 38, 36)]
        got = {(b, n) for b, n, _ in search.outcomes(f, fr)}
        self.assertEqual(got, {(3, 66), (3, 67), (4, 62), (4, 61)} & got)
        self.assertIn((3, 66), got)                                   # 2 against 2 or 3
        self.assertIn((4, 62), got)                                   # 3 against 2
        self.assertNotIn((4, 61), got)                                # 3 against 3: the faster
        with self.assertRaises(ValueError):
            search.outcomes(f[:15], fr)


class Table(unittest.TestCase):
    def test_columns(self):
        t = search.read_table(CASE)
        self.assertEqual(t.code(5, 67), 5)        # FAST
        self.assertEqual(t.code(5, 66), 6)        # MID
        self.assertEqual(t.code(5, 62), 6)
        self.assertEqual(t.code(5, 61), 7)        # SLOW
        self.assertEqual(t.code(0, 80), 1)

    def test_single_column(self):
        t = search.read_table(os.path.join(ROOT, "rtl", "band_table.svh"))
        if t.fast is None:
            self.assertEqual(t.code(3, 70), t.code(3, 50))

    def write(self, text):
        fd, p = tempfile.mkstemp(suffix=".svh")
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        self.addCleanup(os.remove, p)
        return p

    def test_bad_tables(self):
        with open(CASE) as fh:
            good = fh.read()
        for bad in (good.replace("4'd15};\nlocalparam logic [3:0] BAND_ICP [16]", "4'd16};\nlocalparam logic [3:0] BAND_ICP [16]"),
                    good.replace("localparam int ICP_N_SLOW = 61;", ""),
                    good.replace("ICP_N_SLOW = 61", "ICP_N_SLOW = 70"),
                    good.replace("4'd1, 4'd1, 4'd2,", "4'd1, 4'd2,", 1),
                    "// nothing\n"):
            with self.assertRaises(ValueError):
                search.read_table(self.write(bad))
        with self.assertRaises(ValueError):
            search.read_table(os.path.join(ROOT, "tests", "cases", "search", "no_such.svh"))


if __name__ == "__main__":
    unittest.main()
