"""Tests of the start-up bench scripts on hand-written run logs."""
import pytest

from conftest import figures
from naglad import start
from naglad.measure import MeasureError

GOOD_STARTUP = """iref_ua = 15.584
ptat_at_end         =  1.026970e+00
in0_final           =  4.280063e-05
in0_ua = 342.263
iout_settled_ua = 341.16
ptat_settled = 1.02697
ptat_ramp_end = 1.02697
iref_ramp_end_ua = 15.5927
in0_final_ua = 342.405
iout_final_ua = 264.873
"""

GOOD_SLOW = """iref_ua = 15.58
in0_ua = 342.3
ramp_io_ratio = 1.004
ramp_in0_ratio = 1.001
iref_ua = 14.9
in0_ua = 320.1
zero_io_ratio = 0.991
zero_in0_ratio = 0.998
"""


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_startup_figures(run_dir, capsys):
    (run_dir / "run.log").write_text(GOOD_STARTUP)
    start.startup()
    found = figures(capsys)
    assert found["ptat_ratio"] == pytest.approx(1.02697)
    assert found["io_ratio"] == pytest.approx(15.5927 / 15.584, rel=1e-5)
    assert found["output_ratio"] == pytest.approx(264.873 / 341.16, rel=1e-5)


@pytest.mark.parametrize("log", [
    GOOD_STARTUP + "doAnalyses: TRAN:  Timestep too small; time = 9.64e-05\n",
    GOOD_STARTUP.replace("iout_final_ua = 264.873", "iout_final_ua = 0.003"),
    GOOD_STARTUP.replace("in0_final_ua = 342.405", "in0_final_ua = 0.2"),
    GOOD_STARTUP.replace("iout_final_ua = 264.873\n", ""),
    GOOD_STARTUP.replace("in0_ua = 342.263", "in0_ua = 0.01"),
    GOOD_STARTUP + "ptat_ramp_end = 1.02697\n",
])
def test_startup_fails_stopped_or_dead(run_dir, log):
    (run_dir / "run.log").write_text(log)
    with pytest.raises(MeasureError):
        start.startup()


def test_startup_needs_its_log(run_dir):
    with pytest.raises(MeasureError):
        start.startup()


def test_startup_slow_takes_the_worse_start(run_dir, capsys):
    (run_dir / "run.log").write_text(GOOD_SLOW)
    start.startup_slow()
    assert figures(capsys)["io_error_pct"] == pytest.approx(0.9)


@pytest.mark.parametrize("log", [
    GOOD_SLOW.replace("zero_in0_ratio = 0.998", "zero_in0_ratio = 0.5"),
    GOOD_SLOW.replace("zero_io_ratio = 0.991\n", ""),
    GOOD_SLOW + "Note: Transient op started\n",
])
def test_startup_slow_fails(run_dir, log):
    (run_dir / "run.log").write_text(log)
    with pytest.raises(MeasureError):
        start.startup_slow()
