"""Flow bench: the kit's stock OpenROAD flow on the input register, then its
violations, its worst slack at the slow and fast corners, and the lines in
which its netlist differs from the one that the macro simulates."""

import difflib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import netlist  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
LIBERTY_HOME = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


class FlowError(RuntimeError):
    pass


def flow(folder, targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts")
    log = folder / "flow.log"
    command = [
        "make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={folder}", "NUM_CORES=1", *targets,
    ]
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    with log.open("w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, timeout=3600)
    if result.returncode != 0:
        raise FlowError(f"the flow failed, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def last_count(text, pattern, source):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {source}")
    return int(found[-1])


def route_violations(reports, logs):
    """Detailed router's count, checked against its own violation report."""
    counted = last_count(read(logs / "5_2_route.log"), r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "5_2_route.log")
    listed = 0
    for line in read(reports / "5_route_drc.rpt").splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif not re.match(r"^\s*(srcs:|bbox =|$)", line):
            raise FlowError(f"unparsed line in 5_route_drc.rpt: {line}")
    if listed != counted:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the router counted {counted}")
    return counted


def antenna_violations(reports, logs):
    text = read(logs / "5_2_route.log")
    nets = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "5_2_route.log")
    pins = last_count(text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "5_2_route.log")
    report = read(reports / "drt_antennas.log")
    if (nets or pins) != bool(report.strip()):
        raise FlowError("drt_antennas.log does not agree with the router's antenna count")
    return nets + pins


def drc_violations(reports):
    text = read(reports / "6_drc_count.rpt").strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"unparsed 6_drc_count.rpt: {text!r}")
    return int(text)


def worst_slacks(folder, results):
    slacks = {}
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(LIBERTY_HOME / liberty))
        result = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/slack.tcl")],
            cwd=folder, capture_output=True, text=True, env=environment, timeout=600,
        )
        log = folder / f"slack_{corner}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^(Error|Warning)", result.stdout + result.stderr, re.M):
            raise FlowError(f"OpenSTA failed or warned at the {corner} corner, see {log}")
        for check, sense in (("setup", "max"), ("hold", "min")):
            found = re.findall(rf"^worst slack {sense} ({'[-+]?[0-9.]+'})$", result.stdout, re.M)
            if len(found) != 1:
                raise FlowError(f"no {check} slack at the {corner} corner, see {log}")
            slacks[f"{check}_{corner}"] = float(found[0])
    return slacks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/register/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    place = "sky130hd/flexsteer_register/base"
    results, reports, logs = (folder / kind / place for kind in ("results", "reports", "logs"))

    start = time.monotonic()
    flow(folder, ["finish", "drc", str(results / "6_final.cdl")])
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.2f}")

    # the macro simulates the committed netlist, which must be this flow's
    try:
        written = netlist.convert(read(results / "6_final.cdl")).splitlines()
    except netlist.NetlistError as error:
        raise FlowError(f"6_final.cdl: {error}") from error
    committed = read(ROOT / "spice/flexsteer_register.spice").splitlines()
    changes = [line for line in difflib.unified_diff(committed, written, lineterm="", n=0)
               if line[:1] in "+-" and not line.startswith(("+++", "---"))]
    (folder / "register_netlist.diff").write_text("\n".join(changes) + "\n")
    print(f"register_netlist_changes = {len(changes)}")

    routing = route_violations(reports, logs)
    antenna = antenna_violations(reports, logs)
    drc = drc_violations(reports)
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"violations = {routing + antenna + drc}")

    slacks = worst_slacks(folder, results)
    for name, value in slacks.items():
        print(f"slack_{name}_ns = {value:.4f}")
    print(f"worst_slack_ns = {min(slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
