"""Tests of scripts/offset_summary.py."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import offset_summary  # noqa: E402


def log(offset, low, high, margin):
    return (f"failed_analyses = 0\nuntrimmed_offset_mv = {offset}\nspan_low_mv = {low}\n"
            f"span_high_mv = {high}\nspan_margin_mv = {margin}\n")


class Summary(unittest.TestCase):
    def test_known_sigma_and_worsts_in_either_order(self):
        samples = [offset_summary.read_sample(log(1.0, 16.0, 17.0, 15.0)),
                   offset_summary.read_sample(log(-3.0, 14.0, 18.0, -0.5))]
        for order in (samples, samples[::-1]):
            result = offset_summary.summarise(order)
            self.assertAlmostEqual(result["mean_mv"], -1.0)
            self.assertAlmostEqual(result["sigma_mv"], 2.8284271, places=6)
            self.assertAlmostEqual(result["largest_mv"], 3.0)
            self.assertAlmostEqual(result["least_span_mv"], 14.0)
            self.assertAlmostEqual(result["least_margin_mv"], -0.5)
            self.assertEqual(result["outside"], 1)

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            offset_summary.read_sample("failed_analyses = 1\n")

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            offset_summary.read_sample(log("nan", 16.0, 17.0, 15.0))

    def test_missing_sample_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "tt_sample_1").mkdir()
            (folder / "tt_sample_1" / "run.log").write_text(log(1.0, 16.0, 17.0, 15.0))
            self.assertEqual(offset_summary.main(["x", name, "2", "tt"]), 1)


if __name__ == "__main__":
    unittest.main()
