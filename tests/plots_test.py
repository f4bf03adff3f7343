# ------------------------------------------------------------------------------
# plots_test.py  input checks of the datasheet plot script
# ------------------------------------------------------------------------------

import importlib.util
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def curve(path):
    write(path, "".join(f"{0.1 * index:.3f} {0.1 * index:.3f} {1.0 - 0.1 * index:.3f}\n"
                        for index in range(11)))


# ------------------------------------------------------------------ fixtures
def snm_build(root, lows, highs, margins):
    """Two samples a corner, with the given bounds and sample margins."""
    rows = [f'read_snm,"{corner} temp=125 vdd=1.08, 3sigma of 2 samples",{bound},mV,schematic\n'
            for corner in CORNERS for bound in (lows[corner], highs[corner])]
    write(root / "spec" / "values.csv", HEADER + "".join(rows))
    for corner in CORNERS:
        for sample in (1, 2):
            folder = root / "spec" / "snm" / f"{corner}_temp_125_vdd_1.08_sample_{sample}"
            write(folder / "post.log", f"rsnm_mv = {margins[corner][sample - 1]}\n")
            write(folder / "run.sp", f"* run at {corner}, 1.08 V, 125 C\n")
            write(folder / "cells.spice", "* The cells of bench snm\n* gwarm_bitcell\n")
            curve(folder / "snm_left.dat")
            curve(folder / "snm_right.dat")


def write_build(root, margins, flipped=1):
    write(root / "spec" / "values.csv", HEADER
          + f'write_margin_mc_mean,"sf, mean of {len(margins)} samples",120.0,ps,schematic\n'
          + f'write_margin_mc_sigma,"sf, sigma of {len(margins)} samples",10.0,ps,schematic\n')
    cells = "* The cells of bench write\n* gwarm_array, extracted by Magic\n* gwarm_sense\n"
    for sample, margin in enumerate(margins, start=1):
        folder = root / "spec" / "write" / f"sf_sample_{sample}"
        write(folder / "run.log", f"flipped = {flipped}\nwm_ps = {margin}\n")
        write(folder / "run.sp", "* run at sf, 1.08 V, -40 C\n")
        write(folder / "cells.spice", cells)
    mpv = root / "spec" / "write_mpv" / "sf"
    write(mpv / "mpv.log", "nominal                  wm    139.334 ps  flipped 1  pulse   336.120 ps\n")
    write(mpv / "command.log", "wm_mpv4_ps = 92.699\nwm_mpv45_ps = 84.635\n")
    write(mpv / "cells.spice", cells)


# ------------------------------------------------------------------ figures
class FigureTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.log = Path(self.folder.name) / "run.log"

    def tearDown(self):
        self.folder.cleanup()

    def test_value(self):
        write(self.log, "tq1 = 1\nt_access_ns = 2.68229\n")
        self.assertEqual(plots.figure(self.log, "t_access_ns"), 2.68229)

    def test_garbled(self):
        write(self.log, "t_access_ns = 2.6x8\n")
        with self.assertRaisesRegex(plots.InputError, "garbled"):
            plots.figure(self.log, "t_access_ns")

    def test_absent(self):
        write(self.log, "t_access_rise_ns = 2.6\n")
        with self.assertRaisesRegex(plots.InputError, "no line"):
            plots.figure(self.log, "t_access_ns")

    def test_twice(self):
        write(self.log, "wm_ps = 1\nwm_ps = 2\n")
        with self.assertRaisesRegex(plots.InputError, "2 lines"):
            plots.figure(self.log, "wm_ps")

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.InputError, "missing"):
            plots.figure(self.log, "wm_ps")


# ------------------------------------------------------------------ snm
class SnmTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def load(self, worst, other):
        lows = {corner: 150.0 for corner in CORNERS}
        lows[worst] = 120.0
        lows[other] = 130.0
        highs = {corner: lows[corner] + 60.0 for corner in CORNERS}
        margins = {corner: (lows[corner] + 40.0, lows[corner] + 20.0) for corner in CORNERS}
        snm_build(self.root, lows, highs, margins)
        return plots.load_snm(self.root)

    def test_worst_corner_either_order(self):
        for worst, other in (("ff", "fs"), ("fs", "ff")):
            data = self.load(worst, other)
            self.assertEqual(data["worst"]["name"], worst)
            self.assertEqual(data["corner"], f"{worst}, 1.08 V, 125 C")

    def test_mean_and_least_sample(self):
        data = self.load("ff", "fs")
        self.assertAlmostEqual(data["worst"]["mean"], 150.0)
        self.assertAlmostEqual(data["worst"]["low"], 120.0)
        least = [curve for curve in data["curves"] if curve["least"]]
        self.assertEqual([curve["sample"] for curve in least], [2])
        self.assertEqual(data["netlist"], "schematic")

    def test_missing_sample(self):
        self.load("ff", "fs")
        for path in (self.root / "spec" / "snm" / "ss_temp_125_vdd_1.08_sample_2").iterdir():
            path.unlink()
        (self.root / "spec" / "snm" / "ss_temp_125_vdd_1.08_sample_2").rmdir()
        with self.assertRaisesRegex(plots.InputError, "1 of 2 sample folders missing"):
            plots.load_snm(self.root)

    def test_missing_corner(self):
        self.load("ff", "fs")
        path = self.root / "spec" / "values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if '"ss ' not in line))
        with self.assertRaisesRegex(plots.InputError, "expected tt, ss, ff, sf, fs"):
            plots.load_snm(self.root)

    def test_garbled_curve(self):
        self.load("ff", "fs")
        path = self.root / "spec" / "snm" / "ff_temp_125_vdd_1.08_sample_1" / "snm_left.dat"
        path.write_text(path.read_text().replace("0.500 0.500", "0.500 O.500"))
        with self.assertRaisesRegex(plots.InputError, "garbled"):
            plots.load_snm(self.root)


# ------------------------------------------------------------------ write
class WriteTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_figures(self):
        write_build(self.root, [101.5, 130.25, 127.0])
        data = plots.load_write(self.root)
        self.assertEqual(data["margins"], [101.5, 130.25, 127.0])
        self.assertEqual((data["mpv4"], data["mpv45"], data["nominal"]), (92.699, 84.635, 139.334))
        self.assertEqual((data["mean"], data["sigma"], data["limit"]), (120.0, 10.0, 50.0))
        self.assertEqual(data["netlist"], "gwarm_array extracted (C only), other blocks schematic")

    def test_no_flip(self):
        write_build(self.root, [101.5, 130.25], flipped=0)
        with self.assertRaisesRegex(plots.InputError, "did not flip"):
            plots.load_write(self.root)

    def test_missing_mpv_figure(self):
        write_build(self.root, [101.5, 130.25])
        write(self.root / "spec" / "write_mpv" / "sf" / "command.log", "wm_mpv4_ps = 92.699\n")
        with self.assertRaisesRegex(plots.InputError, "wm_mpv45_ps"):
            plots.load_write(self.root)

    def test_extra_sample(self):
        write_build(self.root, [101.5, 130.25])
        (self.root / "spec" / "write" / "sf_sample_3").mkdir()
        with self.assertRaisesRegex(plots.InputError, "beyond"):
            plots.load_write(self.root)


# ------------------------------------------------------------------ read
class ReadTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = Path(self.folder.name) / "spec" / "read" / "ss_temp_125"

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_run(self):
        with self.assertRaisesRegex(plots.InputError, "found 0"):
            plots.load_read(Path(self.folder.name))

    def test_swapped_columns(self):
        write(self.run / "run.sp", "* run at ss, 1.08 V, 125 C\n.param vdd=1.08\n")
        write(self.run / "cells.spice", "* gwarm_sense\n")
        write(self.run / "run.log", "")
        columns = ["time", "v(CLK)", "v(SAE)", "v(WL15)", "v(BL15)", "v(BLB15)", "v(Q15)"]
        write(self.run / "read_waves.dat", " ".join(columns) + "\n"
              + "".join(f"{index}e-10 0 0 0 0 0 0\n" for index in range(1, 200)))
        with self.assertRaisesRegex(plots.InputError, "header"):
            plots.load_read(Path(self.folder.name))


if __name__ == "__main__":
    unittest.main()
