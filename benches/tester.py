"""The tester's trim code, picked inside a bench's own ngspice run.

Usage (from ngspice): python3 benches/tester.py READINGS SCRIPT
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flexsteer import trim as procedure  # noqa: E402
from flexsteer.measure import is_dead  # noqa: E402

TESTER_VDD = 1.8
TESTER_TEMP = 27
OUTPUT_SWING = 0.4
READINGS = "tester_readings.txt"
SCRIPT = "tester_pick.ngs"


def code_alters(code, high="$trim_high"):
    """Trim pin sources (vt0 to vt4, as decks.trim_pins names them) set to one code."""
    return [f"alter vt{bit} dc = {high if (code >> bit) & 1 else 0}" for bit in range(5)]


def readings(full_scale_ma, tester_alters, root="$ROOT"):
    """Control lines for the three readings at the tester's conditions and the pick.

    full_scale_ma is an ngspice expression of full scale in mA at an operating
    point; tester_alters put the bench's supplies and output levels where the
    tester has them. The run's temperature is kept in run_temp.
    """
    lines = [
        "set run_temp = $temp",
        f"option temp = {TESTER_TEMP}",
        *tester_alters,
        f"set trim_high = {TESTER_VDD}",
    ]

    # each op makes a new plot, so the readings are kept as variables
    for code in procedure.PROBE_CODES:
        lines += code_alters(code)
        lines += ["op", f"let reading = {full_scale_ma}", f"set tester_ma_{code} = $&reading"]
        lines += [f'echo "tester_ma_{code} = $tester_ma_{code}"']
    values = " ".join(f"$tester_ma_{code}" for code in procedure.PROBE_CODES)
    lines += [
        f'echo "{values}" > {READINGS}',
        f"shell python3 {root}/benches/tester.py {READINGS} {SCRIPT}",
    ]
    return lines


def run_conditions(run_alters, high="vddd_level"):
    """Control lines back to the run's temperature and supplies; the code stays."""
    return ["option temp = $run_temp", *run_alters, f"set trim_high = $&{high}"]


def apply_pick():
    """Trim pins to the picked code, at the level in trim_high."""
    return [f"source {SCRIPT}"]


def print_pick():
    return ['echo "trim_code = $trim_code"', 'echo "trim_fit_code = $trim_fit_code"']


def pick_script(values):
    """The ngspice script that sets the picked code, from the readings in PROBE_CODES order."""
    if len(values) != len(procedure.PROBE_CODES):
        raise procedure.TrimError(f"need {len(procedure.PROBE_CODES)} readings, got {len(values)}")
    probes = dict(zip(procedure.PROBE_CODES, values))
    nominal = probes[procedure.PROBE_CODES[1]]
    if is_dead(nominal, procedure.TARGET_MA):
        raise procedure.TrimError(
            f"{nominal} mA at trim code {procedure.PROBE_CODES[1]} is over 30 % off full scale"
            " (a dead bias, or no current at the reading pin)"
        )
    code = procedure.pick_code(probes)
    lines = ["*ng_script"] + code_alters(code)
    lines += [f"set trim_code = {code}", f"set trim_fit_code = {procedure.fit_code(probes):.4f}"]
    return "\n".join(lines) + "\n"


def failed_script(reason):
    return f'*ng_script\necho "tester pick failed: {reason}"\nquit 1\n'


def parse(text):
    values = []
    for word in text.split():
        try:
            value = float(word)
        except ValueError:
            raise procedure.TrimError(f"unreadable full-scale reading '{word}'") from None
        if not math.isfinite(value):
            raise procedure.TrimError(f"full-scale reading {word} is not finite")
        values.append(value)
    return values


def main(readings_path, script_path):
    try:
        script = pick_script(parse(Path(readings_path).read_text()))
        status = 0
    except (OSError, procedure.TrimError) as error:
        script = failed_script(str(error).replace('"', "'"))
        status = 1
    Path(script_path).write_text(script)
    return status


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
