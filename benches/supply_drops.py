"""Supply drops across the master array: VSS at every unit's M2 sources and VR1 at its Mc sources.

The array is the one that signoff simulates, wired as in the linearity bench
(every unit at full current, every switch to IOUTP), and the source nodes of
each unit are found in that netlist by the unit's gate net va<i>.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dc  # noqa: E402
from benches.linearity import arrays  # noqa: E402
from flexsteer.assignment import read_table  # noqa: E402

BUDGET_MV = 0.05


def array_body(netlist):
    found = re.search(r"(?ims)^\.subckt\s+flexsteer_master_array\s.*?^\.ends", netlist)
    if not found:
        raise dc.SimulationError("the netlist holds no flexsteer_master_array")
    return found[0].replace("\n+", " ").split("\n")


def source_nodes(lines):
    """{(net, unit): source nodes}, for M2 (L 20) on VSS and Mc (L 3) on VR1."""
    nodes = defaultdict(list)
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6:
            continue
        drain, gate, source = words[1:4]
        unit = re.fullmatch(r"va(\d+)", gate, re.I)
        length = re.search(r"\bl=(\S+)", line)
        if not unit or not length:
            continue
        net = {"20": "VSS", "3": "VR1"}.get(length[1])
        if net is None:
            continue
        ends = [end for end in (drain, source) if re.fullmatch(rf"{net}(__\w+)?", end, re.I)]
        if len(ends) != 1:
            raise dc.SimulationError(f"unit {unit[1]}: no single {net} terminal in '{line}'")
        nodes[net, int(unit[1])].append(ends[0])
    return nodes


def main():
    nodes = source_nodes(array_body(Path(dc.environment("NETLIST")).read_text()))
    for net, count in (("VSS", 3), ("VR1", 6)):
        short = [unit for unit in range(32) if len(nodes[net, unit]) != count]
        if short:
            raise dc.SimulationError(f"{net}: units {short} lack their {count} source terminals")
    keys = sorted(nodes)
    probes = [f"v(xmaster.{node})" for key in keys for node in nodes[key]]
    master, slave = read_table()
    values = iter(dc.run("supply_drops", dc.preamble() + arrays(master, slave), probes))
    level = {key: sum(next(values) for _ in nodes[key]) / len(nodes[key]) for key in keys}
    for net in ("VSS", "VR1"):
        units = {unit: level[net, unit] for unit in range(32)}
        low, high = min(units, key=units.get), max(units, key=units.get)
        print(f"{net.lower()}_drop_mv = {1e3 * (units[high] - units[low]):.6g}")
        print(f"{net.lower()}_low_unit = {low}")
        print(f"{net.lower()}_high_unit = {high}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except dc.SimulationError as error:
        print(f"supply drops bench failed: {error}", file=sys.stderr)
        sys.exit(1)
