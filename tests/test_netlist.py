import os

import pytest

from scripts import vlog2spice

HERE = os.path.dirname(os.path.abspath(__file__))


def convert(text):
    headers = vlog2spice.read_headers(os.path.join(HERE, "cases", "cells_header.spice"))
    return vlog2spice.convert(text, headers, "pair")


def case():
    with open(os.path.join(HERE, "cases", "gates.v")) as handle:
        return handle.read()


def test_pins_follow_spice_order_and_supplies():
    lines = convert(case()).splitlines()
    assert lines[0] == ".subckt pair clk rst_n d q VDDD VSS"
    assert lines[1] == "X_1_ mid_0 d VDDD VSS sg13g2_inv_1"
    assert lines[2] == "X_2_ q clk mid_0 VDDD VDDD VSS sg13g2_dfrbpq_1"
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("sg13g2_inv_1", "sg13g2_nand9_1"), "no SPICE subcircuit"),
    (lambda t: t.replace("    .CLK(clk),\n", ""), "not connected"),
    (lambda t: t.replace("endmodule", "  assign q = d;\nendmodule"), "assign"),
    (lambda t: t.replace("module pair", "module other"), "not found"),
])
def test_bad_netlists_fail(edit, message, capsys):
    with pytest.raises(SystemExit):
        convert(edit(case()))
    assert message in capsys.readouterr().err

