#!/usr/bin/python3
"""Datasheet plots from the runs' outputs (make plots); Debian's matplotlib."""

import bisect
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import residual_mc  # noqa: E402

CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red", "fast_cold": "tab:purple"}
POINT = re.compile(r"^code (\d+), cm ([0-9.]+) V: gain ([-0-9.]+) dB, ugf ([0-9.]+) MHz, "
                   r"margin ([-0-9.]+) deg$", re.M)
OFFSET = re.compile(r"^offset mode=run code=(\d+) mv=(\S+)$", re.M)


def columns(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    names = lines[0]
    return {name: [float(row[k]) for row in lines[1:]] for k, name in enumerate(names)}


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=110)
    plt.close(figure)
    print(f"wrote {out / name}")


def calibration(run, out):
    data = columns(run / "calibration.txt")
    time = [t * 1e6 for t in data["time"]]
    logic = max(data["v(en)"])
    # the code read once a clock period, between edges, so that bits switching
    # a few ns apart draw no spikes
    ticks = [bisect.bisect_left(time, float(t)) for t in range(int(time[-1]) + 1)]
    code_time = [time[i] for i in ticks if i < len(time)]
    code = [sum((1 << k) for k in range(7) if data[f"v(trim{k})"][i] > logic / 2)
            for i in ticks if i < len(time)]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True,
                                gridspec_kw={"height_ratios": [2, 1.3, 1]})
    axes[0].plot(time, data["v(out)"], lw=0.8)
    axes[0].set_ylabel("out (V)")
    axes[1].step(code_time, code, where="post", lw=1)
    axes[1].set_ylabel("trim code")
    axes[2].plot(time, data["v(en)"], lw=1, label="en")
    axes[2].plot(time, data["v(ready)"], lw=1, label="ready")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="center right", fontsize=8)
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Calibration transient, buffer at mid-supply ({run.name}, final code {code[-1]})",
                      fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out, "calibration.png")


def openloop(folder, out):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner, colour in CORNER_COLOURS.items():
        path = folder / "openloop" / corner / "loop_mid.txt"
        data = columns(path)
        axes[0].semilogx(data["frequency"], data["loop_db"], color=colour, label=corner)
        axes[1].semilogx(data["frequency"], data["loop_phase"], color=colour, label=corner)
    axes[0].set_ylabel("gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].axhline(0, color="k", lw=0.5)
    axes[0].legend(fontsize=8)
    axes[0].set_title("Open-loop gain, 10 kOhm and 100 pF to mid-supply, input at mid-supply, code 64",
                      fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    save(figure, out, "openloop.png")


def margins(folder, out):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner, colour in CORNER_COLOURS.items():
        path = folder / "stability" / corner / "command.log"
        points = [tuple(float(value) for value in match) for match in POINT.findall(path.read_text())]
        for code, style in ((64, "-"), (0, ":"), (127, "--")):
            chosen = sorted((p[1], p[3], p[4]) for p in points if p[0] == code)
            if not chosen:
                raise ValueError(f"{path}: no point at code {code}")
            label = f"{corner}, code {code}"
            axes[0].plot([c[0] for c in chosen], [c[2] for c in chosen], style, color=colour, label=label)
            axes[1].plot([c[0] for c in chosen], [c[1] for c in chosen], style, color=colour)
    axes[0].axhline(50, color="k", lw=0.6)
    axes[0].set_ylabel("phase margin (deg)")
    axes[1].set_ylabel("unity-gain frequency (MHz)")
    axes[1].set_xlabel("input common mode (V)")
    axes[0].legend(fontsize=6, ncol=4)
    axes[0].set_title("Unity-gain buffer with the full load, over the input common mode", fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out, "margin_ugf.png")


def dac_transfer(folder, out):
    corners = residual_mc.read_corners(folder)
    figure, axes = plt.subplots(1, len(corners), figsize=(9, 3.6), sharey=True)
    order = [corner for corner in CORNER_COLOURS if corner in corners]
    for axis, corner in zip(axes, order):
        samples = corners[corner]
        for index, (part, _) in enumerate(samples):
            codes = list(range(128))
            axis.plot(codes, [part.run_offset_mv(c) for c in codes], color=CORNER_COLOURS[corner],
                      lw=0.5, alpha=0.6, label="model" if index == 0 else None)
        for run in sorted(folder.glob(f"{corner}_sample_*")):
            measured = [(int(c), float(v)) for c, v in OFFSET.findall((run / "blocks.log").read_text())]
            axis.plot([c for c, _ in measured], [v for _, v in measured], "k.", ms=2,
                      label="transistors" if run.name.endswith("_1") else None)
        axis.set_title(f"{corner}, {len(samples)} samples", fontsize=10)
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("input offset in run (mV)")
    axes[0].legend(fontsize=8)
    save(figure, out, "dac_transfer.png")


def residual_histogram(folder, out):
    residuals = {corner: {"model": predicted, "transistors": measured}
                 for corner, (predicted, measured)
                 in residual_mc.predict(residual_mc.read_corners(folder)).items()}
    figure, axes = plt.subplots(1, len(residuals), figsize=(9, 3.4), sharey=True)
    order = [corner for corner in CORNER_COLOURS if corner in residuals]
    bins = [-0.3 + 0.04 * k for k in range(16)]
    for axis, corner in zip(axes, order):
        sources = residuals[corner]
        model, measured = sources["model"], sources["transistors"]
        axis.hist(model, bins=bins, density=True, color=CORNER_COLOURS[corner], alpha=0.5,
                  label=f"model, {len(model)} draws")
        axis.hist(measured, bins=bins, density=True, histtype="step", color="k", lw=1.2,
                  label=f"transistors, {len(measured)}")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("residual offset (mV)")
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("density (1/mV)")
    save(figure, out, "residual_histogram.png")


def main(argv):
    if len(argv) != 4:
        print("usage: plots.py SPEC_FOLDER CALIBRATION_RUN OUT_FOLDER", file=sys.stderr)
        return 2
    spec, run, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    calibration(run, out)
    openloop(spec, out)
    margins(spec, out)
    dac_transfer(spec / "model", out)
    residual_histogram(spec / "model", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
