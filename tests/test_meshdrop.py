# ------------------------------------------------------------------------------
# test_meshdrop.py  ---  rail drops of a small extracted cell
# ------------------------------------------------------------------------------

import pytest

from kitrel import MeasurementError
from kitrel.meshdrop import main, measure, net_of, write_deck

# two units on A, one on B, a spare with its drain on VSS, a trickle device of
# another size on VBN and a dummy
NETLIST = """\
* NGSPICE file created from tiny.ext - technology: sky130A

.subckt tiny A B VBN VSS
X0 A.t0 VBN.t1 VSS.t2 VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=3.2
X1 A.t1 VBN.t2 VSS.t3 VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3.2
X2 B.t0 VBN.t3 VSS.t4 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=3.2
X3 VSS.t5 VBN.t4 VSS.t6 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=3.2
X4 B.t1 VBN.t5 VSS.t7 VSS.t9 sky130_fd_pr__nfet_01v8 w=1 l=0.5
X5 VSS.t8 VSS.t8 VSS.t8 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=3.2
R0 VSS.t2 VSS 0.5
.ends
"""

MODEL = "msky130_fd_pr__nfet_01v8[id]"

# A's units carry 10.0 and 10.2 uA, B's one unit 10.3 uA, so the units average
# 10.1 and 10.3 uA against a mean of 10.2 uA, each 0.98 % off.
LOG = f"""\
v(vss) = 0.000000e+00
v(vbn) = 9.200000e-01
v(xdut.vss.t2) = 2.000000e-05
v(xdut.vbn.t1) = 9.200000e-01
@m.xdut.x0.{MODEL} = 1.000000e-05
v(xdut.vss.t3) = 5.000000e-05
v(xdut.vbn.t2) = 9.199990e-01
@m.xdut.x1.{MODEL} = 1.020000e-05
v(xdut.vss.t4) = 3.000000e-05
v(xdut.vbn.t3) = 9.200000e-01
@m.xdut.x2.{MODEL} = 1.030000e-05
v(xdut.vss.t6) = 1.000000e-05
v(xdut.vbn.t4) = 9.200000e-01
@m.xdut.x3.{MODEL} = 0.000000e+00
"""


def test_node_names_map_to_nets():
    assert net_of("VSS.t12") == "VSS"
    assert net_of("AA3.n40") == "AA3"
    assert net_of("a_10_20#") == "a_10_20#"


def test_known_drops_and_spread():
    result = measure(NETLIST, "tiny", LOG, "VSS", "VBN")
    assert result.units == 4
    assert result.size == (2.0, 3.2)
    assert result.source_drop == pytest.approx(50e-6)
    assert result.source_unit == "X1"
    assert result.source_least == pytest.approx(20e-6)
    assert result.gate_drop == pytest.approx(1e-6)
    assert result.nets == {"A": (2, pytest.approx(20.2e-6)), "B": (1, pytest.approx(10.3e-6))}
    assert result.mean == pytest.approx(10.2e-6)
    assert abs(result.spread) == pytest.approx(100 * 0.1 / 10.2)
    assert result.spread_net in ("A", "B")


def test_deck_probes_every_unit():
    deck = write_deck(NETLIST, "tiny.spice", "tiny", "kit.lib", "tt", "VSS", "VBN", 0.92, 1.0,
                      {"VDD": 1.8, "B*": 1.2})
    assert "xdut A B VBN VSS tiny" in deck
    assert "v_vbn        VBN        0  0.92" in deck
    assert "v_b          B          0  1.2" in deck
    assert "v_vss        VSS        0  0" in deck
    assert f"@m.xdut.x3.{MODEL}" in deck
    assert "x4." not in deck and "x5." not in deck


def test_missing_value_fails():
    with pytest.raises(MeasurementError, match="printed no"):
        measure(NETLIST, "tiny", LOG.replace("v(xdut.vss.t4)", "v(xdut.vss.t44)"), "VSS", "VBN")


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        measure(NETLIST, "tiny", LOG.replace("3.000000e-05", "3.0e-0x"), "VSS", "VBN")


def test_wrong_cell_or_gate_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        measure(NETLIST, "other", LOG, "VSS", "VBN")
    with pytest.raises(MeasurementError, match="no device"):
        measure(NETLIST, "tiny", LOG, "VSS", "VCAS")


def test_starved_units_fail():
    starved = "\n".join(line.replace("e-05", "e-11") if line.startswith("@") else line
                        for line in LOG.splitlines())
    with pytest.raises(MeasurementError, match="does not bias them"):
        measure(NETLIST, "tiny", starved, "VSS", "VBN")


def test_netlist_without_resistors_fails():
    with pytest.raises(MeasurementError, match="no resistor"):
        measure(NETLIST.replace("R0 VSS.t2 VSS 0.5\n", ""), "tiny", LOG, "VSS", "VBN")


def test_drop_over_budget_fails(tmp_path):
    netlist = tmp_path / "tiny.spice"
    log = tmp_path / "tiny.log"
    netlist.write_text(NETLIST)
    log.write_text(LOG)
    within = main(["measure", str(netlist), "tiny", str(log), str(tmp_path / "ok.txt")])
    over = main(["measure", str(netlist), "tiny", str(log), str(tmp_path / "over.txt"),
                 "--budget", "40e-6"])
    assert within == 0
    assert over == 1
    assert "OVER BUDGET: VSS drop" in (tmp_path / "over.txt").read_text()
