"""Tests of layout/merge_fingers.py."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=0.5p ps=2u w=5u l=3u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.5p pd=2u as=1p ps=4u w=5u l=3u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
C0 a vss 1.5f
.ends cell
"""


class Merge(unittest.TestCase):
    def devices(self, lines):
        return [line for line in lines if line.startswith("X")]

    def test_fingers_in_either_orientation_merge(self):
        merged = merge_fingers.merge(NETLIST.splitlines())
        devices = self.devices(merged)
        self.assertEqual(len(devices), 2)
        long_one = next(d for d in devices if "l=3e-06" in d)
        self.assertIn("w=1e-05", long_one)
        self.assertIn("ng=2", long_one)
        self.assertIn("ad=1.5e-12", long_one)

    def test_other_lengths_and_capacitors_kept(self):
        merged = merge_fingers.merge(NETLIST.splitlines())
        self.assertTrue(any("l=1e-06" in d and "w=5e-06" in d for d in self.devices(merged)))
        self.assertIn("C0 a vss 1.5f", merged)

    def test_garbled_size_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(NETLIST.replace("w=5u l=1u", "w=five l=1u").splitlines())

    def test_no_subcircuit_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["* nothing"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"),
                                   str(Path(name) / "none.spice"), str(Path(name) / "out.spice")],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse((Path(name) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
