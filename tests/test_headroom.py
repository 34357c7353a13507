"""Headroom script: netlist walk, grouping and failures on missing data"""
import pytest

from naglad import headroom
from naglad.measure import MeasureError

NETLIST = """
.subckt naglad_psrc out vg vdd
xr vdd s vdd rppd w=0.5u l=4u
xm out vg s vdd sg13_hv_pmos w=16u l=1u
.ends naglad_psrc
.subckt cell x vpu vdd vss
xp1 x vpu vdd naglad_psrc
xq1 c x e vss npn13G2 Nx=8
xmc c c vss vss sg13_hv_nmos w=2u l=1u
.ends cell
.subckt naglad_top vpu vdd vss
xlad n1 vpu vdd vss cell
.ends naglad_top
xdut vpu vdd 0 naglad_top
xhpu hpu vpu vdd naglad_psrc
"""


def test_walk_finds_every_device_and_unit():
    mos, hbt, units = headroom.walk_netlist(NETLIST)
    paths = sorted(path for path, _, _ in mos)
    assert paths == ["xdut.xlad.xmc", "xdut.xlad.xp1.xm", "xhpu.xm"]
    assert [path for path, _ in hbt] == ["xdut.xlad.xq1"]
    assert ("xdut.xlad.xp1", "vpu") in units


def test_diode_connected_device_is_seen_as_one():
    mos, _, _ = headroom.walk_netlist(NETLIST)
    nets = {path: n for path, _, n in mos}
    assert nets["xdut.xlad.xmc"][0] == nets["xdut.xlad.xmc"][1]


def test_netlist_without_hbt_fails():
    with pytest.raises(MeasureError):
        headroom.walk_netlist(NETLIST.replace("xq1 c x e vss npn13G2 Nx=8", ""))


def test_summary_keeps_the_worst_and_marks_shorts():
    rows = [("MOS VDS", "xdut.xcore.xlad.xs1.xmc", "a", 0.3),
            ("MOS VDS", "xdut.xcore.xlad.xs1.xmf", "b", -0.1)]
    errors = [("xdut.xcore.xlad.xs1.xp1", "vpu", -3.0), ("xdut.xcore.xlad.xs1.xp2", "vpu", -0.5)]
    worst = headroom.summary(rows, errors)
    assert worst[("xlad.xs1", "MOS VDS")][2] == pytest.approx(-0.1)
    assert worst[("xlad.xs1", "units on vpu")][1] == "-3.00 %"
    assert worst[("xlad.xs1", "units on vpu")][2] < 0


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    with pytest.raises(MeasureError):
        headroom.analyse(str(tmp_path))


def test_saves_list_is_current():
    import io
    import contextlib
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        headroom.saves()
    assert buffer.getvalue() == open(headroom.SAVES).read(), \
        "benches/headroom_saves.inc is stale: run python3 -m naglad.headroom saves"
