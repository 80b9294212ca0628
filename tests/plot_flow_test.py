"""Tests of tools/plot_flow.py's DEF/LEF reading on a tiny block (tests/cases/plot_flow): the cells
by kind, the utilisation, the die, the grid and the ports against hand-worked answers, a PNG drawn,
and missing or garbled inputs that must fail.

    .venv/bin/python -m unittest discover -s tests -p 'plot_flow_test.py'

tiny.def: a 5 x 4 um die, two rows of 70 sites of 0.054 x 0.27 um (2.0412 um2), 11 cells: a
flip-flop (1.08 x 0.27), clkbuf_0_clk (CTS, by name), _1_ (an inverter driving the flop's clock pin
on a net not marked USE CLOCK: found from the LEF's USE CLOCK), hold1, _2_ (logic), two taps, a
decap and three fillers. Utilisation: (0.2916 + 4 x 0.04374 + 2 x 0.02916) / 2.0412 = 0.25714;
counting the decap and fillers too would give 0.30714, counting a row once 0.51429.
"""
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plot_flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plot_flow")
DEF = os.path.join(CASES, "tiny.def")
LEF = os.path.join(CASES, "tiny.lef")


def variant(tmp, text, old, new, name="bad.def"):
    """A copy of text with old replaced by new (old must occur), written to tmp/name."""
    assert old in text, old
    path = os.path.join(tmp, name)
    with open(path, "w") as fh:
        fh.write(text.replace(old, new))
    return path


class KnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.d, cls.macros, cls.kinds, cls.s = plot_flow.load(DEF, [LEF])

    def test_counts_by_kind(self):
        want = {"flop": 1, "cts": 1, "clkdrv": 1, "hold": 1, "logic": 1, "tap": 2, "decap": 1,
                "fill": 3}
        self.assertEqual(dict(self.s["count"]), want)
        self.assertEqual(dict(zip([c[0] for c in self.d.comps], self.kinds))["_1_"], "clkdrv")

    def test_utilisation(self):
        self.assertAlmostEqual(self.s["row_area"], 2.0412, delta=1e-6)
        self.assertAlmostEqual(self.s["cell_area"], 0.52488, delta=1e-6)
        self.assertAlmostEqual(self.s["util"], 0.25714, delta=1e-4)
        self.assertAlmostEqual(self.s["area"]["flop"], 0.2916, delta=1e-9)

    def test_die_core(self):
        # 5 x 4, not square, so a swap of W and H shows
        self.assertAlmostEqual(self.s["die_w"], 5.0)
        self.assertAlmostEqual(self.s["die_h"], 4.0)
        self.assertEqual(self.s["core"], (540, 540, 540 + 69 * 54 + 54, 1080))
        self.assertEqual(len(self.d.rows), 2)

    def test_grid_and_ports(self):
        layers = sorted((n, l, sh) for n, l, w, sh, _ in self.d.swires if w > 0)
        self.assertEqual(layers, [("VDD", "M1", "FOLLOWPIN"), ("VDD", "M2", "FOLLOWPIN"),
                                  ("VDD", "M5", "STRIPE"), ("VSS", "M2", "FOLLOWPIN"),
                                  ("VSS", "M2", "FOLLOWPIN")])
        # '*' repeats the previous point's coordinate: the VSS rail stays at y = 540
        vss = [p for n, l, w, sh, p in self.d.swires if n == "VSS"]
        self.assertEqual(vss[0], [(540, 540), (4320, 540)])
        vias = sorted((v, plot_flow.via_layers(self.d, v)[0]) for _, v, _, _ in self.d.svias)
        self.assertEqual(vias, [("VIA45", "V4"), ("via1_arr", "V1")])
        self.assertEqual(len(self.d.vias["via1_arr"]["cuts"]), 3)
        self.assertEqual(self.d.vias["via1_arr"]["cuts"][0], (-1080.0, 0.0))
        sides = {p["name"]: plot_flow.pin_side(self.d, p) for p in self.d.pins if p["use"] == "SIGNAL"}
        self.assertEqual(sides, {"clk": "W", "d": "N", "q": "E"})

    def test_rotated_cell(self):
        comp = ("x", "DFFLQNx1", 0, 0, "E")
        self.assertEqual(plot_flow.cell_box(comp, self.macros["DFFLQNx1"], 1000), (0, 0, 270.0, 1080.0))

    def test_spread(self):
        out = plot_flow.spread([0.0, 0.1, 0.2, 5.0], 1.0, -10, 10)
        self.assertEqual(out, [0.0, 1.0, 2.0, 5.0])
        out = plot_flow.spread([9.8, 9.9, 10.0], 1.0, -10, 10)
        self.assertEqual(out, [8.0, 9.0, 10.0])


class Drawing(unittest.TestCase):
    def test_png_and_report(self):
        with tempfile.TemporaryDirectory() as tmp:
            png = os.path.join(tmp, "tiny.png")
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                rc = plot_flow.main([DEF, png, "tests/cases/plot_flow, 2026-12-22", "--lef", LEF])
            self.assertEqual(rc, 0)
            text = out.getvalue()
            self.assertIn("utilisation 25.71 %", text)
            self.assertRegex(text, r"flop +1 cells")
            self.assertRegex(text, r"fill +3 cells")
            self.assertIn("ports: E 1, N 1, W 1", text)
            with open(png, "rb") as fh:
                self.assertEqual(fh.read(8), b"\x89PNG\r\n\x1a\n")
            self.assertLess(os.path.getsize(png), 300_000)


    def test_no_grid_no_ports(self):
        # a block with no PINS and no SPECIALNETS still draws, and says so
        with open(DEF) as fh:
            text = fh.read()
        a, b = text.index("PINS 4"), text.index("NETS 5")
        with tempfile.TemporaryDirectory() as tmp:
            bare = variant(tmp, text, text[a:b], "")
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                rc = plot_flow.main([bare, os.path.join(tmp, "bare.png"), "run", "--lef", LEF])
            self.assertEqual(rc, 0)
            self.assertIn("grid: none", out.getvalue())
            self.assertIn("ports: none", out.getvalue())
            self.assertIn("utilisation 25.71 %", out.getvalue())


class BadInput(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with open(DEF) as fh:
            cls.text = fh.read()

    def fails(self, path, lef=LEF, match=""):
        with self.assertRaises(plot_flow.FlowPlotError) as cm:
            plot_flow.load(path, [lef])
        self.assertIn(match, str(cm.exception))

    def test_missing_sections(self):
        with tempfile.TemporaryDirectory() as tmp:
            self.fails(variant(tmp, self.text, "DIEAREA ( 0 0 ) ( 5000 4000 ) ;\n", ""),
                       match="no DIEAREA")
            rows = "ROW ROW_0 coresite 540 540 N DO 70 BY 1 STEP 54 0 ;\n" \
                   "ROW ROW_1 coresite 540 810 FS DO 70 BY 1 STEP 54 0 ;\n"
            self.fails(variant(tmp, self.text, rows, ""), match="no ROW")
            self.fails(variant(tmp, self.text, "UNITS DISTANCE MICRONS 1000 ;\n", ""), match="no UNITS")
            a, b = self.text.index("COMPONENTS 11"), self.text.index("PINS 4")
            self.fails(variant(tmp, self.text, self.text[a:b], ""), match="no COMPONENTS")

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as tmp:
            self.fails(variant(tmp, self.text, "- _2_ INVx1", "- _2_ NAND9x1"),
                       match="NAND9x1 (component _2_)")
            self.fails(variant(tmp, self.text, "PLACED ( 810 810 ) FS", "PLACED ( 8l0 810 ) FS"),
                       match="'8l0' is not a number")
            self.fails(variant(tmp, self.text, "+ PLACED ( 810 810 ) FS", "+ UNPLACED"),
                       match="not placed")
            self.fails(variant(tmp, self.text, "END DESIGN\n", ""), match="before END DESIGN")
            cut = self.text[:self.text.index("NETS 5")]
            self.fails(variant(tmp, cut, "", "", name="cut.def"), match="before END DESIGN")
            self.fails(os.path.join(tmp, "none.def"), match="cannot read DEF")

    def test_bad_lef(self):
        with open(LEF) as fh:
            lef = fh.read()
        with tempfile.TemporaryDirectory() as tmp:
            self.fails(DEF, lef=variant(tmp, lef, "MACRO", "# MACRO", name="a.lef"), match="no MACRO")
            self.fails(DEF, lef=variant(tmp, lef, "  SIZE 1.08 BY 0.27 ;\n", "", name="b.lef"),
                       match="DFFLQNx1 has no SIZE")
            site = "SITE coresite\n  CLASS CORE ;\n  SIZE 0.054 BY 0.270 ;\nEND coresite"
            self.fails(DEF, lef=variant(tmp, lef, site, site.replace("coresite", "other"), name="c.lef"),
                       match="row site coresite is not in the LEF")
            cut = lef[:lef.index("END FILLERxp5")]
            self.fails(DEF, lef=variant(tmp, cut, "", "", name="d.lef"), match="FILLERxp5 has no END")
            self.fails(DEF, lef=os.path.join(tmp, "none.lef"), match="cannot read LEF")

    def test_command_line(self):
        # the command's own exit status and one-line message on a missing DEF
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_flow.py"),
                            os.path.join(CASES, "none.def"), os.devnull, "run", "--lef", LEF],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 1)
        self.assertTrue(r.stderr.startswith("plot_flow: error: cannot read DEF"), r.stderr)
        self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main()
