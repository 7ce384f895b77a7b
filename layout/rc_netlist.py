"""Turns Magic's resistance extraction of the master array into a netlist that ngspice and signoff read.

Usage: python3 layout/rc_netlist.py MAGIC_SPICE SCHEMATIC OUT
"""

import re
import sys
from pathlib import Path

CELL = "flexsteer_master_array"


def ports(schematic):
    found = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", Path(schematic).read_text(), re.M | re.I)
    if not found:
        raise SystemExit(f"{schematic} holds no .subckt {CELL}")
    return found[1].split()


def node(name):
    # pieces of a net are NET.nK and NET.tK in Magic's output, which ngspice
    # would read as a level of hierarchy when probed
    return re.sub(r"\W", "_", name.replace(".", "__"))


def element(line):
    words = line.split()
    if words[0][0] == "X":
        model = next(i for i, word in enumerate(words) if word.startswith("sky130_"))
        return " ".join([words[0], *map(node, words[1:model]), *words[model:]])
    if words[0][0] in "RC":
        return " ".join([words[0], node(words[1]), node(words[2]), *words[3:]])
    raise SystemExit(f"unexpected line in Magic's netlist: {line}")


def main(raw, schematic, out):
    text = Path(raw).read_text().replace("\n+", " ")
    lines = [f"* {CELL}, extracted by Magic with the resistance of VSS and VR1 (layout/supply_drops.tcl)"]
    seen_subckt = False
    for line in text.split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        if line.lower().startswith(".subckt"):
            lines.append(f".subckt {CELL} {' '.join(ports(schematic))}")
            seen_subckt = True
        elif line.lower().startswith(".ends"):
            lines.append(f".ends {CELL}")
        elif seen_subckt:
            lines.append(element(line))
    if not seen_subckt:
        raise SystemExit(f"{raw} holds no subcircuit")
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
