"""The settling budget at the slow corner, from the CLK pin to the 0.5 LSB band.

Usage: python3 benches/register_timing.py FLOW_RESULTS GLITCH_BENCH SETTLING_BENCH OUT_FOLDER

The register's clock-to-output comes from OpenSTA on the flow's routed
netlist, its constraints and parasitics, at the kit's ss_n40C_1v60 Liberty
with the flow's 5 % late derate. The drivers' delay comes from a glitch run
at ss and the time from the last gate crossing to the band from a settling
run at ss, each the one run folder under its bench's folder. Each flop
output's falling arrival is added to the delay of the drivers that act on
that output, since the drivers hold back one output's edges more than the
other's.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flexsteer import stimulus as st  # noqa: E402

BUDGET_NS = 5.7
NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"

# the glitch bench's transitions, each with the codes before and after it
TRANSITIONS = {name: (st.GLITCH_CODES[k - 1], st.GLITCH_CODES[k]) for name, k in st.GLITCH_EDGES.items()}


class TimingError(RuntimeError):
    pass


def liberty_arrivals(netlist, sdc, spef, log):
    environment = dict(os.environ, TIMING_NETLIST=str(netlist), TIMING_SDC=str(sdc), TIMING_SPEF=str(spef))
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/clock_to_output.tcl")],
        capture_output=True, text=True, env=environment, timeout=600,
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", result.stdout + result.stderr, re.M):
        raise TimingError(f"OpenSTA failed, see {log}")
    arrivals = {}
    for block in re.split(r"^path ", result.stdout, flags=re.M)[1:]:
        derate, edge, port = block.split("\n", 1)[0].split()
        found = re.findall(rf"^\s+({NUMBER})\s+data arrival time$", block, re.M)
        if not found:
            raise TimingError(f"no arrival for {edge} {port} at derate {derate}, see {log}")
        arrivals[(float(derate), edge, port)] = float(found[0])
    if len(arrivals) != 2 * 2 * 20:
        raise TimingError(f"read {len(arrivals)} of 80 arrivals, see {log}")
    return arrivals


def logged(text, name):
    found = re.findall(rf"^{name}\s*=\s*({NUMBER})", text, re.M)
    if len(found) != 1:
        raise TimingError(f"{name} missing from a run.log")
    return float(found[0])


def driver_delays(run_log):
    """Latest gate crossing after the falling flop output of its bit, by the register's port of that output."""
    delays, register = {}, []
    for name, (before, after) in TRANSITIONS.items():
        clock = logged(run_log, f"{name}clk")
        for bit in range(10):
            rising = (after >> bit) & 1 and not (before >> bit) & 1
            output = "qn" if rising else "q"
            falling_output = logged(run_log, f"{name}{output}{bit}")
            port = f"{output.upper()}[{bit}]"
            delay = (logged(run_log, f"{name}{bit}") - falling_output) * 1e9
            delays[port] = max(delays.get(port, delay), delay)
            register.append(falling_output - clock)
    return delays, max(register) * 1e9


def clock_to_gate(arrivals, delays, derate):
    """Latest gate crossing over the flop outputs, each output's falling arrival with its own drivers' delay."""
    missing = [port for port in delays if (derate, "fall", port) not in arrivals]
    if missing:
        raise TimingError(f"no Liberty arrival for {', '.join(missing)}")
    return max(arrivals[(derate, "fall", port)] + delay for port, delay in delays.items())


def only_run(bench):
    runs = [path for path in Path(bench).iterdir() if path.is_dir()]
    if len(runs) != 1:
        raise TimingError(f"{bench} holds {len(runs)} run folders, not one")
    return runs[0]


def slow_log(folder, name="run.log"):
    """A log of a run at the slow corner, checked by its ngspice temperature."""
    if "Doing analysis at TEMP = -40" not in (folder / "run.log").read_text():
        raise TimingError(f"{folder} is not a run at the slow corner (-40 C)")
    return (folder / name).read_text()


def main(results, glitch_bench, settling_bench, out):
    results, out = Path(results), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    delays, register_ngspice = driver_delays(slow_log(only_run(glitch_bench)))
    gate_to_band = logged(slow_log(only_run(settling_bench), "post.log"), "gate_to_band_ns")
    print(f"driver_delay_ns = {max(delays.values()):.4f}")
    print(f"ngspice_clock_to_falling_output_ns = {register_ngspice:.4f}")

    arrivals = liberty_arrivals(results / "6_final.v", results / "6_final.sdc", results / "6_final.spef", out / "sta.log")
    falling = max(value for (derate, edge, _), value in arrivals.items() if derate == 1.0 and edge == "fall")
    any_edge = max(value for (derate, _, _), value in arrivals.items() if derate == 1.0)
    derated = clock_to_gate(arrivals, delays, 1.05)
    total = derated + gate_to_band
    print(f"liberty_clock_to_falling_output_ns = {falling:.4f}")
    print(f"liberty_clock_to_output_any_edge_ns = {any_edge:.4f}")
    print(f"clock_to_gate_ns = {clock_to_gate(arrivals, delays, 1.0):.4f}")
    print(f"clock_to_gate_derated_ns = {derated:.4f}")
    print(f"gate_to_band_ns = {gate_to_band:.4f}")
    print(f"clock_to_band_ns = {total:.4f}")
    print(f"{'met' if total <= BUDGET_NS else 'missed'} against {BUDGET_NS} ns")
    return 0 if total <= BUDGET_NS else 1


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, TimingError, subprocess.TimeoutExpired) as error:
        sys.exit(f"register_timing.py: {error}")
