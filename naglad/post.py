"""Figures of the benches, computed from the raw files a deck wrote"""
import os
import sys

import numpy as np

from naglad.measure import MeasureError, cutoff, delay_variation_pct, thd_pct, worst
from naglad.raw import read_raw
from naglad.vce import hbt_terminals, worst_vce


def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _vector(data, name):
    wanted = {name.lower(), f"i({name.lower()})", f"v({name.lower()})"}
    for key, value in data.items():
        if key.lower() in wanted:
            return value
    raise MeasureError(f"vector {name} missing; found {sorted(data)}")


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


def ac():
    frequency, response = _response("ac.raw")
    fc = cutoff(frequency, response, reference_hz=1e6)
    _print("fc_mhz", fc / 1e6)
    _print("gain_db", _gain_db(frequency, response, 1e6))
    _print("gd_var_pct", delay_variation_pct(frequency, response, fc))


def boost():
    frequency, flat = _response("boost0.raw")
    boosted_frequency, boosted = _response("boost3.raw")
    if not np.array_equal(frequency, boosted_frequency):
        raise MeasureError("the two boost sweeps differ in frequency")
    fc = cutoff(frequency, flat, reference_hz=1e6)
    _print("fc_mhz", fc / 1e6)
    _print("boost_db", _gain_db(frequency, boosted, fc) - _gain_db(frequency, flat, fc))
    _print("gd_var_boost_pct", delay_variation_pct(frequency, boosted, fc))


def thd():
    data = read_raw(_path("thd.raw"))
    time = np.real(_vector(data, "time"))
    _print("thd_pct", thd_pct(time, np.real(_vector(data, "iout")), 5e6, 4))


def noise():
    frequency, response = _response("noise_ac.raw")
    fc = cutoff(frequency, response, reference_hz=1e6)
    spectrum = read_raw(_path("noise_spectrum.raw"))
    noise_frequency = np.real(_vector(spectrum, "frequency"))
    density = np.real(_vector(spectrum, "onoise_spectrum"))
    band = noise_frequency <= fc * (1 + 1e-6)
    if band.sum() < 3 or noise_frequency[band][-1] < 0.98 * fc:
        raise MeasureError("noise sweep does not reach the cutoff")
    noise_rms = np.sqrt(_integrate(density[band] ** 2, noise_frequency[band]))
    amplitude = float(open(_path("amplitude.txt")).read().split()[0])
    signal_rms = abs(np.interp(np.log(5e6), np.log(frequency), np.abs(response))) * amplitude / np.sqrt(2)
    if noise_rms <= 0 or amplitude <= 0:
        raise MeasureError("noise or signal is not positive")
    _print("fc_mhz", fc / 1e6)
    _print("noise_rms_uv", noise_rms * 1e6)
    _print("dr_db", 20 * np.log10(signal_rms / noise_rms))

    # largest contributors, integrated over the same band
    totals = read_raw(_path("noise_total.raw"))
    parts = {}
    for key, value in totals.items():
        name = key[2:-1] if key[:2].lower() in ("v(", "i(") else key
        if name.lower().startswith("onoise_total_"):
            parts[name[len("onoise_total_"):]] = abs(float(np.real(value[0])))
    if not parts:
        raise MeasureError("no per-device noise in the integrated plot")
    for rank, (key, value) in enumerate(sorted(parts.items(), key=lambda item: -item[1])[:5], 1):
        print(f"contributor {rank}: {key} {value * 1e6:.4g} uV rms at the load")


def vce():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    text = "\n".join(open(os.path.join(directory, name)).read() for name in ("cells.spice", "run.sp"))
    terminals = hbt_terminals(text)
    runs = sorted(name for name in os.listdir(directory) if name.startswith("vce_") and name.endswith(".raw"))
    if not runs:
        raise MeasureError("no vce_*.raw written")
    results = []
    for name in runs:
        value, instance = worst_vce(read_raw(os.path.join(directory, name)), terminals)
        print(f"{name[4:-4]}: {value:.4f} V at {instance}")
        results.append(value)
    print(f"hbt_count = {len(terminals)}")
    _print("vce_max_v", worst(results, "max"))


def main(argv):
    steps = {"ac": ac, "boost": boost, "thd": thd, "noise": noise, "vce": vce}
    if len(argv) != 2 or argv[1] not in steps:
        sys.exit("usage: python3 -m naglad.post {" + "|".join(steps) + "}")
    steps[argv[1]]()


if __name__ == "__main__":
    main(sys.argv)
