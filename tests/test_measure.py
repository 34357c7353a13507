import numpy as np
import pytest

from naglad.measure import MeasureError, cutoff, delay_variation_pct, group_delay, thd_pct, worst
from naglad.raw import RawError, read_raw

RC_POLE_HZ = 10e6


def rc_sweep(pole_hz=RC_POLE_HZ):
    frequency = np.logspace(5, 9, 801)
    return frequency, 1 / (1 + 1j * frequency / pole_hz)


def write_raw(path, frequency, response, binary=True):
    lines = ["Title: rc", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 2", f"No. Points: {frequency.size}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tv(out)\tvoltage"]
    table = np.column_stack([frequency.astype(complex), response])
    if binary:
        body = table.astype(np.complex128).tobytes()
        path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + body)
    else:
        rows = []
        for index, (f, v) in enumerate(table):
            rows.append(f"{index}\t{f.real:.17e},0")
            rows.append(f"\t{v.real:.17e},{v.imag:.17e}")
        path.write_text("\n".join(lines + ["Values:"] + rows) + "\n")


def test_cutoff_of_rc():
    print("cutoff of a 10 MHz RC pole")
    frequency, response = rc_sweep()
    assert cutoff(frequency, response) == pytest.approx(RC_POLE_HZ, rel=0.005)


def test_cutoff_catches_doubled_frequency():
    frequency, response = rc_sweep(2 * RC_POLE_HZ)
    assert cutoff(frequency, response) == pytest.approx(2 * RC_POLE_HZ, rel=0.005)
    assert abs(cutoff(frequency, response) - RC_POLE_HZ) > 0.5 * RC_POLE_HZ


def test_group_delay_of_rc():
    frequency, response = rc_sweep()
    delay = group_delay(frequency, response)
    tau = 1 / (2 * np.pi * RC_POLE_HZ)
    assert delay[0] == pytest.approx(tau, rel=0.01)
    expected = tau / (1 + (frequency / RC_POLE_HZ) ** 2)
    assert np.allclose(delay[5:-5], expected[5:-5], rtol=0.01)

    # an RC loses half its delay at the pole
    assert delay_variation_pct(frequency, response, RC_POLE_HZ) == pytest.approx(50, abs=1)


def test_flipped_phase_fails():
    print("a conjugated response has negative delay and must not pass")
    frequency, response = rc_sweep()
    with pytest.raises(MeasureError):
        delay_variation_pct(frequency, np.conj(response), RC_POLE_HZ)


def test_worst_in_both_orders():
    assert worst([1.0, 3.0], "max") == 3.0
    assert worst([3.0, 1.0], "max") == 3.0
    assert worst([1.0, 3.0], "min") == 1.0
    assert worst([3.0, 1.0], "min") == 1.0
    with pytest.raises(MeasureError):
        worst([], "max")


def test_thd_of_two_harmonic_tone():
    print("THD of 1.0, 0.02 at 2f, 0.01 at 3f")
    fundamental = 5e6
    time = np.linspace(0, 4 / fundamental, 4001)
    phase = 2 * np.pi * fundamental * time
    signal = 1e-4 + np.sin(phase) + 0.02 * np.sin(2 * phase + 0.3) + 0.01 * np.cos(3 * phase)
    assert thd_pct(time, signal, fundamental, 4) == pytest.approx(100 * np.hypot(0.02, 0.01), rel=0.02)


def test_thd_catches_doubled_frequency():
    fundamental = 5e6
    time = np.linspace(0, 4 / fundamental, 4001)
    signal = np.sin(2 * np.pi * 2 * fundamental * time)
    assert thd_pct(time, signal, fundamental, 4) > 1000


def test_thd_needs_enough_periods():
    time = np.linspace(0, 1e-7, 200)
    with pytest.raises(MeasureError):
        thd_pct(time, np.sin(2 * np.pi * 5e6 * time), 5e6, 4)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    frequency, response = rc_sweep()
    path = tmp_path / "rc.raw"
    write_raw(path, frequency, response, binary)
    vectors = read_raw(path)
    assert np.allclose(vectors["v(out)"], response)
    assert cutoff(vectors["frequency"], vectors["v(out)"]) == pytest.approx(RC_POLE_HZ, rel=0.005)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    frequency, response = rc_sweep()
    path = tmp_path / "rc.raw"
    write_raw(path, frequency, response, binary)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Points: 3\nBinary:\n")
    with pytest.raises(RawError):
        read_raw(path)
