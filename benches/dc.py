"""Operating-point runs for the command benches (trim, linearity)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.decks import LEVELS, SOLVER, buffered, trim_nodes, trim_pins  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Direct Newton from zero fails on the whole macro and on the probed core, and
# its 100 lost iterations cost as much as the gmin stepping that follows, so
# their decks go straight to gmin stepping.
NO_DIRECT_NEWTON = ".option noopiter"


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SimulationError(f"SIGNOFF_{name} is not set; run through signoff")
    return value


def preamble(vdd=None, vddd=None, temp=None):
    lines = [f".include {environment('HEADER')}", f".include {environment('NETLIST')}"]
    lines += [f".include {ROOT / path}" for path in LEVELS]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if vddd is not None:
        lines.append(f".param vddd={vddd}")
    return lines


def run_control(name, netlist, body):
    """Run the netlist with a control body in the run folder and return ngspice's output."""
    folder = Path(environment("DIR"))
    deck = folder / f"{name}.sp"
    text = [f"{name} bench"] + netlist + [SOLVER, ".control", "set num_threads=1"] + body + [".endc", ".end"]
    deck.write_text("\n".join(text) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800
    )
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", output, re.M):
        failure = re.findall(r"^tester pick failed: .*$", output, re.M)
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log" + (f" ({failure[0]})" if failure else ""))
    return result.stdout


def probe_lines(probes):
    lines = [f"let p{i} = {expression}" for i, expression in enumerate(probes)]
    return lines + [f'echo "value p{i} $&p{i}"' for i in range(len(probes))]


def probe_values(output, probes, name):
    values = dict(re.findall(rf"^value p(\d+) ({NUMBER})\s*$", output, re.M))
    if len(values) != len(probes):
        raise SimulationError(f"{name}: read {len(values)} of {len(probes)} values, see {name}.log")
    return [float(values[str(i)]) for i in range(len(probes))]


def run(name, netlist, probes):
    """Run an operating point and return the value of each probe expression."""
    output = run_control(name, netlist, ["op"] + probe_lines(probes))
    return probe_values(output, probes, name)


def printed(text, names, error=SimulationError):
    """Values printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise error(f"{name} printed {len(found)} times, expected once")
        values[name] = float(found[0])
    return values


def supplies():
    return ["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "vtb vtb 0 {vddd}"]


def macro_in_reset(trim):
    """The macro with RST_N low, so the register holds code 0 at DC."""
    lines = supplies()
    lines += buffered("clk", "dc 0", "clk") + buffered("rst", "dc 0", "rst_n")
    for bit in range(10):
        lines += buffered(f"d{bit}", "dc 0", f"d{bit}")
    lines += trim_pins("", trim)
    data = " ".join(f"d{bit}" for bit in range(10))
    lines += [f"xdut clk rst_n {data}", f"+ {trim_nodes('')} ioutp ioutn vdda vddd 0 flexsteer"]
    lines += ["rlp vdda ioutp 200", "rln vdda ioutn 200"]
    return lines
