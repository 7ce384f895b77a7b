"""Unit-to-bit and sub-unit-to-bit assignment of the current arrays."""

import csv
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "spice" / "assignment.csv"

MASTER_BITS = range(5, 10)
SLAVE_BITS = range(0, 5)

# switch cells on each slave bit: bits 3 and 4 run at bit 2's current density
SLAVE_SWITCHES = {0: 1, 1: 1, 2: 1, 3: 2, 4: 4}


def read_table(path=TABLE):
    master, slave = {}, {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            index = int(row["index"])
            place = (int(row["row"]), int(row["column"]))
            target = master if row["kind"] == "master" else slave
            if row["kind"] not in ("master", "slave") or index in target:
                raise ValueError(f"bad or repeated row in {path}: {row}")
            target[index] = (row["bit"], place)
    if sorted(master) != list(range(32)) or sorted(slave) != list(range(32)):
        raise ValueError(f"{path} must hold units 0..31 and sub-units 0..31")
    if master[0][0] != "slave" or slave[0][0] != "dump":
        raise ValueError("unit 0 feeds the slave array and sub-unit 0 is the dump")
    return master, slave


def units_of_bit(table, bit):
    return sorted(i for i, (b, _) in table.items() if b == str(bit))


def unit_net(bit):
    return {"slave": "slave_in", "dump": "dump"}.get(bit, f"ub{bit}")


def subunit_net(bit):
    return "dump" if bit == "dump" else f"sb{bit}"


def bit_weights(master_currents, slave_currents, table=None):
    """Bit currents (index 0..9) from per-unit and per-sub-unit currents."""
    master, slave = table or read_table()
    if len(master_currents) != 32 or len(slave_currents) != 32:
        raise ValueError("need 32 unit and 32 sub-unit currents")
    bits = [0.0] * 10
    for index, (bit, _) in master.items():
        if bit.isdigit():
            bits[int(bit)] += master_currents[index]
    for index, (bit, _) in slave.items():
        if bit.isdigit():
            bits[int(bit)] += slave_currents[index]
    return bits
