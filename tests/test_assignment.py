import re
from pathlib import Path

import pytest

from flexsteer.assignment import SLAVE_SWITCHES, read_table, subunit_net, unit_net, units_of_bit

ROOT = Path(__file__).resolve().parent.parent


def instance_nodes(text, name):
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.split() and line.split()[0] == name:
            words = line.split()[1:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise AssertionError(f"{name} not found")


@pytest.fixture(scope="module")
def core():
    return (ROOT / "spice" / "flexsteer_core.spice").read_text()


def test_table_counts():
    master, slave = read_table()
    for bit in range(5, 10):
        assert len(units_of_bit(master, bit)) == 2 ** (bit - 5)
    for bit in range(5):
        assert len(units_of_bit(slave, bit)) == 2 ** bit
    places = [place for _, place in master.values()]
    assert len(set(places)) == 32


def test_master_ports_follow_table(core):
    master, _ = read_table()
    nodes = instance_nodes(core, "xmaster")
    assert nodes[:32] == [unit_net(master[i][0]) for i in range(32)]
    assert nodes[32:] == ["vr1", "vr2", "vcas", "VDDA", "VDDA", "VSS", "flexsteer_master_array"]


def test_slave_ports_follow_table(core):
    _, slave = read_table()
    nodes = instance_nodes(core, "xslave")
    assert nodes[:32] == [subunit_net(slave[i][0]) for i in range(32)]
    assert nodes[32] == "slave_in"


def test_switch_count_per_bit(core):
    sources = re.findall(r"^xsw\S* (\S+) (\S+) (\S+) IOUTP IOUTN VSS flexsteer_switch", core, re.M)
    for bit in range(5, 10):
        assert sum(1 for s in sources if s[0] == f"ub{bit}") == 2 ** (bit - 5)
        assert all(s[1:] == (f"gp{bit}", f"gn{bit}") for s in sources if s[0] == f"ub{bit}")
    assert all(s[0].startswith("ub") for s in sources)
    slave = re.findall(r"^xsw\S* (\S+) (\S+) (\S+) IOUTP IOUTN VSS flexsteer_slave_switch", core, re.M)
    for bit in range(5):
        assert [s for s in slave if s[0] == f"sb{bit}"] == [(f"sb{bit}", f"gp{bit}", f"gn{bit}")] * SLAVE_SWITCHES[bit]
    assert len(slave) == sum(SLAVE_SWITCHES.values())


def test_bit_paths_switches_follow_the_core(core):
    bench = (ROOT / "benches" / "bit_paths.spice").read_text()
    steered = re.findall(r"^xs\S* B(\d) VDDA 0 OUT[P9] VDDA 0 (flexsteer_\w*switch)", bench, re.M)
    for bit in range(10):
        in_core = re.findall(rf"^xsw\S* [us]b{bit} gp{bit} gn{bit} IOUTP IOUTN VSS (\S+)", core, re.M)
        assert sorted(cell for b, cell in steered if b == str(bit)) == sorted(in_core)


def test_drivers_invert_onto_ioutp(core):
    for bit in range(10):
        assert instance_nodes(core, f"xdrv{bit}")[:4] == [f"QN{bit}", f"Q{bit}", f"gp{bit}", f"gn{bit}"]


def test_bad_table_fails(tmp_path):
    text = (ROOT / "spice" / "assignment.csv").read_text().replace("master,5,9", "master,4,9")
    bad = tmp_path / "assignment.csv"
    bad.write_text(text)
    with pytest.raises(ValueError):
        read_table(bad)
