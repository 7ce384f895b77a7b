import re
import subprocess
from pathlib import Path

import pytest

from benches import tester
from flexsteer import trim as procedure


def part(spread):
    """Full scale in mA of a part whose reference is off nominal by spread, at each trim code."""
    return lambda code: 2.0 * (1 + spread) * procedure.mirror_ratio(code) / procedure.mirror_ratio(16)


def readings(spread):
    return [part(spread)(code) for code in procedure.PROBE_CODES]


def alters(script):
    return dict(re.findall(r"^alter vt(\d) dc = (\S+)$", script, re.M))


@pytest.mark.parametrize("spread,code", [(0.0, 16), (-0.10, 24), (0.12, 8)])
def test_pick_sets_the_code_bits(spread, code):
    script = tester.pick_script(readings(spread))
    assert script.startswith("*ng_script\n")
    assert f"set trim_code = {code}\n" in script
    pins = alters(script)
    assert sorted(pins) == ["0", "1", "2", "3", "4"]
    assert sum(1 << int(bit) for bit, level in pins.items() if level == "$trim_high") == code
    assert all(level in ("0", "$trim_high") for level in pins.values())


def test_fit_code_is_unrounded():
    script = tester.pick_script(readings(-0.10))
    fitted = float(re.search(r"set trim_fit_code = (\S+)", script)[1])
    assert 23.5 < fitted < 24.5 and fitted != 24


@pytest.mark.parametrize("values,reason", [
    ([1.70, 2.00], "need 3 readings"),
    ([1.70, 1.0, 2.35], "over 30 % off"),
    ([2.35, 2.00, 1.70], "not monotonic"),
])
def test_bad_readings_fail(values, reason):
    with pytest.raises(procedure.TrimError, match=reason):
        tester.pick_script(values)


@pytest.mark.parametrize("text", ["1.70 2.00 abc", "1.70 nan 2.35", ""])
def test_garbled_or_missing_readings_write_a_failing_script(tmp_path, text):
    (tmp_path / "readings.txt").write_text(text)
    assert tester.main(tmp_path / "readings.txt", tmp_path / "pick.ngs") == 1
    script = (tmp_path / "pick.ngs").read_text()
    assert "quit 1" in script and "alter" not in script


def test_missing_readings_file_fails(tmp_path):
    assert tester.main(tmp_path / "none.txt", tmp_path / "pick.ngs") == 1
    assert "quit 1" in (tmp_path / "pick.ngs").read_text()


def test_readings_in_probe_code_order():
    lines = tester.readings("1", ["alter vdda dc = 1.8"], root="/project")
    ops = [i for i, line in enumerate(lines) if line == "op"]
    assert len(ops) == 3
    for op, code in zip(ops, procedure.PROBE_CODES):
        assert lines[op - 5:op] == tester.code_alters(code)
    assert lines[-2] == 'echo "$tester_ma_4 $tester_ma_16 $tester_ma_28" > tester_readings.txt'
    assert lines[-1] == "shell python3 /project/benches/tester.py tester_readings.txt tester_pick.ngs"
    assert lines.index("option temp = 27") < ops[0]


# the code is read back from the pins' levels: a 10 % low part must land on 24
DECK = """tester chain
.temp 85
vvdd vdd 0 1.62
{sources}
.csparam vddd_level=1.62
.control
set num_threads=1
{body}
op
let code = {code}
echo "applied = $&code"
echo "run temperature = $temp"
.endc
.end
"""


def test_chain_in_ngspice(tmp_path):
    code = " + ".join(f"{1 << bit} * v(t{bit}) / v(vdd)" for bit in range(5))
    ratio = "(134 + {0}) / (163 - {0})".format(f"({code})")
    full_scale = f"2.0 * 0.9 * {ratio} / (150 / 147)"
    sources = "\n".join(f"vt{bit} t{bit} 0 0\nrt{bit} t{bit} 0 1k" for bit in range(5))
    body = tester.readings(full_scale, ["alter vvdd dc = 1.8"], root=str(Path(tester.__file__).parent.parent))
    body += tester.run_conditions(["alter vvdd dc = 1.62"]) + tester.apply_pick() + tester.print_pick()
    deck = tmp_path / "chain.sp"
    deck.write_text(DECK.format(sources=sources, body="\n".join(body), code=code))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^trim_code = 24$", result.stdout, re.M)
    assert float(re.search(r"^applied = (\S+)$", result.stdout, re.M)[1]) == pytest.approx(24)
    assert re.search(r"^run temperature = 85", result.stdout, re.M)
    assert re.search(r"^tester_ma_16 = 1\.8", result.stdout, re.M)
