#!/usr/bin/env python3
"""Predicted residual offset over many parts, against the transistor samples.

Reads the model bench's runs (one folder a corner and sample), draws parts at
each corner and writes their residuals beside the transistors'. A drawn part
takes its untrimmed offset from a normal distribution fitted to the samples of
its corner, and its DAC weights, half-unit shift, comparator and decision
noise from one of those samples, in turn; every decision gets its own noise.
"""

import csv
import math
import random
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from calibration import Part  # noqa: E402

DRAWS = 10000
SEED = 20261225
LIMIT_MV = 0.5
PART_LINE = re.compile(r"^part (.*)$", re.M)
TRANSISTOR_LINE = re.compile(r"^transistors code=(\d+) residual_mv=(\S+)\s*$", re.M)
FOLDER = re.compile(r"^(.+?)(?:_sample_(\d+))?$")


def read_run(text):
    """The part and the transistors' signed residual printed by one run."""
    parts = PART_LINE.findall(text)
    found = TRANSISTOR_LINE.findall(text)
    if len(parts) != 1 or len(found) != 1:
        raise ValueError("a run must print one part line and one transistors line")
    fields = dict(item.split("=", 1) for item in parts[0].split())
    try:
        weights = tuple(float(value) for value in fields.pop("weights_mv").split(","))
        values = {name: float(value) for name, value in fields.items()}
        part = Part(weights_mv=weights, **values)
        residual = float(found[0][1])
    except (KeyError, TypeError) as error:
        raise ValueError(f"garbled part line: {error}") from error
    numbers = (part.untrimmed_mv, part.half_shift_mv, part.gain, part.level_mv, part.noise_mv,
               residual) + part.weights_mv
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError("a part figure is not finite")
    return part, residual


def read_corners(folder):
    """Parts and residuals by corner, from folder/CORNER_sample_N/command.log."""
    corners = {}
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise ValueError(f"no runs in {folder}")
    for run in runs:
        corner = FOLDER.match(run.name).group(1)
        log = run / "command.log"
        if not log.is_file():
            raise ValueError(f"{run.name}: no command.log")
        corners.setdefault(corner, []).append(read_run(log.read_text()))
    return corners


def draw(samples, count, seed):
    """Signed residuals of count drawn parts, searched with decision noise."""
    rng = random.Random(seed)
    offsets = [part.untrimmed_mv for part, _ in samples]
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets) if len(offsets) > 1 else 0.0
    residuals = []
    for index in range(count):
        template = samples[index % len(samples)][0]
        part = Part(untrimmed_mv=rng.gauss(mean, sigma), weights_mv=template.weights_mv,
                    half_shift_mv=template.half_shift_mv, gain=template.gain,
                    level_mv=template.level_mv, noise_mv=template.noise_mv)
        residuals.append(part.residual_mv(part.search(rng)))
    return residuals


def summary(residuals):
    """Spread and worst of signed residuals, in mV."""
    if len(residuals) < 2:
        raise ValueError("a summary needs two residuals or more")
    magnitudes = sorted(abs(value) for value in residuals)
    return {"count": len(residuals),
            "mean_mv": statistics.fmean(residuals),
            "sigma_mv": statistics.stdev(residuals),
            "largest_mv": magnitudes[-1],
            "p999_mv": magnitudes[min(len(magnitudes) - 1, int(0.999 * len(magnitudes)))],
            "over_limit": sum(value > LIMIT_MV for value in magnitudes)}


def predict(corners):
    """Drawn and transistor residuals by corner, each corner with its own seed."""
    return {corner: (draw(samples, DRAWS, SEED + index), [residual for _, residual in samples])
            for index, (corner, samples) in enumerate(sorted(corners.items()))}


def main(argv):
    if len(argv) != 3:
        print("usage: residual_mc.py RUNS_FOLDER OUT_CSV", file=sys.stderr)
        return 2
    try:
        corners = read_corners(argv[1])
    except (OSError, ValueError) as error:
        print(f"residual_mc: {error}", file=sys.stderr)
        return 1
    rows = []
    print(f"{'corner':8} {'source':12} {'count':>6} {'mean':>8} {'sigma':>8} {'99.9%':>8} "
          f"{'largest':>8} {'>0.5':>5}  (mV)")
    for corner, (predicted, measured) in predict(corners).items():
        for source, residuals in (("model", predicted), ("transistors", measured)):
            figures = summary(residuals)
            print(f"{corner:8} {source:12} {figures['count']:6d} {figures['mean_mv']:8.4f} "
                  f"{figures['sigma_mv']:8.4f} {figures['p999_mv']:8.4f} "
                  f"{figures['largest_mv']:8.4f} {figures['over_limit']:5d}")
            rows += [(corner, source, f"{value:.6g}") for value in residuals]
        ratio = summary(predicted)["sigma_mv"] / summary(measured)["sigma_mv"]
        print(f"{corner:8} sigma of the model over the transistors' {ratio:.3f}")
    with open(argv[2], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "source", "residual_mv"))
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
