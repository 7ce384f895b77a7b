import math

import pytest

from benches import netcopy
from benches.dc import SimulationError
from benches.startup_offset import offset_sigma, ramp_seconds, with_offset

CONSTANTS = {
    "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
}

REFERENCE = [
    ".subckt flexsteer_bias_reference VGA VG IREF NS VDDA VSS",
    "XMN1 X1 NB TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=96 nf=1 mult=1 m=1",
    "XMN2 VGA NA TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=96 nf=1 mult=1 m=1",
    "XMPL1 X1 X1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=16 nf=1 mult=1 m=1",
    "XMPL2 VGA X1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=8 W=16 nf=1 mult=1 m=1",
    ".ends",
]


def device(line):
    return netcopy.parse_device(line)


def test_offset_sigma_from_areas():
    pair = [device(REFERENCE[1]), device(REFERENCE[2])]
    loads = [device(REFERENCE[3]), device(REFERENCE[4])]
    expected = math.sqrt(2 * (5.456e-3 / math.sqrt(1536)) ** 2 + 2 * (10.89e-3 / math.sqrt(128)) ** 2)
    assert offset_sigma(pair, loads, CONSTANTS) == pytest.approx(expected)
    assert offset_sigma(pair, loads, CONSTANTS) == pytest.approx(1.376e-3, rel=1e-3)


def test_larger_pair_has_less_offset():
    small = device(REFERENCE[1].replace("W=96", "W=24"))
    assert offset_sigma([small, small], [], CONSTANTS) == pytest.approx(2 * offset_sigma([device(REFERENCE[1])] * 2, [], CONSTANTS))


def test_unknown_model_fails():
    odd = device(REFERENCE[1].replace("nfet_01v8_lvt", "nfet_01v8_hvt"))
    with pytest.raises(netcopy.NetlistError):
        offset_sigma([odd], [], CONSTANTS)


@pytest.mark.parametrize("offset", [4.1e-3, -4.1e-3])
def test_offset_source_on_one_gate(offset):
    lines = with_offset(REFERENCE, offset)
    assert len(lines) == len(REFERENCE) + 1
    edited = device(lines[1])
    assert edited["nodes"] == ["X1", "NB_voffset", "TAIL", "VSS"]
    name, positive, negative, value = lines[2].split()
    assert (positive, negative) == ("NB_voffset", "NB")
    assert float(value) == pytest.approx(offset)
    assert lines[3] == REFERENCE[2]


def test_missing_input_device_fails():
    with pytest.raises(netcopy.NetlistError):
        with_offset([REFERENCE[0], REFERENCE[2], REFERENCE[5]], 1e-3)
    with pytest.raises(netcopy.NetlistError):
        with_offset(REFERENCE[1:], 1e-3)


@pytest.mark.parametrize("text,seconds", [("100n", 1e-7), ("10u", 1e-5), ("1m", 1e-3), ("2e-6", 2e-6)])
def test_ramp_text(text, seconds):
    assert ramp_seconds(text) == pytest.approx(seconds)


def test_garbled_ramp_fails():
    with pytest.raises(SimulationError):
        ramp_seconds("")
    with pytest.raises(SimulationError):
        ramp_seconds("10 ms")
