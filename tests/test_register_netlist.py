import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import netlist  # noqa: E402

CASE = ROOT / "tests/cases/register_flow.cdl"


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_ports_take_the_macro_order():
    text = netlist.convert(CASE.read_text())
    header = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt flexsteer_register " + " ".join(netlist.PORTS)]


def test_flop_keeps_its_cell_and_pins():
    instances = instance_lines(netlist.convert(CASE.read_text()))
    assert instances["xdata_0__flop"] == [
        "clknet_0_CLK", "net1", "RST_N", "VSS", "VSS", "VDDD", "VDDD", "Q0", "QN0", "sky130_fd_sc_hd__dfrbp_1",
    ]
    assert instances["xdata_9__flop"][1] == "D9"


def test_every_cell_is_kept():
    instances = instance_lines(netlist.convert(CASE.read_text()))
    assert len(instances) == 5
    assert instances["xTAP_TAPCELL_ROW_0_0"] == ["VSS", "VDDD", "sky130_fd_sc_hd__tapvpwrvgnd_1"]


def test_missing_port_fails():
    text = CASE.read_text().replace("+ Q[8] Q[9] RST_N VSS VDD", "+ Q[8] Q[9] VSS VDD")
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.convert(text)


def test_unexpected_device_fails():
    text = CASE.read_text().replace(".ENDS", "R1 VDD VSS 1k\n.ENDS")
    with pytest.raises(netlist.NetlistError, match="unexpected"):
        netlist.convert(text)
