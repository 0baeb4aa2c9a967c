#!/usr/bin/env python3
"""Summary of a mismatch run of the offset bench, one line a corner."""

import math
import re
import sys
from pathlib import Path

FIGURES = ("untrimmed_offset_mv", "span_low_mv", "span_high_mv", "span_margin_mv")
LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def read_sample(log):
    """The four figures of one run log; a missing or unreadable one is an error."""
    found = {}
    for name, value in LINE.findall(log):
        if name in FIGURES:
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return found


def summarise(samples):
    offsets = [sample["untrimmed_offset_mv"] for sample in samples]
    count = len(offsets)
    if count < 2:
        raise ValueError("fewer than two samples")
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (count - 1))
    return {"samples": count, "mean_mv": mean, "sigma_mv": sigma,
            "largest_mv": max(abs(value) for value in offsets),
            "least_span_mv": min(min(s["span_low_mv"], s["span_high_mv"]) for s in samples),
            "least_margin_mv": min(sample["span_margin_mv"] for sample in samples),
            "outside": sum(1 for sample in samples if sample["span_margin_mv"] <= 0)}


def main(argv):
    if len(argv) < 3:
        print("usage: offset_summary.py RUN_FOLDER SAMPLES [CORNER ...]", file=sys.stderr)
        return 2
    folder, expected, corners = Path(argv[1]), int(argv[2]), argv[3:] or ["tt", "slow", "fast"]
    status = 0
    for corner in corners:
        samples = []
        for number in range(1, expected + 1):
            log = folder / f"{corner}_sample_{number}" / "run.log"
            try:
                samples.append(read_sample(log.read_text()))
            except (OSError, ValueError) as error:
                print(f"{corner} sample {number}: {error}", file=sys.stderr)
                status = 1
        if len(samples) != expected:
            print(f"{corner}: {len(samples)} of {expected} samples read", file=sys.stderr)
            status = 1
            continue
        result = summarise(samples)
        print(f"{corner}: {result['samples']} samples, untrimmed offset mean {result['mean_mv']:.3f} mV, "
              f"sigma {result['sigma_mv']:.3f} mV, largest {result['largest_mv']:.3f} mV; "
              f"least span side {result['least_span_mv']:.3f} mV; least margin inside the span "
              f"{result['least_margin_mv']:.3f} mV; samples outside their span {result['outside']}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
