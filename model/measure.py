"""Model parameters from the block simulations of the model bench."""

import math
import re
from pathlib import Path

from calibration import BITS, MID_CODE

# codes whose run offsets give the bit weights around mid-scale
WEIGHT_CODES = (0,) + tuple(MID_CODE + (1 << k) for k in range(BITS - 1))

OFFSET_LINE = re.compile(r"^offset mode=(run|cal) code=(\d+) mv=(\S+)\s*$", re.M)
SEARCH_LINE = re.compile(r"^search code=(\d+)\s*$", re.M)
RESIDUAL_LINE = re.compile(r"^residual mv=(\S+)\s*$", re.M)
FAILED_LINE = re.compile(r"^failed_analyses = (\d+)\s*$", re.M)


class MeasureError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text}")
    return value


# operating points

def read_offsets(log):
    """Offsets by (mode, code) from the bench's echo lines; each exactly once."""
    failed = FAILED_LINE.findall(log)
    if len(failed) != 1:
        raise MeasureError("no failed_analyses line")
    if int(failed[0]):
        raise MeasureError(f"{failed[0]} analyses failed")
    offsets = {}
    for mode, code, value in OFFSET_LINE.findall(log):
        key = (mode, int(code))
        if key in offsets:
            raise MeasureError(f"offset {mode} {code} printed twice")
        offsets[key] = number(value, f"offset {mode} {code}")
    return offsets


def read_search(log):
    codes = SEARCH_LINE.findall(log)
    if len(codes) != 1:
        raise MeasureError(f"{len(codes)} search results")
    code = int(codes[0])
    if not 0 <= code < 1 << BITS:
        raise MeasureError(f"search code {code} out of range")
    return code


def read_residual(log):
    values = RESIDUAL_LINE.findall(log)
    if len(values) != 1:
        raise MeasureError(f"{len(values)} residuals")
    return number(values[0], "residual")


def offset(offsets, mode, code):
    try:
        return offsets[mode, code]
    except KeyError:
        raise MeasureError(f"no {mode} offset at code {code}") from None


# w[6] = V(0) - V(64), w[k] = V(64) - V(64 + 2^k)
def bit_weights(offsets):
    centre = offset(offsets, "run", MID_CODE)
    weights = [centre - offset(offsets, "run", MID_CODE + (1 << k)) for k in range(BITS - 1)]
    weights.append(offset(offsets, "run", 0) - centre)
    return tuple(weights)


# h = Vcal(64) - V(64)
def half_shift(offsets):
    return offset(offsets, "cal", MID_CODE) - offset(offsets, "run", MID_CODE)


# columns written by wrdata

def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} has {len(lines)} lines")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path.name}: repeated column names")
    for row in lines[1:]:
        if len(row) != len(names):
            raise MeasureError(f"{path.name}: a row of {len(row)} values under {len(names)} names")
        for name, text in zip(names, row):
            columns[name].append(number(text, f"{path.name} {name}"))
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name}")
    return columns[name]


def crossing(xs, ys, level):
    """x where y first crosses level, linearly interpolated."""
    for k in range(1, len(xs)):
        below, above = ys[k - 1] - level, ys[k] - level
        if below == 0:
            return xs[k - 1]
        if below * above < 0:
            return xs[k - 1] + (xs[k] - xs[k - 1]) * below / (below - above)
    raise MeasureError(f"no crossing of {level:.6g}")


# comparator

def comparator(columns, mid, logic):
    """Gain A and level Vth - mid (mV) from the cal-mode sweep of the servo's target.

    The servo holds out at mid + shift, so each point gives one pair of out
    and input offset; A is the slope of out against the offset around
    out = mid, and level_down's threshold is where cmp crosses dvdd/2.
    """
    out = column(columns, "v(out)")
    seen = [inn - cm for inn, cm in zip(column(columns, "v(inn)"), column(columns, "v(cm)"))]
    cmp = column(columns, "v(cmp)")
    if not out[0] < mid < out[-1]:
        raise MeasureError("the sweep does not pass through mid-supply")
    if not (cmp[0] < logic / 2 < cmp[-1]):
        raise MeasureError("cmp does not rise from low to high along the sweep")
    near = [k for k, value in enumerate(out) if abs(value - mid) <= 0.05]
    if len(near) < 3:
        raise MeasureError("fewer than three sweep points within 50 mV of mid-supply")
    x = [seen[k] for k in near]
    y = [out[k] for k in near]
    xm, ym = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - xm) ** 2 for a in x)
    if spread == 0:
        raise MeasureError("the input offset does not move along the sweep")
    slope = sum((a - xm) * (b - ym) for a, b in zip(x, y)) / spread
    # out rises as in_n falls, so the gain is minus the slope
    gain = -slope
    if gain <= 0:
        raise MeasureError(f"comparator gain {gain:.6g} is not positive")
    level = crossing(out, cmp, logic / 2) - mid
    return gain, level * 1000


# decision noise

def window(frequency, integration):
    """|W(f)|^2 of a mean over the integration time: sinc^2(pi f T)."""
    x = math.pi * frequency * integration
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def decision_noise(columns, integration, lowest):
    """sigma (mV) of the mean input noise over one integration.

    Noise below the lowest frequency (one per search) stays the same through
    every decision of a search, so it acts as offset and is left out.
    """
    frequency = column(columns, "frequency")
    density = column(columns, "inoise_spectrum")
    if any(value < 0 for value in density):
        raise MeasureError("negative input noise density")
    if frequency[0] > lowest or frequency[-1] < 10 / integration:
        raise MeasureError("the noise analysis does not span the decision's band")
    power = 0.0
    for k in range(1, len(frequency)):
        low, high = frequency[k - 1], frequency[k]
        if high <= lowest:
            continue
        low = max(low, lowest)
        left = density[k - 1] ** 2 * window(low, integration)
        right = density[k] ** 2 * window(high, integration)
        power += (left + right) / 2 * (high - low)
    return math.sqrt(power) * 1000


def resistor_noise(log, names):
    """Output noise of each poly resistor named (ngspice totals, V rms)."""
    totals = {}
    for line in log.splitlines():
        match = re.match(r"^onoise_total_(\S+) = (\S+)\s*$", line)
        if match:
            totals[match.group(1)] = number(match.group(2), match.group(1))
    found = {}
    for name in names:
        if name not in totals:
            raise MeasureError(f"no noise total for {name}")
        found[name] = totals[name]
    return found
