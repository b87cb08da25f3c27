import pytest

from measure import MeasureError
from measure.wiring import read_capacitance, spice_value, wiring_capacitance

NETLIST = """\
* extracted core
.subckt core outp outn vss
X0 outp g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 outp vss 2.5f
C1 outn outp 1e-15
C2 vss outn 0.004p
C3 mirror vss 7f
Cw9 outp outp 3f
.ends
"""


def test_each_net_sums_its_own_capacitors():
    totals = wiring_capacitance(NETLIST, ["outp", "outn"])
    assert totals["outp"] == pytest.approx(3.5e-15, rel=1e-12)
    assert totals["outn"] == pytest.approx(5e-15, rel=1e-12)


def test_order_of_nets_does_not_matter():
    assert wiring_capacitance(NETLIST, ["outn", "outp"]) == wiring_capacitance(NETLIST, ["outp", "outn"])


def test_net_names_ignore_case():
    assert wiring_capacitance(NETLIST, ["MIRROR"])["MIRROR"] == pytest.approx(7e-15)


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("0.004p", 4e-15), ("1e-15", 1e-15), ("3", 3.0),
                                         ("1.5meg", 1.5e6), ("2fF", 2e-15)])
def test_values_keep_their_scale(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no capacitor on tail"):
        wiring_capacitance(NETLIST, ["outp", "tail"])


@pytest.mark.parametrize("line, message", [("C4 outp vss", "has no value"), ("C4 outp vss 2.5x", "not a number")])
def test_garbled_capacitor_fails(line, message):
    with pytest.raises(MeasureError, match=message):
        wiring_capacitance(NETLIST + line + "\n", ["outp"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_capacitance(tmp_path / "absent.spice", ["outp"])
