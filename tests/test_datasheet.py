import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import curves  # noqa: E402
import tables  # noqa: E402
from flexsteer import measure as ms  # noqa: E402
from flexsteer import stimulus as st  # noqa: E402
from flexsteer.trim import fit_code, mirror_ratio, pick_code  # noqa: E402

EXTRACTED = "* The cells of bench x\n* flexsteer_master_array, extracted by Magic\n"
SCHEMATIC = "* The cells of bench x\n* flexsteer_master_array\n"

MODELS = """
[[bench]]
name = "settling"
deck = "x.sp"
cell = ["flexsteer_master_array"]

[[bench]]
name = "trim"
command = "x"
cell = ["flexsteer_master_array"]

[[spec]]
name = "settling"
figure = "settling.settle_ns"
max = 6.0
unit = "ns"
about = "Settling"

[[spec]]
name = "fs_held"
figure = "trim.fs_held_ma"
min = 1.92
max = 2.08
unit = "mA"
about = "Held"

[[spec]]
name = "sfdr"
figure = "model.sfdr_dbc"
min = 60
unit = "dBc"
stretch = true
samples = 5
about = "SFDR"
"""

ARRAY = """
[[bench]]
name = "array_match"
deck = "x.sp"

[[spec]]
name = "unit_match"
figure = "array_match.unit_ratio"
max = 0.0014
statistic = "sigma/mean"
samples = 30
corners = ["ss"]
unit = "of I_M"
about = "Match"
"""


def write_spec(folder, lines, statuses, benches):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|" * 8]
    table += [f"| {about} | x | x | x | x | x | x | {status} |" for about, status in statuses]
    (folder / "table.md").write_text("\n".join(table) + "\n")
    for bench, runs in benches.items():
        for run, text in runs.items():
            (folder / bench / run).mkdir(parents=True, exist_ok=True)
            (folder / bench / run / "cells.spice").write_text(text)


def small_run(tmp_path, settling=(4.1, 4.4, 4.0), cells=EXTRACTED):
    spec, array = tmp_path / "spec", tmp_path / "array"
    lines = [f"settling,{corner},{value},ns,schematic" for corner, value in zip(("tt", "ss", "ff"), settling)]
    lines += ["fs_held,tt temp=-40 vdd=1.62,1.96,mA,schematic", "fs_held,tt temp=85 vdd=1.98,2.01,mA,schematic"]
    write_spec(spec, lines, [("Settling", "met on the schematic"), ("Held", "met on the schematic"),
                             ("SFDR", "not measured (stretch)")],
               {"settling": {corner: cells for corner in ("tt", "ss", "ff")},
                "trim": {"tt_temp_-40_vdd_1.62": cells, "tt_temp_85_vdd_1.98": cells}})
    write_spec(array, ['unit_match,"ss, sigma/mean of 30 samples",0.00126,of I_M,layout'],
               [("Match", "met")], {"array_match": {"ss_sample_1": EXTRACTED}})
    configs = (tmp_path / "models.toml", tmp_path / "array.toml")
    configs[0].write_text(MODELS)
    configs[1].write_text(ARRAY)
    return spec, array, configs


def test_rows_from_a_small_run(tmp_path):
    spec, array, configs = small_run(tmp_path)
    rows = {row.name: row for row in tables.load(spec, array, configs)}
    assert tables.summary(rows["settling"]) == ("4.1 / 4.4 / 4", "tt / ss / ff")
    assert tables.summary(rows["fs_held"]) == ("1.9600 to 2.0100", "tt at 1.62 and 1.98 V, -40 and 85 C")
    assert tables.summary(rows["sfdr"]) == ("not yet measured", "")
    assert rows["settling"].source == "extraction" and rows["sfdr"].source == "model"
    assert tables.limit(rows["unit_match"]) == "<= 0.14 %"
    assert tables.shown(rows["unit_match"], rows["unit_match"].values[0].value) == "0.126"
    assert tables.status(rows["sfdr"]) == "not yet measured (stretch)"
    assert tables.typical(rows["settling"]) == "4.1" and tables.typical(rows["fs_held"]) == ""


@pytest.mark.parametrize("settling,where", [((4.1, 5.2, 4.0), "ss"), ((5.2, 4.1, 4.0), "tt")])
def test_worst_in_both_orders(tmp_path, settling, where):
    spec, array, configs = small_run(tmp_path, settling)
    rows = {row.name: row for row in tables.load(spec, array, configs)}
    worst = tables.worst(rows["settling"])
    assert (worst.value, worst.corner) == (5.2, where)


def test_schematic_array_fails(tmp_path):
    spec, array, configs = small_run(tmp_path, cells=SCHEMATIC)
    with pytest.raises(tables.TableError, match="extraction"):
        tables.load(spec, array, configs)


def test_missing_cells_fails(tmp_path):
    spec, array, configs = small_run(tmp_path)
    (spec / "settling" / "ss" / "cells.spice").unlink()
    with pytest.raises(tables.TableError, match="cells.spice is missing"):
        tables.load(spec, array, configs)


@pytest.mark.parametrize("line,message", [
    ("settling,tt at noon,4.1,ns,schematic", "cannot read where"),
    ("settling,tt,fast,ns,schematic", "not a number"),
    ("stray,tt,1.0,ns,schematic", "no configuration names"),
])
def test_garbled_values_fail(tmp_path, line, message):
    spec, array, configs = small_run(tmp_path)
    with (spec / "values.csv").open("a") as handle:
        handle.write(line + "\n")
    with pytest.raises(tables.TableError, match=message):
        tables.load(spec, array, configs)


def test_missing_run_and_status_fail(tmp_path):
    spec, array, configs = small_run(tmp_path)
    (spec / "table.md").write_text((spec / "table.md").read_text().replace("met on the schematic", "fine", 1))
    with pytest.raises(tables.TableError, match="unknown status"):
        tables.load(spec, array, configs)
    (spec / "values.csv").unlink()
    with pytest.raises(tables.TableError, match="values.csv is missing"):
        tables.load(spec, array, configs)


def test_block_between_markers(tmp_path):
    path = tmp_path / "page.rst"
    comment = lambda text: f".. {text}"  # noqa: E731
    begin = comment("begin rows: written by doc/tables.py, edit the generator and not this block")
    path.write_text(f"before\n{begin}\nold\n.. end rows\nafter\n")
    text = tables.fill(path.read_text(), path, "rows", ["new"], comment)
    assert text == f"before\n{begin}\n\nnew\n\n.. end rows\nafter\n"
    with pytest.raises(tables.TableError, match="markers"):
        tables.fill("no markers\n", path, "rows", ["new"], comment)


def model_case(path, dnl_peak, sfdr_spur=-70.0, drop=None, leading_nan=False):
    """One model sample with a single DNL step of dnl_peak at midscale."""
    code = np.arange(1024)
    dnl = np.zeros(1023)
    dnl[511] = dnl_peak
    levels = np.concatenate([[0.0], np.cumsum(1 + dnl)])
    inl = levels / levels[-1] * 1023 - code
    check = np.array([33 * k for k in range(32)] + [512])
    frequency = np.linspace(0, 50e6, 513)
    spectrum = np.full(513, -100.0)
    spectrum[50], spectrum[150] = 0.0, sfdr_spur
    time = np.linspace(0, 10e-9, 101)
    step = 1 - np.exp(-time / 0.42e-9)
    arrays = dict(code=code, dnl_lsb=dnl, inl_lsb=inl, check_code=check,
                  inl_transistor_lsb=inl[check], inl_model_lsb=inl[check] + 0.01,
                  frequency_hz=frequency, spectrum_dbc=spectrum, step_time_s=time,
                  step_simulated=step, step_fitted=step)
    if leading_nan:
        arrays["dnl_lsb"] = np.concatenate(([np.nan], dnl))
    if drop:
        arrays.pop(drop)
    path.mkdir(parents=True, exist_ok=True)
    np.savez(path / "model.npz", **arrays)


@pytest.mark.parametrize("peaks,worst", [((0.2, 0.6), 2), ((-0.6, 0.2), 1)])
@pytest.mark.parametrize("leading", [False, True])
def test_worst_model_sample(tmp_path, peaks, worst, leading):
    spec = tmp_path / "spec"
    for sample, peak in enumerate(peaks, start=1):
        model_case(spec / "model" / f"tt_sample_{sample}", peak, leading_nan=leading)
    data = {sample: curves.model_data(path / "model.npz") for sample, path in curves.model_samples(spec).items()}
    assert curves.worst_dnl_sample(data) == worst


def test_model_curves(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "out"
    for sample, peak in ((1, 0.3), (2, 0.5)):
        model_case(spec / "model" / f"tt_sample_{sample}", peak)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "sfdr,tt sample 1,71.5,dBc,schematic\nsfdr,tt sample 2,64.0,dBc,schematic\n")
    assert curves.worst_sfdr_sample(spec) == (2, 64.0)
    assert curves.main([str(spec), str(out), "--only", "linearity,spectrum", "--label", "a test case"]) == 0
    assert (out / "linearity.png").stat().st_size > 1000
    assert (out / "spectrum.png").stat().st_size > 1000


@pytest.mark.parametrize("drop", ["spectrum_dbc", "check_code"])
def test_model_case_missing_key_fails(tmp_path, drop):
    model_case(tmp_path / "spec" / "model" / "tt_sample_1", 0.3, drop=drop)
    with pytest.raises(curves.CurveError, match=drop):
        curves.model_data(tmp_path / "spec" / "model" / "tt_sample_1" / "model.npz")


def test_model_case_not_finite_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_sample_1"
    model_case(folder, 0.3)
    with np.load(folder / "model.npz") as data:
        arrays = {key: data[key] for key in data.files}
    arrays["dnl_lsb"] = arrays["dnl_lsb"] * np.nan
    np.savez(folder / "model.npz", **arrays)
    with pytest.raises(curves.CurveError, match="dnl_lsb"):
        curves.model_data(folder / "model.npz")


def test_missing_run_folder_fails(tmp_path, capsys):
    spec = tmp_path / "spec"
    spec.mkdir()
    assert curves.main([str(spec), str(tmp_path / "out"), "--label", "a test case"]) == 1
    errors = capsys.readouterr().err
    for name in curves.CURVES:
        assert f"curves: {name}:" in errors


def waveform_case(folder, tau=0.42e-9, delay=0.7e-9):
    """Single-pole steps of the settling and glitch benches' code sequences."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.linspace(0, st.stop_time(st.SETTLING_CODES), 4001)

    def output(codes):
        volts = np.full_like(t, (codes[0] - 511.5) * ms.LSB_V)
        for k in range(1, len(codes)):
            start = st.edge(k) + delay
            change = (codes[k] - codes[k - 1]) * ms.LSB_V
            volts += np.where(t > start, change * (1 - np.exp(-np.clip(t - start, 0, None) / tau)), 0)
        return volts

    settle = output([0] + st.SETTLING_CODES)
    high, low = np.full_like(t, 511.5 * ms.LSB_V), np.full_like(t, -511.5 * ms.LSB_V)
    np.savetxt(folder / "settling.txt", np.column_stack([t, settle, t, high, t, low]))
    np.savetxt(folder / "glitch.txt", np.column_stack([t, output([511] + st.GLITCH_CODES)]))
    (folder / "post.log").write_text("settle_ns = 3.9\nglitch_upagain_pvs = -1.2\nglitch_downagain_pvs = 0.4\n")
    (folder / "cells.spice").write_text(EXTRACTED)


def test_waveform_curves(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "out"
    for corner in curves.CORNERS:
        waveform_case(spec / "settling" / corner)
        waveform_case(spec / "glitch" / corner)
    assert curves.main([str(spec), str(out), "--only", "settling,glitch", "--label", "a test case"]) == 0
    assert (out / "settling.png").stat().st_size > 1000
    (spec / "glitch" / "ff" / "post.log").write_text("glitch_upagain_pvs = -1.2\n")
    assert curves.main([str(spec), str(out), "--only", "glitch", "--label", "a test case"]) == 1


def trim_case(folder, spread):
    readings = {code: 2.0 * (1 + spread) * mirror_ratio(code) / mirror_ratio(16) for code in (4, 16, 28)}
    fitted = fit_code(readings)
    picked = pick_code(readings)
    readings[picked] = 2.0 * (1 + spread) * mirror_ratio(picked) / mirror_ratio(16)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim_points.json").write_text(json.dumps({
        "vdd": 1.8, "temp": 27, "target_ma": 2.0, "window": 0.01, "probe_codes": [4, 16, 28],
        "readings": {str(code): value for code, value in readings.items()},
        "picked_code": picked, "fit_code": fitted,
    }))
    (folder / "cells.spice").write_text(EXTRACTED)


def test_trim_curve(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "out"
    for corner, spread in zip(curves.CORNERS, (0.0, -0.10, 0.12)):
        trim_case(spec / "trim" / curves.TESTER_FOLDER.format(corner=corner), spread)
    assert curves.main([str(spec), str(out), "--only", "trim", "--label", "a test case"]) == 0
    assert (out / "trim.png").stat().st_size > 1000

    points = spec / "trim" / curves.TESTER_FOLDER.format(corner="ss") / "trim_points.json"
    data = json.loads(points.read_text())
    del data["readings"][str(data["picked_code"])]
    points.write_text(json.dumps(data))
    with pytest.raises(curves.CurveError, match="no reading"):
        curves.trim_points(points)
    points.write_text("{")
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.trim_points(points)


def test_trim_bench_points_read_back(tmp_path, monkeypatch):
    from benches import trim as bench
    from flexsteer import trim as procedure

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    readings = {}

    def measure(code):
        readings[code] = 2.0 * 0.9 * procedure.mirror_ratio(code)
        return readings[code]

    result = procedure.trim(measure)
    probes = {code: readings[code] for code in procedure.PROBE_CODES}
    bench.write_points(probes, result.code, result.fit_code, result.full_scale_ma)
    values, probes, picked, fitted, target, window = curves.trim_points(tmp_path / "trim_points.json")
    assert (probes, picked, target, window) == ([4, 16, 28], result.code, 2.0, 0.01)
    assert values == readings and fitted == pytest.approx(result.fit_code)


def noise_log(folder, full_scale, snr):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(f"noise_estimate_fullscale_uv = {full_scale}\n"
                                        f"noise_estimate_midscale_uv = 20\nsnr_db = {snr}\n")


@pytest.mark.parametrize("first,second", [((31, 70.2), (35, 68.1)), ((35, 68.1), (31, 70.2))])
def test_noise_takes_the_worse_sample(tmp_path, first, second):
    noise_log(tmp_path / "model" / "tt_sample_1", *first)
    noise_log(tmp_path / "model" / "tt_sample_2", *second)
    lines = "\n".join(tables.noise_block(tmp_path, "a test case"))
    assert "- 35\n" in lines and "- 68.1\n" in lines and "31" not in lines and "70.2" not in lines


def test_noise_before_the_model_and_garbled(tmp_path):
    assert "not yet measured" in "\n".join(tables.noise_block(tmp_path, "a test case"))
    (tmp_path / "model" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "model" / "tt_sample_1" / "command.log").write_text("snr_db = high\n")
    with pytest.raises(tables.TableError, match="noise_estimate_fullscale_uv"):
        tables.noise_block(tmp_path, "a test case")


def test_conditions_read_in_order():
    assert tables.conditions(["vdd=1.98 temp=85", "vdd=1.62 temp=-40"]) == "1.62 and 1.98 V, -40 and 85 C"
    assert tables.conditions(["ramp=1m", "ramp=100n", "ramp=10u"]) == "ramps of 100 ns, 10 us and 1 ms"
    assert tables.conditions(["temp=27 vdd=1.8 vddd=1.8"]) == "1.8 V, 27 C"
    assert tables.conditions(["vdd=1.62 vddd=1.98"]) == "1.62 V, VDDD 1.98 V"
