"""Tests of tools/plot_lock.py: lock.csv and the loop bench's notes read, the locked window's bounds
and their checks, the band search's trials, the model's cold start in lock_us's order, a PNG drawn,
and missing or garbled inputs that must fail.

    .venv/bin/python -m unittest discover -s tests -p 'plot_lock_test.py'

tests/cases/plot_lock: loop_tt holds lock.csv, notes.txt (its command.log) and header.spice of the loop bench at tt
(signoff sim signoff/guphi.toml loop --corner tt, the bench with NSETTLE 24 and NLOCK 40,
2026-12-22: 64 rows, phase_err_ps = 10.4743); model_tt kvco.csv, pump.csv, header.spice, run.txt
and notes.txt (its command.log) of the model bench at tt (signoff sim signoff/guphi.toml model --corner tt,
2026-12-22, the CI run of 00ff146; lock_us = 2.532) and its cells.spice cut to the lpf subcircuit;
band_table.svh and guphi_pkg.sv the RTL's BAND_ICP and sequence constants of that commit.

Hand-worked answers at 8 x 500 MHz = 4 GHz, M = 64: the bands at VC_MID = 0.325 V (the middle of
kvco.csv's two points) 8: 3.5841845 GHz (n = 64 x 3.5841845 / 4 = 57.347, fails), 4: not in
kvco.csv but faster than band 5 (4.632 GHz, passes), so it passes, 6: 4.2335595 GHz (n 67.737,
passes), 7: 3.908049 GHz (n 62.529, fails); bracket 6 (3.737 over M) and 7 (1.471 under): band 7,
pump code BAND_ICP[7] = 4, Icp (18.9379 + 18.7181) / 2 = 18.828 uA, Kvco (4.074894 - 3.741204) /
0.1 = 3.33690 GHz/V. The loop is released after 192 + 5 x (16 + 64) = 592 cycles (1.184 us) and
locks 6 x 32 = 192 cycles after its pull-in ends.
"""
import atexit
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, ROOT)

import plot_lock  # noqa: E402
from model import lock_time  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plot_lock")
LOOP = os.path.join(CASES, "loop_tt")
# The model bench's run folder as plot_lock reads it (its notes under the bench's own name,
# command.log): a copy of model_tt in a temporary folder, notes.txt taken as command.log (the
# project keeps no .log file in the tree).
_TMP = tempfile.mkdtemp(prefix="plot_lock_test_")
atexit.register(shutil.rmtree, _TMP, True)
MODEL = os.path.join(_TMP, "model_tt")
shutil.copytree(os.path.join(CASES, "model_tt"), MODEL)
os.rename(os.path.join(MODEL, "notes.txt"), os.path.join(MODEL, "command.log"))
TABLE = os.path.join(CASES, "band_table.svh")
PKG = os.path.join(CASES, "guphi_pkg.sv")
LOCK = os.path.join(LOOP, "lock.csv")
NOTES = os.path.join(LOOP, "notes.txt")  # the loop bench's command.log, as a text file


def kv_of(fmid):
    """A kvco dict (model.bench.read_kvco's shape) with the given f at VC_MID a band."""
    return {b: (0.275, f - 1.6e8, 0.375, f + 1.6e8, 3.2e9, f) for b, f in fmid.items()}


class ReadInputs(unittest.TestCase):
    def test_lock_csv(self):
        t, vc, f, err = plot_lock.read_csv(LOCK)
        self.assertEqual(len(t), 64)
        self.assertEqual((t[0], vc[0], f[0], err[0]), (2.0, 0.35072, 4.000331, 17.585))
        self.assertEqual((t[-1], err[-1]), (128.0, 10.0651))

    def test_notes(self):
        figs, knobs = plot_lock.read_notes(NOTES)
        self.assertEqual(figs["phase_err_ps"], 10.4743)
        self.assertEqual(figs["step_ps"], 17.585)
        self.assertEqual(figs["freq_err_ppm"], 0.22548)
        self.assertEqual(knobs, {})

    def test_notes_knob(self):
        with tempfile.TemporaryDirectory() as tmp:
            p = os.path.join(tmp, "command.log")
            with open(p, "w") as fh:
                fh.write("note: LOOP_NSETTLE = 6 from the environment: a trial run, not the bench"
                         " as specified\nphase_err_ps = 3.5\n")
            figs, knobs = plot_lock.read_notes(p)
            self.assertEqual(knobs, {"LOOP_NSETTLE": 6})
            self.assertEqual(figs, {"phase_err_ps": 3.5})

    def test_model_inputs(self):
        mi = plot_lock.model_inputs(MODEL, TABLE, PKG)
        self.assertEqual(mi["corner"], "tt")
        self.assertAlmostEqual(mi["r1"], 6e3)
        self.assertAlmostEqual(mi["c1"], 30e-12)
        self.assertAlmostEqual(mi["c2"], 1.8e-12)
        self.assertAlmostEqual(mi["icp"][4], 0.5 * (1.893790e-05 + 1.871810e-05))
        self.assertEqual(mi["table"][7], 4)
        self.assertEqual(mi["lock_us"], 2.532)
        self.assertEqual(mi["run"], "signoff sim signoff/guphi.toml model --corner tt, 2026-12-22")


class Window(unittest.TestCase):
    def setUp(self):
        self.t = plot_lock.read_csv(LOCK)[0]

    def test_bounds(self):
        tref, t0, t1 = plot_lock.window(self.t, 24, 40)
        self.assertAlmostEqual(tref, 2.0)
        self.assertAlmostEqual(t0, 48.0)
        self.assertAlmostEqual(t1, 128.0)

    def test_count_that_does_not_fit(self):
        # the bench before the window moved (NSETTLE 4) against this run's 64 rows
        with self.assertRaises(plot_lock.InputError):
            plot_lock.window(self.t, 4, 40)

    def test_knob_disagrees(self):
        with self.assertRaises(plot_lock.InputError):
            plot_lock.window(self.t, 24, 40, {"LOOP_NLOCK": 20})
        self.assertEqual(plot_lock.window(self.t, 24, 40, {"LOOP_NSETTLE": 24})[1], 48.0)

    def test_row_off_the_grid(self):
        t = list(self.t)
        t[30] += 0.5
        with self.assertRaises(plot_lock.InputError):
            plot_lock.window(t, 24, 40)
        with self.assertRaises(plot_lock.InputError):
            plot_lock.window(self.t[1:], 23, 40)     # a missing first cycle: row 1 at 4 ns


class BandSearch(unittest.TestCase):
    def test_fixture_at_4ghz(self):
        mi = plot_lock.model_inputs(MODEL, TABLE, PKG)
        trials, band = plot_lock.band_search(mi["kv"], 4e9, 64)
        self.assertEqual([(b, ok) for b, _, _, ok in trials],
                         [(8, False), (4, True), (6, True), (7, False)])
        self.assertAlmostEqual(trials[0][2], 57.3469, delta=1e-3)
        self.assertIsNone(trials[1][1])
        self.assertAlmostEqual(trials[2][2], 67.7370, delta=1e-3)
        self.assertAlmostEqual(trials[3][2], 62.5288, delta=1e-3)
        self.assertEqual(band, 7)

    def test_tie_takes_the_passing_band(self):
        # f(b) = 4.5625 - 0.125 b GHz: 8 fails, 4 passes (n 65), 6 fails, 5 fails (n 63): a tie
        kv = kv_of({b: 4.5625e9 - 0.125e9 * b for b in range(16)})
        trials, band = plot_lock.band_search(kv, 4e9, 64)
        self.assertEqual([b for b, *_ in trials], [8, 4, 6, 5])
        self.assertEqual(band, 4)

    def test_exactly_m_passes(self):
        kv = kv_of({b: 4.6e9 - 0.1e9 * b for b in range(16)})   # band 6 at 4 GHz exactly
        trials, band = plot_lock.band_search(kv, 4e9, 64)
        self.assertEqual([(b, ok) for b, _, _, ok in trials],
                         [(8, False), (4, True), (6, True), (7, False)])
        self.assertEqual(band, 6)

    def test_every_trial_slow_counts_band_0(self):
        kv = kv_of({b: 3.9e9 - 0.01e9 * b for b in range(16)})
        trials, band = plot_lock.band_search(kv, 4e9, 64)
        self.assertEqual([b for b, *_ in trials], [8, 4, 2, 1, 0])   # a failing band clears its bit
        self.assertEqual(band, 0)

    def test_bracket_outside_kvco_fails(self):
        # only bands 7..9 measured, all fast: the search ends between 14 and 15, unmeasured
        kv = kv_of({7: 4.4e9, 8: 4.3e9, 9: 4.2e9})
        with self.assertRaises(plot_lock.InputError):
            plot_lock.band_search(kv, 4e9, 64)


class ColdStart(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.mi = plot_lock.model_inputs(MODEL, TABLE, PKG)
        cls.cs = plot_lock.cold_start(cls.mi, 500e6)

    def test_band_and_blocks(self):
        cs = self.cs
        self.assertEqual((cs["band"], cs["code"], cs["nearest"]), (7, 4, 7))
        self.assertAlmostEqual(cs["icp"], 18.828e-6, delta=0.001e-6)
        self.assertAlmostEqual(cs["kvco"], 3.33690e9, delta=0.0001e9)
        self.assertAlmostEqual(cs["f_startup"], 3.5841845e9, delta=1e3)

    def test_timeline(self):
        cs = self.cs
        self.assertEqual(cs["t_search"], 192)
        self.assertEqual(cs["t_release"], 592)
        self.assertEqual(cs["t_lock"] - cs["t_pull_end"], 192)
        self.assertAlmostEqual(cs["lock_us"], cs["t_lock"] * 2e-3, delta=1e-9)
        # the model's own count of the pull-in
        loop = lock_time.PFDLoop(cs["icp"], cs["kvco"], 6e3, 30e-12, 1.8e-12, 8, 500e6, cs["f_mid"])
        self.assertEqual(cs["pull"], lock_time.pullin_cycles(loop, 1200, 0.0))
        self.assertEqual(cs["pull"], 380)
        self.assertAlmostEqual(cs["lock_us"], 2.328, delta=1e-9)

    def test_trajectory(self):
        cs = self.cs
        # released at VC_MID on band 7: the first fb cycles near 3.908 GHz, slow, so fb late (+)
        self.assertAlmostEqual(cs["f_hz"][0] / 3.908049e9, 1.0, delta=2e-3)
        self.assertGreater(cs["err_ps"][0], 0)
        self.assertAlmostEqual(cs["f_hz"][-1] / 4e9, 1.0, delta=2e-5)
        self.assertLess(abs(cs["err_ps"][-1]), 0.5)
        self.assertAlmostEqual(cs["t_err"][0], 592 + 1 / 3.908049e9 * 8 * 500e6, delta=0.01)
        self.assertTrue(all(b > a for a, b in zip(cs["t_f"], cs["t_f"][1:])))


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_lock.py"), *args],
                          capture_output=True, text=True)


class Command(unittest.TestCase):
    def full(self, png, **over):
        a = dict(csv=LOCK, notes=NOTES, nsettle="24", nlock="40", corner="tt", model=MODEL)
        a.update(over)
        return run(a["csv"], png, "a title", "--notes", a["notes"], "--nsettle", a["nsettle"],
                   "--nlock", a["nlock"], "--corner", a["corner"], "--model-dir", a["model"],
                   "--band-table", TABLE, "--pkg", PKG)

    def assert_fails(self, r, word):
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("plot_lock: error:", r.stderr)
        self.assertIn(word, r.stderr)

    def test_draws_a_png(self):
        with tempfile.TemporaryDirectory() as tmp:
            png = os.path.join(tmp, "lock.png")
            r = self.full(png)
            self.assertEqual(r.returncode, 0, r.stderr)
            with open(png, "rb") as fh:
                self.assertEqual(fh.read(8), b"\x89PNG\r\n\x1a\n")
            self.assertLess(os.path.getsize(png), 400_000)

    def test_old_usage_draws(self):
        with tempfile.TemporaryDirectory() as tmp:
            r = run(LOCK, os.path.join(tmp, "lock.png"))
            self.assertEqual(r.returncode, 0, r.stderr)

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as tmp:
            png = os.path.join(tmp, "lock.png")
            self.assert_fails(self.full(png, csv=os.path.join(tmp, "none.csv")), "cannot read")
            bad = os.path.join(tmp, "lock.csv")
            with open(LOCK) as fh:
                text = fh.read()
            with open(bad, "w") as fh:
                fh.write(text.replace("17.2416", "17.24x6"))
            self.assert_fails(self.full(png, csv=bad), "not a number")
            with open(bad, "w") as fh:
                fh.write(text.replace("t_ns,vc,f_ghz,err_ps", "t_ns,f_ghz,vc,err_ps"))
            self.assert_fails(self.full(png, csv=bad), "header")
            notes = os.path.join(tmp, "command.log")
            with open(NOTES) as fh:
                ntext = fh.read()
            with open(notes, "w") as fh:
                fh.write(ntext.replace("phase_err_ps = 10.4743\n", ""))
            self.assert_fails(self.full(png, notes=notes), "phase_err_ps")
            with open(notes, "w") as fh:
                fh.write(ntext.replace("phase_err_ps = 10.4743", "phase_err_ps = 10.47.43"))
            self.assert_fails(self.full(png, notes=notes), "not a number")
            self.assert_fails(self.full(png, nsettle="4"), "NSETTLE + NLOCK")
            self.assert_fails(self.full(png, corner="ss"), "corner")
            r = run(LOCK, png, "t", "--notes", NOTES)
            self.assert_fails(r, "go together")
            model = os.path.join(tmp, "model")
            shutil.copytree(MODEL, model)
            os.remove(os.path.join(model, "pump.csv"))
            self.assert_fails(self.full(png, model=model), "pump.csv")
            self.assertFalse(os.path.exists(png))


if __name__ == "__main__":
    unittest.main()
