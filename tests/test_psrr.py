"""Tests of benches/psrr.sp on stand-in buffers, through ngspice."""

import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def kit():
    if "PDK_ROOT" not in os.environ:
        raise AssertionError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not path.is_dir():
        raise AssertionError(f"no kit at {path}")
    return path


class StandIn(unittest.TestCase):
    """The deck as signoff runs it at tt, with the amplifier replaced."""

    def run_deck(self, case):
        with tempfile.TemporaryDirectory() as folder:
            base = Path(folder)

            # stand-in project tree
            for sub in ("spice", "benches"):
                (base / sub).mkdir()
            for name in ("opamp", "opamp_ctl"):
                (base / f"spice/{name}.spice").write_text(f"* empty {name}\n")
            (base / "spice/dactrimopamp_analog.spice").write_text((CASES / case).read_text())
            (base / "benches/run_mode.inc").write_text((ROOT / "benches/run_mode.inc").read_text())
            (base / "benches/reference_guesses.inc").write_text("* no DAC reference in a stand-in\n")

            # kit header for the buffers
            models = kit() / "libs.tech/ngspice"
            header = [f"* psrr on {case}",
                      f".lib {models}/models/cornerMOSlv.lib mos_tt",
                      f".include {kit()}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                      ".param vdd=3.3", ".param dvdd=1.2"]
            deck = (ROOT / "benches/psrr.sp").read_text().replace("$ROOT", str(base))
            (base / "psrr.sp").write_text("\n".join(header) + "\n" + deck)
            (base / ".spiceinit").write_text((models / ".spiceinit").read_text())

            done = subprocess.run(["ngspice", "-b", "psrr.sp"], cwd=base, capture_output=True,
                                  text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        return done.stdout

    def figure(self, output):
        found = re.findall(r"^psrr_db = (\S+)$", output, re.M)
        return float(found[0]) if len(found) == 1 else None

    def test_sound_response(self):
        # 20 log10(3e-5) = -90.46 dB
        self.assertAlmostEqual(self.figure(self.run_deck("psrr_sound.spice")), 90.458, places=2)

    def test_response_below_the_floor_prints_nothing(self):
        output = self.run_deck("psrr_below_floor.spice")
        self.assertIsNone(self.figure(output))
        self.assertNotIn("psrr_db", output)
        self.assertIn("below the", output)

    def test_no_response_prints_nothing(self):
        output = self.run_deck("psrr_no_response.spice")
        self.assertNotIn("psrr_db", output)


if __name__ == "__main__":
    unittest.main()
