"""Long mismatch records of the linearity and model benches, from their per-sample outputs.

Usage: python3 benches/records.py RUNS_FOLDER CORNER [CORNER ...]

RUNS_FOLDER holds one CORNER_sample_N folder a sample, each with the bench's
command.log, as `signoff sim ... BENCH --samples N` leaves them, and is named
after its bench (spec/linearity or spec/model).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dc  # noqa: E402

FIGURES = {
    "linearity": ("dnl_lsb", "inl_lsb", "full_scale_ma"),
    "model": ("dnl_lsb", "inl_lsb", "sfdr_dbc"),
}


class RecordError(ValueError):
    pass


def read_sample(log, figures=FIGURES["linearity"]):
    try:
        return dc.printed(Path(log).read_text(), figures, RecordError)
    except RecordError as error:
        raise RecordError(f"{log}: {error}") from error


def read_corner(folder, corner, bench="linearity"):
    if bench not in FIGURES:
        raise RecordError(f"no records are kept for the bench {bench}")
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/command.log"))
    if not logs:
        raise RecordError(f"no samples of corner {corner} under {folder}")
    numbers = sorted(int(log.parent.name.rsplit("_", 1)[1]) for log in logs)
    if numbers != list(range(1, len(numbers) + 1)):
        raise RecordError(f"corner {corner}: samples missing from 1 to {numbers[-1]}")
    samples = [read_sample(log, FIGURES[bench]) for log in logs]
    return {name: np.array([sample[name] for sample in samples]) for name in FIGURES[bench]}


def summary(values):
    """Worst, mean and 3 sigma toward the worse side of DNL, INL and SFDR; spread of full scale."""
    result = {"samples": len(values["dnl_lsb"])}
    for name in ("dnl_lsb", "inl_lsb"):
        figure = values[name]
        result[name] = (figure.max(), figure.mean(), figure.mean() + 3 * figure.std(ddof=1))
    if "sfdr_dbc" in values:
        figure = values["sfdr_dbc"]
        result["sfdr_dbc"] = (figure.min(), figure.mean(), figure.mean() - 3 * figure.std(ddof=1))
    if "full_scale_ma" in values:
        scale = values["full_scale_ma"]
        result["full_scale_ma"] = (scale.min(), scale.max(), scale.mean(), scale.std(ddof=1) / scale.mean())
    return result


def main(folder, corners):
    bench = Path(folder).name
    for corner in corners:
        result = summary(read_corner(folder, corner, bench))
        print(f"{corner}: {result['samples']} samples")
        for name in ("dnl_lsb", "inl_lsb"):
            worst, mean, three_sigma = result[name]
            print(f"  {name}: worst {worst:.4f}, mean {mean:.4f}, mean + 3 sigma {three_sigma:.4f}")
        if "sfdr_dbc" in result:
            worst, mean, three_sigma = result["sfdr_dbc"]
            print(f"  sfdr_dbc: worst {worst:.2f}, mean {mean:.2f}, mean - 3 sigma {three_sigma:.2f}")
        if "full_scale_ma" in result:
            low, high, mean, spread = result["full_scale_ma"]
            print(f"  full_scale_ma: {low:.4f} to {high:.4f}, mean {mean:.4f}, sigma/mean {100 * spread:.2f} %")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2:])
    except (RecordError, OSError) as error:
        sys.exit(f"records failed: {error}")
