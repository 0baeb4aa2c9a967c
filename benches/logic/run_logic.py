#!/usr/bin/env python3
"""Icarus runs of trim_search: the self-checking testbench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parents[2]
RTL = ROOT / "rtl" / "trim_search.sv"
BENCHES = [
    ("trim_search_tb", "failures", "bench_checks"),
    ("trim_search_reset_tb", "unknown_outputs", "reset_checks"),
]
SHOWN_FAILURES = 20


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    return ROOT / "build" / "logic"


class BenchError(RuntimeError):
    pass


def summary_value(lines, name):
    """The one 'name = N' line; a repeated or garbled line gives None."""
    found = [line for line in lines if line.split("=")[0].strip() == name]
    if len(found) != 1:
        return None
    match = re.match(rf"^{name} = (\d+)$", found[0].rstrip())
    return int(match.group(1)) if match else None


def read_summary(lines, figure):
    """(figure, checks) of one run."""
    value = summary_value(lines, figure)
    checks = summary_value(lines, "checks")
    if value is None or checks is None:
        raise BenchError(f"no single '{figure} = N' and 'checks = N'")
    # zero checks prove nothing
    if checks == 0:
        raise BenchError("ran no checks")
    return value, checks


def compile_bench(top, folder):
    source = ROOT / "benches" / "logic" / f"{top}.sv"
    program = folder / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(program), str(RTL), str(source)],
        capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        print(f"error: {top} did not compile", file=sys.stderr)
        return None
    return program


def run_bench(top, program, figure, folder):
    """Returns (figure value, checks), or None when the run cannot be trusted."""
    log = folder / f"{top}.log"
    result = subprocess.run(["vvp", "-n", str(program)], stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()

    # first failing checks
    failed = [line for line in lines if line.startswith(("FAIL ", "UNKNOWN "))]
    for line in failed[:SHOWN_FAILURES]:
        print(line)
    if len(failed) > SHOWN_FAILURES:
        print(f"... {len(failed) - SHOWN_FAILURES} more in {log}")

    if result.returncode != 0:
        print(f"error: vvp {top} exited with {result.returncode}, see {log}", file=sys.stderr)
        return None
    if any(line.startswith("watchdog:") for line in lines):
        print(f"error: {top} ended on its watchdog, see {log}", file=sys.stderr)
        return None
    try:
        return read_summary(lines, figure)
    except BenchError as error:
        print(f"error: {top} {error}, see {log}", file=sys.stderr)
        return None


def main():
    # Icarus tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 2

    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # Both compile before either runs, so a broken source prints no figure.
    programs = [compile_bench(top, folder) for top, _, _ in BENCHES]
    if None in programs:
        return 1

    # figures once all are sound
    results = [run_bench(top, program, figure, folder)
               for (top, figure, _), program in zip(BENCHES, programs)]
    if None in results:
        return 1
    for (_, figure, checks_name), (value, checks) in zip(BENCHES, results):
        print(f"{checks_name} = {checks}")
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
