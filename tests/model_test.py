"""Tests of the phase-domain model (model/): closed forms with known answers, worst-case picks in
both orders, and missing or garbled inputs that must fail.

    .venv/bin/python -m unittest discover -s tests -p 'model_test.py'
"""
import math
import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest

# one thread for the linear algebra (model/bench.py says why)
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import numpy as np  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from model import bench, band_table, isf, lock_time, loop, monitor, noise, search, step, tuning  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class LoopClosedForms(unittest.TestCase):
    def check_zeta(self, zeta):
        icp, kvco, n, c1 = 30e-6, 2e9, 8, 30e-12
        wn = math.sqrt(icp * kvco / (n * c1))
        r1 = 2 * zeta / (wn * c1)
        bw, pk = loop.bandwidth_peaking(icp, kvco, r1, c1, c1 * 1e-6, n)
        bw0, pk0 = loop.second_order_bw_peaking(wn, zeta)
        self.assertAlmostEqual(bw / bw0, 1.0, delta=2e-3)
        self.assertAlmostEqual(pk, pk0, delta=0.01)
        return bw0, pk0

    def test_second_order(self):
        bw, pk = self.check_zeta(0.707)
        # textbook values at zeta = 0.707: w3dB = 2.06 wn, peaking 2.1 dB
        wn = math.sqrt(30e-6 * 2e9 / (8 * 30e-12))
        self.assertAlmostEqual(bw * 2 * math.pi / wn, 2.06, delta=0.01)
        self.assertAlmostEqual(pk, 2.1, delta=0.05)
        self.check_zeta(1.0)
        self.check_zeta(0.5)

    def test_design_point(self):
        # the filter of cells/lpf.sch at 30 uA x 2 GHz/V: 10.2 MHz, 1.04 dB (Kvco in Hz/V)
        bw, pk = loop.bandwidth_peaking(30e-6, 2e9, 6e3, 30e-12, 1.8e-12, 8)
        self.assertAlmostEqual(bw / 1e6, 10.18, delta=0.05)
        self.assertAlmostEqual(pk, 1.04, delta=0.02)
        # a gain twice as large is not the same loop (a factor of 2 is caught)
        bw2, _ = loop.bandwidth_peaking(60e-6, 2e9, 6e3, 30e-12, 1.8e-12, 8)
        self.assertGreater(bw2 / bw, 1.5)

    def test_bad_values(self):
        with self.assertRaises(ValueError):
            loop.bandwidth_peaking(-30e-6, 2e9, 6e3, 30e-12, 1.8e-12, 8)
        with self.assertRaises(ValueError):
            loop.bandwidth_peaking(30e-6, float("nan"), 6e3, 30e-12, 1.8e-12, 8)

    def test_worst_both_orders(self):
        a = dict(bw=6.0, peaking=1.5)
        b = dict(bw=12.0, peaking=0.9)
        for cases in ([a, b], [b, a]):
            lo, hi = loop.worst(cases, "bw")
            self.assertIs(lo, a)
            self.assertIs(hi, b)
            _, pk = loop.worst(cases, "peaking")
            self.assertIs(pk, a)
        with self.assertRaises(ValueError):
            loop.worst([], "bw")
        with self.assertRaises(ValueError):
            loop.worst([dict(bw=float("nan"))], "bw")


class Integration(unittest.TestCase):
    def test_flat(self):
        f = np.logspace(4, math.log10(2e8), 50)
        s0 = 1e-12
        self.assertAlmostEqual(noise.integrate_powerlaw(f, s0 * np.ones_like(f)) / (s0 * (2e8 - 1e4)), 1.0,
                               places=9)
        j = noise.rms_jitter(f, s0 * np.ones_like(f), 4e9)
        self.assertAlmostEqual(j / (math.sqrt(s0 * (2e8 - 1e4)) / (2 * math.pi * 4e9)), 1.0, places=9)

    def test_one_over_f2(self):
        f = np.logspace(4, math.log10(2e8), 7)
        a = 1e-2
        got = noise.integrate_powerlaw(f, a / f ** 2)
        self.assertAlmostEqual(got / (a * (1 / 1e4 - 1 / 2e8)), 1.0, places=9)

    def test_bad_spectra(self):
        f = np.logspace(4, 8, 10)
        with self.assertRaises(ValueError):
            noise.integrate_powerlaw(f, -np.ones_like(f))
        with self.assertRaises(ValueError):
            noise.integrate_powerlaw(f[::-1], np.ones_like(f))
        with self.assertRaises(ValueError):
            noise.rms_jitter(f, np.ones_like(f), 4e9)       # grid stops at 100 MHz, not 200 MHz
        s = np.ones_like(f)
        s[3] = np.nan
        with self.assertRaises(ValueError):
            noise.integrate_powerlaw(f, s)

    def test_fit_white_flicker(self):
        f = np.logspace(4, 10, 31)
        w, fl = noise.fit_white_flicker(f, 2e-22 + 3e-16 / f)
        self.assertAlmostEqual(w / 2e-22, 1.0, places=6)
        self.assertAlmostEqual(fl / 3e-16, 1.0, places=6)
        with self.assertRaises(ValueError):
            noise.fit_white_flicker(f, np.zeros_like(f))


class RingNoise(unittest.TestCase):
    def test_constant_isf(self):
        x = np.linspace(0, 2 * math.pi, 20, endpoint=False)
        g = 0.5 * np.ones_like(x)
        r = noise.ring_phase_noise(np.array([1e6]), x, g, x, 1e-22 * np.ones_like(x), np.zeros_like(x),
                                   1e-14, nodes=8)
        l0 = 8 * 0.25 * 1e-22 / (8 * math.pi ** 2 * 1e-28 * 1e12)
        self.assertAlmostEqual(r["l_white"][0] / l0, 1.0, places=9)
        self.assertAlmostEqual(r["s_phi"][0] / (2 * l0), 1.0, places=9)
        self.assertAlmostEqual(r["gamma_dc"], 0.5, places=9)

    def test_cyclostationary(self):
        # noise only where Gamma is zero: no white phase noise
        x = np.linspace(0, 2 * math.pi, 40, endpoint=False)
        g = np.where(x < math.pi, 1.0, 0.0)
        w = np.where(x < math.pi, 0.0, 1e-22)
        r = noise.ring_phase_noise(np.array([1e6]), x, g, x, w, np.zeros_like(x), 1e-14)
        self.assertLess(r["l_white"][0], 0.06 * 8 * 1e-22 / (8 * math.pi ** 2 * 1e-28 * 1e12))


class ISF(unittest.TestCase):
    def synth(self, sign=1.0):
        period = 250e-12
        kicks = 1e-9 + np.arange(20) * 1.55 * period
        dq, q = 1e-17, 1e-15
        t = np.arange(0, kicks[-1] + 3 * period, 0.25e-12)
        ph = 2 * math.pi * t / period
        gam = lambda xx: 0.8 * np.sin(xx) + 0.2
        for tk in kicks:
            ph = ph + (t > tk) * gam(2 * math.pi * np.mod(tk / period, 1.0)) * dq / q * sign
        v = -np.cos(ph)  # rises through 0 at ph = pi/2 + 2 pi m... and falls at 3 pi/2
        return t, v, kicks, dq, q, period, gam

    def test_sine(self):
        t, v, kicks, dq, q, period, gam = self.synth()
        r = isf.crossings(t, v, 0.0, "rise")
        f = isf.crossings(t, v, 0.0, "fall")
        t_rise = r[0]
        x, g, per, _ = isf.isf_multi([r, f], kicks, [dq] * len(kicks), q, t_rise, 0.1e-9, period)
        self.assertAlmostEqual(per / period, 1.0, places=5)
        # x is measured from the rising crossing, a quarter period after t = 0
        want = gam(x + math.pi / 2)
        self.assertLess(np.max(np.abs(g - want)), 5e-3)

    def test_sign(self):
        t, v, kicks, dq, q, period, gam = self.synth(sign=-1.0)
        r = isf.crossings(t, v, 0.0, "rise")
        f = isf.crossings(t, v, 0.0, "fall")
        x, g, _, _ = isf.isf_multi([r, f], kicks, [dq] * len(kicks), q, r[0], 0.1e-9, period)
        self.assertLess(np.max(np.abs(g + gam(x + math.pi / 2))), 5e-3)

    def test_no_edges(self):
        with self.assertRaises(ValueError):
            isf.isf_multi([[1e-9, 2e-9]], [1.5e-9], [1e-17], 1e-15, 0.0, 0.0, 1e-9)


class Step(unittest.TestCase):
    def test_against_continuous(self):
        # fref / bw = 5 GHz / ~10 MHz: the sampled loop is the continuous one
        icp, kvco, r1, c1, n = 30e-6, 2e9, 6e3, 30e-12, 8
        m = step.StepModel(icp, kvco, r1, c1, c1 * 1e-3, n, 5e9)
        e, _ = m.run(6e-12, 500)
        t = np.arange(500) / 5e9
        a = step.analytic_second_order(6e-12, t, icp, kvco, r1, c1, n)
        self.assertLess(np.max(np.abs(e - a)) / 6e-12, 0.01)
        # a pump current half as large is a different response (a factor of 2 is caught)
        m2 = step.StepModel(icp / 2, kvco, r1, c1, c1 * 1e-3, n, 5e9)
        e2, _ = m2.run(6e-12, 500)
        self.assertGreater(np.max(np.abs(e2 - a)) / 6e-12, 0.05)

    def test_sign_of_error(self):
        m = step.StepModel(20e-6, 3.4e9, 6e3, 30e-12, 1.8e-12, 8, 5e8)
        e, vc = m.run(6e-12, 10)
        self.assertLess(e[-1], e[0])          # fb late: the pump pulls it in
        self.assertGreater(vc[-1], 0.0)       # by raising vc
        e, vc = m.run(-6e-12, 10)
        self.assertGreater(e[-1], e[0])
        self.assertLess(vc[-1], 0.0)

    def write_lock(self, d, rows):
        p = os.path.join(d, "lock.csv")
        with open(p, "w") as fh:
            fh.write("t_ns,vc,f_ghz,err_ps\n")
            for r in rows:
                fh.write(",".join(f"{x:.6f}" for x in r) + "\n")
        return p

    def cli(self, args):
        return subprocess.run([sys.executable, "-m", "model.step"] + args, cwd=ROOT,
                              capture_output=True, text=True)

    def test_cli(self):
        icp, kvco, r1, c1, c2, fref = 20e-6, 3.4e9, 6e3, 30e-12, 1.8e-12, 5e8
        s, e_static = 10.0, 4.0
        m = step.StepModel(icp, kvco, r1, c1, c2, 8, fref)
        e, _ = m.run((s - e_static) * 1e-12, 12)
        tr = e * 1e12 + e_static
        tr[5] += 0.6          # 10 % of the step (s - e_static = 6 ps) off at cycle 5
        rows = [((k + 1) * 2.0, 0.32, 4.0, tr[k]) for k in range(12)]
        opts = ["--icp", str(icp), "--kvco", str(kvco), "--r1", str(r1), "--c1", str(c1), "--c2", str(c2),
                "--n", "8", "--fref", str(fref), "--step-ps", str(s), "--static-ps", str(e_static),
                "--settle-cycles", "12"]
        with tempfile.TemporaryDirectory() as d:
            p = self.write_lock(d, rows)
            r = self.cli(["--csv", p] + opts)
            self.assertEqual(r.returncode, 0, r.stderr)
            got = float(r.stdout.strip().splitlines()[-1].split("=")[1])
            self.assertAlmostEqual(got, 10.0, delta=0.05)
            self.assertTrue(os.path.isfile(os.path.join(d, "step_compare.csv")))
            # too few cycles in the file
            r = self.cli(["--csv", p] + opts[:-1] + ["20"])
            self.assertNotEqual(r.returncode, 0)
            # a missing option
            r = self.cli(["--csv", p] + opts[2:])
            self.assertNotEqual(r.returncode, 0)
            # a garbled option
            bad = list(opts)
            bad[1] = "lots"
            r = self.cli(["--csv", p] + bad)
            self.assertNotEqual(r.returncode, 0)
        # a missing file, a garbled file
        r = self.cli(["--csv", "/nonexistent/lock.csv"] + opts)
        self.assertNotEqual(r.returncode, 0)
        r = self.cli(["--csv", os.path.join(CASES, "model_lock_garbled.csv")] + opts)
        self.assertNotEqual(r.returncode, 0)


    def test_fit_static(self):
        icp, kvco, r1, c1, c2, fref = 20e-6, 3.4e9, 6e3, 30e-12, 1.8e-12, 5e8
        m = step.StepModel(icp, kvco, r1, c1, c2, 8, fref)
        for s, e_static in ((10.0, 4.0), (1.0, -2.5)):
            e, _ = m.run((s - e_static) * 1e-12, 44)
            rows = [((k + 1) * 2.0, 0.32, 4.0, e[k] * 1e12 + e_static) for k in range(44)]
            self.assertAlmostEqual(step.fit_static(rows, m, s, 44), e_static, delta=0.01)
        # too few cycles fails
        with self.assertRaises(ValueError):
            step.fit_static(rows[:1], m, 1.0, 1)

    def test_cli_fit_window(self):
        icp, kvco, r1, c1, c2, fref = 20e-6, 3.4e9, 6e3, 30e-12, 1.8e-12, 5e8
        s, e_static = 6.0, 3.0
        m = step.StepModel(icp, kvco, r1, c1, c2, 8, fref)
        e, _ = m.run((s - e_static) * 1e-12, 44)
        rows = [((k + 1) * 2.0, 0.32, 4.0, e[k] * 1e12 + e_static) for k in range(44)]
        opts = ["--icp", str(icp), "--kvco", str(kvco), "--r1", str(r1), "--c1", str(c1), "--c2", str(c2),
                "--n", "8", "--fref", str(fref), "--step-ps", str(s), "--settle-cycles", "44",
                "--window-cycles", "40"]
        with tempfile.TemporaryDirectory() as d:
            p = self.write_lock(d, rows)
            r = self.cli(["--csv", p] + opts)
            self.assertEqual(r.returncode, 0, r.stderr)
            got = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
            self.assertAlmostEqual(float(got["static_ps"]), e_static, delta=0.01)
            drift = (e[43] - e[3]) * 1e12
            self.assertAlmostEqual(float(got["freq_model_ppm"]), -drift * 1e-12 / 80e-9 * 1e6, delta=1e-3)
            # the drift as a line through the window's 40 cycles (4..43), as the bench fits drift_ps
            k = np.arange(40.0)
            line = np.polyfit(k, e[4:44] * 1e12, 1)[0] * 40
            self.assertAlmostEqual(float(got["drift_model_ps"]), line, delta=1e-3)
            self.assertLess(float(got["step_err_pct"]), 0.5)
            # a window as long as the run fails
            r = self.cli(["--csv", p] + opts[:-1] + ["44"])
            self.assertNotEqual(r.returncode, 0)

    def test_window_drift(self):
        # a line a + b k over n cycles drifts b n; a parabola symmetric about the window's middle 0
        self.assertAlmostEqual(step.window_drift([1.0 + 0.25 * k for k in range(40)]), 10.0, places=9)
        self.assertAlmostEqual(step.window_drift([-0.25 * k for k in range(8)]), -2.0, places=9)
        self.assertAlmostEqual(step.window_drift([(k - 19.5) ** 2 for k in range(40)]), 0.0, places=9)
        with self.assertRaises(ValueError):
            step.window_drift([1.0])

    def test_cli_settled_window(self):
        # The loop bench's window: the last 40 of NSETTLE + 40 cycles. With the blocks of the tt
        # run of the CI of 2026-12-22 (Icp 18.8174 uA, Kvco 3.52749 GHz/V, the filter as drawn) and
        # its step (17.585 ps less E = 10.4622 ps), the window after 4 cycles reads the fast pair's
        # tail, 92.4 ppm (what that run printed); after 24 cycles 0.74 ppm, of the drift
        # e[63] - e[23], the window being the run's last 40 cycles.
        icp, kvco, r1, c1, c2, fref = 18.8174e-6, 3.52749e9, 6e3, 30e-12, 1.8e-12, 5e8
        s, e_static = 17.585, 10.4622
        m = step.StepModel(icp, kvco, r1, c1, c2, 8, fref)
        e, _ = m.run((s - e_static) * 1e-12, 64)
        rows = [((k + 1) * 2.0, 0.35, 4.0, e[k] * 1e12 + e_static) for k in range(64)]
        base = ["--icp", str(icp), "--kvco", str(kvco), "--r1", str(r1), "--c1", str(c1), "--c2", str(c2),
                "--n", "8", "--fref", str(fref), "--step-ps", str(s), "--static-ps", str(e_static),
                "--window-cycles", "40"]
        with tempfile.TemporaryDirectory() as d:
            p = self.write_lock(d, rows)
            got = {}
            for k in (44, 64):
                r = self.cli(["--csv", p] + base + ["--settle-cycles", str(k)])
                self.assertEqual(r.returncode, 0, r.stderr)
                got[k] = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
            self.assertAlmostEqual(float(got[44]["freq_model_ppm"]), 92.42, delta=0.5)
            self.assertAlmostEqual(float(got[64]["freq_model_ppm"]), 0.74, delta=0.2)
            # e[63] - e[23] end to end is -0.059 ps, but the window's error dips by about 0.45 ps
            # (the slow pole's undershoot) and comes back: the line through it rises
            self.assertAlmostEqual((e[63] - e[23]) * 1e12, -0.0589, delta=0.01)
            line = np.polyfit(np.arange(40.0), e[24:64] * 1e12, 1)[0] * 40
            self.assertAlmostEqual(float(got[64]["drift_model_ps"]), line, delta=1e-3)
            self.assertGreater(line, 0.2)
            self.assertLess(float(got[64]["step_err_pct"]), 0.5)


class Tables(unittest.TestCase):
    def test_best_code(self):
        self.assertEqual(band_table.best_code([(2e9, 3.75e-6)]), 7)       # 30 uA exactly
        self.assertEqual(band_table.best_code([(4e9, 3.75e-6)]), 3)       # 15 uA
        self.assertEqual(band_table.best_code([(1e12, 3.75e-6)]), 0)      # clipped at code 0
        # two corners: products 1.5x and 1/1.5 of each other's at one code; the code between
        # (geometric middle) wins, whichever corner comes first
        for pair in ([(2e9, 3.75e-6), (2e9, 5.0e-6)], [(2e9, 5.0e-6), (2e9, 3.75e-6)]):
            # 3.75 uA x 8 = 30 uA and 5 uA x 6 = 30 uA: code 6 gives 26.25/30 and 35/30 (worst 1.167),
            # code 5 gives 22.5/30 and 30/30 (worst 1.333), code 7 gives 30/30 and 40/30 (1.333)
            self.assertEqual(band_table.best_code(pair), 6)
        with self.assertRaises(ValueError):
            band_table.best_code([(-1e9, 3.75e-6)])
        with self.assertRaises(ValueError):
            band_table.best_code([])

    def test_used_bands(self):
        # bands 10 % apart from 5.0 GHz at band 0: 3.5-4.5 GHz falls in bands 1..4 (cells between
        # the midpoints of neighbours)
        f = [5.0e9 / (1.1 ** b) for b in range(16)]
        used = band_table.used_bands(f)
        self.assertEqual([b for b in range(16) if used[b]], [1, 2, 3, 4])

    def test_tuning_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "t.csv")
            with open(p, "w") as fh:
                fh.write("band,vc,f_ghz\n0,0.2,x\n")
            with self.assertRaises(ValueError):
                tuning.read_tuning(p)
            with open(p, "w") as fh:
                fh.write("band,vc,f_ghz\n" + "".join(f"{b},{v},{4 - 0.1 * b + v}\n" for b in range(15)
                                                     for v in (0.2, 0.325, 0.45)))
            with self.assertRaises(ValueError):       # band 15 missing
                tuning.read_tuning(p)
        with self.assertRaises(ValueError):
            tuning.read_tuning("/nonexistent.csv")

    def test_kvco_at(self):
        pts = [(0.2, 3.0e9), (0.325, 3.5e9), (0.45, 3.8e9)]
        self.assertAlmostEqual(tuning.kvco_at(pts, 0.325), 0.8e9 / 0.25)
        self.assertAlmostEqual(tuning.f_at(pts, 0.2625), 3.25e9)

def quad_points(v0=0.25, n=6, f0=4.0e9, k=3.0e9, c=-8.0e9, vm=0.3):
    """Points of f = f0 + k (v - vm) + c (v - vm)^2 on a 1/30 V grid from v0 (Hz/V: slope k + 2 c (v - vm))."""
    vs = [v0 + i / 30.0 for i in range(n)]
    return [(v, f0 + k * (v - vm) + c * (v - vm) ** 2) for v in vs]


def linear_bands(v_pre, fpre, gain=0.8, ks=bench.K_FIRST):
    """{band: points} of bands f_b (1 + gain (v - v_pre)) on the grid about v_pre."""
    return {b: [(bench.level(v_pre, k), f * (1 + gain * (bench.level(v_pre, k) - v_pre))) for k in ks]
            for b, f in fpre.items()}


class Tuning(unittest.TestCase):
    def test_local_slope_quadratic(self):
        p = quad_points()
        # a quadratic's slope, exactly (to rounding), inside, at a node and in the end intervals
        for v in (0.33, 0.3, 0.26, 0.25, 0.41, 0.4166666):
            self.assertAlmostEqual(bench.local_slope(p, v) / 1e9, (3.0e9 - 16e9 * (v - 0.3)) / 1e9, places=6)
        # the slope falls with vc here: a factor of 2 or a sign would show
        self.assertGreater(bench.local_slope(p, 0.27), 1.1 * bench.local_slope(p, 0.39))

    def test_local_slope_rejects(self):
        p = quad_points()
        with self.assertRaises(ValueError):
            bench.local_slope(p[:2], 0.26)                                  # too few points
        with self.assertRaises(ValueError):
            bench.local_slope(p, 0.20)                                      # outside the points
        with self.assertRaises(ValueError):
            bench.local_slope(p, 0.45)
        falling = [(v, 8e9 - f) for v, f in p]
        with self.assertRaises(ValueError):
            bench.local_slope(falling, 0.3)
        # a curve that turns over: rising points but a peak inside the last interval's fit
        turn = quad_points(c=-4.0e10)                                      # f' = 0 at 0.3375 V
        with self.assertRaises(ValueError):
            bench.local_slope(turn, 0.40)

    def test_interpolant(self):
        p = quad_points()
        f = bench.f_at(p, 0.33)
        self.assertAlmostEqual(f / 1e9, (4.0e9 + 3.0e9 * 0.03 - 8e9 * 0.03 ** 2) / 1e9, places=3)
        self.assertAlmostEqual(bench.vc_for(p, f), 0.33, places=7)
        self.assertAlmostEqual(bench.vc_for(p, p[2][1]), p[2][0], places=9)    # a point exactly
        self.assertIsNone(bench.vc_for(p, p[-1][1] * 1.001))                  # past the last point
        self.assertIsNone(bench.vc_for(p, p[0][1] * 0.999))

    def write_kvco(self, d, rows):
        p = os.path.join(d, "kvco.csv")
        with open(p, "w") as fh:
            fh.write("band,vc,f_hz\n" + "".join(f"{b},{v},{f}\n" for b, v, f in rows))
        return p

    def test_read_points(self):
        good = [(b, v, f * (1 - 0.1 * b)) for b in (3, 4) for v, f in quad_points()]
        with tempfile.TemporaryDirectory() as d:
            kv = bench.read_points(self.write_kvco(d, list(reversed(good))))
            self.assertEqual(sorted(kv), [3, 4])
            self.assertEqual(kv[3], sorted(kv[3]))
            self.assertEqual(len(kv[4]), 6)
            bad = {
                "falling": [(b, v, (f if v < 0.3 else 3e9)) for b, v, f in good],
                "too few": [r for r in good if r[0] == 3] + [r for r in good if r[0] == 4][:2],
                "a gap": [(b if b == 3 else 5, v, f) for b, v, f in good],
                "a repeated vc": good + [(3, good[0][1], good[0][2])],
                "zero": [(b, v, 0.0 if v == 0.25 else f) for b, v, f in good],
            }
            for name, rows in bad.items():
                with self.assertRaises(ValueError, msg=name):
                    bench.read_points(self.write_kvco(d, rows))
            p = self.write_kvco(d, good)
            with open(p, "a") as fh:
                fh.write("3,0.5,x\n")
            with self.assertRaises(ValueError):
                bench.read_points(p)
        with self.assertRaises(ValueError):
            bench.read_points("/nonexistent/kvco.csv")

    def test_read_preset(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "preset.csv")
            for text, ok in (("v_pre\n0.3249\n", 0.3249), ("v_pre\nx\n", None), ("v_pre\n", None),
                             ("v_pre\n0.31\n0.32\n", None), ("v_pre\n0.9\n", None), ("vpre\n0.31\n", None),
                             ("v_pre\nnan\n", None)):
                with open(p, "w") as fh:
                    fh.write(text)
                if ok is None:
                    with self.assertRaises(ValueError, msg=text):
                        bench.read_preset(p)
                else:
                    self.assertEqual(bench.read_preset(p), ok)
        with self.assertRaises(ValueError):
            bench.read_preset("/nonexistent/preset.csv")


class SearchCases(unittest.TestCase):
    # bands 10 % apart with band 3 at 4.0 GHz exactly at the preset (count 64 at 4 GHz)
    V_PRE = 0.31
    FPRE = {b: 4.0e9 * 1.1 ** (3 - b) for b in range(1, 7)}

    def test_next_band(self):
        kv = linear_bands(self.V_PRE, {b: self.FPRE[b] for b in (3, 4)})
        self.assertEqual(bench.next_band(kv, self.V_PRE), 2)             # band 3: 4.0 GHz < 4.5
        kv = linear_bands(self.V_PRE, {b: self.FPRE[b] for b in (1, 2, 3, 4)})
        self.assertEqual(bench.next_band(kv, self.V_PRE), 5)             # band 4: 3.64 GHz > 3.445
        kv = linear_bands(self.V_PRE, {b: self.FPRE[b] for b in (1, 2, 3, 4, 5)})
        self.assertIsNone(bench.next_band(kv, self.V_PRE))               # band 5: 3.31 GHz
        # a band faster than the one before it at the preset
        kv = linear_bands(self.V_PRE, {2: 4.0e9, 3: 4.2e9})
        with self.assertRaises(ValueError):
            bench.next_band(kv, self.V_PRE)

    def test_lock_point(self):
        kv = linear_bands(self.V_PRE, self.FPRE)
        b, n, flag, vc = bench.lock_point(kv, self.V_PRE, 4.0e9)
        self.assertEqual((b, n, flag), (3, 64, False))
        self.assertAlmostEqual(vc, self.V_PRE, places=7)
        self.assertAlmostEqual(bench.local_slope(kv[b], vc) / 1e9, 0.8 * 4.0, places=6)
        # 3 % above band 3: band 3 at 62 or 63 (x = 62.14), band 2 at 68 or 69 (x = 68.35); band 3,
        # vc where 4.0 (1 + 0.8 dv) = 4.12 GHz: dv = 0.0375 V
        b, n, flag, vc = bench.lock_point(kv, self.V_PRE, 4.12e9)
        self.assertEqual((b, flag), (3, False))
        self.assertIn(n, (62, 63))
        self.assertAlmostEqual(vc, self.V_PRE + 0.0375, places=6)

    def test_search_cases_and_extend(self):
        kv = linear_bands(self.V_PRE, self.FPRE)
        ext = bench.extend(kv, self.V_PRE)
        # bands 10 % apart are used up to about 5 % from their preset: 0.0625 V at 0.8 /V, past
        # the first levels' 0.067 V with whole counts; each band that needs them gets levels on the grid
        self.assertTrue(any(ext.values()))
        for b, lv in ext.items():
            for v in lv:
                k = (v - self.V_PRE) * 30
                self.assertAlmostEqual(k, round(k), places=4)
                self.assertGreater(abs(round(k)), 2)
        for _ in range(3):
            ext = bench.extend(kv, self.V_PRE)
            if not any(ext.values()):
                break
            for b, lv in ext.items():
                kv[b] = sorted(kv[b] + [(v, self.FPRE[b] * (1 + 0.8 * (v - self.V_PRE))) for v in lv])
        self.assertFalse(any(bench.extend(kv, self.V_PRE).values()))
        sc = bench.search_cases(kv, self.V_PRE)
        self.assertEqual(sorted({c["band"] for c in sc}), [2, 3, 4])
        for c in sc:
            # the lock vc on the band's line, its slope the line's
            self.assertAlmostEqual(c["vc"], self.V_PRE + (c["f"] / self.FPRE[c["band"]] - 1) / 0.8, places=6)
            self.assertAlmostEqual(c["slope"] / (0.8 * self.FPRE[c["band"]]), 1.0, places=6)
            # the count: floor or ceil of 64 f_b / f
            x = 64 * self.FPRE[c["band"]] / c["f"]
            self.assertIn(c["count"], (math.floor(x), math.ceil(x)))
        fs = sorted({c["f"] for c in sc})
        self.assertAlmostEqual(fs[0], 3.5e9)
        self.assertAlmostEqual(fs[-1], 4.5e9)
        # the targets either side of where band 3's count is 66: 64 x 4.0 / 66 GHz
        ft = 64 * 4.0e9 / 66
        self.assertTrue(any(abs(f / ft - 1) < 2e-9 and f < ft for f in fs))
        self.assertTrue(any(abs(f / ft - 1) < 2e-9 and f > ft for f in fs))

    def test_extend_out_of_range(self):
        # one band spanning 3.5-4.5 GHz alone with a gain too small to reach it inside 0.15-0.5 V
        kv = linear_bands(self.V_PRE, {2: 4.8e9, 3: 4.0e9, 4: 3.3e9}, gain=0.2)
        with self.assertRaises(ValueError):
            for _ in range(6):
                ext = bench.extend(kv, self.V_PRE)
                for b, lv in ext.items():
                    kv[b] = sorted(kv[b] + [(v, kv[b][0][1] / (1 + 0.2 * (kv[b][0][0] - self.V_PRE))
                                             * (1 + 0.2 * (v - self.V_PRE))) for v in lv])


class BandTableArg(unittest.TestCase):
    """The band table's argument of the bench's lock-point and pump-points commands."""

    def test_default_and_given(self):
        self.assertEqual(bench.band_table_arg(["k.csv", "p.csv", "4e9"]), "rtl/band_table.svh")
        self.assertEqual(bench.band_table_arg(["k.csv", "p.csv", "4e9", "--band-table", "t.svh"]), "t.svh")

    def test_unknown_argument_fails(self):
        with self.assertRaises(ValueError):
            bench.band_table_arg(["k.csv", "p.csv", "4e9", "--table", "t.svh"])


class LoopCases(unittest.TestCase):
    FILTERS = [("corner", 1.0, 1.0), ("r0.8_c1.1", 0.8, 1.1)]
    ICP = {c: 3.75e-6 * (1 + c) for c in range(16)}
    # the pump at vc 0.33 V: up and down equal (each code's ICP)
    PUMP = {(c, 0.33): (i, i) for c, i in ICP.items()}

    def case(self, band, count, slope, f=4.0e9, vc=0.33):
        return dict(f=f, band=band, count=count, fail=False, vc=vc, slope=slope, f_pre=4.0e9)

    def test_worst_both_orders(self):
        table = search.Table([4] * 16)
        a, b = self.case(3, 64, 3.0e9), self.case(4, 62, 2.0e9)
        for order in ([a, b], [b, a]):
            cs = bench.loop_cases(order, table, self.PUMP, self.FILTERS, 6e3, 30e-12, 1.8e-12)
            self.assertEqual(len(cs), 8)                        # 2 cases x 2 filters x up, dn
            lo, hi = loop.worst(cs, "bw")
            self.assertEqual((lo["band"], lo["filter"]), (4, "r0.8_c1.1"))
            self.assertEqual(hi["band"], 3)
            # the known answer: the same bandwidth as the loop's own function with the slope as Kvco
            bw, _ = loop.bandwidth_peaking(self.ICP[4], 2.0e9, 6e3 * 0.8, 30e-12 * 1.1, 1.8e-12 * 1.1, 8)
            self.assertAlmostEqual(lo["bw"], bw)
            self.assertEqual(lo["code"], 4)

    def test_both_currents(self):
        # up and down unequal, each way round: every figure's extreme is the current that gives it,
        # whichever side it is and in whichever order the cases come
        table = search.Table([4] * 16)
        big, small = 20e-6, 17e-6
        rs, cs_ = 0.8, 1.1
        bw_small, pk_small = loop.bandwidth_peaking(small, 3e9, 6e3 * rs, 30e-12 * cs_, 1.8e-12 * cs_, 8)
        bw_big, _ = loop.bandwidth_peaking(big, 3e9, 6e3 * rs, 30e-12 * cs_, 1.8e-12 * cs_, 8)
        self.assertLess(bw_small, bw_big)
        for up, dn, weak, strong in ((big, small, "dn", "up"), (small, big, "up", "dn")):
            pump = {(4, 0.2200): (up, dn), (4, 0.3300): (18e-6, 18e-6)}
            a, b = self.case(3, 68, 3e9, f=3.9e9, vc=0.22002), self.case(3, 64, 3e9, f=4.1e9, vc=0.33)
            for order in ([a, b], [b, a]):
                cs = bench.loop_cases(order, table, pump, [("r0.8_c1.1", rs, cs_)], 6e3, 30e-12, 1.8e-12)
                self.assertEqual(len(cs), 4)
                lo, hi = loop.worst(cs, "bw")
                _, pk = loop.worst(cs, "peaking")
                self.assertEqual((lo["count"], lo["pump"], lo["icp"]), (68, weak, small))
                self.assertEqual((hi["count"], hi["pump"], hi["icp"]), (68, strong, big))
                self.assertEqual((lo["i_up"], lo["i_dn"]), (up, dn))
                self.assertAlmostEqual(lo["bw"], bw_small)
                self.assertAlmostEqual(hi["bw"], bw_big)
                self.assertEqual((pk["pump"], pk["icp"]), (weak, small))
                self.assertAlmostEqual(pk["peaking"], pk_small)
                # the pull-in of each current: the groups hold both
                g = bench.lock_groups(cs)
                self.assertEqual(sorted((c["count"], c["pump"]) for c in g),
                                 [(64, "dn"), (64, "up"), (68, "dn"), (68, "up")])
        # a case whose code has no current at its vc fails, as does one 0.1 mV off the points
        with self.assertRaises(ValueError):
            bench.loop_cases([self.case(3, 64, 3e9, vc=0.33)], search.Table([5] * 16), {(4, 0.33): (18e-6, 18e-6)},
                             self.FILTERS, 6e3, 30e-12, 1.8e-12)
        with self.assertRaises(ValueError):
            bench.loop_cases([self.case(3, 64, 3e9, vc=0.3301)], table, self.PUMP, self.FILTERS, 6e3,
                             30e-12, 1.8e-12)

    def test_pump_points(self):
        table = search.read_table(os.path.join(CASES, "search", "band_table_counts.svh"))
        # band 5: count 67 FAST (code 5), 66 MID (6); vcs to 0.1 mV, each pair once
        cs = [self.case(5, 67, 3e9, vc=0.25004), self.case(5, 67, 3e9, vc=0.24996), self.case(5, 66, 3e9, vc=0.3)]
        self.assertEqual(bench.pump_points(cs, table), [(5, 0.25), (6, 0.3)])
        self.assertEqual(bench.pump_points(cs, table, [(5, 61, 0.31236)]), [(5, 0.25), (6, 0.3), (7, 0.3124)])
        with self.assertRaises(ValueError):
            bench.pump_points([dict(self.case(5, 66, 3e9), vc=None)], table)

    def test_read_pump_at(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "pump_vc.csv")
            with open(p, "w") as fh:
                fh.write("code,vc,i_up,i_dn\n5,0.2200,1.843e-05,1.750e-05\n5,0.3124,1.8157e-05,1.786e-05\n")
            t = bench.read_pump_at(p)
            self.assertEqual(bench.pump_at(t, 5, 0.22003), (1.843e-05, 1.750e-05))
            self.assertEqual(bench.pump_at(t, 5, 0.3124), (1.8157e-05, 1.786e-05))
            for code, vc in ((5, 0.2201), (4, 0.22)):            # a current not measured: no guess
                with self.assertRaises(ValueError):
                    bench.pump_at(t, code, vc)
            bad = ["code,vc,i_up,i_dn\n5,0.22,1.8e-05,-1.7e-05\n",      # a current not positive
                   "code,vc,i_up,i_dn\n5,0.22,1.8e-05\n",               # a field missing
                   "code,vc,i_up\n5,0.22,1.8e-05\n",                    # no down column
                   "code,vc,i_up,i_dn\n5,0.22,1.8e-05,1.7e-05\n5,0.22004,1.8e-05,1.7e-05\n",  # twice
                   "code,vc,i_up,i_dn\n5,0.22,1.8e-05,nan\n",
                   "code,vc,i_up,i_dn\n16,0.22,1.8e-05,1.7e-05\n",
                   "code,vc,i_up,i_dn\n"]
            for text in bad:
                with open(p, "w") as fh:
                    fh.write(text)
                with self.assertRaises(ValueError, msg=text):
                    bench.read_pump_at(p)
        with self.assertRaises(ValueError):
            bench.read_pump_at("/nonexistent/pump_vc.csv")

    def test_code_by_count(self):
        table = search.read_table(os.path.join(CASES, "search", "band_table_counts.svh"))
        # band 5: count 67 FAST (code 5), 66 MID (6), 61 SLOW (7)
        cs = bench.loop_cases([self.case(5, 67, 3e9), self.case(5, 66, 3e9), self.case(5, 61, 3e9)], table,
                              self.PUMP, self.FILTERS[:1], 6e3, 30e-12, 1.8e-12)
        cs = [c for c in cs if c["pump"] == "up"]
        self.assertEqual([c["code"] for c in cs], [5, 6, 7])
        self.assertLess(cs[0]["bw"], cs[1]["bw"])
        self.assertLess(cs[1]["bw"], cs[2]["bw"])
        with self.assertRaises(ValueError):                     # a case with no lock vc
            bench.loop_cases([dict(self.case(5, 66, 3e9), vc=None)], table, self.PUMP, self.FILTERS, 6e3,
                             30e-12, 1.8e-12)

    def test_lock_groups_and_pullin(self):
        cs = [dict(self.case(3, n, 3.2e9, f), code=4, kvco=3.2e9, icp=self.ICP[4],
                   vc=0.31 + (f / 4.0e9 - 1) / 0.8) for n, f in ((66, 3.9e9), (64, 4.0e9), (62, 4.1e9))]
        g = bench.lock_groups(list(reversed(cs)))
        self.assertEqual([c["f"] for c in g], [3.9e9, 4.1e9])
        cyc_far, k = bench.pullin(cs[0], 0.31, 6e3, 30e-12, 1.8e-12)
        self.assertAlmostEqual(k / 3.2e9, 1.0)                  # the secant of a line: its slope
        cyc_near, _ = bench.pullin(dict(cs[0], f=3.98e9, vc=0.31 - 0.02 / 3.2), 0.31, 6e3, 30e-12, 1.8e-12)
        self.assertGreater(cyc_far, cyc_near)

    def test_read_pump(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "pump.csv")
            with open(p, "w") as fh:
                fh.write("code,i_up,i_dn\n" + "".join(f"{c},{4e-6 * (1 + c)},{3e-6 * (1 + c)}\n" for c in range(16)))
            self.assertEqual(bench.read_pump(p)[7], (32e-6, 24e-6))
            with open(p, "w") as fh:
                fh.write("code,i_up,i_dn\n" + "".join(f"{c},{4e-6},{-3e-6}\n" for c in range(16)))
            with self.assertRaises(ValueError):
                bench.read_pump(p)
            with open(p, "w") as fh:
                fh.write("code,i_up,i_dn\n" + "".join(f"{c},{4e-6},{3e-6}\n" for c in range(15)))
            with self.assertRaises(ValueError):
                bench.read_pump(p)


class BenchCli(unittest.TestCase):
    def run_cli(self, args):
        err = io.StringIO()
        out = io.StringIO()
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(out):
            rc = bench.main(args)
        return rc, out.getvalue(), err.getvalue()

    def test_commands(self):
        v_pre = SearchCases.V_PRE
        kv = linear_bands(v_pre, SearchCases.FPRE)
        with tempfile.TemporaryDirectory() as d:
            kc, pc = os.path.join(d, "kvco.csv"), os.path.join(d, "preset.csv")
            with open(kc, "w") as fh:
                fh.write("band,vc,f_hz\n" + "".join(f"{b},{v:.6f},{f:.6e}\n" for b in kv for v, f in kv[b]))
            with open(pc, "w") as fh:
                fh.write(f"v_pre\n{v_pre:.6f}\n")
            rc, out, _ = self.run_cli(["next-band", kc, pc])
            self.assertEqual((rc, out.strip()), (0, "done"))
            rc, out, _ = self.run_cli(["lock-point", kc, pc, "4e9"])
            self.assertEqual(rc, 0)
            code = search.read_table().code(3, 64)
            self.assertEqual(out.strip(), f"band 3 vc {v_pre:.5f} count 64 code {code}")
            # these bands' points do not reach every target yet (extend has levels to add): no currents
            rc, _, err = self.run_cli(["pump-points", kc, pc, "4e9"])
            self.assertEqual(rc, 1)
            self.assertIn("no lock vc", err)
            # a run's inputs (tests/cases/model_ss), every band extended: each case's code and vc once
            ss = os.path.join(CASES, "model_ss")
            rc, out, _ = self.run_cli(["pump-points", os.path.join(ss, "kvco.csv"), os.path.join(ss, "preset.csv"),
                                       "4e9", "--band-table", os.path.join(ss, "band_table.svh")])
            self.assertEqual(rc, 0)
            lines = out.split("\n")[:-1]
            self.assertEqual(len(lines), 303)
            self.assertTrue(all(re.fullmatch(r"pump \d+ \d\.\d{4}", x) for x in lines), lines[:3])
            self.assertEqual(len(lines), len(set(lines)))
            ss_code = search.read_table(os.path.join(ss, "band_table.svh")).code(3, 64)
            self.assertIn(f"pump {ss_code} 0.3124", lines)               # the lock case at 4 GHz
            rc, out, _ = self.run_cli(["extend", kc, pc])
            self.assertEqual(rc, 0)
            self.assertRegex(out.splitlines()[0], r"^extend \d+ \d\.\d{6}")
            # missing or garbled inputs fail
            rc, _, err = self.run_cli(["next-band", kc, os.path.join(d, "none.csv")])
            self.assertEqual(rc, 1)
            self.assertIn("no file", err)
            with open(pc, "w") as fh:
                fh.write("v_pre\n0.3x\n")
            self.assertEqual(self.run_cli(["lock-point", kc, pc, "4e9"])[0], 1)
            self.assertEqual(self.run_cli(["pump-points", kc, pc, "4e9"])[0], 1)
            with open(pc, "w") as fh:
                fh.write(f"v_pre\n{v_pre:.6f}\n")
            with open(kc, "a") as fh:
                fh.write("3,0.40,1e9\n")                        # band 3 falls at its top
            self.assertEqual(self.run_cli(["extend", kc, pc])[0], 1)
            # the figures with every argument but no preset.csv in the run folder
            os.remove(pc)
            with open(kc, "w") as fh:
                fh.write("band,vc,f_hz\n" + "".join(f"{b},{v:.6f},{f:.6e}\n" for b in kv for v, f in kv[b]))
            rc, _, err = self.run_cli(["figures", d, "--corner", "tt", "--vdd", "0.7", "--temp", "25", "--rscale", "1",
                                       "--cscale", "1", "--fref", "5e8", "--ton", "1e-11", "--netlist", kc,
                                       "--lock-band", "3", "--lock-count", "64"])
            self.assertEqual(rc, 1)
            self.assertIn("preset.csv", err)


class RealSs(unittest.TestCase):
    """The model stage on the inputs of a run at ss (tests/cases/model_ss/README.md)."""
    D = os.path.join(CASES, "model_ss")

    def test_figures(self):
        kv = bench.read_points(os.path.join(self.D, "kvco.csv"))
        v_pre = bench.read_preset(os.path.join(self.D, "preset.csv"))
        self.assertEqual(v_pre, 0.309993)
        self.assertIsNone(bench.next_band(kv, v_pre))
        self.assertFalse(any(bench.extend(kv, v_pre).values()))
        sc = bench.search_cases(kv, v_pre)
        self.assertEqual(sorted({c["band"] for c in sc}), [2, 3, 4])
        self.assertAlmostEqual(max(c["f"] for c in sc if c["band"] == 4) / 1e9, 3.782009, places=5)
        table = search.read_table(os.path.join(self.D, "band_table.svh"))
        # that run measured the pump at VC_MID alone (pump.csv): its up and down currents stand for
        # the pump at every case's lock vc here
        mid = bench.read_pump(os.path.join(self.D, "pump.csv"))
        pump = {(c, v): mid[c] for c, v in bench.pump_points(sc, table)}
        self.assertEqual(len(pump), 303)
        filters = [("corner", 1.2, 1.1)] + [(f"r{rs}_c{cs}", rs, cs) for rs, cs in bench.SPREAD]
        for order in (sc, list(reversed(sc))):
            cs = bench.loop_cases(order, table, pump, filters, 6e3, 30e-12, 1.8e-12)
            lo, hi = loop.worst(cs, "bw")
            _, pk = loop.worst(cs, "peaking")
            # the least with the down current of code 4 (14.92 of up 15.12 uA), the greatest with the up
            self.assertEqual((lo["band"], lo["count"], lo["code"], lo["filter"], lo["pump"]), (2, 68, 4, "r0.8_c1.1", "dn"))
            self.assertAlmostEqual(lo["f"] / 1e9, 4.1877, places=4)
            self.assertEqual(lo["icp"], mid[4][1])
            bw, _ = loop.bandwidth_peaking(mid[4][1], lo["kvco"], 6e3 * 0.8, 30e-12 * 1.1, 1.8e-12 * 1.1, 8)
            self.assertAlmostEqual(lo["bw"], bw)
            self.assertAlmostEqual(lo["bw"] / 1e6, 5.85409, places=4)
            self.assertEqual(hi["pump"], "up")
            self.assertAlmostEqual(hi["bw"] / 1e6, 12.7218, places=3)
            self.assertAlmostEqual(pk["peaking"], 1.79023, places=4)
        b, n, _, vc = bench.lock_point(kv, v_pre, 4e9)
        self.assertEqual((b, n), (3, 64))
        self.assertAlmostEqual(vc, 0.31236, places=5)


class LockTime(unittest.TestCase):
    PKG = """package p;
  localparam int STARTUP_CYCLES     = 128;
  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int BAND_COUNT_CYCLES  = 64;
  localparam int BAND_TRIALS        = 5;
  localparam int LOCK_WINDOW_CYCLES = 32;
  localparam int LOCK_WINDOWS       = 6;
endpackage
"""

    def test_constants(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "pkg.sv")
            with open(p, "w") as fh:
                fh.write(self.PKG)
            c = lock_time.read_constants(p)
            self.assertEqual(c["BAND_TRIALS"], 5)
            # 128 + 5 x 80 + 100 + 192 = 820 cycles at 500 MHz
            self.assertAlmostEqual(lock_time.lock_us(c, 100, 500e6), 1.64)
            with open(p, "w") as fh:
                fh.write(self.PKG.replace("LOCK_WINDOWS ", "LOCK_WINDOWZ "))
            with self.assertRaises(ValueError):
                lock_time.read_constants(p)
            with open(p, "w") as fh:
                fh.write(self.PKG.replace("= 64", "= 8'h40"))
            with self.assertRaises(ValueError):
                lock_time.read_constants(p)
        with self.assertRaises(ValueError):
            lock_time.read_constants("/nonexistent/pkg.sv")

    def test_pfd_loop_locks(self):
        # released 150 MHz fast: the loop pulls the ring to 8 fref, and a larger offset takes longer
        pl = lock_time.PFDLoop(20e-6, 3.4e9, 6e3, 30e-12, 1.8e-12, 8, 5e8, 4.15e9)
        e, tfb = pl.run(800)
        self.assertLess(np.max(np.abs(e[-50:])), 2e-12)
        c1 = lock_time.pullin_cycles(pl, 800, 0.0)
        pl2 = lock_time.PFDLoop(20e-6, 3.4e9, 6e3, 30e-12, 1.8e-12, 8, 5e8, 4.05e9)
        c2 = lock_time.pullin_cycles(pl2, 800, 0.0)
        self.assertGreater(c1, c2)
        self.assertGreater(c2, 0)


class ColdStart(unittest.TestCase):
    """lock_us from a cold chip: the wait must cover vc_pre's measured settling from 0 V."""

    def test_first_count(self):
        c = lock_time.read_constants(os.path.join(ROOT, "rtl", "guphi_pkg.sv"))
        # (192 + 16) cycles: 416 ns at 500 MHz, 369.8 ns at 562.5 MHz
        self.assertAlmostEqual(lock_time.first_count_s(c, 500e6), 416e-9, delta=1e-15)
        self.assertAlmostEqual(lock_time.first_count_s(c, 562.5e6), 208 / 562.5e6, delta=1e-15)
        with self.assertRaises(ValueError):
            lock_time.first_count_s(c, 0.0)

    def test_margin_of_the_design(self):
        # the slowest settling, C1's node at ss (251.1 ns), before the first count at 562.5 MHz
        c = lock_time.read_constants(os.path.join(ROOT, "rtl", "guphi_pkg.sv"))
        m = lock_time.cold_start_margin(c)
        self.assertAlmostEqual(m, 208 / 562.5e6 - 251.1e-9, delta=1e-12)
        self.assertGreater(lock_time.lock_us(c, 0, 500e6), 0)

    def test_short_wait_fails(self):
        c = dict(lock_time.read_constants(os.path.join(ROOT, "rtl", "guphi_pkg.sv")), STARTUP_CYCLES=100)
        # (100 + 16) / 562.5 MHz = 206 ns, before C1's node settles at ss
        with self.assertRaises(ValueError):
            lock_time.cold_start_margin(c)
        with self.assertRaises(ValueError):
            lock_time.lock_us(c, 100, 500e6)
        # the same wait at 500 MHz (232 ns) against figures of known answer
        cold = {"x": dict(vc_ns=200.0, c1_ns=230.0)}
        self.assertAlmostEqual(lock_time.cold_start_margin(c, cold, 500e6), 2e-9, delta=1e-15)
        cold["x"]["c1_ns"] = 240.0
        with self.assertRaises(ValueError):
            lock_time.cold_start_margin(c, cold, 500e6)

    def test_missing_figures_fail(self):
        c = lock_time.read_constants(os.path.join(ROOT, "rtl", "guphi_pkg.sv"))
        for bad in ({}, {"ss": dict(vc_ns=100.0)}, {"ss": dict(vc_ns=100.0, c1_ns=None)},
                    {"ss": dict(vc_ns=float("nan"), c1_ns=100.0)}, {"ss": dict(vc_ns="100", c1_ns=100.0)}):
            with self.assertRaises(ValueError):
                lock_time.cold_start_margin(c, bad)

    def test_residual_under_a_count(self):
        # the measured trial errors move a count by under 1.5e-4 at 3.80 GHz/V (one count: 62.5 MHz)
        worst = max(abs(e) for d in lock_time.COLD_START.values()
                    for e in d["trial_vc_mv"] + d["trial_c1_mv"])
        self.assertAlmostEqual(worst, 0.0022)
        self.assertLess(worst * 1e-3 * 3.80e9 / 62.5e6, 1.5e-4)
        for d in lock_time.COLD_START.values():
            self.assertEqual((len(d["trial_vc_mv"]), len(d["trial_c1_mv"])), (4, 4))
            self.assertLess(max(d["vc_ns"], d["c1_ns"]), 416.0)


class Filter(unittest.TestCase):
    def test_read_filter(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "n.spice")
            with open(p, "w") as fh:
                fh.write(".subckt lpf vc vss\nR1 vc n1 {6k*rscale} m=1\nC1 n1 vss {30p*cscale} m=1\n"
                         "C2 vc vss {1.8p*cscale} m=1\n.ends\n")
            r1, c1, c2 = bench.read_filter(p)
            self.assertAlmostEqual(r1, 6e3)
            self.assertAlmostEqual(c1, 30e-12)
            self.assertAlmostEqual(c2, 1.8e-12)
            # the command the loop bench reads them with
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                self.assertEqual(bench.main(["filter", p]), 0)
            self.assertEqual(out.getvalue().strip(), "r1 6000 c1 3e-11 c2 1.8e-12")
            with open(p, "w") as fh:
                fh.write(".subckt lpf vc vss\nR1 vc n1 6k\n.ends\n")
            with self.assertRaises(ValueError):
                bench.read_filter(p)
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(bench.main(["filter", p]), 1)
                self.assertEqual(bench.main(["filter", os.path.join(d, "none.spice")]), 1)


def xor_edges(w0, dt, period, periods, phase=0.0, margin=monitor.MARGIN_PS):
    """Crossings of an ideal XOR of two clocks dt apart (0 < dt < T/2): high on
    [w0 + phase + j T/2, w0 + phase + j T/2 + dt); returns (level0, rises, falls) over the window
    and its margins."""
    rises, falls = [], []
    lo, hi = w0 - margin, w0 + periods * period + margin
    j = -4
    while True:
        r = w0 + phase + j * period / 2
        if r > hi:
            break
        if lo <= r < hi:
            rises.append(r)
        if lo <= r + dt < hi:
            falls.append(r + dt)
        j += 1
    level0 = int(any(w0 + phase + j * period / 2 <= lo < w0 + phase + j * period / 2 + dt for j in range(-4, 4)))
    return level0, rises, falls


class MonitorCount(unittest.TestCase):
    T, M, N = 250.0, 2, monitor.N_SAMPLES

    def grid_fmon(self):
        # a sample period of M T (1 + 1/N): the folded instants are a grid of step M T / N
        return 1e12 / (self.M * self.T * (1 + 1.0 / self.N))

    def test_known_duty(self):
        # 31.25 ps is 4096 grid steps; the edges sit half a step off the grid: 4 pulses x 4096
        step_ps = self.M * self.T / self.N
        lv, r, f = xor_edges(1000.0, 31.25, self.T, self.M, phase=0.5 * step_ps + 3.0)
        c = monitor.count(1000.0, lv, r, f, self.grid_fmon(), (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        self.assertLessEqual(abs(c - 16384), 1)
        self.assertAlmostEqual(monitor.reading_ps(c, self.T), 31.25, delta=self.T / 2 / self.N)
        # a wider pulse: 93.75 ps is 3/4 of T/2, 49152 counts
        lv, r, f = xor_edges(1000.0, 93.75, self.T, self.M, phase=0.5 * step_ps + 7.0)
        c = monitor.count(1000.0, lv, r, f, self.grid_fmon(), (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        self.assertLessEqual(abs(c - 49152), 1)
        # at a ring's frequency (0.9191 GHz, not a grid) within the count's quantisation, 0.05 ps
        lv, r, f = xor_edges(1000.0, 40.0, self.T, self.M, phase=11.0)
        c = monitor.count(1000.0, lv, r, f, 0.9191e9, (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c, self.T), 40.0, delta=0.05)

    def test_scale_and_aperture(self):
        lv, r, f = xor_edges(500.0, 50.0, self.T, self.M, phase=20.0)
        c = monitor.count(500.0, lv, r, f, 0.9191e9, (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        # the logic's scale is T/2 a full count: a scale of T would read 100 ps
        self.assertAlmostEqual(monitor.reading_ps(c, self.T), 50.0, delta=0.05)
        # the flop takes t_fall - t_rise = 1 ps off every pulse; the edges' shifts swapped add it
        c1 = monitor.count(500.0, lv, r, f, 0.9191e9, (10.0, 10.0, 11.0, 11.0), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c1, self.T), 49.0, delta=0.05)
        c2 = monitor.count(500.0, lv, r, f, 0.9191e9, (11.0, 11.0, 10.0, 10.0), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c2, self.T), 51.0, delta=0.05)
        # rises taken for falls (the complement of the XOR) read T/2 - 50 ps
        c3 = monitor.count(500.0, 1 - lv, f, r, 0.9191e9, (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c3, self.T), 75.0, delta=0.05)

    def test_ideal_count(self):
        c = monitor.ideal_count(31.25, self.grid_fmon(), self.T, 0.5 * self.M * self.T / self.N)
        self.assertLessEqual(abs(c - 16384), 1)
        with self.assertRaises(ValueError):
            monitor.ideal_count(130.0, 1e9, self.T, 0.0)

    def rows(self, lane_errs):
        # eight adjacent pairs whose readings carry a common +0.4 ps and one +-0.3 ps set-off error
        rows = []
        for k in range(8):
            so = [0, 0, 2, -2, -2, 2, 0, 0][k]
            d = 31.25 + so
            rows.append(dict(kind="spacing", setoff_ps=so, measurement_ps=d,
                             reading_ps=d + 0.4 + (0.3 if k == 2 else 0.0) - (0.3 / 7 if k != 2 else 0.0)))
        for e in lane_errs:
            rows.append(dict(kind="lane", setoff_ps=0, measurement_ps=50.0, reading_ps=50.0 + 0.4 + e))
        return rows

    def test_errors_both_orders(self):
        for order in ([0.2, -0.7], [-0.7, 0.2]):
            rows = self.rows(order)
            fig = monitor.errors(rows)
            self.assertAlmostEqual(fig["common_offset_ps"], 0.4, delta=1e-9)
            self.assertAlmostEqual(fig["lane_err_ps"], 0.7, delta=1e-9)
            self.assertAlmostEqual(fig["lane_raw_err_ps"], 0.6, delta=1e-9)
            self.assertAlmostEqual(fig["offset_err_ps"], 0.3, delta=1e-9)
            self.assertAlmostEqual(fig["spacing_err_ps"], 0.3, delta=1e-9)
            self.assertAlmostEqual(fig["err_ps"], 0.7, delta=1e-9)
        # the spacing pairs in the other order give the same figures
        rows = self.rows([0.2, -0.7])
        fig = monitor.errors(rows[7::-1] + rows[8:])
        self.assertAlmostEqual(fig["spacing_err_ps"], 0.3, delta=1e-9)
        self.assertAlmostEqual(fig["lane_err_ps"], 0.7, delta=1e-9)

    def test_errors_missing(self):
        rows = self.rows([0.1])
        with self.assertRaises(ValueError):
            monitor.errors(rows[1:])            # seven adjacent pairs
        # the eight pairs alone (the bench's deck p): their figures, no lane's
        fig = monitor.errors(rows[:8])
        self.assertAlmostEqual(fig["spacing_err_ps"], 0.3, delta=1e-9)
        self.assertNotIn("lane_err_ps", fig)

    def lane_rows(self, x, r0, errs, offset=0.4, ph_err=(0, 1.0, 2.5, 0.5, -2.0, -1.0, 1.5, -0.5),
                  high=None, s_off=0.0, s_errs=None):
        """Eight adjacent pairs of the phases r T/8 + ph_err[r], and lane 0 at x ps against its two
        references (LANE_REF_STEPS from r0): each reading its true distance + OFFSET + errs[ring];
        then its three static readings (r0, r0 + 4, the lane against the park code), each h / 2 +
        S_OFF + s_errs[input] (HIGH: the high times by input, ring phases 0..7 and the lane 8;
        T/2 where not given). x and ph are the mean edges (the middle of each high time)."""
        T = self.T
        high = dict(high or {})
        s_errs = dict(s_errs or {})
        h = lambda k: high.get(k, T / 2)
        ph = [r * T / 8 + ph_err[r] for r in range(8)]
        rows = []
        for k in range(8):
            d = (ph[(k + 1) % 8] - ph[k]) % T
            rows.append(dict(pair="ph%d" % k, kind="spacing", sa=k, sb=(k + 1) % 8, setoff_ps=d - T / 8,
                             measurement_ps=d, reading_ps=d + offset))
        for step in monitor.LANE_REF_STEPS:
            r = (r0 + step) % 8
            d = (ph[r] - x) % T
            d = min(d, T - d)
            rows.append(dict(pair="lane0@0-ph%d" % r, kind="lane_ref", sa=8, sb=r, setoff_ps=0,
                             measurement_ps=d, reading_ps=d + offset + errs[r]))
        for pin, what in [(r0, "ph%d" % r0), ((r0 + 4) % 8, "ph%d" % ((r0 + 4) % 8)), (8, "lane")]:
            for sa, sb in [(pin, monitor.PARK), (monitor.PARK, pin)]:
                rows.append(dict(pair="lane0@0-static-" + what, kind="static", sa=sa, sb=sb, setoff_ps=0,
                                 measurement_ps=h(pin) / 2, reading_ps=h(pin) / 2 + s_off + s_errs.get(pin, 0.0)))
        return rows, ph

    def test_lane_mean(self):
        T = self.T
        # the lane leads ph3 by 50 ps, ph7 (its other reference) lags it by 75.5 ps: errors +0.8 on
        # ph3, -0.4 on ph7, with senses + and -: (0.8 + 0.4) / 2 = 0.6, whatever the common offset
        errs = {3: 0.8, 7: -0.4}
        for offset in (0.4, -1.3):
            x = 3 * T / 8 + 0.5 - 50.0
            rows, ph = self.lane_rows(x, 3, errs, offset)
            lanes = []
            fig = monitor.errors(rows, T, lanes)
            self.assertEqual([x["kind"] for x in lanes], ["lane", "lane_edge"])
            e = lanes[0]
            self.assertEqual((e["refs"], e["r0"]), ([3, 7], 3))
            self.assertAlmostEqual(e["err_ps"], 0.6, delta=1e-9)
            self.assertAlmostEqual(fig["lane_err_ps"], 0.6, delta=1e-9)
            # the measurement: the lane's lead on the mean of ph3 and ph7 - T/2 (their errors +0.5
            # and -0.5: the mean at 3 T/8), not on ph3 alone (50 ps)
            self.assertAlmostEqual(e["measurement_ps"], 3 * T / 8 - x, delta=1e-9)
            self.assertAlmostEqual(e["measurement_ps"], 49.5, delta=1e-9)
            # the first reference alone: its error 0.8 ps (the offset taken off)
            self.assertAlmostEqual(fig["lane_first_err_ps"], 0.8, delta=1e-9)
        # the other sense: errors swapped between the two give -0.6
        rows, ph = self.lane_rows(3 * T / 8 + 0.5 - 70.0, 3, {3: -0.4, 7: 0.8})
        lanes = []
        monitor.errors(rows, T, lanes)
        self.assertAlmostEqual(lanes[0]["err_ps"], -0.6, delta=1e-9)
        self.assertAlmostEqual(lanes[0]["measurement_ps"], 69.5, delta=1e-9)

    def test_lane_edge(self):
        T = self.T
        # the lane's mean edge 49.5 ps ahead of the mean of ph3 and ph7 - T/2; high 131 ps (6 ps over
        # T/2), so its rising edge is 3 ps further ahead than its mean: 52.5 ps; ph3 high 127 ps and
        # ph7 123 ps (their rising edges 1 ps and -1 ps from their means: the references' rising
        # edges' mean at the mean edges' mean), so the edge's measurement is 49.5 + 3 = 52.5 ps
        x = 3 * T / 8 + 0.5 - 50.0
        high = {8: T / 2 + 6.0, 3: T / 2 + 2.0, 7: T / 2 - 2.0}
        for s_off in (0.0, -0.9):
            rows, _ = self.lane_rows(x, 3, {3: 0.0, 7: 0.0}, high=high, s_off=s_off)
            lanes = []
            fig = monitor.errors(rows, T, lanes)
            m, e = lanes
            self.assertAlmostEqual(m["measurement_ps"], 49.5, delta=1e-9)
            self.assertAlmostEqual(e["measurement_ps"], 52.5, delta=1e-9)
            self.assertAlmostEqual(e["reading_ps"], 52.5, delta=1e-9)      # the offset of a lone pulse cancels
            self.assertAlmostEqual(fig["lane_edge_err_ps"], 0.0, delta=1e-9)
            self.assertAlmostEqual(fig["static_raw_err_ps"], abs(s_off), delta=1e-9)
            self.assertEqual(e["name"], "lane0@0-edge-ph3-ph7")
        # the ref's ring phases high longer move the references' rising edges earlier, so the lane's
        # edge leads them by less: ph3 and ph7 both T/2 + 4: 49.5 + 3 - 2 = 50.5
        rows, _ = self.lane_rows(x, 3, {3: 0.0, 7: 0.0}, high={8: T / 2 + 6.0, 3: T / 2 + 4.0, 7: T / 2 + 4.0})
        lanes = []
        monitor.errors(rows, T, lanes)
        self.assertAlmostEqual(lanes[1]["measurement_ps"], 50.5, delta=1e-9)
        # errors on the static readings: the lane's +0.4 enters whole, a reference's -0.6 at half with
        # its sign turned (+0.3): +0.7 on the edge, the mean untouched; the other order of signs -0.7
        for se, want in (({8: 0.4, 7: -0.6}, 0.7), ({8: -0.4, 7: 0.6}, -0.7)):
            rows, _ = self.lane_rows(x, 3, {3: 0.0, 7: 0.0}, high=high, s_errs=se)
            lanes = []
            fig = monitor.errors(rows, T, lanes)
            self.assertAlmostEqual(lanes[1]["err_ps"], want, delta=1e-9)
            self.assertAlmostEqual(lanes[0]["err_ps"], 0.0, delta=1e-9)
            self.assertAlmostEqual(fig["lane_edge_err_ps"], 0.7, delta=1e-9)
            self.assertAlmostEqual(fig["lane_mean_err_ps"], 0.0, delta=1e-9)
            self.assertAlmostEqual(fig["lane_err_ps"], 0.7, delta=1e-9)
            self.assertAlmostEqual(fig["err_ps"], 0.7, delta=1e-9)
        # a mean error larger than the edge's is the lane's figure: both are read
        rows, _ = self.lane_rows(x, 3, {3: 1.2, 7: 0.0}, s_errs={8: -0.3})
        fig = monitor.errors(rows, T, [])
        self.assertAlmostEqual(fig["lane_mean_err_ps"], 0.6, delta=1e-9)
        self.assertAlmostEqual(fig["lane_edge_err_ps"], 0.3, delta=1e-9)
        self.assertAlmostEqual(fig["lane_err_ps"], 0.6, delta=1e-9)

    def test_lane_edge_bad(self):
        T = self.T
        rows, _ = self.lane_rows(3 * T / 8 - 50.0, 3, {3: 0.0, 7: 0.0})
        st = [i for i, r in enumerate(rows) if r["kind"] == "static"]
        self.assertEqual(len(st), 6)
        with self.assertRaises(ValueError):      # no static readings
            monitor.errors(rows[:st[0]], T)
        with self.assertRaises(ValueError):      # the lane's static reading missing
            monitor.errors(rows[:st[4]], T)
        with self.assertRaises(ValueError):      # a static reading of a ring phase that is not a reference
            monitor.errors(rows[:st[0]] + [dict(r, pair="lane0@0-static-ph2", sa=2 if r["sa"] == 3 else r["sa"],
                                                sb=2 if r["sb"] == 3 else r["sb"]) for r in rows[st[0]:st[2]]]
                           + rows[st[2]:], T)
        with self.assertRaises(ValueError):      # a static reading against a ring phase, not the park code
            monitor.errors(rows[:st[4]] + [dict(r, sb=5 if r["sb"] == monitor.PARK else r["sb"],
                                                sa=5 if r["sa"] == monitor.PARK else r["sa"]) for r in rows[st[4]:]], T)
        with self.assertRaises(ValueError):      # static readings of no lane
            monitor.errors(rows + [dict(rows[st[0]], pair="lane1@0-static-ph3")], T)
        with self.assertRaises(ValueError):      # a static reading given three times
            monitor.errors(rows + [rows[st[5]]], T)

    def test_static_count(self):
        # one pulse a period, 131 ps of 250 (the input against the park code): the reading is h / 2
        # on the pairs' scale (a full count T/2), 65.5 ps, not 131 and not T/2 - 65.5
        step_ps = self.M * self.T / self.N
        w0 = 1000.0
        r = [w0 + 20.0 + k * self.T for k in range(self.M)]
        f = [x + 131.0 for x in r]
        c = monitor.count(w0, 0, r, f, self.grid_fmon(), (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c, self.T), 65.5, delta=0.01)
        c = monitor.count(w0, 0, r, f, self.grid_fmon(), (0.0, 0.0, 0.8, 0.8), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c, self.T), 65.1, delta=0.01)

    def test_lane_mean_bad(self):
        errs = dict((r, 0.0) for r in range(8))
        rows, _ = self.lane_rows(3 * self.T / 8 - 50.0, 3, errs)
        with self.assertRaises(ValueError):      # no period
            monitor.errors(rows)
        with self.assertRaises(ValueError):      # three references
            monitor.errors(rows + [dict(rows[9], pair="lane0@0-ph1", sb=1)], self.T)
        with self.assertRaises(ValueError):      # one reference
            monitor.errors(rows[:9] + rows[10:], self.T)
        with self.assertRaises(ValueError):      # a second reference that is not r0 + 4
            monitor.errors(rows[:8] + [rows[8], dict(rows[9], sb=6, pair="lane0@0-ph6")] + rows[10:], self.T)
        with self.assertRaises(ValueError):      # a lane_ref pair of two ring phases
            monitor.errors(rows[:8] + [dict(rows[8], sa=2)] + rows[9:], self.T)

    def test_memory(self):
        # grid sampling steps through the window in order, so each sample's previous decision is the
        # one just before it in phase: a rise is met after a 0 (rise0), a fall after a 1 (fall1).
        # A flop that leans to its last decision (rise1 > rise0, fall1 < fall0) reads the 40 ps pulse
        # as 40 - fall1 + rise0 = 39.5 (41.5 with the after-1 thresholds alone, 39 with the after-0
        # ones); one that leans away (rise1 < rise0, fall1 > fall0) toggles in each band where the two
        # rules differ, half of each band high: 39 + 2/2 + 0.5/2 = 40.25
        step_ps = self.M * self.T / self.N
        lv, r, f = xor_edges(1000.0, 40.0, self.T, self.M, phase=0.5 * step_ps + 3.0)
        c = monitor.count(1000.0, lv, r, f, self.grid_fmon(), (12.0, 10.0, 10.5, 11.0), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c, self.T), 39.5, delta=0.02)
        c = monitor.count(1000.0, lv, r, f, self.grid_fmon(), (10.0, 12.0, 11.0, 10.5), self.T, self.M)
        self.assertAlmostEqual(monitor.reading_ps(c, self.T), 40.25, delta=0.02)

    def test_decide_seq_brute(self):
        # the vectorised sequential rule against a plain loop over the samples
        rng = np.random.default_rng(7)
        lv, r, f = xor_edges(500.0, 47.0, self.T, self.M, phase=20.0)
        th = (11.3, 9.6, 9.9, 10.9)
        times = 500.0 + np.sort(rng.uniform(0, self.M * self.T, 3000))
        rng.shuffle(times)
        q = monitor.decide_seq(times, lv, r, f, th)
        e1, l1 = monitor.resolved_edges(lv, r, f, th[0], th[2])
        e0, l0 = monitor.resolved_edges(lv, r, f, th[1], th[3])
        prev, ref = 0, []
        for t in times:
            e, l = (e1, l1) if prev else (e0, l0)
            prev = int(monitor.decide(np.array([t]), e, l)[0])
            ref.append(prev)
        self.assertEqual(list(q), ref)
        self.assertGreater(int(np.sum(monitor.decide(times, e1, l1) != monitor.decide(times, e0, l0))), 10)

    def test_swap_mean(self):
        # a pair read both ways (two rows of one name): its reading is the mean of the two
        rows = self.rows([0.2])
        rows = [dict(r, pair="p%d" % i) for i, r in enumerate(rows)]
        lane = rows[-1]
        rows = rows[:-1] + [dict(lane, reading_ps=lane["reading_ps"] + 1.0), dict(lane, reading_ps=lane["reading_ps"] - 1.0)]
        fig = monitor.errors(rows)
        self.assertAlmostEqual(fig["lane_err_ps"], 0.2, delta=1e-9)
        self.assertAlmostEqual(fig["swap_diff_ps"], 2.0, delta=1e-9)
        self.assertEqual(fig["swapped_pairs"], 1)
        with self.assertRaises(ValueError):      # a third reading of one pair
            monitor.errors(rows + [dict(lane)])

    def test_sweep_freqs(self):
        f = monitor.sweep_freqs(1e9, 3.0, 61)
        self.assertEqual(len(f), 61)
        self.assertAlmostEqual(f[30], 1e9)
        self.assertAlmostEqual(f[0], 0.97e9)
        self.assertAlmostEqual(f[-1], 1.03e9)
        with self.assertRaises(ValueError):
            monitor.sweep_freqs(1e9, 3.0, 60)

    def test_ratio_freqs(self):
        # T = 250 ps: a ratio T_mon / (T/2) of 6 is f_mon = 1/(6 x 125 ps) = 1.3333 GHz; within +-3 %
        # of 1.3434 GHz lie 6, 35/6 and 29/5 (q <= 6), and nothing else of q <= 6
        f = monitor.ratio_freqs(1.3434e9, 250.0, 3.0)
        r = sorted(1e12 / x / 125.0 for x in f)
        self.assertEqual(len(r), 3)
        for a, b in zip(r, [29 / 5, 35 / 6, 6.0]):
            self.assertAlmostEqual(a, b, places=9)
        # at an exact 6 the count reads every sample at one phase: far off
        c = monitor.ideal_count(31.25, f[np.argmin(abs(np.array(r[::-1]) - 6.0))], 250.0, 1.0)
        self.assertGreater(abs(monitor.reading_ps(c, 250.0) - 31.25), 20.0)

    def test_near(self):
        # the logic's check: q refs within q + ceil(7.2 / q) of a multiple of 4096, q = 1..12
        self.assertTrue(monitor.near(35498))      # 3 x 35498 = 26 x 4096 - 2 (26/3)
        self.assertTrue(monitor.near(35499))      # 26 x 4096 + 1
        self.assertFalse(monitor.near(35652))     # tt's own ring: 8.704
        self.assertEqual([monitor.near_w(q) for q in (1, 2, 6, 7, 12)], [9, 6, 8, 9, 13])
        self.assertTrue(monitor.near(6 * 4096 + 8))
        self.assertFalse(monitor.near(6 * 4096 + 9))
        self.assertTrue(monitor.near(53833))      # 7 x 53833 = 92 x 4096 - 1 (92/7, near a grid point at ss)
        self.assertTrue(monitor.near(25259))      # 6 x 25259 = 37 x 4096 + 2 (37/6)
        self.assertFalse(monitor.near(25260))     # 6 x 25260 = 37 x 4096 + 8: just outside
        with self.assertRaises(ValueError):
            monitor.near(35498.5)
        with self.assertRaises(ValueError):
            monitor.near(-1)

    def test_read_at_and_edges(self):
        T = 250.0
        f_exact = 1e12 / (26.0 / 3.0 * T / 2.0)          # T_mon / (T/2) = 26/3 exactly
        self.assertFalse(monitor.read_at(f_exact, T))
        self.assertTrue(monitor.read_at(0.9191e9, T))
        self.assertAlmostEqual(monitor.refs_exact(f_exact, T), 4096 * 26 / 3, places=6)
        e = monitor.edge_freqs(0.9191e9, T, 3.0)
        self.assertEqual(len(e), 48)             # both sides of 24 ratios of q <= 12
        for f in e:
            self.assertTrue(monitor.read_at(f, T))
            # a count further in towards the nearest exact ratio is rejected
            x = monitor.refs_exact(f, T)
            r = monitor.ratio_freqs(0.9191e9, T, 3.0, qmax=monitor.NEAR_QMAX)
            k = np.argmin(abs(monitor.refs_exact(r, T) - x))
            step = 1.0 if monitor.refs_exact(r[k], T) > x else -1.0
            self.assertFalse(monitor.read_at(monitor.N_SAMPLES * 1e12 / ((x + step) * 8 * T), T))
            # and at the edge the count's own error is small (ideal T/8 pulses, four start phases)
            for t0 in (0.0, 10.0, 37.0, 91.0):
                c = monitor.ideal_count(31.25, f, T, t0)
                self.assertLess(abs(monitor.reading_ps(c, T) - 31.25), 0.3)

    def test_bad_crossings(self):
        lv, r, f = xor_edges(500.0, 50.0, self.T, self.M, phase=20.0)
        with self.assertRaises(ValueError):     # the level at the start does not fit the crossings
            monitor.count(500.0, 1 - lv, r, f, 1e9, (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        with self.assertRaises(ValueError):     # a crossing lost
            monitor.count(500.0, lv, r[:-2] + r[-1:], f, 1e9, (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        with self.assertRaises(ValueError):     # no crossings
            monitor.count(500.0, lv, [], [], 1e9, (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        with self.assertRaises(ValueError):     # an offset wider than the pulse
            monitor.count(500.0, lv, r, f, 1e9, (0.0, 0.0, 60.0, 60.0), self.T, self.M)
        with self.assertRaises(ValueError):
            monitor.count(500.0, lv, r, f, 0.0, (0.0, 0.0, 0.0, 0.0), self.T, self.M)
        with self.assertRaises(ValueError):
            monitor.count(500.0, lv, r, f, 1e9, (0.0, 0.0, 0.0), self.T, self.M)

    def write_pairs(self, d, lane_extra=0.5, garble=None, flip_q=False, lanes=True, pair2_extra=0.0):
        """Eight ideal adjacent pairs (set off by 0, +-2 ps; pair 2's XOR pair2_extra wider than its
        measurement) and, with lanes, two lanes whose XOR is lane_extra wider than theirs."""
        p = os.path.join(d, "pairs.csv")
        lines = [",".join(monitor.COLUMNS)]
        specs = [("ph%d" % k, "spacing", k, (k + 1) % 8, so, 31.25 + so, pair2_extra if k == 2 else 0.0)
                 for k, so in enumerate([0, 0, 2, -2, -2, 2, 0, 0])]
        if lanes:
            specs += [("lane0", "lane", 8, 4, 0, 50.7, lane_extra), ("lane1", "lane", 9, 7, 0, 35.2, -lane_extra)]
        for i, (name, kind, sa, sb, so, meas, extra) in enumerate(specs):
            w0 = 1000.0 + 1250.0 * i
            lv, r, f = xor_edges(w0, meas + extra, self.T, self.M, phase=13.0)
            clk = [w0 + 5.0 + 200.0 * j for j in range(2)]
            edges, lv1 = monitor.resolved_edges(lv, r, f, 10.0, 10.0)
            q = [int(monitor.decide(np.array([c]), edges, lv1)[0]) for c in clk]
            if flip_q and i == 0:
                q = [1 - x for x in q]
            lines.append(",".join([name, kind, str(sa), str(sb), str(so), f"{meas:.5f}", f"{w0:.5f}", str(lv),
                                   " ".join(f"{x:.5f}" for x in r), " ".join(f"{x:.5f}" for x in f),
                                   " ".join(f"{x:.5f}" for x in clk), " ".join(str(x) for x in q)]))
        if garble is not None:
            i, col, val = garble
            fields = lines[i].split(",")
            fields[col] = val
            lines[i] = ",".join(fields)
        with open(p, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        return p

    def cli(self, args):
        return subprocess.run([sys.executable, "-m", "model.monitor"] + args, cwd=ROOT,
                              capture_output=True, text=True)

    def test_cli(self):
        opts = ["--f-mon-hz", "0.9191e9", "--thresholds-ps", "10.0", "10.0", "10.0", "10.0",
                "--period-ps", "250", "--periods", "2"]
        with tempfile.TemporaryDirectory() as d:
            p = self.write_pairs(d)
            out = os.path.join(d, "monitor.csv")
            r = self.cli([p, "--csv", out] + opts)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in r.stdout.strip().splitlines()))
            self.assertAlmostEqual(fig["lane_err_ps"], 0.5, delta=0.06)
            self.assertAlmostEqual(fig["err_ps"], 0.5, delta=0.06)
            self.assertLess(fig["spacing_err_ps"], 0.06)
            self.assertLess(fig["offset_err_ps"], 0.06)
            self.assertEqual(fig["samples"], 65536)
            self.assertEqual((fig["flop_agree"], fig["flop_disagree"]), (10, 0))
            self.assertEqual((fig["mc_samples"], fig["f_points"]), (1, 1))
            # two samples, the second's lanes 0.5 ps wider still: the worst of the two; a sweep
            p2 = self.write_pairs(d, lane_extra=1.0)
            p3 = os.path.join(d, "pairs2.csv")
            os.replace(p2, p3)
            p = self.write_pairs(d)
            r = self.cli([p, p3, "--sweep-pct", "3", "--points", "5"] + opts)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in r.stdout.strip().splitlines()))
            # on the five-point grid the worst is the second sample's 1 ps; the six ratios p/q
            # (q <= 6) within +-3 % of 0.9191 GHz, where the count itself is far off, are rejected
            # by the logic's check, and the 48 frequencies at the edges of the check's zones (24
            # ratios of q <= 12) read near 1 ps
            self.assertAlmostEqual(fig["err_ps_grid"], 1.0, delta=0.08)
            self.assertEqual((fig["mc_samples"], fig["f_points"], fig["ratio_points"]), (2, 5, 6))
            self.assertEqual((fig["edge_points"], fig["rejected_points"], fig["rejected_grid_points"]), (48, 6, 0))
            self.assertAlmostEqual(fig["err_ps"], 1.0, delta=0.3)
            self.assertNotEqual(self.cli([p, "--points", "4", "--sweep-pct", "3"] + opts).returncode, 0)
            r = self.cli([self.write_pairs(d, flip_q=True)] + opts)
            fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in r.stdout.strip().splitlines()))
            self.assertEqual((fig["flop_agree"], fig["flop_disagree"]), (9, 1))
            p = self.write_pairs(d)
            with open(out) as fh:
                head = fh.readline().strip().split(",")
            self.assertEqual(head[:8], ["sample", "f_mon_ghz", "pair", "sa", "sb", "measurement_ps", "count", "reading_ps"])
            # a missing option, a missing file, garbled fields
            self.assertNotEqual(self.cli([p] + opts[2:]).returncode, 0)
            self.assertNotEqual(self.cli([os.path.join(d, "none.csv")] + opts).returncode, 0)
            for g in [(3, 5, "lots"), (3, 1, "ring"), (3, 7, "2"), (3, 8, "1.0 x"), (3, 11, "")]:
                p2 = self.write_pairs(d, garble=g)
                self.assertNotEqual(self.cli([p2] + opts).returncode, 0, g)
            with open(p, "w") as fh:
                fh.write("pair,kind\nph0,spacing\n")
            self.assertNotEqual(self.cli([p] + opts).returncode, 0)

    def test_spacing_only_file(self):
        """A file of the eight pairs alone (the bench's deck p) is read as a transient of its own,
        its own common offset taken off; the figures are the worst over the files, in either order;
        files that read no lane fail."""
        opts = ["--f-mon-hz", "0.9191e9", "--thresholds-ps", "10.0", "10.0", "10.0", "10.0",
                "--period-ps", "250", "--periods", "2"]
        with tempfile.TemporaryDirectory() as d:
            full = os.path.join(d, "full.csv")
            os.replace(self.write_pairs(d, lane_extra=0.5), full)
            spc = os.path.join(d, "spc.csv")
            os.replace(self.write_pairs(d, lanes=False, pair2_extra=0.8), spc)
            for order, worst in (([full, spc], 1), ([spc, full], 0)):
                r = self.cli(order + opts)
                self.assertEqual(r.returncode, 0, r.stderr)
                fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in r.stdout.strip().splitlines()))
                # pair 2's 0.8 less the mean of the eight (0.1): 0.7, over the lanes' 0.5
                self.assertAlmostEqual(fig["spacing_err_ps"], 0.7, delta=0.06)
                self.assertAlmostEqual(fig["lane_err_ps"], 0.5, delta=0.06)
                self.assertAlmostEqual(fig["err_ps"], 0.7, delta=0.06)
                self.assertEqual((fig["worst_sample"], fig["mc_samples"]), (worst, 2))
            r = self.cli([spc] + opts)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("lane", r.stderr)

    def test_jobs(self):
        """The samples' passes in three processes: the same figures and monitor.csv as in one; a
        garbled sample still fails, and so does --jobs 0."""
        opts = ["--f-mon-hz", "0.9191e9", "--thresholds-ps", "10.0", "10.0", "10.0", "10.0",
                "--period-ps", "250", "--periods", "2", "--sweep-pct", "3", "--points", "5"]
        with tempfile.TemporaryDirectory() as d:
            ps = []
            for i, extra in enumerate([0.5, 1.0, 0.7]):
                q = os.path.join(d, "s%d.csv" % i)
                os.replace(self.write_pairs(d, lane_extra=extra), q)
                ps.append(q)
            outs = []
            for jobs in ("1", "3"):
                out = os.path.join(d, "monitor_%s.csv" % jobs)
                r = self.cli(ps + ["--csv", out, "--jobs", jobs] + opts)
                self.assertEqual(r.returncode, 0, r.stderr)
                with open(out) as fh:
                    outs.append((r.stdout, fh.read()))
            self.assertEqual(outs[0], outs[1])
            fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in outs[1][0].strip().splitlines()))
            self.assertEqual((fig["worst_sample"], fig["mc_samples"]), (1, 3))
            # the worst sample last: its index follows it
            r = self.cli([ps[0], ps[2], ps[1], "--jobs", "3"] + opts)
            fig = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in r.stdout.strip().splitlines()))
            self.assertEqual(fig["worst_sample"], 2)
            bad = os.path.join(d, "bad.csv")
            os.replace(self.write_pairs(d, garble=(3, 8, "1.0 x")), bad)
            self.assertNotEqual(self.cli([ps[0], bad, ps[1], "--jobs", "3"] + opts).returncode, 0)
            self.assertNotEqual(self.cli(ps + ["--jobs", "0"] + opts).returncode, 0)


if __name__ == "__main__":
    unittest.main()
