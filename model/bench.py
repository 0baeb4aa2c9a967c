#!/usr/bin/env python3
"""Model bench: block simulations, the model's trim code and the transistor search.

Every figure of the model and the transistor search come from one ngspice run
of one netlist, so they share the sample's mismatch; the noise comes from a
second run with the calibration's input switches and divider.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from calibration import BITS, MID_CODE, Part  # noqa: E402
from loop_gain import SimulationError, run, write_spiceinit  # noqa: E402
import measure  # noqa: E402

INTEGRATION = 13e-6        # rst falling to the synchroniser's sample of cmp
SEARCH_TIME = 7 * 16e-6    # seven decisions of 16 cycles at 1 MHz
SWEEP = "dc vshift -0.3 0.3 0.02"
SWEEP_POINTS = 31
NOISE = "noise v(out) vnoise dec 20 1k 100meg 1"
POLY_RESISTORS = ("n.xdiv.xr1.nr1", "n.xdiv.xr2.nr1", "n.xdut.xamp.xref.xrd.nr1")


def preamble(root, header, netlist, circuit):
    files = [header, netlist, root / "spice/opamp.spice", root / "spice/opamp_ctl.spice",
             root / "benches/run_mode.inc", root / "model" / circuit]
    lines = [f".include {path}" for path in files]
    # initial guesses go after the last element (benches/nodesets.inc)
    return lines + [f".include {root / 'benches/nodesets.inc'}"]


def set_code(code):
    lines = []
    for k in range(BITS - 1, -1, -1):
        lines.append(f"alterparam s_c{k} = {(code >> k) & 1}")
    return lines


def operating_point(label):
    """One op; a failed one leaves no avdd, which counts as a failure."""
    return ["reset", "destroy all", "let got = 0", "op", "let got = v(avdd)",
            "if got = 0", "  let failed = failed + 1", "end",
            "let seen = (v(inn) - v(cm))*1000", f"echo \"{label}\""]


def offset_point(mode, code):
    return set_code(code) + operating_point(f"offset mode={mode} code={code} mv=$&seen")


def dc_deck(start):
    lines = ["* model: block simulations and the search on DC operating points"] + start
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "let failed = 0", "let got = 0", "let seen = 0", "let code = 0", "let trial = 0",
              "let try = 0", "let bitvalue = 0", "let level = 0"]

    # bit weights from run offsets
    lines += ["alterparam s_cal = 0"]
    for code in (MID_CODE,) + measure.WEIGHT_CODES:
        lines += offset_point("run", code)

    # comparator sweep
    lines += ["alterparam s_cal = 1"] + set_code(MID_CODE)
    lines += ["reset", "destroy all", "let got = 0", SWEEP, "let got = length(v(out))",
              f"if got < {SWEEP_POINTS}", "  let failed = failed + 1", "end",
              "wrdata comparator.txt v(out) v(inn) v(cm) v(cmp)"]

    # search: the trial bit stays while the offset seen in cal is positive;
    # its first trial, code 64, gives the half-unit cell's shift
    lines += ["let trial = 64"]
    lines += ["while trial >= 1", "  let try = code + trial", "  let bitvalue = 64"]
    lines += ["  foreach line c6 c5 c4 c3 c2 c1 c0", "    let level = 0",
              "    if floor(try/bitvalue) % 2 = 1", "      let level = 1", "    end",
              "    alterparam s_$line = $&level", "    let bitvalue = bitvalue/2", "  end"]
    lines += ["  " + line for line in operating_point("offset mode=cal code=$&try mv=$&seen")]
    lines += ["  if seen > 0", "    let code = try", "  end", "  let trial = trial/2", "end",
              "echo \"search code=$&code\""]

    # offset at the searched code
    lines += ["alterparam s_cal = 0", "let bitvalue = 64",
              "foreach line c6 c5 c4 c3 c2 c1 c0", "  let level = 0",
              "  if floor(code/bitvalue) % 2 = 1", "    let level = 1", "  end",
              "  alterparam s_$line = $&level", "  let bitvalue = bitvalue/2", "end"]
    lines += operating_point("residual mv=$&seen")
    lines += ["echo \"failed_analyses = $&failed\"", ".endc", ".end"]
    return lines


def noise_deck(start):
    lines = ["* model: input noise of a decision in cal"] + start
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "alterparam s_cal = 1", "reset", NOISE, "setplot noise1",
              "wrdata noise.txt inoise_spectrum", "setplot noise2", "print all", ".endc", ".end"]
    return lines


def part_from_runs(folder, log, noise_log, vdd, dvdd):
    offsets = measure.read_offsets(log)
    gain, level = measure.comparator(measure.read_columns(folder / "comparator.txt"), vdd / 2, dvdd)
    columns = measure.read_columns(folder / "noise.txt")
    noise = measure.decision_noise(columns, INTEGRATION, 1 / SEARCH_TIME)
    resistors = measure.resistor_noise(noise_log, POLY_RESISTORS)
    for name, value in resistors.items():
        if not value > 0:
            raise measure.MeasureError(f"the poly resistor {name} makes no noise ({value})")
    part = Part(untrimmed_mv=measure.offset(offsets, "run", MID_CODE),
                weights_mv=measure.bit_weights(offsets),
                half_shift_mv=measure.half_shift(offsets),
                gain=gain, level_mv=level, noise_mv=noise)
    return part, resistors


def part_line(part):
    weights = ",".join(f"{value:.6g}" for value in part.weights_mv)
    return (f"part untrimmed_mv={part.untrimmed_mv:.6g} weights_mv={weights} "
            f"half_shift_mv={part.half_shift_mv:.6g} gain={part.gain:.6g} "
            f"level_mv={part.level_mv:.6g} noise_mv={part.noise_mv:.6g}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
        pdk_root = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad signoff environment: {error}", file=sys.stderr)
        return 2
    root = Path.cwd()
    write_spiceinit(folder, pdk_root)
    try:
        log = run(dc_deck(preamble(root, header, netlist, "blocks.cir")), folder, "blocks")
        noise_log = run(noise_deck(preamble(root, header, netlist, "noise.cir")), folder, "noise")
        part, resistors = part_from_runs(folder, log, noise_log, vdd, dvdd)
        search_code = measure.read_search(log)
        search_residual = measure.read_residual(log)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}")
        return 1

    model_code = part.search()
    print(part_line(part))
    print(f"transistors code={search_code} residual_mv={search_residual:.6g}")
    for name, value in resistors.items():
        print(f"poly resistor {name}: {value:.3g} V rms at out")
    print(f"comparator threshold {part.threshold_mv() * 1000:.4g} uV, decision noise "
          f"{part.noise_mv * 1000:.4g} uV rms (an estimate from .noise)")
    print(f"codes: model {model_code}, transistors {search_code}; residual at the model's code "
          f"{part.residual_mv(model_code):.4f} mV (model)")
    # per-sample analog figures
    print(f"untrimmed_offset_mv = {part.untrimmed_mv:.6g}")
    print(f"cal_offset_mv = {part.cal_offset_mv(MID_CODE):.6g}")
    print(f"model_code = {model_code}")
    print(f"search_code = {search_code}")
    print(f"code_error = {abs(model_code - search_code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
