"""Logic bench: the register's self-checking testbench and reset test in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc  # noqa: E402

CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = [
    CELL_MODELS / "primitives.v",
    CELL_MODELS / "sky130_fd_sc_hd.v",
    ROOT / "rtl/flexsteer_register.sv",
]

# testbench, the figures it must print, and the one this bench reports
TESTBENCHES = [
    ("flexsteer_register_tb", ["checks", "failures"], "failures"),
    ("flexsteer_register_reset_tb", ["samples", "reset_unknowns"], "reset_unknowns"),
]


class BenchError(RuntimeError):
    pass


def run(top, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    # the kit's functional cell models, with a unit delay on every flop
    compile_command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(image),
        *map(str, SOURCES), str(ROOT / "benches" / f"{top}.sv"),
    ]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}, see {log}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    log.write_text(log.read_text() + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top}, see {log}")
    if "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"{top} did not reach its end, see {log}")
    return result.stdout


def main():
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise BenchError("missing source: " + ", ".join(missing))
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/register/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for top, names, figure in TESTBENCHES:
        output = run(top, folder)
        try:
            values = {name: int(value) for name, value in dc.printed(output, names, BenchError).items()}
        except BenchError as error:
            raise BenchError(f"{top}: {error}, see {folder / top}.log") from error
        if values[names[0]] == 0:
            raise BenchError(f"{top} made no {names[0]}")
        print(f"{top}: {names[0]} {values[names[0]]}")
        print(f"{figure} = {values[figure]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
