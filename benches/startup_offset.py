"""Start-up bench with the reference amplifier's input offset.

A copy of the cell netlist in the run folder gets a DC source in series with
one input of the reference amplifier, at 3 sigma of that amplifier's offset
in each sign, and the start-up deck runs on each copy.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc, netcopy  # noqa: E402
from benches.bias_breakdown import kit_constants  # noqa: E402
from benches.decks import startup_deck  # noqa: E402
from flexsteer import measure  # noqa: E402

REFERENCE = "flexsteer_bias_reference"
PAIR = ("XMN1", "XMN2")
LOADS = ("XMPL1", "XMPL2")
OFFSET_INPUT = "XMN1"
SIGMAS = 3
FULL_SCALE_A = 2.0e-3
BAND = 0.01
SCALE = {"n": 1e-9, "u": 1e-6, "m": 1e-3}


def devices(lines, names):
    found = {device["name"].upper(): device for _, device in netcopy.subckt_devices(lines, REFERENCE)}
    missing = [name for name in names if name not in found]
    if missing:
        raise netcopy.NetlistError(f"{REFERENCE} has no {', '.join(missing)}")
    return [found[name] for name in names]


def vth_sigma(device, constants):
    params = {key.upper(): value for key, value in device["params"].items()}
    key = "sw_mm_vth0_" + device["model"]
    if key not in constants:
        raise netcopy.NetlistError(f"no Vth mismatch coefficient for {device['model']}")
    area = float(params["W"]) * float(params["L"]) * float(params.get("MULT", "1"))
    return constants[key] / math.sqrt(area)


def offset_sigma(pair, loads, constants):
    """Input offset sigma in volts of a pair with a mirror load.

    The loads are referred to the input one to one. Their gm is below the
    pair's, which runs near weak inversion, so this overstates their share.
    """
    variance = sum(vth_sigma(device, constants) ** 2 for device in pair + loads)
    return math.sqrt(variance)


def with_offset(lines, offset):
    """The netlist lines with a source of offset volts on the offset input's gate."""
    start, end = netcopy.subckt_span(lines, REFERENCE)
    for index in range(start + 1, end):
        device = netcopy.parse_device(lines[index])
        if device and device["name"].upper() == OFFSET_INPUT:
            edited, source = netcopy.series_source(lines[index], "voffset", f"{offset:.6e}")
            return lines[:index] + [edited, source] + lines[index + 1:]
    raise netcopy.NetlistError(f"{REFERENCE} has no {OFFSET_INPUT}")


def ramp_seconds(text):
    match = re.fullmatch(r"\s*(" + dc.NUMBER + r")\s*([num]?)\s*", text)
    if not match:
        raise dc.SimulationError(f"ramp {text!r} is not a time")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def run_startup(folder, tag, netlist):
    cells = folder / f"cells_{tag}.spice"
    cells.write_text("\n".join(netlist) + "\n")
    record = f"startup_{tag}.txt"
    deck = startup_deck()
    body = [line.replace("$ROOT", str(ROOT)).replace("startup.txt", record) for line in deck[1:]]
    includes = [f".include {dc.environment('HEADER')}", f".include {cells}"]
    path = folder / f"startup_{tag}.sp"
    path.write_text("\n".join([deck[0]] + includes + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / f"startup_{tag}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", result.stdout + result.stderr, re.M):
        raise dc.SimulationError(f"ngspice failed on {path.name}, see startup_{tag}.log")
    return measure.read_columns(folder / record, 2)


def main():
    folder = Path(dc.environment("DIR"))
    ramp = ramp_seconds(os.environ.get("SIGNOFF_RAMP", ""))
    try:
        lines = netcopy.logical_lines(Path(dc.environment("NETLIST")).read_text())
    except OSError as error:
        raise dc.SimulationError(f"cannot read the netlist: {error}") from error

    constants = kit_constants()
    sigma = offset_sigma(devices(lines, PAIR), devices(lines, LOADS), constants)
    offset = SIGMAS * sigma
    print(f"offset_sigma_mv = {sigma * 1e3:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")

    worst = 0.0
    for tag, sign in (("positive", 1), ("negative", -1)):
        t, steady, ramped = run_startup(folder, tag, with_offset(lines, sign * offset))
        final = steady[-1]
        if measure.is_dead(final, FULL_SCALE_A):
            print(f"bias dead with the {tag} offset: full scale {final * 1e3:.4f} mA", file=sys.stderr)
            return 1
        time = measure.settling_time(t, ramped, ramp, final, BAND * final)
        print(f"full_scale_{tag}_ma = {final * 1e3:.4f}")
        print(f"startup_{tag}_us = {time * 1e6:.4f}")
        worst = max(worst, time)
    print(f"startup_us = {worst * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (dc.SimulationError, netcopy.NetlistError, measure.MeasureError) as error:
        print(f"start-up offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
