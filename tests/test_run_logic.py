"""Tests of benches/logic/run_logic.py on the summaries of its testbenches."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import run_logic  # noqa: E402

BAD_CASES = ("logic_zero_checks.txt", "logic_no_count.txt", "logic_garbled_count.txt")

# stand-ins for Icarus
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
  if [ "$1" = -o ]; then : > "$2"; fi
  shift
done
"""
FAKE_VVP = """#!/bin/sh
for last; do :; done
cat "$LOGIC_CASES/$(basename "$last" .vvp).log"
"""


def lines(name):
    return (CASES / name).read_text().splitlines()


class Summary(unittest.TestCase):
    def test_sound_run(self):
        self.assertEqual(run_logic.read_summary(lines("logic_sound.txt"), "failures"), (0, 243061))

    def test_bad_count_fails(self):
        for name in BAD_CASES:
            with self.subTest(name), self.assertRaises(run_logic.BenchError):
                run_logic.read_summary(lines(name), "failures")


class Command(unittest.TestCase):
    """The whole command with stand-ins for iverilog and vvp."""

    def run_case(self, bench_case):
        with tempfile.TemporaryDirectory() as folder:
            base = Path(folder)
            tools, cases, run = base / "bin", base / "cases", base / "run"
            for sub in (tools, cases, run):
                sub.mkdir()
            for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
                (tools / name).write_text(text)
                (tools / name).chmod(0o755)
            (cases / "trim_search_tb.log").write_text((CASES / bench_case).read_text())
            (cases / "trim_search_reset_tb.log").write_text(
                (CASES / "logic_reset_sound.txt").read_text())
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
            environment.update(PATH=f"{tools}:{os.environ['PATH']}", LOGIC_CASES=str(cases))
            return subprocess.run([sys.executable, str(ROOT / "benches/logic/run_logic.py"), str(run)],
                                  env=environment, capture_output=True, text=True)

    def test_sound_run_prints_figures(self):
        done = self.run_case("logic_sound.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("failures = 0", done.stdout)
        self.assertIn("bench_checks = 243061", done.stdout)

    def test_bad_count_prints_no_figure(self):
        for name in BAD_CASES:
            with self.subTest(name):
                done = self.run_case(name)
                self.assertNotEqual(done.returncode, 0)
                self.assertNotIn("failures =", done.stdout)
                self.assertNotIn("unknown_outputs =", done.stdout)


if __name__ == "__main__":
    unittest.main()
