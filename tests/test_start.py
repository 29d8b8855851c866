import pytest

import start
from measure import MeasurementError

PRINTED = """xblock.tap = 3.726e-01
xblock.gate = 7.277e-01
xblock.xrtop.dt = 0.000e+00
vsupply#branch = -7.7e-03
vdd_clk = 1.0458e+00
"""


def test_parse_nodes_keeps_inner_nodes_of_the_block():
    nodes = start.parse_nodes(PRINTED, "xblock")
    assert nodes == {"tap": pytest.approx(0.3726), "gate": pytest.approx(0.7277), "xrtop.dt": 0.0}


def test_parse_nodes_fails_without_the_block():
    with pytest.raises(MeasurementError):
        start.parse_nodes("vdd_clk = 1.0\n", "xblock")


def test_ic_lines_name_every_node_under_the_instance():
    text = start.ic_lines({"vtune": 0.6, "xregulator.tap": 0.37}, supply=1.2)
    assert text == ".ic v(xdut.vtune)=0.6 v(xdut.xregulator.tap)=0.37 v(supply)=1.2"
    lines = start.ic_lines({f"n{k}": 0.1 for k in range(9)}).splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
