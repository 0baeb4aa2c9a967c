"""Tests of the calibration model and its measurements (model/)."""

import math
import random
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import residual_mc  # noqa: E402
from calibration import Part  # noqa: E402


def ideal_part(untrimmed, step=0.25, half=0.125, level=0.0, gain=50000.0):
    return Part(untrimmed_mv=untrimmed, weights_mv=tuple(step * (1 << k) for k in range(7)),
                half_shift_mv=half, gain=gain, level_mv=level)


def offsets_log(offsets, failed=0, extra=""):
    lines = [f"offset mode={mode} code={code} mv={value}" for (mode, code), value in offsets.items()]
    return "\n".join(lines) + f"\n{extra}failed_analyses = {failed}\n"


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class Search(unittest.TestCase):
    def test_rounds_to_the_nearest_code(self):
        for tenths in range(-150, 151, 7):
            part = ideal_part(tenths / 100)
            code = part.search()
            self.assertEqual(code, 64 + round(tenths / 25))
            self.assertLessEqual(abs(part.residual_mv(code)), 0.125 + 1e-12)

    def test_half_shift_of_the_wrong_sign_leaves_a_whole_step(self):
        # without the shift a search truncates; with it of the wrong sign it
        # overshoots, and the residual reaches a whole step
        part = ideal_part(0.2, half=-0.125)
        self.assertAlmostEqual(part.residual_mv(part.search()), 0.2)
        self.assertEqual(ideal_part(0.2).search(), 65)

    def test_saturates_at_both_ends(self):
        self.assertEqual(ideal_part(40.0).search(), 127)
        self.assertEqual(ideal_part(-40.0).search(), 0)

    def test_threshold_is_level_over_gain(self):
        part = ideal_part(0.0, level=25.0, gain=50000.0)
        self.assertAlmostEqual(part.threshold_mv(), 0.0005)
        # either side of the threshold
        self.assertTrue(ideal_part(-0.1244, level=25.0).decide(64))
        self.assertFalse(ideal_part(-0.1246, level=25.0).decide(64))

    def test_noise_moves_decisions_only_near_a_threshold(self):
        noisy = Part(untrimmed_mv=0.0626, weights_mv=ideal_part(0).weights_mv, half_shift_mv=0.125,
                     gain=50000.0, level_mv=0.0, noise_mv=0.01)
        codes = {noisy.search(random.Random(seed)) for seed in range(200)}
        self.assertEqual(codes, {64})
        edge = Part(untrimmed_mv=0.125, weights_mv=noisy.weights_mv, half_shift_mv=0.125,
                    gain=50000.0, level_mv=0.0, noise_mv=0.01)
        codes = {edge.search(random.Random(seed)) for seed in range(200)}
        self.assertEqual(codes, {64, 65})

    def test_largest_step_in_either_order(self):
        # wide first and major carries
        ideal = [0.25 * (1 << k) for k in range(7)]
        for wide in (0, 6):
            weights = list(ideal)
            weights[wide] += 0.1
            part = Part(untrimmed_mv=0.0, weights_mv=tuple(weights), half_shift_mv=0.125,
                        gain=1e4, level_mv=0.0)
            self.assertAlmostEqual(part.largest_step_mv(), 0.35)

    def test_needs_seven_weights_and_a_positive_gain(self):
        with self.assertRaises(ValueError):
            Part(untrimmed_mv=0, weights_mv=(1, 2), half_shift_mv=0, gain=1, level_mv=0)
        with self.assertRaises(ValueError):
            Part(untrimmed_mv=0, weights_mv=(1,) * 7, half_shift_mv=0, gain=-5, level_mv=0)


class Offsets(unittest.TestCase):
    def known(self):
        offsets = {("run", 64): 1.9, ("run", 0): 19.1, ("cal", 64): 2.03}
        for k in range(6):
            offsets[("run", 64 + (1 << k))] = 1.9 - 0.27 * (1 << k)
        return offsets

    def test_weights_and_half_shift(self):
        offsets = measure.read_offsets(offsets_log(self.known()))
        weights = measure.bit_weights(offsets)
        for k in range(6):
            self.assertAlmostEqual(weights[k], 0.27 * (1 << k))
        self.assertAlmostEqual(weights[6], 17.2)
        self.assertAlmostEqual(measure.half_shift(offsets), 0.13)

    def test_failed_analysis_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_offsets(offsets_log(self.known(), failed=1))

    def test_missing_offset_fails(self):
        offsets = self.known()
        del offsets[("run", 72)]
        with self.assertRaises(measure.MeasureError):
            measure.bit_weights(measure.read_offsets(offsets_log(offsets)))

    def test_garbled_or_repeated_offset_fails(self):
        offsets = self.known()
        offsets[("run", 66)] = "nan"
        with self.assertRaises(measure.MeasureError):
            measure.read_offsets(offsets_log(offsets))
        with self.assertRaises(measure.MeasureError):
            measure.read_offsets(offsets_log(self.known(), extra="offset mode=run code=64 mv=1.9\n"))

    def test_no_summary_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_offsets("offset mode=run code=64 mv=1.9\n")

    def test_search_and_residual_lines(self):
        self.assertEqual(measure.read_search("search code=71\n"), 71)
        self.assertAlmostEqual(measure.read_residual("residual mv=0.0171\n"), 0.0171)
        for text in ("", "search code=71\nsearch code=70\n", "search code=128\n"):
            with self.assertRaises(measure.MeasureError):
                measure.read_search(text)
        with self.assertRaises(measure.MeasureError):
            measure.read_residual("residual mv=abc\n")


def sweep_file(folder, gain, level, mid=1.65, logic=1.2, balance=2e-3, rows=None):
    """A servo sweep: out from mid - 0.3 V to mid + 0.3 V, cmp stepping at mid + level."""
    lines = [" v-sweep v(out) v(inn) v(cm) v(cmp)"]
    for k in range(31):
        shift = -0.3 + 0.02 * k
        out = mid + shift
        inn = mid + balance - shift / gain
        cmp = logic if out > mid + level else 0.0
        lines.append(f"{shift:.6e} {out:.9e} {inn:.12e} {mid:.6e} {cmp:.6e}")
    if rows:
        lines = lines[:rows]
    return write(folder, "comparator.txt", "\n".join(lines) + "\n")


class Comparator(unittest.TestCase):
    def test_known_gain_and_level_of_either_sign(self):
        # cmp ramps over 40 mV
        for name, level_mv in (("comparator_plus_11mv.txt", 11.0), ("comparator_minus_7mv.txt", -7.0)):
            with self.subTest(name):
                columns = measure.read_columns(CASES / name)
                gain, found_mv = measure.comparator(columns, 1.65, 1.2)
                self.assertAlmostEqual(gain / 56000.0, 1.0, places=3)
                self.assertAlmostEqual(found_mv, level_mv, delta=0.01)

    def test_stepped_comparator_level_within_half_a_point(self):
        with tempfile.TemporaryDirectory() as folder:
            for level in (0.011, -0.011):
                columns = measure.read_columns(sweep_file(folder, 56000.0, level))
                gain, level_mv = measure.comparator(columns, 1.65, 1.2)
                self.assertAlmostEqual(level_mv, level * 1000, delta=10.0)
                self.assertEqual(math.copysign(1, level_mv), math.copysign(1, level))

    def test_inverted_comparator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = measure.read_columns(sweep_file(folder, -56000.0, 0.0))
            with self.assertRaises(measure.MeasureError):
                measure.comparator(columns, 1.65, 1.2)

    def test_short_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.comparator(measure.read_columns(sweep_file(folder, 56000.0, 0.0, rows=10)),
                                   1.65, 1.2)
            path = sweep_file(folder, 56000.0, 0.0)
            path.write_text(path.read_text().replace("1.650000e+00", "1.65e+00 9", 1))
            with self.assertRaises(measure.MeasureError):
                measure.read_columns(path)
            with self.assertRaises(measure.MeasureError):
                measure.read_columns(Path(folder) / "absent.txt")


def noise_file(folder, density, start=1.0, stop=1e8, per_decade=50):
    decades = math.log10(stop / start)
    count = int(round(decades * per_decade)) + 1
    lines = [" frequency inoise_spectrum"]
    for k in range(count):
        frequency = start * 10 ** (k / per_decade)
        lines.append(f"{frequency:.9e} {density(frequency):.9e}")
    return write(folder, "noise.txt", "\n".join(lines) + "\n")


class Noise(unittest.TestCase):
    def test_white_noise_over_a_mean_of_13_us(self):
        # sinc^2 integrates to 1/(2T)
        with tempfile.TemporaryDirectory() as folder:
            columns = measure.read_columns(noise_file(folder, lambda f: 40e-9))
            sigma = measure.decision_noise(columns, 13e-6, 1.0)
        self.assertAlmostEqual(sigma / (40e-6 * math.sqrt(1 / 26e-6)), 1.0, places=2)

    def test_flicker_below_the_lowest_frequency_is_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = measure.read_columns(noise_file(folder, lambda f: 40e-9 * math.sqrt(1e6 / f)))
            full = measure.decision_noise(columns, 13e-6, 1.0)
            cut = measure.decision_noise(columns, 13e-6, 1e4)
        self.assertLess(cut, full)
        self.assertGreater(cut, 0)

    def test_band_too_narrow_or_negative_density_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = measure.read_columns(noise_file(folder, lambda f: 40e-9, start=1e5))
            with self.assertRaises(measure.MeasureError):
                measure.decision_noise(columns, 13e-6, 1e4)
            columns = measure.read_columns(noise_file(folder, lambda f: -40e-9))
            with self.assertRaises(measure.MeasureError):
                measure.decision_noise(columns, 13e-6, 1.0)

    def test_resistor_noise_totals(self):
        log = ("onoise_total = 2.5e-04\nonoise_total_n.xdiv.xr1.nr1 = 4.7e-07\n"
               "onoise_total_n.xdiv.xr1.nr1_body thermal noise = 4.6e-07\n")
        self.assertEqual(measure.resistor_noise(log, ["n.xdiv.xr1.nr1"]), {"n.xdiv.xr1.nr1": 4.7e-07})
        with self.assertRaises(measure.MeasureError):
            measure.resistor_noise(log, ["n.xdiv.xr2.nr1"])


PART = ("part untrimmed_mv=1.9 weights_mv=0.27,0.54,1.08,2.16,4.31,8.61,17.24 "
        "half_shift_mv=0.133 gain=56815 level_mv=-8.5 noise_mv=0.009\n")


class ResidualRuns(unittest.TestCase):
    def test_run_read_back(self):
        part, residual = residual_mc.read_run(PART + "transistors code=71 residual_mv=-0.0171\n")
        self.assertEqual(part.weights_mv[6], 17.24)
        self.assertEqual(part.gain, 56815)
        self.assertEqual(residual, -0.0171)
        self.assertEqual(part.search(), 71)

    def test_missing_or_garbled_run_fails(self):
        for text in (PART, "transistors code=71 residual_mv=0.01\n",
                     PART.replace("gain=56815 ", "") + "transistors code=71 residual_mv=0.01\n",
                     PART.replace("0.54,", "") + "transistors code=71 residual_mv=0.01\n",
                     PART + "transistors code=71 residual_mv=nan\n"):
            with self.assertRaises(ValueError):
                residual_mc.read_run(text)

    def test_summary_in_either_order(self):
        values = [0.1, -0.6, 0.2, -0.05]
        for order in (values, values[::-1]):
            figures = residual_mc.summary(order)
            self.assertAlmostEqual(figures["largest_mv"], 0.6)
            self.assertAlmostEqual(figures["mean_mv"], -0.0875)
            self.assertAlmostEqual(figures["sigma_mv"], math.sqrt(0.381875 / 3))
            self.assertAlmostEqual(figures["p999_mv"], 0.6)
            self.assertEqual(figures["over_limit"], 1)

    def test_p999_below_the_largest(self):
        # index 9990 of 10000
        magnitudes = [0.1] * 9990 + [0.2] * 9 + [0.4]
        values = [value if index % 2 else -value for index, value in enumerate(magnitudes)]
        figures = residual_mc.summary(values)
        self.assertAlmostEqual(figures["p999_mv"], 0.2)
        self.assertAlmostEqual(figures["largest_mv"], 0.4)

    def test_draws_round_within_half_a_step(self):
        part, residual = residual_mc.read_run(PART + "transistors code=71 residual_mv=0.0171\n")
        quiet = Part(untrimmed_mv=part.untrimmed_mv, weights_mv=part.weights_mv,
                     half_shift_mv=part.half_shift_mv, gain=part.gain, level_mv=part.level_mv)
        samples = [(quiet, residual), (ideal_part(1.3), -residual)]
        drawn = residual_mc.draw(samples, 400, 1)
        self.assertLessEqual(max(abs(value) for value in drawn), 0.2)
        self.assertEqual(drawn, residual_mc.draw(samples, 400, 1))
        self.assertNotEqual(drawn, residual_mc.draw(samples, 400, 2))

    def test_draws_take_each_sample_in_turn(self):
        # fine and coarse steps
        fine = ideal_part(1.0)
        coarse = ideal_part(3.0, step=1.0, half=0.5)
        drawn = residual_mc.draw([(fine, 0.0), (coarse, 0.0)], 400, 1)
        self.assertLessEqual(max(abs(value) for value in drawn[0::2]), 0.125 + 1e-9)
        self.assertLessEqual(max(abs(value) for value in drawn[1::2]), 0.5 + 1e-9)
        self.assertGreater(max(abs(value) for value in drawn[1::2]), 0.4)


if __name__ == "__main__":
    unittest.main()
