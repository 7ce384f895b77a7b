"""Share of each bias device group in the untrimmed full-scale spread.

Every MOSFET and PNP of the bias generator gets a 0 V source in series with
its gate (base) in a copy of the netlist, and every resistor a length
parameter. One ngspice run steps each of them in turn and reads full scale at
trim code 16 from the linearity bench's circuit. A sensitivity times the
kit's mismatch sigma of that device, summed in squares over a group, is the
group's share.
"""

import math
import os
import re
import subprocess
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc, netcopy  # noqa: E402
from benches.decks import LEVELS  # noqa: E402
from benches.linearity import arrays  # noqa: E402
from flexsteer.assignment import read_table  # noqa: E402

BIAS_CELLS = [
    "flexsteer_bias_reference",
    "flexsteer_bias_trim",
    "flexsteer_bias_servo",
    "flexsteer_bias_cascode",
]
REPLICA = "flexsteer_master_unit_replica"
GATE_STEP_V = 1e-3
LENGTH_STEP = 0.01
BOLTZMANN_OVER_Q = 8.617333e-5

# res_high_po geometry in the kit model: body length l + 0.247, one head of 345.8 ohm square at w + 0.1558
BODY_EXTRA_UM = 0.247
HEAD_OHM_SQUARE = 345.8312
HEAD_EXTRA_UM = 0.1558
BODY_OHM_SQUARE = 325.0

# device groups by cell and name, first match wins
GROUPS = [
    ("flexsteer_bias_reference", r"MP[ABSTOR]$", "reference mirror"),
    ("flexsteer_bias_reference", r"M(N1|N2|PL1|PL2|NT|NTAIL)$", "reference amplifier"),
    ("flexsteer_bias_reference", r"Q", "PNPs"),
    ("flexsteer_bias_reference", r"R0", "R0"),
    ("flexsteer_bias_reference", r"R1", "R1"),
    ("flexsteer_bias_reference", r".", "reference start-up"),
    ("flexsteer_bias_trim", r"M(D|F|T\d)$", "trim mirror units"),
    ("flexsteer_bias_trim", r"MPD", "I_SET mirror"),
    ("flexsteer_bias_trim", r"M(B|CB|SB)$", "servo sinks and loads"),
    ("flexsteer_bias_trim", r".", "trim cascodes and switches"),
    ("flexsteer_bias_servo", r"M(PF|PX)$", "I_SET mirror"),
    ("flexsteer_bias_servo", r"M(I1|I2|L\d|M1|M2)$", "servo amplifier"),
    ("flexsteer_bias_servo", r".", "servo sinks and loads"),
    ("flexsteer_bias_cascode", r".", "cascode bias"),
    (REPLICA, r".", "replica unit"),
]


def base_name(name):
    return re.sub(r"(\[\d+\]|_\d+)$", "", name[1:] if name[0] in "xX" else name)


def group_of(cell, name):
    for group_cell, pattern, label in GROUPS:
        if cell == group_cell and re.match(pattern, base_name(name)):
            return label
    raise netcopy.NetlistError(f"no group for {name} in {cell}")


def kit_constants():
    """Mismatch coefficients from the kit's global parameters and BJT models."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/continuous"
    try:
        global_text = (folder / "models_global.spice").read_text()
        bjt_text = (folder / "models_bjt.spice").read_text()
    except OSError as error:
        raise dc.SimulationError(f"kit model files not readable: {error}") from error
    constants = {name: float(value) for name, value in re.findall(r"(sw_mm_\w+)\s*=\s*(" + dc.NUMBER + ")", global_text)}
    pnp = re.search(
        r"subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40.*?mm_is\s*=\s*\{(" + dc.NUMBER + r")\*(sw_mm_\w+)\*",
        bjt_text,
        re.S,
    )
    if not pnp or pnp.group(2) not in constants:
        raise dc.SimulationError("no IS mismatch found for pnp_05v5_W3p40L3p40 in the kit")
    constants["pnp_is"] = float(pnp.group(1)) * constants[pnp.group(2)]
    return constants


def number(text):
    value = text.strip("'{}")
    try:
        return float(value)
    except ValueError as error:
        raise netcopy.NetlistError(f"size {text} is not a number") from error


def sigma(device, constants, temp):
    """Mismatch sigma of the device's perturbed quantity: volts, or a resistance share."""
    params = {key.upper(): value for key, value in device["params"].items()}
    if device["kind"] == "fet":
        model = device["model"].replace("sky130_fd_pr__", "")
        key = f"sw_mm_vth0_sky130_fd_pr__{model}"
        if key not in constants:
            raise netcopy.NetlistError(f"no Vth mismatch coefficient for {model}")
        area = number(params["W"]) * number(params["L"]) * number(params.get("MULT", "1"))
        return constants[key] / math.sqrt(area)
    if device["kind"] == "pnp":
        return BOLTZMANN_OVER_Q * (temp + 273.15) * constants["pnp_is"]
    if device["kind"] == "res":
        width, length = number(params["W"]), number(params["L"])
        body = BODY_OHM_SQUARE * (length + BODY_EXTRA_UM) / width
        head = HEAD_OHM_SQUARE / (width + HEAD_EXTRA_UM)
        body_sigma = constants["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(width * length) * body
        head_sigma = constants["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(width + HEAD_EXTRA_UM) * head
        return math.hypot(body_sigma, head_sigma) / (body + head)
    return 0.0


def length_share(device):
    """Resistance share that a LENGTH_STEP change of L gives."""
    params = {key.upper(): value for key, value in device["params"].items()}
    width, length = number(params["W"]), number(params["L"])
    body = BODY_OHM_SQUARE * (length + BODY_EXTRA_UM) / width
    head = HEAD_OHM_SQUARE / (width + HEAD_EXTRA_UM)
    return LENGTH_STEP * length / (length + BODY_EXTRA_UM) * body / (body + head)


def perturbed_netlist(lines, bias_text):
    """Netlist copy with sources and length parameters, and the list of perturbed classes."""
    lines = list(lines)
    lines += netcopy.rename_subckt(lines, "flexsteer_master_unit", REPLICA)
    classes = OrderedDict()
    params = []
    for cell in BIAS_CELLS + [REPLICA]:
        for index, device in netcopy.subckt_devices(lines, cell):
            if device["kind"] == "cap":
                continue
            key = (cell, base_name(device["name"]), device["model"], tuple(device["nodes"]),
                   tuple(sorted((k.upper(), v) for k, v in device["params"].items() if k.upper() in ("W", "L", "NF"))))
            if key in classes:
                classes[key]["count"] += 1
                continue
            tag = netcopy.sanitize(f"{cell.replace('flexsteer_', '')}_{device['name']}")
            entry = {"cell": cell, "device": device, "count": 1, "tag": tag}
            if device["kind"] == "res":
                lines[index] = re.sub(r"\b([lL])=(\S+)", rf"\1={{\2*(1+dl_{tag})}}", lines[index], count=1)
                params.append(f".param dl_{tag}=0")
            else:
                edited, source = netcopy.series_source(lines[index], f"vmm_{tag}")
                lines[index] = edited + "\n" + source
            classes[key] = entry
    replica_line = re.compile(r"^(xreplica\b.*)\bflexsteer_master_unit\b", re.I | re.M)
    if not replica_line.search(bias_text):
        raise netcopy.NetlistError("no replica unit instance in the bias netlist")
    bias_text = replica_line.sub(rf"\1{REPLICA}", bias_text)
    return params + lines, bias_text, list(classes.values())


def source_path(cell, tag):
    path = {
        "flexsteer_bias_reference": "xbias.xloops.xreference",
        "flexsteer_bias_trim": "xbias.xloops.xtrim",
        "flexsteer_bias_servo": "xbias.xloops.xservo",
        "flexsteer_bias_cascode": "xbias.xloops.xcascode",
        REPLICA: "xbias.xloops.xreplica",
    }[cell]
    return f"v.{path}.vmm_{tag}"


def main():
    folder = Path(dc.environment("DIR"))
    temp = float(dc.environment("TEMP"))
    constants = kit_constants()
    try:
        netlist = Path(dc.environment("NETLIST")).read_text()
    except OSError as error:
        raise dc.SimulationError(f"cannot read the netlist: {error}") from error
    lines, bias_text, classes = perturbed_netlist(netcopy.logical_lines(netlist), (ROOT / "spice" / "flexsteer_bias.spice").read_text())
    (folder / "cells_perturbed.spice").write_text("\n".join(lines) + "\n")
    (folder / "flexsteer_bias_perturbed.spice").write_text(bias_text)

    includes = [f".include {dc.environment('HEADER')}", f".include {folder / 'cells_perturbed.spice'}"]
    for level in LEVELS:
        path = folder / "flexsteer_bias_perturbed.spice" if level == "spice/flexsteer_bias.spice" else ROOT / level
        includes.append(f".include {path}")
    master, slave = read_table()
    control = ["set num_threads=1", "op", 'echo "base $&i(voutp)"']
    for number_, entry in enumerate(classes):
        if entry["device"]["kind"] == "res":
            control += [f"alterparam dl_{entry['tag']}={LENGTH_STEP}", "reset", "op",
                        f'echo "step {number_} $&i(voutp)"', f"alterparam dl_{entry['tag']}=0", "reset"]
        else:
            name = source_path(entry["cell"], entry["tag"])
            control += [f"alter {name} dc={GATE_STEP_V}", "op", f'echo "step {number_} $&i(voutp)"', f"alter {name} dc=0"]
    deck = folder / "bias_breakdown.sp"
    deck.write_text("\n".join(["bias breakdown"] + includes + arrays(master, slave) + [".control"] + control + [".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "bias_breakdown.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", result.stdout + result.stderr, re.M):
        raise dc.SimulationError("ngspice failed, see bias_breakdown.log")

    base = re.search(rf"^base ({dc.NUMBER})\s*$", result.stdout, re.M)
    steps = dict(re.findall(rf"^step (\d+) ({dc.NUMBER})\s*$", result.stdout, re.M))
    if not base or len(steps) != len(classes):
        raise dc.SimulationError(f"read {len(steps)} of {len(classes)} steps, see bias_breakdown.log")
    base = float(base.group(1))
    full_scale_ma = abs(base) * 1e3
    if not 0.7 < full_scale_ma / 2.0 < 1.3:
        print(f"bias dead: full scale {full_scale_ma:.4f} mA", file=sys.stderr)
        return 1

    variance = OrderedDict()
    rows = []
    for number_, entry in enumerate(classes):
        device = entry["device"]
        change = float(steps[str(number_)]) / base - 1.0
        if device["kind"] == "res":
            per_unit = change / length_share(device)
        else:
            per_unit = change / GATE_STEP_V
        share = per_unit * sigma(device, constants, temp)
        group = group_of(entry["cell"], device["name"])
        variance[group] = variance.get(group, 0.0) + entry["count"] * share ** 2
        rows.append((group, device["name"], entry["count"], 100 * share))
    (folder / "devices.txt").write_text(
        "".join(f"{group:28s} {name:14s} x{count:<3d} {pct:+.4f} %\n" for group, name, count, pct in rows)
    )
    print(f"full_scale_ma = {full_scale_ma:.5f}")
    for group, value in variance.items():
        print(f"{netcopy.sanitize(group)}_pct = {100 * math.sqrt(value):.4f}")
    print(f"total_pct = {100 * math.sqrt(sum(variance.values())):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (dc.SimulationError, netcopy.NetlistError) as error:
        print(f"bias breakdown failed: {error}", file=sys.stderr)
        sys.exit(1)
