import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model as bench  # noqa: E402
from benches.netcopy import NetlistError, logical_lines, subckt_span  # noqa: E402
from flexsteer import stimulus as st  # noqa: E402
from flexsteer.assignment import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE = (ROOT / "spice" / "flexsteer_core.spice").read_text()


def body(text, name):
    lines = logical_lines(text)
    start, end = subckt_span(lines, name)
    ports = lines[start].split()[2:]
    instances = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and not words[0].startswith("*"):
            assert words[0] not in instances, f"{words[0]} appears twice"
            instances[words[0]] = words[1:]
    return ports, instances


def test_probed_copy_matches_the_core_net_for_net():
    table = read_table()
    core_ports, core = body(CORE, "flexsteer_core")
    probed_ports, probed = body(bench.probed_core(CORE, table), bench.PROBED)
    assert probed_ports == core_ports

    # every probe joins one array port to one bit net, and nothing else
    probes = {name: nodes for name, nodes in probed.items() if name.startswith(("vpu", "vps"))}
    assert sorted(probes) == sorted([f"vpu{i}" for i in range(32)] + [f"vps{i}" for i in range(32)])
    merged = {}
    for name, (net, port, value) in probes.items():
        assert value == "0" and port not in merged
        merged[port] = net
    for name in probes:
        del probed[name]

    rewired = {name: [merged.get(node, node) for node in nodes] for name, nodes in probed.items()}
    assert rewired == core
    used = [node for nodes in probed.values() for node in nodes if node in merged]
    assert sorted(used) == sorted(merged)


def test_core_that_disagrees_with_the_table_is_refused():
    master, slave = read_table()
    swapped = dict(master)
    swapped[1], swapped[11] = master[11], master[1]
    with pytest.raises(NetlistError):
        bench.probed_core(CORE, (swapped, slave))


def test_bit_9_data_follows_the_codes():
    source = next(line for line in bench.register() if line.startswith("vd9 "))
    points = source.split("pwl(")[1].rstrip(")").split()
    times, levels = [float(word) for word in points[2::2]], points[1::2]
    assert levels == ["0", "0", "{vddd}", "{vddd}", "0", "0", "{vddd}", "{vddd}", "0"]
    edges = [st.edge(k) - st.PERIOD / 2 for k in (0, 1, 3, 4)]
    assert times == pytest.approx([t + d for t in edges for d in (0, st.EDGE_TIME)])


def test_transient_takes_every_flop_input_from_the_register():
    names = [f"{kind}{bit}" for bit in range(10) for kind in ("q", "qn")]
    drive = bench.flop_drive()
    assert drive[0] == "alter vreg dc = $&vddd_level"
    alters = [line.split() for line in drive[1:]]
    opened = {words[1] for words in alters if float(words[3]) == bench.OPEN}
    closed = {words[1] for words in alters if float(words[3]) == bench.CLOSED}
    assert opened == {f"rheld_{name}" for name in names}
    assert closed == {f"rflop_{name}" for name in names}


def test_bit_level_of_the_check_codes():
    for code in bench.SWEEP_CODES + [bench.STATED_CODE]:
        for bit in range(10):
            expression = bench.bit_level(bit, 1.8).replace("v(code)", str(float(code)))
            value = eval(expression, {"floor": np.floor})
            assert value == pytest.approx(1.8 * ((code >> bit) & 1))


def stdout(table, skip=None, twice=None):
    names = ["supply", "outp", "outn"] + [f"{kind}_{i}" for kind in ("unit", "subunit") for i in range(32)]
    names += [f"conductance_{i}" for i in bench.bit9_units(table)] + ["trim_code", "trim_fit_code"]
    lines = []
    for name in names:
        if name != skip:
            lines.append(f"{name} = 1.000000000000e-05")
        if name == twice:
            lines.append(f"{name} = 2.000000000000e-05")
    return "\n".join(lines) + "\n"


def write_outputs(folder, codes=None):
    codes = bench.SWEEP_CODES if codes is None else codes
    np.savetxt(folder / "sweep.txt", np.column_stack([codes, np.linspace(-0.4, 0.4, len(codes))]))
    frequencies = np.logspace(2, 8, 61)
    for code in bench.NOISE_CODES:
        np.savetxt(folder / f"noise_{code}.txt", np.column_stack([frequencies, np.full(61, 5e-9)]))
    times = np.linspace(0, bench.STOP, 500)
    np.savetxt(folder / "transient.txt", np.column_stack([times, np.zeros(500)]))


def test_complete_outputs_are_read(tmp_path):
    table = read_table()
    write_outputs(tmp_path)
    values, swept, noise, transient = bench.read_results(tmp_path, stdout(table), table)
    assert values["unit_5"] == 1e-5 and swept.size == 32 and set(noise) == {1023, 512}


@pytest.mark.parametrize("skip,twice", [("unit_7", None), (None, "subunit_3"), ("conductance_1", None), (None, "trim_code")])
def test_missing_or_repeated_print_fails(tmp_path, skip, twice):
    table = read_table()
    write_outputs(tmp_path)
    with pytest.raises(bench.BenchError, match=skip or twice):
        bench.read_results(tmp_path, stdout(table, skip, twice), table)


def test_garbled_print_fails(tmp_path):
    table = read_table()
    write_outputs(tmp_path)
    text = stdout(table).replace("outp = 1.000000000000e-05", "outp = 1.0000000.0e-05")
    with pytest.raises(bench.BenchError, match="outp"):
        bench.read_results(tmp_path, text, table)


def test_missing_or_garbled_files_fail(tmp_path):
    table = read_table()
    write_outputs(tmp_path)
    (tmp_path / "noise_512.txt").unlink()
    with pytest.raises(bench.BenchError, match="noise_512"):
        bench.read_results(tmp_path, stdout(table), table)
    write_outputs(tmp_path)
    (tmp_path / "transient.txt").write_text("0 1 2\nnan x\n")
    with pytest.raises(bench.BenchError, match="transient"):
        bench.read_results(tmp_path, stdout(table), table)


def test_sweep_at_other_codes_fails(tmp_path):
    table = read_table()
    write_outputs(tmp_path, codes=[32 * k for k in range(32)])
    with pytest.raises(bench.BenchError, match="33 k"):
        bench.read_results(tmp_path, stdout(table), table)
