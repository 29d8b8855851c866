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


def shared_deck(tmp_path, cells, top="xdut a y vdd 0 chain", output="sweep.dat"):
    netlist = tmp_path / f"cells_{abs(hash(cells))}.spice"
    netlist.write_text(cells)
    return "\n".join(["title", f".include {netlist}", top, ".control", f"wrdata {output} v(y)",
                      ".endc", ".end"])


def test_circuit_key_leaves_out_unused_cells_comments_and_output_names(tmp_path):
    spare = "* other bench\n.subckt spare a y\nxr a y rppd w=1u l=2u\n.ends\n"
    first = spice.circuit_key(shared_deck(tmp_path, NETLIST), ("sweep.dat",))
    assert spice.circuit_key(shared_deck(tmp_path, NETLIST + spare, output="defaults.dat"),
                             ("defaults.dat",)) == first


def test_circuit_key_follows_used_cells_and_top_lines(tmp_path):
    first = spice.circuit_key(shared_deck(tmp_path, NETLIST), ("sweep.dat",))
    wider = NETLIST.replace("xn y a vss vss sg13_lv_nmos w=1u", "xn y a vss vss sg13_lv_nmos w=2u")
    assert spice.circuit_key(shared_deck(tmp_path, wider), ("sweep.dat",)) != first
    assert spice.circuit_key(shared_deck(tmp_path, NETLIST, top="xdut a y vdd 0 top"),
                             ("sweep.dat",)) != first
    unused = NETLIST.replace("xm1 y a vss vss sg13_lv_nmos w=1u", "xm1 y a vss vss sg13_lv_nmos w=3u")
    assert spice.circuit_key(shared_deck(tmp_path, unused), ("sweep.dat",)) == first


def test_shared_deck_runs_once_and_hands_its_files_on(tmp_path, monkeypatch):
    runs = []

    def fake_run(text, folder, name, allow=(), shared=None):
        assert shared is None
        runs.append(folder)
        (folder / f"{name}.log").write_text("v = 1\n")
        (folder / "sweep.dat").write_text(f"from {folder.name}\n")
        return "v = 1\n"

    monkeypatch.setattr(spice, "SHARED_DECKS", tmp_path / "store")
    monkeypatch.setattr(spice, "run", fake_run)
    deck = shared_deck(tmp_path, NETLIST)
    for bench in ("loop", "cycles"):
        (tmp_path / bench).mkdir()
        assert spice.run_shared(deck, tmp_path / bench, "sweep", (), ("sweep.dat",)) == "v = 1\n"
    assert runs == [tmp_path / "loop"]
    assert (tmp_path / "cycles" / "sweep.dat").read_text() == "from loop\n"


def test_shared_deck_stores_nothing_when_its_run_fails(tmp_path, monkeypatch):
    def failing(text, folder, name, allow=(), shared=None):
        raise SimulationError("no convergence")

    monkeypatch.setattr(spice, "SHARED_DECKS", tmp_path / "store")
    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(SimulationError):
        spice.run_shared(shared_deck(tmp_path, NETLIST), tmp_path, "sweep", (), ("sweep.dat",))
    assert not any((tmp_path / "store").glob("*/complete"))
