"""Datasheet curves, drawn from the run folders of one signoff run.

Usage: python3 doc/curves.py SPEC OUT [--label TEXT] [--only NAME,...]
"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import tables  # noqa: E402
from flexsteer import measure as ms  # noqa: E402
from flexsteer import stimulus as st  # noqa: E402
from flexsteer import trim as procedure  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
TESTER_FOLDER = "{corner}_temp_27_vdd_1.8_vddd_1.8"
MODEL_KEYS = (
    "code", "dnl_lsb", "inl_lsb", "check_code", "inl_transistor_lsb", "inl_model_lsb",
    "frequency_hz", "spectrum_dbc", "step_time_s", "step_simulated", "step_fitted",
)
SETTLING_LIMIT_NS = 6.0
SPECTRUM_FLOOR_DBC = -160.0


class CurveError(RuntimeError):
    pass


def folder(spec, bench, name):
    path = spec / bench / name
    if not path.is_dir():
        raise CurveError(f"run folder {path} is missing; run the {bench} bench in this signoff run")
    return path


def required(path):
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    return path


def source(path):
    try:
        return "extraction" if tables.extraction(path) else "schematic"
    except tables.TableError as error:
        raise CurveError(str(error)) from error


def sources(paths):
    found = sorted({source(path) for path in paths})
    return " and ".join(found)


def model_data(path):
    try:
        with np.load(required(path)) as data:
            missing = [key for key in MODEL_KEYS if key not in data.files]
            if missing:
                raise CurveError(f"{path} lacks {', '.join(missing)}")
            arrays = {key: np.asarray(data[key], dtype=float) for key in MODEL_KEYS}
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    # code 0 has no DNL, and a curve may hold it as a leading NaN
    if arrays["dnl_lsb"].size == arrays["code"].size and np.isnan(arrays["dnl_lsb"][0]):
        arrays["dnl_lsb"] = arrays["dnl_lsb"][1:]
    for key, array in arrays.items():
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise CurveError(f"{path}: {key} is empty or not finite")
    if arrays["dnl_lsb"].size not in (arrays["code"].size, arrays["code"].size - 1):
        raise CurveError(f"{path}: dnl_lsb does not fit code")
    for first, second in (("code", "inl_lsb"), ("check_code", "inl_transistor_lsb"),
                          ("check_code", "inl_model_lsb"), ("frequency_hz", "spectrum_dbc"),
                          ("step_time_s", "step_simulated"), ("step_time_s", "step_fitted")):
        if arrays[first].shape != arrays[second].shape:
            raise CurveError(f"{path}: {first} and {second} differ in length")
    return arrays


def model_samples(spec):
    samples = {}
    for path in sorted((spec / "model").glob("tt_sample_*")):
        match = re.fullmatch(r"tt_sample_(\d+)", path.name)
        if match and path.is_dir():
            samples[int(match[1])] = path
    if not samples:
        raise CurveError(f"no run folder {spec / 'model'}/tt_sample_N; run the model bench with its samples")
    return samples


def worst_dnl_sample(data):
    """Sample whose largest |DNL| is greatest, from {sample: arrays}."""
    return max(sorted(data), key=lambda sample: np.max(np.abs(data[sample]["dnl_lsb"])))


def worst_sfdr_sample(spec):
    """Sample of the least SFDR in the run's sfdr row."""
    values = tables.read_values(spec).get("sfdr", [])
    at_tt = [value for value in values if value.corner == "tt" and value.sample]
    if not at_tt:
        raise CurveError(f"{spec / 'values.csv'} has no SFDR figure of a tt sample")
    worst = min(at_tt, key=lambda value: (value.value, value.sample))
    return worst.sample, worst.value


def save(figure, path, run):
    """Name the run at the foot of the figure and write it."""
    figure.text(0.01, 0.01, run, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": "doc/curves.py"})
    plt.close(figure)


def linearity(spec, out, label):
    paths = model_samples(spec)
    data = {sample: model_data(path / "model.npz") for sample, path in paths.items()}
    sample = worst_dnl_sample(data)
    arrays = data[sample]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    # a DNL between codes belongs to the upper code of the pair
    upper.plot(arrays["code"][-arrays["dnl_lsb"].size:], arrays["dnl_lsb"], lw=0.6, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(arrays["code"], arrays["inl_lsb"], lw=0.8, color="tab:blue", label="model")
    lower.plot(arrays["check_code"], arrays["inl_transistor_lsb"], "o", ms=3, mfc="none",
               color="tab:red", label="transistors, 33 codes")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    lower.legend(fontsize=7, loc="best")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(f"DNL and endpoint INL, sample {sample} of {len(data)} (worst DNL), tt", fontsize=9)
    save(figure, out / "linearity.png", f"model bench, tt sample {sample}, source: model; {label}")


def spectrum(spec, out, label):
    paths = model_samples(spec)
    sample, sfdr = worst_sfdr_sample(spec)
    if sample not in paths:
        raise CurveError(f"values.csv names SFDR of tt sample {sample}, whose run folder is missing")
    arrays = model_data(paths[sample] / "model.npz")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(arrays["frequency_hz"] / 1e6, arrays["spectrum_dbc"], lw=0.7, color="tab:blue")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_xlim(0, arrays["frequency_hz"].max() / 1e6)
    # empty bins can sit at a numerical floor far below any spur
    axis.set_ylim(max(arrays["spectrum_dbc"].min(), SPECTRUM_FLOOR_DBC) - 5, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Spectrum of the 4.9 MHz tone at 100 MS/s, sample {sample} (least SFDR, "
                   f"{sfdr:.1f} dBc), tt", fontsize=9)
    save(figure, out / "spectrum.png", f"model bench, tt sample {sample}, source: model; {label}")


def settling(spec, out, label):
    runs = {corner: folder(spec, "settling", corner) for corner in CORNERS}
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner, path in runs.items():
        t, diff, high, low = ms.read_columns(required(path / "settling.txt"), 3)
        figure_ns = tables.printed(path / "post.log", "settle_ns")
        rising = t <= st.edge(2)
        after = (t[rising] - st.edge(0)) * 1e9
        whole.plot(after, diff[rising], color=COLOURS[corner], lw=0.9, label=f"{corner}, {figure_ns:.2f} ns")
        band.plot(after, (diff[rising] - high[-1]) / ms.LSB_V, color=COLOURS[corner], lw=0.9)
        falling = t >= st.edge(2)
        band.plot((t[falling] - st.edge(2)) * 1e9, (diff[falling] - low[-1]) / ms.LSB_V,
                  color=COLOURS[corner], lw=0.9, ls="--")
    whole.set_xlim(-0.5, 8)
    whole.set_xlabel("time after the clock edge (ns)")
    whole.set_ylabel("V(IOUTN) - V(IOUTP) (V)")
    whole.set_title("Code 0 to 1023", fontsize=9)
    whole.legend(fontsize=7, title="settling, worse edge", title_fontsize=7)
    band.axhspan(-0.5, 0.5, color="0.85")
    band.axvline(SETTLING_LIMIT_NS, color="0.4", lw=0.8, ls=":")
    band.set_xlim(0, 8)
    band.set_ylim(-4, 4)
    band.set_xlabel("time after the clock edge (ns)")
    band.set_ylabel("error from final value (LSB)")
    band.set_title("0.5 LSB band, rising solid, falling dashed", fontsize=9)
    for axis in (whole, band):
        axis.grid(alpha=0.3)
    save(figure, out / "settling.png", f"settling bench, tt, ss, ff, source: {sources(runs.values())}; {label}")


def glitch(spec, out, label):
    runs = {corner: folder(spec, "glitch", corner) for corner in CORNERS}
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for corner, path in runs.items():
        t, diff = ms.read_columns(required(path / "glitch.txt"), 1)
        for axis, transition in zip(axes, ("upagain", "downagain")):
            edge = st.GLITCH_EDGES[transition]
            area = tables.printed(path / "post.log", f"glitch_{transition}_pvs")
            before = np.interp(st.edge(edge), t, diff)
            window = (t >= st.edge(edge) - 0.5e-9) & (t <= st.edge(edge) + 6e-9)
            axis.plot((t[window] - st.edge(edge)) * 1e9, (diff[window] - before) / ms.LSB_V,
                      color=COLOURS[corner], lw=0.9, label=f"{corner}, {area:+.2f} pV-s")
    for axis, title in zip(axes, ("Code 511 to 512, repeated", "Code 512 to 511, repeated")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after the clock edge (ns)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, title="glitch less the ideal step", title_fontsize=7)
    axes[0].set_ylabel("change of V(IOUTN) - V(IOUTP) (LSB)")
    save(figure, out / "glitch.png", f"glitch bench, tt, ss, ff, source: {sources(runs.values())}; {label}")


def trim_points(path):
    try:
        points = json.loads(required(path).read_text())
        readings = {int(code): float(value) for code, value in points["readings"].items()}
        picked, fit_code = int(points["picked_code"]), float(points["fit_code"])
        target, window = float(points["target_ma"]), float(points["window"])
        probes = [int(code) for code in points["probe_codes"]]
    except (ValueError, KeyError, TypeError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if any(code not in readings for code in probes + [picked]):
        raise CurveError(f"{path}: a probe or the picked code has no reading")
    try:
        procedure.fit({code: readings[code] for code in probes})
    except procedure.TrimError as error:
        raise CurveError(f"{path}: {error}") from error
    return readings, probes, picked, fit_code, target, window


def trim(spec, out, label):
    runs = {corner: folder(spec, "trim", TESTER_FOLDER.format(corner=corner)) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    codes = np.arange(32)
    target = window = None
    for corner, path in runs.items():
        readings, probes, picked, fit_code, target, window = trim_points(path / "trim_points.json")
        colour = COLOURS[corner]
        fitted = procedure.curve({code: readings[code] for code in probes}, codes)
        axis.plot(codes, fitted, color=colour, lw=0.8, ls="--")
        axis.plot(probes, [readings[code] for code in probes], "o", color=colour, mfc="none",
                  label=f"{corner}, fitted code {fit_code:.2f}")
        axis.plot([picked], [readings[picked]], "*", color=colour, ms=9)
    axis.axhspan(target * (1 - window), target * (1 + window), color="0.85")
    axis.set_xlim(0, 31)
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale (mA)")
    axis.set_title("Tester procedure at 1.8 V, 27 C: readings (o), fit (dashed), picked code (*)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "trim.png", f"trim bench, tt, ss, ff at 1.8 V and 27 C, source: {sources(runs.values())}; {label}")


CURVES = {"linearity": linearity, "spectrum": spectrum, "settling": settling, "glitch": glitch, "trim": trim}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--label")
    parser.add_argument("--only", default=",".join(CURVES))
    args = parser.parse_args(argv)

    names = [name for name in args.only.split(",") if name]
    unknown = [name for name in names if name not in CURVES]
    if unknown:
        raise CurveError(f"no curve named {', '.join(unknown)}; the curves are {', '.join(CURVES)}")
    if not args.spec.is_dir():
        raise CurveError(f"{args.spec} is missing; give the spec folder of a signoff run")
    try:
        label = args.label or tables.default_label(args.spec)
    except tables.TableError as error:
        raise CurveError(str(error)) from error
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in names:
        try:
            CURVES[name](args.spec, args.out, label)
            print(f"wrote {args.out / name}.png")
        except (CurveError, tables.TableError, ms.MeasureError) as error:
            print(f"curves: {name}: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
