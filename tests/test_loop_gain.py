"""Tests of benches/loop_gain.py: raw files, figures, and a loop with a known answer."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loop_gain  # noqa: E402

RAW = """Title: test
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(cm)\tvoltage
\t2\tv(n.x1.nsg13_hv_nmos#bi)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.5
\t1.5
\t0.7
\t-1e-6
 1\t1.475
\t1.475
\t0.69
\t-1.1e-6
"""


def point(code, common_mode, gain, ugf, phase):
    return {"code": code, "cm": common_mode, "gain_db": gain, "ugf_hz": ugf, "phase_deg": phase}


class RawFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "sweep.raw"

    def tearDown(self):
        self.folder.cleanup()

    def test_reads_rows(self):
        self.path.write_text(RAW)
        names, types, rows = loop_gain.read_raw(self.path)
        self.assertEqual(names[1], "v(cm)")
        self.assertEqual(rows[1][1], 1.475)
        self.assertEqual(loop_gain.row_at(names, rows, 1.475)[2], 0.69)

    def test_nodesets_skip_internal_nodes_scale_and_currents(self):
        self.path.write_text(RAW)
        names, types, rows = loop_gain.read_raw(self.path)
        self.assertEqual(loop_gain.nodeset_lines(names, types, rows[0]), [".nodeset v(cm)=1.5"])

    def test_common_mode_not_reached_fails(self):
        self.path.write_text(RAW)
        names, types, rows = loop_gain.read_raw(self.path)
        with self.assertRaises(loop_gain.SimulationError):
            loop_gain.row_at(names, rows, 0.0)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            loop_gain.read_raw(self.path)

    def test_truncated_file_fails(self):
        self.path.write_text(RAW[:-20])
        with self.assertRaises(loop_gain.SimulationError):
            loop_gain.read_raw(self.path)

    def test_garbled_header_fails(self):
        self.path.write_text(RAW.replace("No. Variables: 4", "No. Variables: four"))
        with self.assertRaises(loop_gain.SimulationError):
            loop_gain.read_raw(self.path)


class Figures(unittest.TestCase):
    def test_ratio_is_highest_over_lowest_in_either_order(self):
        points = [point(64, 1.65, 80.0, 0.9e6, -110.0), point(0, 0.0, 75.0, 1.2e6, -100.0),
                  point(127, 3.3, 78.0, 0.8e6, -120.0)]
        for order in (points, points[::-1]):
            figures = loop_gain.openloop_figures(order, 1.65)
            self.assertAlmostEqual(figures["ugf_ratio"], 1.5)
            self.assertAlmostEqual(figures["ugf_mhz"], 0.9)
            self.assertAlmostEqual(figures["gain_db"], 80.0)
            self.assertAlmostEqual(figures["gain_min_db"], 75.0)

    def test_least_margin_in_either_order(self):
        points = [point(64, 1.65, 80.0, 0.9e6, -110.0), point(0, 0.0, 75.0, 1.2e6, -125.0)]
        for order in (points, points[::-1]):
            figures, worst = loop_gain.stability_figures(order)
            self.assertAlmostEqual(figures["pm_deg"], 55.0)
            self.assertEqual(worst["code"], 0)

    def test_no_points_fails(self):
        with self.assertRaises(loop_gain.SimulationError):
            loop_gain.openloop_figures([], 1.65)
        with self.assertRaises(loop_gain.SimulationError):
            loop_gain.stability_figures([])

    def test_missing_mid_point_fails(self):
        with self.assertRaises(loop_gain.SimulationError):
            loop_gain.openloop_figures([point(64, 0.0, 80.0, 0.9e6, -110.0)], 1.65)

    def test_margin_outside_0_to_180_fails(self):
        for name in ("loop_wrapped_phase.txt", "loop_negative_margin.txt"):
            points = loop_gain.parse_points((CASES / name).read_text())
            self.assertGreater(len(points), 1)
            with self.subTest(name), self.assertRaises(loop_gain.SimulationError):
                loop_gain.stability_figures(points)

    def test_garbled_result_line_is_not_read(self):
        log = ("loop code=64 cm=1.65 gain_db=80 ugf_hz=9e5 phase_deg=-110\n"
               "loop code=64 cm=1.7 gain_db=80 ugf_hz=nan phase_deg=-110\n")
        self.assertEqual(len(loop_gain.parse_points(log)), 1)


# A stand-in amplifier with one pole at 10 Hz, 100 dB of gain and a second
# pole at 2 MHz: the loop crosses unity at 0.786 MHz with a margin of 68.6 deg.
STAND_IN = """.subckt dactrimopamp_analog avdd dvdd vss inp inn out ibias cal_l rst_l
+ c6 c5 c4 c3 c2 c1 c0 cmp bias_ok_l
g1 0 x inp inn 1e-3
r1 x 0 1e8
c1 x 0 {1/(2*3.14159265358979*10*1e8)}
e2 y 0 x 0 1
r2 y z 1k
c2 z 0 {1/(2*3.14159265358979*2e6*1e3)}
e3 out 0 z 0 1
rcmp cmp vss 1meg
rok bias_ok_l vss 1meg
xamp avdd vss stand_ctl
.ends
.subckt stand_ctl avdd vss
xamp avdd vss stand_amp
.ends
.subckt stand_amp avdd vss
xref avdd vss ibias vbp vcp vu vr dac_reference
.ends
"""

# A stand-in DAC reference: 60 dB at vr with a pole at 1 kHz, and the follower
# XMF with a second pole at 2 MHz at vu.
REFERENCE = """.subckt follower d g s b
ebuf m 0 g 0 1
rout m s 1k
.ends
.subckt dac_reference avdd vss ibias vbp vcp vu vr
XMF vss vr vu vu follower
cu vu vss {1/(2*3.14159265358979*2e6*1e3)}
gref vr vss vu vss 1e-3
rref vr vss 1e6
cref vr vss {1/(2*3.14159265358979*1e3*1e6)}
.ends
"""


def expected_loop(gain=1e5, first=10, second=2e6):
    def magnitude(f):
        return gain / math.hypot(1, f / first) / math.hypot(1, f / second)

    # crossing by bisection
    low, high = 1e4, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossing = low
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return crossing, margin


class KnownLoop(unittest.TestCase):
    """The whole command on a stand-in amplifier, through ngspice."""

    def run_command(self, kind, folder, root):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                           SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"),
                           SIGNOFF_VDD="3.3", SIGNOFF_DVDD="1.2")
        return subprocess.run([sys.executable, str(ROOT / "benches/loop_gain.py"), kind],
                              cwd=root, env=environment, capture_output=True, text=True)

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        base = Path(self.temporary.name)

        # stand-in project tree
        self.root, self.folder = base / "root", base / "run"
        for sub in ("spice", "benches"):
            (self.root / sub).mkdir(parents=True)
        self.folder.mkdir()
        for name in ("opamp", "opamp_ctl"):
            (self.root / f"spice/{name}.spice").write_text(f"* empty {name}\n")
        (self.root / "spice/dactrimopamp_analog.spice").write_text(STAND_IN)
        for name in ("run_mode.inc", "loop_gain.cir"):
            (self.root / f"benches/{name}").write_text((ROOT / f"benches/{name}").read_text())
        # kit header for the buffers
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        (self.folder / "header.spice").write_text(
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
            f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
            ".param vdd=3.3\n.param dvdd=1.2\n")
        (self.folder / "cells.spice").write_text(REFERENCE)

    def tearDown(self):
        self.temporary.cleanup()

    def figures(self, output):
        return {line.split(" = ")[0]: float(line.split(" = ")[1])
                for line in output.splitlines() if " = " in line}

    def test_openloop_known_answer(self):
        done = self.run_command("openloop", self.folder, self.root)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        figures = self.figures(done.stdout)
        crossing, _ = expected_loop()
        self.assertAlmostEqual(figures["ugf_mhz"], crossing / 1e6, delta=0.01 * crossing / 1e6)
        self.assertAlmostEqual(figures["gain_db"], 100.0, delta=0.1)
        self.assertAlmostEqual(figures["ugf_ratio"], 1.0, delta=1e-3)

    def test_stability_known_answer(self):
        done = self.run_command("stability", self.folder, self.root)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        _, margin = expected_loop()
        self.assertAlmostEqual(self.figures(done.stdout)["pm_deg"], margin, delta=0.5)
        _, margin = expected_loop(1e3, 1e3, 2e6)
        self.assertAlmostEqual(self.figures(done.stdout)["reference_pm_deg"], margin, delta=0.5)

    def test_reference_without_follower_fails(self):
        (self.folder / "cells.spice").write_text(REFERENCE.replace("XMF vss vr vu", "XMF vss vu vu"))
        done = self.run_command("stability", self.folder, self.root)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("reference_pm_deg", done.stdout)

    def test_missing_netlist_fails(self):
        (self.folder / "cells.spice").unlink()
        done = self.run_command("openloop", self.folder, self.root)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("ugf_ratio", done.stdout)

    def test_missing_kit_fails(self):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder),
                           SIGNOFF_HEADER=str(self.folder / "header.spice"),
                           SIGNOFF_NETLIST=str(self.folder / "cells.spice"),
                           SIGNOFF_VDD="3.3", SIGNOFF_DVDD="1.2")
        del environment["PDK_ROOT"]
        done = subprocess.run([sys.executable, str(ROOT / "benches/loop_gain.py"), "stability"],
                              cwd=self.root, env=environment, capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)
        self.assertIn("PDK_ROOT", done.stderr)
        self.assertFalse((self.folder / ".spiceinit").exists())

    def test_missing_environment_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "benches/loop_gain.py"), "openloop"],
                              cwd=self.root, env={"PATH": os.environ["PATH"]},
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()
