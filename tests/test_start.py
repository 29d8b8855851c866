import pytest

import start
from measure import MeasurementError

PRINTED = """xblock.tap = 3.726e-01
xblock.xcout1.1 = 1.0458e+00
vsupply#branch = -7.7e-03
vdd_clk = 1.0458e+00
supply = 1.2
"""


def test_parse_nodes_leaves_out_branch_currents():
    nodes = start.parse_nodes(PRINTED)
    assert nodes["xblock.tap"] == pytest.approx(0.3726)
    assert "vsupply#branch" not in nodes


def test_parse_nodes_fails_on_an_empty_print():
    with pytest.raises(MeasurementError):
        start.parse_nodes("no nodes here\n")


def test_renamed_maps_instances_and_nets_and_drops_the_rest():
    nodes = start.renamed(start.parse_nodes(PRINTED), {"xblock": "xregulator", "vdd_clk": "vdd_clk"})
    assert nodes == {"xregulator.tap": pytest.approx(0.3726),
                     "xregulator.xcout1.1": pytest.approx(1.0458), "vdd_clk": pytest.approx(1.0458)}


def test_ic_lines_name_every_node_under_the_instance():
    text = start.ic_lines({"vtune": 0.6, "xregulator.tap": 0.37}, supply=1.2)
    assert text == ".ic v(xdut.vtune)=0.6 v(xdut.xregulator.tap)=0.37 v(supply)=1.2"
    lines = start.ic_lines({f"n{k}": 0.1 for k in range(9)}).splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)


def test_last_values_take_the_final_point_of_each_node():
    waves = {"time": [0.0, 1e-9, 2e-9], "xdtc.q": [0.52, 0.1, 0.0], "xdtc.qb": [0.52, 0.9, 1.1],
             "vclock#branch": [1e-3, 2e-3, 3e-3]}
    assert start.last_values(waves) == {"xdtc.q": 0.0, "xdtc.qb": 1.1}


def test_last_values_fail_without_a_node():
    with pytest.raises(MeasurementError):
        start.last_values({"time": [0.0, 1e-9], "vclock#branch": [1e-3, 2e-3]})
