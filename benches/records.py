"""Long mismatch records of the linearity bench, from its per-sample outputs.

Usage: python3 benches/records.py RUNS_FOLDER CORNER [CORNER ...]

RUNS_FOLDER holds one CORNER_sample_N folder a sample, each with the bench's
command.log, as `signoff sim ... linearity --samples N` leaves them.
"""

import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("dnl_lsb", "inl_lsb", "full_scale_ma")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(ValueError):
    pass


def read_sample(log):
    text = Path(log).read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise RecordError(f"{log}: {name} found {len(found)} times")
        values[name] = float(found[0])
    return values


def read_corner(folder, corner):
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/command.log"))
    if not logs:
        raise RecordError(f"no samples of corner {corner} under {folder}")
    numbers = sorted(int(log.parent.name.rsplit("_", 1)[1]) for log in logs)
    if numbers != list(range(1, len(numbers) + 1)):
        raise RecordError(f"corner {corner}: samples missing from 1 to {numbers[-1]}")
    samples = [read_sample(log) for log in logs]
    return {name: np.array([sample[name] for sample in samples]) for name in FIGURES}


def summary(values):
    """Worst, mean and mean + 3 sigma of DNL and INL; spread of full scale."""
    result = {"samples": len(values["dnl_lsb"])}
    for name in ("dnl_lsb", "inl_lsb"):
        figure = values[name]
        result[name] = (figure.max(), figure.mean(), figure.mean() + 3 * figure.std(ddof=1))
    scale = values["full_scale_ma"]
    result["full_scale_ma"] = (scale.min(), scale.max(), scale.mean(), scale.std(ddof=1) / scale.mean())
    return result


def main(folder, corners):
    for corner in corners:
        result = summary(read_corner(folder, corner))
        print(f"{corner}: {result['samples']} samples")
        for name in ("dnl_lsb", "inl_lsb"):
            worst, mean, three_sigma = result[name]
            print(f"  {name}: worst {worst:.4f}, mean {mean:.4f}, mean + 3 sigma {three_sigma:.4f}")
        low, high, mean, spread = result["full_scale_ma"]
        print(f"  full_scale_ma: {low:.4f} to {high:.4f}, mean {mean:.4f}, sigma/mean {100 * spread:.2f} %")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2:])
    except (RecordError, OSError) as error:
        sys.exit(f"records failed: {error}")
