"""Power-on detector figures"""
import os
import sys

import numpy as np

from naglad.measure import MeasureError
from naglad.post import FALLBACK_MARKS, _print, _raw, printed_figures, read_log
from naglad.post import _vector as _any_vector

# A live detector draws 50 to 200 uA at full supply. A held line at the
# operating point shows as about a milliampere through the switches.
BIAS_UA = (20.0, 300.0)

# The held lines are read from this supply level on the rising ramp, because
# below it the switches have too little gate drive to matter to the filter.
HELD_FROM_V = 2.0

# a released line sits at least this far below vdd (its load's VSG)
RELEASED_V = 0.5

# a line counts as released once it is this share of the way to its settled level
RELEASE_SHARE = 0.9

LINES = ("vpf", "vpu", "vpk")


def _vector(data, name):
    return np.real(_any_vector(data, name))


def check_log(text):
    """Fail on a fallback operating point or a dead detector; return the bias current in uA."""
    lowered = text.lower()
    for mark in FALLBACK_MARKS:
        if mark in lowered:
            raise MeasureError(f"the run log says '{mark}': the operating point is not the circuit's own")
    bias = printed_figures(text, "bias_ua")
    if len(bias) != 1:
        raise MeasureError(f"the deck printed {len(bias)} bias_ua values, not one")
    if not BIAS_UA[0] <= bias[0] <= BIAS_UA[1]:
        raise MeasureError(f"supply current {bias[0]:.4g} uA at the operating point is outside {BIAS_UA}")
    return bias[0]


def check_released(data):
    """Fail when the operating point holds any line."""
    supply = _vector(data, "vdd")[0]
    for line in LINES:
        drop = supply - _vector(data, line)[0]
        if drop < RELEASED_V:
            raise MeasureError(f"{line} sits {1e3 * drop:.4g} mV below vdd at the operating point: it is held")


def _crossing(time, values, index):
    """Time at which values crosses zero between index - 1 and index."""
    before, after = values[index - 1], values[index]
    return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)


def first_crossing(time, values, start, rising):
    """Index and time of the first sign change of values at or after start."""
    sign = values > 0 if rising else values < 0
    found = np.nonzero(sign[start:])[0]
    if found.size == 0:
        return None, None
    index = start + found[0]
    if index == 0:
        return index, time[0]
    return index, _crossing(time, values, index)


def ramp_figures(data):
    """Release and re-hold levels, release times, hold drop and supply current of one ramp run."""
    time = _vector(data, "time")
    supply = _vector(data, "vdd")
    hold = _vector(data, "xpor.hold")
    # hold swings from the cascode level cref (released) to vdd (holding)
    threshold = (supply + _vector(data, "xpor.cref")) / 2
    current = _vector(data, "vpor")
    if time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasureError("the transient is too short or its time does not rise")
    lines = {line: _vector(data, line) for line in LINES}
    for values in [supply, hold, current, *lines.values()]:
        if not np.all(np.isfinite(values)):
            raise MeasureError("the transient holds NaN or infinity")

    # split the run at the full-supply plateau
    top = np.nonzero(supply >= supply.max() - 1e-3)[0]
    plateau_start, plateau_end = top[0], top[-1]
    if plateau_end == time.size - 1:
        raise MeasureError("the supply never falls after its plateau")

    # the detector must hold the lines once the switches have gate drive
    above = np.nonzero(supply[:plateau_start + 1] >= HELD_FROM_V)[0]
    if above.size == 0:
        raise MeasureError(f"the supply never reaches {HELD_FROM_V} V")
    start = above[0]
    if hold[start] < threshold[start]:
        raise MeasureError(f"the detector does not hold at {supply[start]:.3g} V on the rising supply")

    # release: hold falls through its middle level on the rising ramp
    index, flip = first_crossing(time, hold - threshold, start, rising=False)
    if index is None or index > plateau_end:
        raise MeasureError("the detector never releases at full supply")
    figures = {"release_v": float(np.interp(flip, time, supply))}
    held = slice(start, index)
    figures["hold_drop_mv"] = 1e3 * max(float(np.max(supply[held] - values[held])) for values in lines.values())

    # release time: each line within RELEASE_SHARE of its settled VSG
    for line, values in lines.items():
        settled = supply[plateau_end] - values[plateau_end]
        if settled < RELEASED_V:
            raise MeasureError(f"{line} is still held at the end of the plateau")
        free, moment = first_crossing(time, supply - values - RELEASE_SHARE * settled, index, rising=True)
        if free is None or free > plateau_end:
            raise MeasureError(f"{line} does not release within the plateau")
        figures[f"release_{line}_us"] = 1e6 * (moment - flip)

    # supply current over the second half of the plateau
    middle = time[plateau_start] + 0.5 * (time[plateau_end] - time[plateau_start])
    window = (time >= middle) & (time <= time[plateau_end])
    if window.sum() < 2:
        raise MeasureError("too few points on the plateau")
    figures["supply_ua"] = 1e6 * float(np.mean(current[window]))
    if not BIAS_UA[0] <= figures["supply_ua"] <= BIAS_UA[1]:
        raise MeasureError(f"supply current {figures['supply_ua']:.4g} uA on the plateau is outside {BIAS_UA}")

    # re-hold: hold rises through its middle level on the falling ramp
    index, rise = first_crossing(time, hold - threshold, plateau_end, rising=True)
    if index is None:
        raise MeasureError(f"the detector never holds again down to {supply[-1]:.3g} V")
    figures["rehold_v"] = float(np.interp(rise, time, supply))
    return figures


def main():
    print(f"post por in {os.environ.get('SIGNOFF_DIR', '.')}")
    try:
        bias = check_log(read_log())
        print(f"operating point at full supply: {bias:.4g} uA")
        check_released(_raw("por_op.raw"))
        figures = ramp_figures(_raw("por.raw"))
    except MeasureError as error:
        sys.exit(f"por: {error}")
    for name, value in figures.items():
        _print(name, value)


if __name__ == "__main__":
    main()
