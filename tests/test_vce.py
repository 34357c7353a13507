"""Tests of the HBT collector-emitter scan"""
import numpy as np
import pytest

from naglad.measure import MeasureError
from naglad.vce import hbt_terminals, worst_vce

NETLIST = """
* two levels, one HBT per level and one at the top
.subckt inner c b e vss
xq c b mid vss npn13G2 Nx=8
rmid mid e 10
.ends inner
.subckt outer a b vss
xin a b e vss inner
xq2 a
+ b e vss npn13g2 Nx=2
.ends outer
xtop n1 n2 0 outer
xq3 n1 n2 0 0 npn13G2 Nx=1
"""


def test_terminals_follow_hierarchy():
    print("reading a two-level netlist")
    found = sorted(hbt_terminals(NETLIST))
    assert found == [
        ("xq3", "n1", "0"),
        ("xtop.xin.xq", "n1", "xtop.xin.mid"),
        ("xtop.xq2", "n1", "xtop.e"),
    ]


def test_worst_picks_largest_in_either_order():
    terminals = hbt_terminals(NETLIST)
    low = {"v(n1)": np.array([1.0, 1.2]), "v(xtop.xin.mid)": np.array([0.5, 0.5]), "v(xtop.e)": np.array([0.1, 0.2])}
    value, instance = worst_vce(low, terminals)
    assert value == pytest.approx(1.2) and instance == "xq3"
    high = dict(low)
    high["v(xtop.e)"] = np.array([-0.5, -0.1])
    value, instance = worst_vce(high, terminals)
    assert value == pytest.approx(1.5) and instance == "xtop.xq2"
    reordered = dict(reversed(list(high.items())))
    assert worst_vce(reordered, list(reversed(terminals)))[0] == pytest.approx(1.5)


def test_missing_node_fails():
    terminals = hbt_terminals(NETLIST)
    with pytest.raises(MeasureError):
        worst_vce({"v(n1)": np.array([1.0])}, terminals)


def test_netlist_without_hbt_fails():
    with pytest.raises(MeasureError):
        hbt_terminals("xr a b resistor_cell\n.subckt resistor_cell a b\nr1 a b 1k\n.ends\n")


def test_port_count_mismatch_fails():
    with pytest.raises(MeasureError):
        hbt_terminals(".subckt inner c b e vss\nxq c b e vss npn13G2\n.ends\nxbad a b inner\n")


def test_square_saves_list_is_current():
    import contextlib
    import io
    from naglad import vce
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        vce.saves()
    assert buffer.getvalue() == open(vce.SQUARE_SAVES).read(), \
        "benches/vce_square_saves.inc is stale: run python3 -m naglad.vce saves"


def test_square_saves_name_every_collector_and_emitter(tmp_path):
    import contextlib
    import io
    from naglad import vce
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "vce_square.cir").write_text(
        "title\n.include benches/cells.sp\nxa n1 n2 0 0 inner\nxq3 n1 n2 n4 0 npn13G2 Nx=1\n")
    (tmp_path / "benches" / "cells.sp").write_text(
        ".subckt inner c b e vss\nxq c b mid vss npn13G2 Nx=8\nrmid mid e 10\n.ends inner\n")
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        vce.saves(str(tmp_path))
    saved = buffer.getvalue()
    print(saved)
    for net in ("v(n1)", "v(xa.mid)", "v(n4)"):
        assert net in saved
    assert "v(0)" not in saved
