import pytest

from bench.supply.start_state import resistor_nodes, solvable

NETLIST = """* two cells
.subckt divider top out en vss
Xr1 top mid1 vss rppd w=0.5u l=80u b=0
Xr2 mid1 out vss rppd w=0.5u l=80u b=0
Xr3 out mid2 vss rhigh w=0.5u l=80u b=0
Xr4 mid2 foot vss rppd w=0.5u l=80u
+ b=0
Xfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xc out vss cap_cmim w=10u l=10u
.ends divider
.subckt other a vss
Xr a inner vss rppd w=1u l=2u b=0
Xload inner vss cparasitic c=1f
.ends other
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_nodes_between_resistors_alone(netlist):
    assert resistor_nodes(netlist, "divider") == {"mid1", "mid2"}
    assert resistor_nodes(netlist, "other") == set()


def test_state_keeps_every_other_node(netlist):
    state = {"xregulator.mid1": 0.9, "xregulator.mid2": 0.3, "xregulator.out": 0.5, "xregulator.foot": 0.01,
             "vddc": 1.08, "xosc.vc": 0.8}
    kept = solvable(state, netlist, {"xregulator": "divider", "xosc": "osc_core"})
    assert kept == {"xregulator.out": 0.5, "xregulator.foot": 0.01, "vddc": 1.08, "xosc.vc": 0.8}


def test_unknown_cell(netlist):
    with pytest.raises(ValueError):
        resistor_nodes(netlist, "regulator")
