"""Clock-to-gate timing at the slow corner: each register from the kit's
ss_n40C_1v60 Liberty (OpenSTA) plus the drivers' delay from a glitch run at ss.

Usage: python3 benches/register_timing.py FLOW_RESULTS GLITCH_RUN_FOLDER OUT_FOLDER

The flow's register is timed on its routed netlist with its constraints and
parasitics. The hand netlist (spice/flexsteer_register.spice) is written out
as Verilog of the same kit cells and timed with the flow's constraints and no
parasitics.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HAND_NETLIST = ROOT / "spice/flexsteer_register.spice"
BUDGET_NS = 1.9
NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}

# the glitch bench's two transitions
TRANSITIONS = {"up": (511, 512), "down": (512, 511)}


class TimingError(RuntimeError):
    pass


def cell_pins(cells):
    pins = {}
    for line in CELL_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in cells:
            pins[fields[1]] = fields[2:]
    missing = set(cells) - set(pins)
    if missing:
        raise TimingError(f"no kit subcircuit for {', '.join(sorted(missing))}")
    return pins


def port_name(net):
    bus = re.fullmatch(r"(D|Q|QN)(\d)", net)
    return f"{bus.group(1)}[{bus.group(2)}]" if bus else net


def hand_verilog(path):
    """The hand netlist as Verilog of kit cells, supplies left out."""
    instances = [line.split() for line in HAND_NETLIST.read_text().splitlines() if line.lower().startswith("x")]
    pins = cell_pins({fields[-1] for fields in instances})
    nets = sorted({net for fields in instances for net in fields[1:-1]})
    ports = {"CLK", "RST_N", "VDDD", "VSS"} | {f"{name}{bit}" for name in ("D", "Q", "QN") for bit in range(10)}
    lines = [
        "module flexsteer_register (CLK, RST_N, D, Q, QN);",
        "  input CLK, RST_N;",
        "  input [9:0] D;",
        "  output [9:0] Q, QN;",
    ]
    lines += [f"  wire {net};" for net in nets if net not in ports]
    for fields in instances:
        cell = fields[-1]
        if len(pins[cell]) != len(fields) - 2:
            raise TimingError(f"{fields[0]} has {len(fields) - 2} nets, {cell} has {len(pins[cell])} pins")
        connections = [f".{pin}({port_name(net)})" for pin, net in zip(pins[cell], fields[1:-1]) if pin not in SUPPLY_PINS]
        lines.append(f"  {cell} {fields[0]} ({', '.join(connections)});")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def liberty_arrivals(netlist, sdc, spef, log):
    environment = dict(os.environ, TIMING_NETLIST=str(netlist), TIMING_SDC=str(sdc))
    if spef:
        environment["TIMING_SPEF"] = str(spef)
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
        raise TimingError(f"{name} missing from the glitch run's run.log")
    return float(found[0])


def driver_delays(run_log):
    """Gate crossing after the falling flop output of its bit, which the drivers act on."""
    delays, register = [], []
    for name, (before, after) in TRANSITIONS.items():
        clock = logged(run_log, f"{name}clk")
        for bit in range(10):
            rising = (after >> bit) & 1 and not (before >> bit) & 1
            falling_output = logged(run_log, f"{name}{'qn' if rising else 'q'}{bit}")
            delays.append(logged(run_log, f"{name}{bit}") - falling_output)
            register.append(falling_output - clock)
    return max(delays) * 1e9, max(register) * 1e9


def main(results, glitch_folder, out):
    results, out = Path(results), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    run_log = (Path(glitch_folder) / "run.log").read_text()
    if "Doing analysis at TEMP = -40" not in run_log:
        raise TimingError("the glitch run is not at the slow corner (-40 C)")
    driver, register_ngspice = driver_delays(run_log)
    print(f"driver_delay_ns = {driver:.4f}")
    print(f"ngspice_clock_to_falling_output_ns = {register_ngspice:.4f}")

    hand_verilog(out / "hand_register.v")
    registers = {
        "flow": (results / "6_final.v", results / "6_final.sdc", results / "6_final.spef"),
        "hand": (out / "hand_register.v", ROOT / "flow/flexsteer_register.sdc", None),
    }
    for name, (netlist, sdc, spef) in registers.items():
        arrivals = liberty_arrivals(netlist, sdc, spef, out / f"sta_{name}.log")
        falling = max(value for (derate, edge, _), value in arrivals.items() if derate == 1.0 and edge == "fall")
        any_edge = max(value for (derate, _, _), value in arrivals.items() if derate == 1.0)
        derated = max(value for (derate, edge, _), value in arrivals.items() if derate == 1.05 and edge == "fall")
        print(f"{name}_liberty_clock_to_falling_output_ns = {falling:.4f}")
        print(f"{name}_liberty_clock_to_output_any_edge_ns = {any_edge:.4f}")
        print(f"{name}_clock_to_gate_ns = {falling + driver:.4f}")
        print(f"{name}_clock_to_gate_derated_ns = {derated + driver:.4f}")
        print(f"{name}: {'met' if falling + driver <= BUDGET_NS else 'missed'} against {BUDGET_NS} ns")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, TimingError, subprocess.TimeoutExpired) as error:
        sys.exit(f"register_timing.py: {error}")
