# ==============================================================================
# test_wiring.py          wiring capacitance sums of tools/wiring.py
# ==============================================================================
import pytest

import wiring

NETLIST = """* extracted
.subckt other G VOUT
C9 G VOUT 1e-12
.ends other
.subckt apareg_core VDD VSS VOUT G FB CS_IN VOUT_AC
X0 VDD G VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 w=23.2 l=0.5
Cw0 G VDD 20f
Cw1 VOUT G 3e-15
Cw2 G VOUT_AC 0.002p
Cw3 FB VSS 7.5e-15
Cw4 VDD VOUT 100f
Cw5 VOUT VOUT_AC 50f
.ends apareg_core
"""


def figures(text=NETLIST):
    return wiring.figures(wiring.capacitors(text.splitlines(), "apareg_core"))


def test_known_sums():
    result = figures()
    assert result["wiring_g_ff"] == pytest.approx(20 + 3 + 2)
    assert result["wiring_fb_ff"] == pytest.approx(7.5)
    # VOUT to VOUT_AC is inside the output group and is not counted
    assert result["wiring_vout_ff"] == pytest.approx(3 + 2 + 100)
    assert result["coupling_g_vout_ff"] == pytest.approx(5)


def test_net_order_does_not_matter():
    swapped = NETLIST.replace("Cw1 VOUT G 3e-15", "Cw1 G VOUT 3e-15").replace(
        "Cw0 G VDD 20f", "Cw0 VDD G 20f")
    assert figures(swapped) == figures()


def test_other_subcircuits_are_ignored():
    assert figures()["coupling_g_vout_ff"] < 10


def test_units():
    assert wiring.parse_value("61f") == pytest.approx(61e-15)
    assert wiring.parse_value("61fF") == pytest.approx(61e-15)
    assert wiring.parse_value("0.061p") == pytest.approx(61e-15)
    assert wiring.parse_value("6.1e-14") == pytest.approx(61e-15)


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="not a capacitance"):
        figures(NETLIST.replace("7.5e-15", "seven"))


def test_missing_net_fails():
    with pytest.raises(wiring.WiringError, match="FB"):
        figures(NETLIST.replace("Cw3 FB VSS 7.5e-15\n", ""))


def test_missing_cell_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit"):
        wiring.capacitors(NETLIST.splitlines(), "apareg_opamp")


def test_missing_file_fails(tmp_path):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
