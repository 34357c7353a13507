"""Tests of the power-on bench script"""
import numpy as np
import pytest

from naglad import por
from conftest import figures, write_raw
from naglad.measure import MeasureError

GOOD_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nbias_ua = 78.7\n"


def ramp_run(release=2.6, rehold=2.4, full=3.3, lag_us=(12.0, 20.0, 20.0), reholds=True):
    """A supply ramp with an ideal detector and lines that fall exponentially after release."""
    time = np.linspace(0, 3.6e-3, 36001)
    supply = np.interp(time, [0, 2e-3, 2.4e-3, 3.4e-3, 3.6e-3], [0, full, full, 2.0, 2.0])
    rising = time < 2e-3
    held = rising & (supply < release)
    if reholds:
        held |= (time > 2.4e-3) & (supply < rehold)
    flip = time[np.argmax(rising & (supply >= release))]
    cascode = 0.45 * supply
    hold = np.where(held, supply, cascode)
    columns = {"time": time, "v(vdd)": supply, "v(xpor.hold)": hold, "v(xpor.cref)": cascode,
               "i(vpor)": np.where(held, 1.2e-3, 80e-6)}
    for line, lag in zip(por.LINES, lag_us):
        since = np.clip(time - flip, 0, None)
        drop = np.where(time >= flip, 1.2 * (1 - np.exp(-since / (lag * 1e-6 / 2.3))), 0.0)
        columns[f"v({line})"] = np.where(held, supply - 0.02, supply - drop)
    return columns


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(GOOD_LOG)
    write_raw(tmp_path / "por_op.raw", {"v(vdd)": [3.3], "v(vpf)": [2.1], "v(vpu)": [2.1], "v(vpk)": [2.1]}, complex_data=False)
    write_raw(tmp_path / "por.raw", ramp_run(), complex_data=False)
    return tmp_path


def test_levels_times_and_current(run_dir, capsys):
    print("an ideal detector releases at 2.6 V and holds again at 2.4 V")
    por.main()
    found = figures(capsys)
    assert found["release_v"] == pytest.approx(2.6, abs=2e-3)
    assert found["rehold_v"] == pytest.approx(2.4, abs=2e-3)
    assert found["release_vpf_us"] == pytest.approx(12.0, rel=0.05)
    assert found["release_vpu_us"] == pytest.approx(20.0, rel=0.05)
    assert found["supply_ua"] == pytest.approx(80.0, rel=1e-6)
    assert found["hold_drop_mv"] == pytest.approx(20.0, abs=0.1)


def test_gmin_stepping_is_not_a_fallback():
    print("gmin stepping is part of the operating point's own search")
    assert por.check_log(GOOD_LOG) == pytest.approx(78.7)


@pytest.mark.parametrize("mark", ["transient op started", "Timestep too small", "simulation(s) aborted"])
def test_fallback_fails(mark):
    print(f"the log line '{mark}' fails the run")
    with pytest.raises(MeasureError):
        por.check_log(GOOD_LOG + mark + "\n")


@pytest.mark.parametrize("log", ["", "bias_ua = 0.01\n", "bias_ua = 1200\n", "bias_ua = 6\nbias_ua = 6\n"])
def test_dead_or_missing_bias_fails(log):
    print("a dead detector, a held line at the operating point or a missing probe fails")
    with pytest.raises(MeasureError):
        por.check_log(log)


def test_held_operating_point_fails(run_dir):
    print("an operating point that holds a line fails")
    write_raw(run_dir / "por_op.raw", {"v(vdd)": [3.3], "v(vpf)": [2.1], "v(vpu)": [3.29], "v(vpk)": [2.1]}, complex_data=False)
    with pytest.raises(SystemExit):
        por.main()


def test_no_rehold_fails(run_dir):
    print("a detector that stays released down to 2.0 V fails")
    write_raw(run_dir / "por.raw", ramp_run(reholds=False), complex_data=False)
    with pytest.raises(SystemExit):
        por.main()


def test_no_release_fails():
    print("a detector that never releases fails")
    run = ramp_run()
    run["v(xpor.hold)"] = run["v(vdd)"]
    with pytest.raises(MeasureError):
        por.ramp_figures(run)


def test_not_holding_at_start_fails():
    print("a detector that does not hold at 2.0 V on the rising supply fails")
    with pytest.raises(MeasureError):
        por.ramp_figures(ramp_run(release=1.9))


def test_missing_raw_fails(run_dir):
    print("a missing raw file fails")
    (run_dir / "por.raw").unlink()
    with pytest.raises(SystemExit):
        por.main()
