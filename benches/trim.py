"""Trim bench: the tester procedure on the transistors, then the code held.

Full scale is the sum of the currents into IOUTP and IOUTN with RST_N low,
1023 I_LSB.
"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dc, decks, tester  # noqa: E402
from flexsteer import trim as procedure  # noqa: E402
from flexsteer.measure import is_dead  # noqa: E402

FULL_SCALE = decks.MACRO_FULL_SCALE


def write_points(probes, code, fit_code, trimmed):
    """Leave the tester's readings and fitted code in the run folder for the datasheet's curve."""
    readings = {**probes, code: trimmed}
    points = {
        "vdd": tester.TESTER_VDD,
        "temp": tester.TESTER_TEMP,
        "target_ma": procedure.TARGET_MA,
        "window": procedure.WINDOW,
        "probe_codes": list(procedure.PROBE_CODES),
        "readings": {str(code): value for code, value in sorted(readings.items())},
        "picked_code": code,
        "fit_code": fit_code,
    }
    (Path(dc.environment("DIR")) / "trim_points.json").write_text(json.dumps(points, indent=1) + "\n")


def at_tester():
    """True where the run's own conditions are the tester's, so the held code needs no second reading."""
    vdd = float(dc.environment("VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    temp = float(dc.environment("TEMP"))
    return (vdd, vddd, temp) == (tester.TESTER_VDD, tester.TESTER_VDD, tester.TESTER_TEMP)


def main():
    netlist = dc.preamble() + [dc.NO_DIRECT_NEWTON] + dc.macro_in_reset(decks.NOMINAL_TRIM)
    netlist += decks.LEVEL_PARAMS
    body = tester.readings(FULL_SCALE, decks.at_tester(), dc.ROOT)

    # the picked code read again at the tester's conditions, then held at the run's
    body += tester.apply_pick() + tester.print_pick()
    body += ["op", f"let trimmed = {FULL_SCALE}", 'echo "fs_trimmed_ma = $&trimmed"']
    if at_tester():
        body += ['echo "fs_held_ma = $&trimmed"']
    else:
        body += tester.run_conditions(decks.at_run())
        body += tester.apply_pick() + ["op", f"let held = {FULL_SCALE}", 'echo "fs_held_ma = $&held"']
    output = dc.run_control("trim", netlist, body)

    names = [f"tester_ma_{code}" for code in procedure.PROBE_CODES]
    figures = dc.printed(output, names + ["trim_code", "trim_fit_code", "fs_trimmed_ma", "fs_held_ma"])
    readings = {code: figures[f"tester_ma_{code}"] for code in procedure.PROBE_CODES}
    for name in ("fs_trimmed_ma", "fs_held_ma"):
        if is_dead(figures[name], procedure.TARGET_MA):
            print(f"bias dead: {name} {figures[name]:.4f} mA", file=sys.stderr)
            return 1
    for code, value in readings.items():
        print(f"reading code {code}: {value:.5f} mA")
    print(f"trim_code = {figures['trim_code']:.0f}")
    print(f"trim_fit_code = {figures['trim_fit_code']:.4f}")
    print(f"fs_trimmed_ma = {figures['fs_trimmed_ma']:.5f}")
    print(f"fs_held_ma = {figures['fs_held_ma']:.5f}")
    write_points(readings, int(figures["trim_code"]), figures["trim_fit_code"], figures["fs_trimmed_ma"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (dc.SimulationError, procedure.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
