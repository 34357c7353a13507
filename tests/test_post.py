"""Tests of the bench scripts on raw files with known answers"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from naglad import post
from conftest import figures, write_raw
from naglad.measure import MeasureError, cutoff, delay_variation_pct, loop_gain, phase_margin, thd_pct
from naglad.raw import read_raw

GOOD_LOG = "in0_ua = 330.1\niref_ua = 15.6\n"


def seventh_order(fc_hz, frequency):
    """Bessel-type seventh-order lowpass, normalised to its -3 dB point."""
    numerator, denominator = signal.bessel(7, 2 * np.pi * fc_hz, analog=True, norm="mag")
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * frequency)
    return response


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(GOOD_LOG)
    return tmp_path


# measurements

def test_seventh_order_cutoff_past_minus_180_degrees():
    print("seventh-order response, phase wraps well before cutoff")
    frequency = np.logspace(6, 9, 601)
    response = seventh_order(80e6, frequency)
    assert np.degrees(np.unwrap(np.angle(response)))[-1] < -360
    assert cutoff(frequency, response, reference_hz=1e6) == pytest.approx(80e6, rel=0.003)
    assert cutoff(frequency, seventh_order(160e6, frequency), reference_hz=1e6) == pytest.approx(160e6, rel=0.003)


def test_seventh_order_delay_variation():
    print("a Bessel filter's delay is flat to within a few percent up to cutoff")
    frequency = np.logspace(6, 9, 601)
    response = seventh_order(80e6, frequency)
    variation = delay_variation_pct(frequency, response, 80e6)
    assert variation < 0.5
    # a flipped phase gives a negative delay and must fail
    with pytest.raises(MeasureError):
        delay_variation_pct(frequency, np.conj(response), 80e6)
    # reading past the cutoff must give more variation
    assert delay_variation_pct(frequency, response, 160e6) > variation + 5


def test_boosted_response_with_ripple_above_reference():
    print("a boosted response rises above its 1 MHz value before it falls")
    frequency = np.logspace(6, 9, 601)
    s = 2j * np.pi * frequency / (2 * np.pi * 80e6)
    response = seventh_order(80e6, frequency) * (1 - 1.0 * s ** 2)
    peak = 20 * np.log10(np.abs(response)).max() - 20 * np.log10(abs(response[0]))
    assert peak > 3
    fine = np.logspace(6, 9, 300001)
    fine_response = seventh_order(80e6, fine) * (1 - (1j * fine / 80e6) ** 2)
    expected = fine[np.nonzero(20 * np.log10(np.abs(fine_response / fine_response[0])) < -3.0103)[0][0]]
    assert cutoff(frequency, response, reference_hz=1e6) == pytest.approx(expected, rel=0.002)


def test_thd_on_variable_step_transient_with_startup():
    print("variable time steps and a start-up before the window")
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2e-9, 2.5e-9, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 1.0e-6]
    tone = np.sin(2 * np.pi * 5e6 * time) + 0.01 * np.sin(2 * np.pi * 10e6 * time)
    startup = 3 * np.exp(-time / 20e-9)
    assert thd_pct(time, tone + startup, 5e6, 4) == pytest.approx(1.0, abs=0.02)
    assert thd_pct(time, np.sin(2 * np.pi * 5e6 * time), 5e6, 4) < 0.01
    # a doubled fundamental misses the real harmonic
    assert abs(thd_pct(time, tone, 10e6, 4) - 1.0) > 0.5


def test_loop_gain_of_known_loop():
    print("a single-pole amplifier with 100 ohm output into a 1 kohm load, feedback 0.5")
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    gain = 1000 / (1 + s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 1e9))
    output, load, feedback = 100.0, 1e3, 0.5
    # the loop: b drives the amplifier through the feedback, a is the amplifier's output
    amplifier = gain * feedback
    z = output / load
    probe_b = 1 / (1 + amplifier + z)
    probe_a = probe_b - 1
    current_v = output / (1 + amplifier + z)
    probe_current = 1 - current_v / load
    expected = amplifier / (1 + z)
    measured = loop_gain(probe_a, probe_b, probe_current)
    assert np.allclose(measured, expected, rtol=1e-9)
    margin, crossover = phase_margin(frequency, measured)
    exact_margin, exact_crossover = phase_margin(frequency, expected)
    assert margin == pytest.approx(exact_margin, abs=0.01)
    assert 20 < margin < 90
    # a flipped probe reads a positive-feedback loop and must fail
    with pytest.raises(MeasureError):
        phase_margin(frequency, -measured)


# bench scripts

def test_check_run_passes_live_circuit(run_dir, capsys):
    post.check()
    assert "330.1" in capsys.readouterr().out


@pytest.mark.parametrize("log", [
    "in0_ua = 0.0038\niref_ua = 15.6\n",
    "in0_ua = 330\niref_ua = 0.001\n",
    "Note: Transient op started\nin0_ua = 330\niref_ua = 15.6\n",
    "iref_ua = 15.6\n",
    "",
])
def test_check_run_fails_dead_circuit(run_dir, log):
    (run_dir / "run.log").write_text(log)
    with pytest.raises(MeasureError):
        post.check()


def test_check_run_needs_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.check()


def test_ac_script(run_dir, capsys):
    frequency = np.logspace(3, 9, 1201)
    response = 0.5 * seventh_order(80e6, frequency)
    # the source's coupling highpass (20 kohm, 100 nF) is in h, not in hin
    coupling = 2e-3j * 2 * np.pi * frequency / (1 + 2e-3j * 2 * np.pi * frequency)
    write_raw(run_dir / "ac.raw", {"frequency": frequency, "h": response * coupling, "hin": response})
    post.ac()
    found = figures(capsys)
    assert found["fc_mhz"] == pytest.approx(80, rel=0.003)
    assert found["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert found["gd_var_pct"] == pytest.approx(delay_variation_pct(frequency, response, 80e6), rel=1e-3)
    assert found["gd_var_pct"] < 1


def test_ac_script_needs_the_input_current_transfer(run_dir):
    frequency = np.logspace(3, 9, 1201)
    write_raw(run_dir / "ac.raw", {"frequency": frequency, "h": seventh_order(80e6, frequency)})
    with pytest.raises(MeasureError):
        post.ac()


def test_ac_script_fails_on_truncated_raw(run_dir):
    frequency = np.logspace(6, 9, 601)
    write_raw(run_dir / "ac.raw", {"frequency": frequency, "h": seventh_order(80e6, frequency),
                                   "hin": seventh_order(80e6, frequency)})
    data = (run_dir / "ac.raw").read_bytes()
    (run_dir / "ac.raw").write_bytes(data[:-1000])
    with pytest.raises(Exception):
        post.ac()


def test_boost_script(run_dir, capsys):
    frequency = np.logspace(6, 9, 601)
    flat = seventh_order(80e6, frequency)
    s = 1j * frequency / 80e6
    write_raw(run_dir / "boost0.raw", {"frequency": frequency, "h": flat})
    write_raw(run_dir / "boost3.raw", {"frequency": frequency, "h": flat * (1 - s ** 2)})
    post.boost()
    found = figures(capsys)
    assert found["boost_db"] == pytest.approx(6.02, abs=0.05)
    assert found["fc_mhz"] == pytest.approx(80, rel=0.003)


def test_boost_script_catches_swapped_runs(run_dir, capsys):
    frequency = np.logspace(6, 9, 601)
    flat = seventh_order(80e6, frequency)
    s = 1j * frequency / 80e6
    write_raw(run_dir / "boost3.raw", {"frequency": frequency, "h": flat})
    write_raw(run_dir / "boost0.raw", {"frequency": frequency, "h": flat * (1 - s ** 2)})
    post.boost()
    assert figures(capsys)["boost_db"] < 0


def test_thd_script(run_dir, capsys):
    time = np.linspace(0, 0.6e-6, 2401)
    iout = 330e-6 + 165e-6 * np.sin(2 * np.pi * 5e6 * time) + 1.65e-6 * np.sin(2 * np.pi * 15e6 * time)
    write_raw(run_dir / "thd.raw", {"time": time, "iout": iout}, complex_data=False)
    post.thd()
    found = figures(capsys)
    assert found["thd_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["fundamental_ua"] == pytest.approx(165, rel=0.01)


def test_thd_script_fails_on_dead_output(run_dir):
    time = np.linspace(0, 0.6e-6, 2401)
    iout = 330e-6 + 1e-9 * np.sin(2 * np.pi * 5e6 * time)
    write_raw(run_dir / "thd.raw", {"time": time, "iout": iout}, complex_data=False)
    with pytest.raises(MeasureError):
        post.thd()


def test_noise_script(run_dir, capsys):
    frequency = np.logspace(6, 9, 601)
    response = seventh_order(80e6, frequency)
    write_raw(run_dir / "noise_ac.raw", {"frequency": frequency, "h": response})
    noise_frequency = np.logspace(3, np.log10(88e6), 200)
    density = np.full(noise_frequency.size, 10e-12)
    write_raw(run_dir / "noise_spectrum.raw", {"frequency": noise_frequency, "onoise_spectrum": density},
              complex_data=False)
    write_raw(run_dir / "noise_total.raw", {
        "onoise_total_q.xdut.xcore.xlad.xs1.xqe1.qnpn13g2_rb": [3e-9],
        "onoise_total_q.xdut.xcore.xlad.xs1.xqe1.qnpn13g2_ic": [4e-9],
        "onoise_total_n.xdut.xcore.xbias.xfol.nsg13_hv_nmos": [1e-9],
    }, complex_data=False)
    post.noise()
    out = capsys.readouterr().out
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    noise_rms = 10e-12 * np.sqrt(80e6 - 1e3)
    signal_rms = 0.5 * 330.1e-6 * abs(np.interp(np.log(5e6), np.log(frequency), np.abs(response))) / np.sqrt(2)
    assert found["dr_db"] == pytest.approx(20 * np.log10(signal_rms / noise_rms), abs=0.05)
    # the HBT's two parts are one device, 25 of 26 parts of the power
    assert "contributor 1: xdut.xcore.xlad.xs1.xqe1 96.2 %" in out


def test_noise_script_needs_band_start(run_dir):
    frequency = np.logspace(6, 9, 601)
    write_raw(run_dir / "noise_ac.raw", {"frequency": frequency, "h": seventh_order(80e6, frequency)})
    noise_frequency = np.logspace(4, np.log10(80e6), 200)
    write_raw(run_dir / "noise_spectrum.raw", {"frequency": noise_frequency,
                                               "onoise_spectrum": np.full(200, 1e-11)}, complex_data=False)
    with pytest.raises(MeasureError):
        post.noise()


def test_device_of_groups_parts():
    assert post.device_of("onoise_total_q.xdut.xq1.qnpn13g2_rb") == "xdut.xq1"
    assert post.device_of("onoise_total_q.xdut.xq1.qnpn13g2_ic") == "xdut.xq1"
    assert post.device_of("onoise_total_n.xdut.xm.nsg13_hv_nmos") == "xdut.xm"


def test_loops_script(run_dir, capsys):
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    for loop, pole in (("ref", 1e3), ("in", 1e5), ("ve", 1e5), ("ep", 1e6)):
        amplifier = 1000 / (1 + s / (2 * np.pi * pole)) / (1 + s / (2 * np.pi * 1000 * pole))
        z = 0.1
        probe_b = 1 / (1 + amplifier + z)
        probe_current = 1 - z / (1 + amplifier + z)
        write_raw(run_dir / f"loop_{loop}_v.raw", {"frequency": frequency, "va": probe_b - 1, "vb": probe_b})
        write_raw(run_dir / f"loop_{loop}_i.raw", {"frequency": frequency, "ib": probe_current})
    post.loops()
    found = figures(capsys)
    fine = np.logspace(3, 10, 70001)
    s = 2j * np.pi * fine
    exact, _ = phase_margin(fine, 1000 / (1 + s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 1e9)) / 1.1)
    for name in ("ref_pm_deg", "in_pm_deg", "ve_pm_deg", "ep_pm_deg"):
        assert found[name] == pytest.approx(exact, abs=0.2)


def test_cell_loops_script(run_dir, capsys):
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    exact = {}
    for loop, pole, spread in (("ecell", 1e5, 1000), ("tap", 3e5, 100)):
        amplifier = 1000 / (1 + s / (2 * np.pi * pole)) / (1 + s / (2 * np.pi * spread * pole))
        z = 0.1
        probe_b = 1 / (1 + amplifier + z)
        probe_current = 1 - z / (1 + amplifier + z)
        write_raw(run_dir / f"loop_{loop}_v.raw", {"frequency": frequency, "va": probe_b - 1, "vb": probe_b})
        write_raw(run_dir / f"loop_{loop}_i.raw", {"frequency": frequency, "ib": probe_current})
        exact[loop], _ = phase_margin(frequency, amplifier / (1 + z))
    post.cell_loops()
    found = figures(capsys)
    assert found["ecell_pm_deg"] == pytest.approx(exact["ecell"], abs=0.01)
    assert found["tap_pm_deg"] == pytest.approx(exact["tap"], abs=0.01)
    # the two loops' files swapped give the other loop's margin
    for suffix in ("v", "i"):
        ecell, tap = (run_dir / f"loop_{name}_{suffix}.raw" for name in ("ecell", "tap"))
        ecell_text, tap_text = ecell.read_bytes(), tap.read_bytes()
        ecell.write_bytes(tap_text)
        tap.write_bytes(ecell_text)
    post.cell_loops()
    found = figures(capsys)
    assert found["ecell_pm_deg"] == pytest.approx(exact["tap"], abs=0.01)
    assert abs(exact["ecell"] - exact["tap"]) > 5


def test_raw_reader_round_trip(tmp_path):
    frequency = np.logspace(6, 9, 11)
    write_raw(tmp_path / "x.raw", {"frequency": frequency, "h": 1 / (1 + 1j * frequency / 1e7)})
    data = read_raw(tmp_path / "x.raw")
    assert np.allclose(np.real(data["frequency"]), frequency)


# picked figures and missing runs

@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Warning: Dc solution failed",
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 4.1e-08, timestep = 1.25e-20: trouble with node \"xdut.x5\"",
])
def test_check_run_fails_on_each_fallback_mark(run_dir, line):
    print(f"a live bias with '{line[:40]}' in the log")
    (run_dir / "run.log").write_text(f"{line}\n{GOOD_LOG}")
    with pytest.raises(MeasureError):
        post.check()


def test_noise_script_reads_signal_at_the_tone(run_dir, capsys):
    print("a response 6 dB higher at 10 MHz than at the 5 MHz tone")
    frequency = np.logspace(6, 9, 601)
    response = seventh_order(80e6, frequency) * np.where(frequency < 7e6, 1.0, 2.0)
    write_raw(run_dir / "noise_ac.raw", {"frequency": frequency, "h": response})
    noise_frequency = np.logspace(3, np.log10(300e6), 300)
    write_raw(run_dir / "noise_spectrum.raw", {"frequency": noise_frequency,
                                               "onoise_spectrum": np.full(noise_frequency.size, 10e-12)},
              complex_data=False)
    write_raw(run_dir / "noise_total.raw", {"onoise_total_q.xdut.xq1.qnpn13g2_ic": [1e-9]}, complex_data=False)
    post.noise()
    found = figures(capsys)
    noise_rms = 10e-12 * np.sqrt(1e6 * found["fc_mhz"] - 1e3)
    tone = abs(np.interp(np.log(5e6), np.log(frequency), np.abs(response)))
    assert tone == pytest.approx(abs(seventh_order(80e6, np.array([5e6]))[0]), rel=1e-3)
    expected = 20 * np.log10(0.5 * 330.1e-6 * tone / np.sqrt(2) / noise_rms)
    assert found["dr_db"] == pytest.approx(expected, abs=0.05)


def write_loop(run_dir, loop, pole, spread):
    """Two runs of a two-pole loop; returns its exact return ratio."""
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    amplifier = 1000 / (1 + s / (2 * np.pi * pole)) / (1 + s / (2 * np.pi * spread * pole))
    z = 0.1
    probe_b = 1 / (1 + amplifier + z)
    probe_current = 1 - z / (1 + amplifier + z)
    write_raw(run_dir / f"loop_{loop}_v.raw", {"frequency": frequency, "va": probe_b - 1, "vb": probe_b})
    write_raw(run_dir / f"loop_{loop}_i.raw", {"frequency": frequency, "ib": probe_current})
    return frequency, amplifier / (1 + z)


def test_loops_script_reads_each_loop_from_its_own_files(run_dir, capsys):
    print("reference, input, emitter and expander loops with four different margins")
    exact = {}
    for loop, pole, spread in (("ref", 1e3, 1000), ("in", 1e5, 300), ("ve", 1e5, 30), ("ep", 1e6, 100)):
        frequency, gain = write_loop(run_dir, loop, pole, spread)
        exact[loop], _ = phase_margin(frequency, gain)
    margins = sorted(exact.values())
    assert all(upper - lower > 5 for lower, upper in zip(margins, margins[1:]))
    post.loops()
    found = figures(capsys)
    for loop in ("ref", "in", "ve", "ep"):
        assert found[f"{loop}_pm_deg"] == pytest.approx(exact[loop], abs=0.01)


VCE_NETLIST = """
.subckt inner c b e vss
xq c b mid vss npn13G2 Nx=8
rmid mid e 10
.ends inner
"""
VCE_TOP = "xtop n1 n2 0 0 inner\nxq3 n1 n2 0 0 npn13G2 Nx=1\n"
VCE_RUNS = ("vce_code0_boost0.raw", "vce_code0_boost3.raw", "vce_code0_square.raw",
            "vce_code15_boost0.raw", "vce_code15_boost3.raw", "vce_code8_tone.raw")


def write_vce_runs(run_dir, peaks):
    """One run per name, its largest VCE (on xq3) given by peaks."""
    (run_dir / "cells.spice").write_text(VCE_NETLIST)
    (run_dir / "run.sp").write_text(VCE_TOP)
    for name, peak in peaks.items():
        write_raw(run_dir / name, {"time": [0.0, 1e-9, 2e-9], "v(n1)": [0.8, peak, 0.9],
                                   "v(xtop.mid)": [0.2, 0.3, 0.2]}, complex_data=False)


@pytest.mark.parametrize("largest", [VCE_RUNS[0], VCE_RUNS[-1]])
def test_vce_script_takes_the_largest_run(run_dir, capsys, largest):
    print(f"six vce runs, the largest in {largest}")
    peaks = {name: 1.0 + 0.01 * index for index, name in enumerate(VCE_RUNS)}
    peaks[largest] = 1.45
    write_vce_runs(run_dir, peaks)
    post.vce()
    found = figures(capsys)
    assert found["vce_max_v"] == pytest.approx(1.45)
    assert found["hbt_count"] == 2


@pytest.mark.parametrize("missing", VCE_RUNS)
def test_vce_script_fails_on_a_missing_run(run_dir, missing):
    print(f"vce runs without {missing}")
    write_vce_runs(run_dir, {name: 1.2 for name in VCE_RUNS if name != missing})
    with pytest.raises(MeasureError):
        post.vce()


def test_vce_square_script_reads_its_one_run(run_dir, capsys):
    print("the square-wave run at boost code 0 alone")
    write_vce_runs(run_dir, {"vce_square.raw": 1.52})
    post.vce_square()
    assert figures(capsys)["vce_max_v"] == pytest.approx(1.52)


def test_vce_square_script_fails_without_its_run(run_dir):
    print("no square-wave run: the code 0 run of the vce bench does not stand in")
    write_vce_runs(run_dir, {"vce_code0_square.raw": 1.2})
    with pytest.raises(MeasureError):
        post.vce_square()


# step bench

STEP_LOG = "in0_ua = 338.488\niref_ua = 15.584\n"


def second_order_step(time, amplitude, damping, natural_hz, at=post.STEP_EDGE_S + 0.5e-9, base=330e-6):
    """Underdamped second-order response to an ideal step at the given time."""
    elapsed = np.clip(time - at, 0, None)
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping ** 2)
    ring = np.exp(-damping * omega * elapsed) * np.sin(damped * elapsed + np.arccos(damping))
    return base + amplitude * (1 - ring / np.sqrt(1 - damping ** 2))


def step_time():
    generator = np.random.default_rng(3)
    end = post.STEP_SETTLED_S[1]
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.02e-9, 0.2e-9, 2500))])
    return np.append(time[time < end], end)


def test_step_script_on_second_order_step(run_dir, capsys):
    print("second-order step of 75 uA, damping 0.6, 9.48 % overshoot")
    time = step_time()
    write_raw(run_dir / "step.raw", {"time": time, "iout": second_order_step(time, 75e-6, 0.6, 40e6)},
              complex_data=False)
    post.step()
    found = figures(capsys)
    assert found["step_ua"] == pytest.approx(75, abs=0.01)
    assert found["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.6 / np.sqrt(1 - 0.36)), abs=0.02)


@pytest.mark.parametrize("scale, reason", [(-1.0, "inverted"), (0.5, "outside"), (2.0, "outside")])
def test_step_script_fails_on_wrong_sign_or_size(run_dir, scale, reason):
    print(f"second-order step scaled by {scale}")
    time = step_time()
    write_raw(run_dir / "step.raw", {"time": time, "iout": second_order_step(time, scale * 75e-6, 0.6, 40e6)},
              complex_data=False)
    with pytest.raises(MeasureError, match=reason):
        post.step()


def test_window_mean_weighs_by_time():
    print("a ramp sampled ten times as densely in its first half")
    time = np.concatenate([np.linspace(0, 1, 101), np.linspace(1.1, 2, 10)])
    assert post.window_mean(time, time, 0.25, 1.95) == pytest.approx(1.1, abs=1e-12)
    assert post.window_mean(time, 3 - time, 0.0, 2.0) == pytest.approx(2.0, abs=1e-12)
    with pytest.raises(MeasureError):
        post.window_mean(time, time, 0.5, 2.5)


def test_step_script_fails_without_raw(run_dir):
    print("step run without step.raw")
    with pytest.raises(MeasureError):
        post.step()


def test_step_script_fails_on_short_or_garbled_run(run_dir):
    print("step run stopped 20 ns early, then cut short on disk")
    time = step_time()
    iout = second_order_step(time, 75e-6, 0.6, 40e6)
    early = time < post.STEP_SETTLED_S[1] - 20e-9
    write_raw(run_dir / "step.raw", {"time": time[early], "iout": iout[early]}, complex_data=False)
    with pytest.raises(MeasureError):
        post.step()
    write_raw(run_dir / "step.raw", {"time": time, "iout": iout}, complex_data=False)
    data = (run_dir / "step.raw").read_bytes()
    (run_dir / "step.raw").write_bytes(data[:-100])
    with pytest.raises(ValueError):
        post.step()


@pytest.mark.parametrize("scale, code", [(1.0, 0), (-1.0, 1)])
def test_step_command_exit_status(run_dir, scale, code):
    print(f"python3 -m naglad.post step on a step scaled by {scale}")
    time = step_time()
    write_raw(run_dir / "step.raw", {"time": time, "iout": second_order_step(time, scale * 75e-6, 0.6, 40e6)},
              complex_data=False)
    result = subprocess.run([sys.executable, "-m", "naglad.post", "step"], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True)
    assert result.returncode == code, result.stderr
    assert ("overshoot_pct = " in result.stdout) == (code == 0)
