"""Trim bench: the tester procedure on the transistors, then the code held.

Full scale is read at IOUTN with RST_N low, where code 0 sinks 1023 I_LSB.
"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dc  # noqa: E402
from flexsteer import trim as procedure  # noqa: E402
from flexsteer.measure import is_dead  # noqa: E402

TRIM_VDD = 1.8
TRIM_TEMP = 27


def full_scale_ma(code, vdd, vddd, temp, tag):
    netlist = dc.preamble(vdd, vddd, temp) + [dc.NO_DIRECT_NEWTON] + dc.macro_in_reset(code)
    (current,) = dc.run(f"fs_{tag}_{code}", netlist, ["(v(vdda) - v(ioutn)) / 200 * 1000"])
    return current


def write_points(readings, result):
    """Leave the tester's readings and line in the run folder for the datasheet's curve."""
    points = {
        "vdd": TRIM_VDD,
        "temp": TRIM_TEMP,
        "target_ma": procedure.TARGET_MA,
        "window": procedure.WINDOW,
        "probe_codes": list(procedure.PROBE_CODES),
        "readings": {str(code): value for code, value in sorted(readings.items())},
        "picked_code": result.code,
        "line_code": result.line_code,
        "step": result.step,
    }
    (Path(dc.environment("DIR")) / "trim_points.json").write_text(json.dumps(points, indent=1) + "\n")


def main():
    readings = {}

    def tester(code):
        if code not in readings:
            readings[code] = full_scale_ma(code, TRIM_VDD, TRIM_VDD, TRIM_TEMP, "tester")
        return readings[code]

    nominal = tester(procedure.PROBE_CODES[1])
    if is_dead(nominal, procedure.TARGET_MA):
        print(f"bias dead: {nominal:.4f} mA at trim code 16", file=sys.stderr)
        return 1
    result = procedure.trim(tester)
    for code, value in sorted(readings.items()):
        print(f"reading code {code}: {value:.5f} mA")
    print(f"trim_code = {result.code}")
    print(f"trim_line_code = {result.line_code:.3f}")
    print(f"fs_trimmed_ma = {result.full_scale_ma:.5f}")
    write_points(readings, result)

    # at the tester's own conditions the held deck is the tester's deck again
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    temp = float(os.environ["SIGNOFF_TEMP"])
    if (vdd, vddd, temp) == (TRIM_VDD, TRIM_VDD, TRIM_TEMP):
        held = tester(result.code)
    else:
        held = full_scale_ma(result.code, vdd, vddd, temp, "held")
    if is_dead(held, procedure.TARGET_MA):
        print(f"bias dead: {held:.4f} mA with the code held", file=sys.stderr)
        return 1
    print(f"fs_held_ma = {held:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (dc.SimulationError, procedure.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
