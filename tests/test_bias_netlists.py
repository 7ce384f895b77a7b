import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from benches import netcopy

ROOT = Path(__file__).resolve().parent.parent

# unit devices of each vector instance, and every other device once
TRIM = {"XMD": 132, "XMF": 134, "XMT0": 1, "XMT1": 2, "XMT2": 4, "XMT3": 8, "XMT4": 16, "XMB": 10}
TRIM_SINGLE = ["XMCD", "XMCN", "XMCB", "XMPD", "XMPDC", "XMSD", "XMSF", "XMSB"] + [
    f"XM{kind}{bit}" for kind in ("ST", "LT", "DT", "IP", "IN") for bit in range(5)]
SERVO = {"XMSNK": 100, "XMXL": 18, "XMXR": 10, "XMNY": 8, "XMNR2": 8, "XMTS": 6}
SERVO_SINGLE = [
    "XCR1", "XMCC", "XMFOL", "XMI1", "XMI2", "XML1", "XML2", "XML3", "XML4", "XMM1", "XMM2",
    "XMPF", "XMPR2", "XMPX", "XMSW", "XRLA", "XRLB", "XRLC", "XRLD", "XRXA", "XRXB", "XRXC",
    "XRXD", "XRZ",
]


def netlist(cell, folder):
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
    if not rc.is_file():
        pytest.fail(f"no xschemrc at {rc}")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
               "set undo_type memory; set top_is_subckt 1", "-o", str(folder), str(ROOT / "cells" / f"{cell}.sch")]
    subprocess.run(command, cwd=ROOT, capture_output=True, timeout=120)
    path = folder / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"xschem wrote no netlist for {cell}")
    lines = netcopy.logical_lines(path.read_text())
    return [device for _, device in netcopy.subckt_devices(lines, cell)]


def counts(devices):
    return Counter(re.sub(r"\[\d+\]$", "", device["name"]) for device in devices)


@pytest.mark.parametrize("cell,groups,single", [
    ("flexsteer_bias_trim", TRIM, TRIM_SINGLE),
    ("flexsteer_bias_servo", SERVO, SERVO_SINGLE),
])
def test_vector_instances_keep_device_count(cell, groups, single, tmp_path):
    devices = netlist(cell, tmp_path)
    expected = Counter(groups) + Counter(single)
    assert counts(devices) == expected
    assert len(devices) == sum(expected.values())
    assert len({device["name"] for device in devices}) == len(devices)


@pytest.mark.parametrize("cell", ["flexsteer_bias_trim", "flexsteer_bias_servo"])
def test_every_unit_draws_its_own_mismatch(cell, tmp_path):
    for device in netlist(cell, tmp_path):
        params = {key.lower(): value for key, value in device["params"].items()}
        assert params.get("m", "1") == "1" and params.get("mult", "1") == "1", device["name"]


def test_units_of_a_group_are_identical(tmp_path):
    devices = netlist("flexsteer_bias_trim", tmp_path)
    for name in TRIM:
        group = [d for d in devices if re.sub(r"\[\d+\]$", "", d["name"]) == name]
        sizes = {(d["model"], d["params"]["W"], d["params"]["L"]) for d in group}
        assert len(sizes) == 1, name
