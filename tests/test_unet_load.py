# ------------------------------------------------------------------------------
# test_unet_load.py : u-net capacitance from an extracted netlist
# ------------------------------------------------------------------------------

import pytest

from layout import unet_load

PORTS = " ".join(unet_load.UNIT_NETS)


def netlist(body):
    return f"* test\n.subckt unit_array AVDD VBP VBC\n+ {PORTS}\n{body}\n.ends\n"


def test_known_loads():
    loads = unet_load.unit_net_loads(netlist("C1 u000 AVDD 2.5f\nC2 u000 u001 1e-15\nC3 u001 AVDD 3f\nC4 VBP AVDD 9f"))
    assert loads["u000"] == pytest.approx(3.5e-15)
    assert loads["u001"] == pytest.approx(4.0e-15)
    assert loads["u377"] == 0


def test_worst_net_is_printed_whichever_order(capsys, tmp_path):
    for body in ("C1 u000 AVDD 2f\nC2 u377 AVDD 5f", "C2 u377 AVDD 5f\nC1 u000 AVDD 2f"):
        path = tmp_path / "array.spice"
        path.write_text(netlist(body))
        unet_load.main([str(path)])
        printed = capsys.readouterr().out
        assert "u_wire_max_ff = 5\n" in printed
        assert "worst u net: u377" in printed


def test_unextracted_array_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(netlist("Xunit AVDD VBP VBC u000 unit_source"))
    with pytest.raises(SystemExit):
        unet_load.main([str(path)])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable"):
        unet_load.unit_net_loads(netlist("C1 u000 AVDD two"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no complete subcircuit"):
        unet_load.unit_net_loads("* empty\n")


def test_missing_ports_fail():
    with pytest.raises(ValueError, match="lacks ports"):
        unet_load.unit_net_loads(".subckt unit_array AVDD VBP VBC u000\nC1 u000 AVDD 1f\n.ends\n")
