"""Figures of the benches, computed from the raw files a deck wrote"""
import os
import re
import sys

import numpy as np

from naglad.measure import (MeasureError, cutoff, delay_variation_pct, loop_gain, phase_margin,
                            thd_pct, worst)
from naglad.raw import read_raw
from naglad.vce import hbt_terminals, worst_vce

# Live-circuit windows over every corner: I_in0 is PTAT, 330 uA at 27 C, and
# the reference current 15.6 uA; both move about +-10 % with the resistor corner.
IN0_UA = (200.0, 600.0)
IREF_UA = (8.0, 30.0)

# noise band start, stated here and in the noise deck
NOISE_START_HZ = 1e3

# step deck: 80 uA input step with its edge from 10 ns to 11 ns. The run
# starts at the operating point, so the level before the edge needs no settling.
STEP_INPUT_UA = 80.0
STEP_EDGE_S = 10e-9
STEP_BEFORE_S = (0.0, 10e-9)
STEP_SETTLED_S = (140e-9, 170e-9)

# The filter does not invert, so the output step must rise with the input. Its
# settled size is the gain near DC, held to the gain row's +-1 dB at 1 MHz
# because the input coupling (20 kohm, 100 nF) droops far less than that in 200 ns.
STEP_GAIN_DB = (-1.0, 1.0)

# thd deck: the last two periods of a 0.6 us run. The tone starts at zero
# phase at the operating point, and 0.2 us of settling leaves the THD within
# 0.1 % of a 2 us run's at tt, slow and fast.
THD_PERIODS = 2

FALLBACK_MARKS = ("transient op started", "transient op finished", "dc solution failed",
                  "simulation(s) aborted", "timestep too small")


def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _vector(data, name):
    wanted = {name.lower(), f"i({name.lower()})", f"v({name.lower()})"}
    for key, value in data.items():
        if key.lower() in wanted:
            return value
    raise MeasureError(f"vector {name} missing; found {sorted(data)[:20]}")


def _raw(name):
    path = _path(name)
    if not os.path.exists(path):
        raise MeasureError(f"{path} missing")
    return read_raw(path)


def _response(name):
    data = read_raw(_path(name))
    return np.real(_vector(data, "frequency")), _vector(data, "h")


def _gain_db(frequency, response, at_hz):
    gain = 20 * np.log10(np.abs(response))
    return float(np.interp(np.log(at_hz), np.log(frequency), gain))


def _integrate(values, points):
    integrate = getattr(np, "trapezoid", None) or getattr(np, "trapz")
    return integrate(values, points)


def _print(name, value):
    print(f"{name} = {value:.6g}")


def printed_figures(text, name):
    """Every value the deck printed as 'name = number', in order."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
    return [float(value) for value in pattern.findall(text)]


def check_run(text):
    """Fail on a run whose operating point is not the circuit's own or whose bias is dead.

    Returns the first I_in0 the deck printed, in uA.
    """
    lowered = text.lower()
    for mark in FALLBACK_MARKS:
        if mark in lowered:
            raise MeasureError(f"the run log says '{mark}': the operating point is not the circuit's own")
    in0 = printed_figures(text, "in0_ua")
    reference = printed_figures(text, "iref_ua")
    if not in0 or not reference:
        raise MeasureError("the deck printed no in0_ua or iref_ua bias probe")
    for value in in0:
        if not IN0_UA[0] <= value <= IN0_UA[1]:
            raise MeasureError(f"I_in0 = {value:.4g} uA is outside {IN0_UA}: the circuit is dead")
    for value in reference:
        if not IREF_UA[0] <= value <= IREF_UA[1]:
            raise MeasureError(f"reference current {value:.4g} uA is outside {IREF_UA}: the circuit is dead")
    return in0[0]


def read_log():
    """The run's ngspice log; a missing log fails."""
    path = _path("run.log")
    if not os.path.exists(path):
        raise MeasureError(f"{path} missing")
    return open(path, errors="replace").read()


def _checked_log():
    return check_run(read_log())


def ac():
    _checked_log()
    data = read_raw(_path("ac.raw"))
    frequency = np.real(_vector(data, "frequency"))
    response = _vector(data, "h")
    fc = cutoff(frequency, response, reference_hz=1e6)
    _print("fc_mhz", fc / 1e6)
    _print("gain_db", _gain_db(frequency, response, 1e6))

    # delay from the current that enters iin, so the coupling capacitor stays out
    _print("gd_var_pct", delay_variation_pct(frequency, _vector(data, "hin"), fc))


def boost():
    _checked_log()
    frequency, flat = _response("boost0.raw")
    boosted_frequency, boosted = _response("boost3.raw")
    if not np.array_equal(frequency, boosted_frequency):
        raise MeasureError("the two boost sweeps differ in frequency")
    fc = cutoff(frequency, flat, reference_hz=1e6)
    _print("fc_mhz", fc / 1e6)
    _print("boost_db", _gain_db(frequency, boosted, fc) - _gain_db(frequency, flat, fc))
    _print("gd_var_boost_pct", delay_variation_pct(frequency, boosted, fc))


def fundamental_ua(time, signal, fundamental_hz, periods):
    """Peak amplitude of the fundamental over the last whole periods, in uA."""
    span = periods / fundamental_hz
    uniform = np.linspace(time[-1] - span, time[-1], 256 * periods, endpoint=False)
    values = np.interp(uniform, time, signal)
    phase = 2 * np.pi * fundamental_hz * uniform
    return 1e6 * 2 * abs(np.mean(values * np.exp(-1j * phase)))


def thd():
    in0 = _checked_log()
    data = read_raw(_path("thd.raw"))
    time = np.real(_vector(data, "time"))
    signal = np.real(_vector(data, "iout"))
    # the output is 0 dB from the input tone of 0.5 I_in0, so a dead path shows here
    amplitude = fundamental_ua(time, signal, 5e6, THD_PERIODS)
    _print("fundamental_ua", amplitude)
    if not 0.25 * in0 <= amplitude <= 1.0 * in0:
        raise MeasureError(f"fundamental {amplitude:.4g} uA is out of range for I_in0 = {in0:.4g} uA")
    _print("in0_ua", in0)
    _print("thd_pct", thd_pct(time, signal, 5e6, THD_PERIODS))


def device_of(name):
    """Device instance that a noise source belongs to.

    ngspice names the parts of one device with a suffix after its instance
    path (an HBT's rb, ic and ib, a resistor's thermal and flicker parts), and
    the subcircuit devices of the kit add one more level (q., n., r.).
    """
    name = name.lower()
    if name.startswith("onoise_total_"):
        name = name[len("onoise_total_"):]
    name = re.sub(r"^(q|n|m|r|d|c)\.", "", name)
    parts = name.split(".")
    # drop the model's own leaf (qnpn13g2, nsg13_hv_nmos, nr1) and any part suffix
    while parts and re.fullmatch(r"(q|n)?(npn13g2\w*|sg13_\w+|nr\d|r\d)|(_\w+)", parts[-1]):
        parts.pop()
    return ".".join(parts)


def noise():
    in0 = _checked_log()
    frequency, response = _response("noise_ac.raw")
    fc = cutoff(frequency, response, reference_hz=1e6)
    spectrum = read_raw(_path("noise_spectrum.raw"))
    noise_frequency = np.real(_vector(spectrum, "frequency"))
    density = np.real(_vector(spectrum, "onoise_spectrum"))
    if noise_frequency[0] > NOISE_START_HZ * 1.001:
        raise MeasureError(f"noise sweep starts at {noise_frequency[0]:.4g} Hz, above {NOISE_START_HZ:.4g} Hz")
    if noise_frequency[-1] < fc:
        raise MeasureError("noise sweep does not reach the cutoff")
    band = noise_frequency < fc
    if band.sum() < 3:
        raise MeasureError("fewer than three noise points below the cutoff")
    edge = np.interp(np.log(fc), np.log(noise_frequency), density ** 2)
    points = np.append(noise_frequency[band], fc)
    noise_rms = np.sqrt(_integrate(np.append(density[band] ** 2, edge), points))
    amplitude = 0.5 * in0 * 1e-6
    signal_rms = abs(np.interp(np.log(5e6), np.log(frequency), np.abs(response))) * amplitude / np.sqrt(2)
    if noise_rms <= 0 or amplitude <= 0:
        raise MeasureError("noise or signal is not positive")
    _print("fc_mhz", fc / 1e6)
    _print("noise_rms_na", noise_rms * 1e9)
    _print("dr_db", 20 * np.log10(signal_rms / noise_rms))

    # largest contributors, each device once, integrated over the whole sweep
    totals = read_raw(_path("noise_total.raw"))
    devices = {}
    for key, value in totals.items():
        name = key[2:-1] if key[:2].lower() in ("v(", "i(") else key
        if not name.lower().startswith("onoise_total_"):
            continue
        power = abs(float(np.real(value[0]))) ** 2
        devices[device_of(name)] = devices.get(device_of(name), 0.0) + power
    if not devices:
        raise MeasureError("no per-device noise in the integrated plot")
    total = sum(devices.values())
    for rank, (key, value) in enumerate(sorted(devices.items(), key=lambda item: -item[1])[:5], 1):
        print(f"contributor {rank}: {key} {100 * value / total:.1f} % of the output noise power")


def _vce_runs(expected):
    """Largest VCE over the deck's vce_*.raw runs, which must be those expected."""
    _checked_log()
    directory = os.environ.get("SIGNOFF_DIR", ".")
    text = "\n".join(open(os.path.join(directory, name)).read() for name in ("cells.spice", "run.sp"))
    terminals = hbt_terminals(text)
    runs = sorted(name for name in os.listdir(directory) if name.startswith("vce_") and name.endswith(".raw"))
    missing = set(expected) - set(runs)
    if missing:
        raise MeasureError(f"vce runs missing: {sorted(missing)}")
    results = []
    for name in runs:
        value, instance = worst_vce(read_raw(os.path.join(directory, name)), terminals)
        print(f"{name[4:-4]}: {value:.4f} V at {instance}")
        results.append(value)
    print(f"hbt_count = {len(terminals)}")
    _print("vce_max_v", worst(results, "max"))


def vce():
    _vce_runs({"vce_code0_boost0.raw", "vce_code0_boost3.raw", "vce_code15_boost0.raw",
               "vce_code15_boost3.raw", "vce_code0_square.raw", "vce_code8_tone.raw"})


def vce_square():
    _vce_runs({"vce_square.raw"})


def check():
    """Only the run checks, for decks that print their own figure."""
    in0 = _checked_log()
    print(f"operating point checked, I_in0 {in0:.4g} uA")


def window_mean(time, values, start, stop):
    """Time average of a transient over [start, stop], as ngspice's meas avg."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the transient ({time[0]:.4g} s to {time[-1]:.4g} s) does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(_integrate(np.interp(points, time, values), points) / (stop - start))


def step():
    _checked_log()
    data = _raw("step.raw")
    time = np.real(_vector(data, "time"))
    output = np.real(_vector(data, "iout"))

    # reject a garbled transient
    if time.size < 16 or time.size != output.size:
        raise MeasureError("step transient too short or lengths differ")
    if not np.all(np.isfinite(output)):
        raise MeasureError("step output holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")

    # average the levels before and after the edge
    before = window_mean(time, output, *STEP_BEFORE_S)
    after = window_mean(time, output, *STEP_SETTLED_S)
    step_ua = 1e6 * (after - before)
    print(f"output {1e6 * before:.4g} uA before the step, {1e6 * after:.4g} uA settled")

    # check the sign and size against the input step
    if step_ua <= 0:
        raise MeasureError(f"the output steps by {step_ua:.4g} uA on a rising input: the signal path is inverted")
    low, high = (STEP_INPUT_UA * 10 ** (limit / 20) for limit in STEP_GAIN_DB)
    if not low <= step_ua <= high:
        raise MeasureError(f"the output steps by {step_ua:.4g} uA, outside {low:.4g} to {high:.4g} uA "
                           f"for the {STEP_INPUT_UA:.4g} uA input step")

    # take the overshoot at the highest point after the edge
    span = (time >= STEP_EDGE_S) & (time <= STEP_SETTLED_S[1])
    if span.sum() < 8:
        raise MeasureError("too few time points after the edge")
    peak = float(output[span].max())
    _print("step_ua", step_ua)
    _print("overshoot_pct", 100 * (peak - after) / (after - before))


def _loop_margins(loops):
    _checked_log()
    for loop, figure in loops:
        voltage = read_raw(_path(f"loop_{loop}_v.raw"))
        current = read_raw(_path(f"loop_{loop}_i.raw"))
        frequency = np.real(_vector(voltage, "frequency"))
        if not np.array_equal(frequency, np.real(_vector(current, "frequency"))):
            raise MeasureError(f"the two {loop} loop runs differ in frequency")
        gain = loop_gain(_vector(voltage, "va"), _vector(voltage, "vb"), _vector(current, "ib"))
        margin, crossover = phase_margin(frequency, gain)
        print(f"{loop} loop: crossover {crossover / 1e6:.4g} MHz, DC loop gain {20 * np.log10(abs(gain[0])):.3g} dB")
        _print(figure, margin)


def loops():
    _loop_margins((("ref", "ref_pm_deg"), ("in", "in_pm_deg"), ("ve", "ve_pm_deg"), ("ep", "ep_pm_deg")))


def cell_loops():
    _loop_margins((("ecell", "ecell_pm_deg"), ("tap", "tap_pm_deg")))


def run_step(module, steps, argv):
    """Run the bench script argv[1] of steps, as python3 -m module."""
    if len(argv) != 2 or argv[1] not in steps:
        sys.exit(f"usage: python3 -m {module} {{" + "|".join(steps) + "}")
    print(f"post {argv[1]} in {os.environ.get('SIGNOFF_DIR', '.')}")
    steps[argv[1]]()


def main(argv):
    run_step("naglad.post", {"ac": ac, "boost": boost, "thd": thd, "noise": noise, "vce": vce, "vce_square": vce_square, "check": check,
                             "step": step, "loops": loops, "cell_loops": cell_loops}, argv)


if __name__ == "__main__":
    main(sys.argv)
