import pytest

import spice
from spice import SimulationError

NETLIST = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt chain a y vdd vss
x1 a m vdd vss inv
x2 m n vdd vss inv
x3 n y vdd vss inv
xr m n rppd w=1u l=2u
.ends
.subckt top a y vdd vss
xc1 a b vdd vss chain
xc2 b y vdd vss chain
xm1 y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_mosfets_counts_every_instance_of_every_level():
    assert spice.mosfets(NETLIST, "inv") == 2
    assert spice.mosfets(NETLIST, "chain") == 6
    assert spice.mosfets(NETLIST, "top") == 13


def test_mosfets_of_an_absent_cell_fails():
    with pytest.raises(SimulationError):
        spice.mosfets(NETLIST, "pfd")


def test_values_reads_name_equals_number_lines():
    log = "tpd = 3.1e-11\nnoise here\npower_mw = 12\nx = \n"
    assert spice.values(log) == {"tpd": pytest.approx(3.1e-11), "power_mw": 12.0}


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = """failed measure
v1 a 0 1
r1 a 0 1k
.control
op
meas op x find v(a) at=10n
.endc
.end
"""
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "fails")


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    deck = """good deck
v1 a 0 2
r1 a b 1k
r2 b 0 1k
.control
op
echo "vb = $&v(b)"
.endc
.end
"""
    output = spice.run(deck, tmp_path, "good")
    assert spice.values(output)["vb"] == pytest.approx(1.0)


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        spice.environment()


def test_mosfets_reads_continuation_lines_and_inline_comments():
    text = """.subckt pair a b
xm1 a b
+ vss vss sg13_lv_nmos w=1u l=0.13u ; input device
xm2 b a vss vss sg13_lv_nmos w=1u $ second
.ends
"""
    assert spice.mosfets(text, "pair") == 2

