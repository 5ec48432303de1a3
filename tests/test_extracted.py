# ------------------------------------------------------------------------------
# test_extracted.py   figures read from extracted netlists
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from plumbdelay import extracted

CASES = Path(__file__).parent / "cases" / "extracted"


# ------------------------------------------------------------------------------
# Coupling sums
# ------------------------------------------------------------------------------

def test_both_orders_summed():
    assert extracted.coupling_fF(CASES / "coupled_029.spice", "tc_inv", "A", "Y") == pytest.approx(0.29)
    assert extracted.coupling_fF(CASES / "coupled_029.spice", "tc_inv", "Y", "A") == pytest.approx(0.29)


def test_continued_line_read():
    assert extracted.coupling_fF(CASES / "coupled_029.spice", "tc_inv", "VDD", "Y") == pytest.approx(0.07814)


def test_nets_without_capacitor_give_zero():
    assert extracted.coupling_fF(CASES / "coupled_029.spice", "tc_inv", "VDD", "VSS") == 0.0


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

def test_under_limit_passes():
    assert extracted.check_coupling(CASES / "coupled_029.spice", "tc_inv", "A", "Y", 0.3) == pytest.approx(0.29)


def test_just_over_limit_fails():
    with pytest.raises(extracted.NetlistError, match="over 0.3 fF"):
        extracted.check_coupling(CASES / "coupled_031.spice", "tc_inv", "A", "Y", 0.3)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.NetlistError, match="no netlist"):
        extracted.coupling_fF(tmp_path / "absent.spice", "tc_inv", "A", "Y")


def test_missing_cell_fails():
    with pytest.raises(extracted.NetlistError, match="no subcircuit"):
        extracted.coupling_fF(CASES / "coupled_029.spice", "pd_inv_1", "A", "Y")


def test_unknown_net_fails():
    with pytest.raises(extracted.NetlistError, match="no port"):
        extracted.coupling_fF(CASES / "coupled_029.spice", "tc_inv", "A", "Z")


def test_unterminated_subcircuit_fails():
    with pytest.raises(extracted.NetlistError, match="no .ends"):
        extracted.coupling_fF(CASES / "garbled.spice", "tc_inv", "A", "Y")


def test_unread_capacitor_fails():
    with pytest.raises(extracted.NetlistError, match="unread capacitor"):
        extracted.coupling_fF(CASES / "unread.spice", "tc_inv", "A", "Y")


def test_valueless_capacitor_fails(tmp_path):
    netlist = tmp_path / "valueless.spice"
    netlist.write_text(".subckt tc_inv A Y VDD VSS\nCw1 A Y\n.ends tc_inv\n")
    with pytest.raises(extracted.NetlistError, match="unread capacitor"):
        extracted.coupling_fF(netlist, "tc_inv", "A", "Y")
