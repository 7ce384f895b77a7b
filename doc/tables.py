"""Results tables of the README and the datasheet, written from one signoff run.

Usage: python3 doc/tables.py SPEC ARRAY_SPEC [--label TEXT]

SPEC and ARRAY_SPEC are the spec folders of the models configuration and of
the master array's analog configuration. Only the blocks between the begin
and end markers are rewritten.
"""

import argparse
import csv
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS_CONFIG = ROOT / "signoff" / "flexsteer.toml"
ARRAY_CONFIG = ROOT / "signoff" / "flexsteer_master_array.toml"
NETLISTS = ROOT / "build" / "netlist"
CORE = "spice/flexsteer_core.spice"
REGISTER = "spice/flexsteer_register.spice"
BIAS_CELLS = ("flexsteer_bias_reference", "flexsteer_bias_trim", "flexsteer_bias_servo",
              "flexsteer_bias_cascode", "flexsteer_master_unit")
LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CORNERS = ("tt", "ss", "ff")
EXTRACTED = "* flexsteer_master_array, extracted by Magic"

# benches whose figure is not a transistor simulation of the macro
OWN_SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}

# short names of the rows
LABELS = {
    "fs_trimmed": "Full scale after trim",
    "fs_held": "Full scale, trim code held",
    "dnl": "DNL, worst of the mismatch run",
    "inl": "Endpoint INL, worst of the mismatch run",
    "settling": "Full-scale settling to 0.5 LSB",
    "glitch": "Glitch at midscale",
    "rout": "Master unit output resistance with its switch",
    "supply_current": "Supply current, both supplies, loads included",
    "function_typical": "Code error, whole macro at 100 MS/s, typical",
    "function": "Code error, whole macro at 100 MS/s",
    "stability": "Worst phase margin of the bias loops",
    "startup": "Start-up, ramps of 100 ns, 10 us and 1 ms",
    "model_inl": "Model INL against transistors",
    "sfdr": "SFDR at 4.9 MHz",
    "logic_bench": "Register bench failures",
    "logic_reset": "Register outputs unknown after reset",
    "flow_violations": "Register flow violations",
    "flow_slack": "Register worst slack",
    "master_area": "Master array area",
    "headroom": "Least Vds - Vdsat of a bit 9 path and unit 0's slave path",
    "bias_sweep": "Unit current after a DC sweep of both supplies up from zero",
    "dnl_ss": "DNL, worst of the mismatch run",
    "inl_ss": "Endpoint INL, worst of the mismatch run",
    "dnl_ss_hot": "DNL, worst of the mismatch run at 85 C",
    "inl_ss_hot": "Endpoint INL, worst of the mismatch run at 85 C",
    "fs_trimmed_mismatch": "Full scale after the tester procedure, every sample",
    "trim_code_margin": "Unrounded trim code, mean and 3 sigma",
    "fs_untrimmed_spread": "Untrimmed full scale at code 16, sigma over mean",
    "startup_offset": "Start-up with 3 sigma of the reference amplifier's offset, each sign",
    "unit_match": "Unit current sigma over mean, analog configuration",
}

# the electrical table gives mean and worst, so its names drop the worst
SHORT_LABELS = {
    "dnl": "DNL",
    "inl": "Endpoint INL",
    "dnl_ss": "DNL",
    "inl_ss": "Endpoint INL",
    "dnl_ss_hot": "DNL",
    "inl_ss_hot": "Endpoint INL",
}

CONDITION_UNITS = {"vdd": "V", "vddd": "V", "temp": "C"}
CONDITION_ORDER = ("vdd", "vddd", "temp", "ramp")
WHERE = re.compile(
    r"^(?P<corner>[a-z_]+)(?P<conditions>(?: [a-z_]+=\S+)*)"
    r"(?: sample (?P<sample>\d+))?(?:, (?P<statistic>.+))?$"
)
STATUSES = ("not measured", "missed", "met", "measured")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(RuntimeError):
    pass


@dataclass
class Value:
    corner: str
    conditions: str
    sample: int
    statistic: str
    value: float
    netlist: str


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    own: bool = False
    values: list = field(default_factory=list)
    status: str = ""
    source: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def label(self):
        return LABELS.get(self.name, self.about)

    @property
    def percent(self):
        return self.statistic == "sigma/mean"


def read_config(path, own, rows, benches):
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        read_config(ROOT / name, False, rows, benches)
    for bench in data.get("bench", []):
        cells = bench.get("cell") or data.get("library", {}).get("cells", [])
        benches[bench["name"]] = [cells] if isinstance(cells, str) else cells
    for spec in data.get("spec", []):
        rows.append(Row(
            name=spec["name"], figure=spec["figure"], about=spec.get("about", spec["name"]),
            unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
            stretch=spec.get("stretch", False), samples=spec.get("samples", 0),
            statistic=spec.get("statistic", ""), own=own,
        ))
    return rows, benches


def read_values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing; give the spec folder of a signoff run")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            match = WHERE.match(line["where"])
            if line["where"].startswith("the bounding box of "):
                corner = conditions = statistic = ""
                sample = 0
            elif match:
                corner = match["corner"]
                conditions = match["conditions"].strip()
                sample = int(match["sample"] or 0)
                statistic = match["statistic"] or ""
            else:
                raise TableError(f"{path}: cannot read where '{line['where']}' of row {line['row']}")
            try:
                number = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: value '{line['value']}' of row {line['row']} is not a number")
            values.setdefault(line["row"], []).append(
                Value(corner, conditions, sample, statistic, number, line["netlist"])
            )
    return values


def read_statuses(spec):
    path = spec / "table.md"
    if not path.is_file():
        raise TableError(f"{path} is missing; give the spec folder of a signoff run")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: no Row and Status columns")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: cannot read line '{line}'")
        about, text = cells[header.index("Row")], cells[header.index("Status")]
        word = next((word for word in STATUSES if text == word or text.startswith(word + " ")), None)
        if word is None:
            raise TableError(f"{path}: unknown status '{text}' of row '{about}'")
        statuses[about] = word
    return statuses


def extraction(folder):
    """True where the run folder simulated the master array's extraction."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise TableError(f"{cells} is missing, so the source of the bench's figures is unknown")
    with cells.open() as handle:
        return any(line.startswith(EXTRACTED) for line in handle)


def source(row, spec, cells):
    if row.bench in OWN_SOURCES:
        return OWN_SOURCES[row.bench]
    if row.figure.endswith(".area_um2"):
        return "layout (bounding box)"
    if not row.values:
        return ""
    folders = sorted(path for path in (spec / row.bench).glob("*") if path.is_dir())
    if not folders:
        raise TableError(f"row {row.name} has figures but {spec / row.bench} holds no run folder")
    if "flexsteer_master_array" not in cells:
        return row.values[0].netlist
    kinds = {extraction(folder) for folder in folders}
    if kinds != {True}:
        raise TableError(f"bench {row.bench} lists the master array, but not every run folder "
                         f"under {spec / row.bench} simulated its extraction")
    return "extraction"


def load(spec, array_spec, configs=(MODELS_CONFIG, ARRAY_CONFIG)):
    rows, benches = read_config(configs[0], True, [], {})
    array_rows, array_benches = read_config(configs[1], True, [], {})
    benches.update(array_benches)
    for group, folder in ((rows, spec), (array_rows, array_spec)):
        values, statuses = read_values(folder), read_statuses(folder)
        for row in group:
            row.values = values.pop(row.name, [])
            if row.about not in statuses:
                raise TableError(f"{folder / 'table.md'} has no line for row {row.name}")
            row.status = statuses[row.about]
            if row.status != "not measured" and not row.values:
                raise TableError(f"row {row.name} is {row.status} but has no figure in values.csv")
            row.source = source(row, folder, benches.get(row.bench, []))
        if values:
            raise TableError(f"{folder / 'values.csv'} has rows that no configuration names: {sorted(values)}")
    return rows + array_rows


def number(value, percent=False, unit_name=""):
    if percent:
        value *= 100
    if value == 0:
        return "0"
    if unit_name == "mA":
        return f"{value:.4f}"
    if abs(value) >= 1e4:
        mantissa, exponent = f"{value:.4g}".split("e")
        return f"{mantissa}e{int(exponent)}"
    return f"{value:.4g}"


def shown(row, value):
    return number(value, row.percent, row.unit)


def unit(row):
    return "%" if row.percent else row.unit


def limit(row):
    scale = 100 if row.percent else 1
    text = ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum * scale)} to {number(row.maximum * scale)}"
    elif row.minimum is not None:
        text = f">= {number(row.minimum * scale)}"
    elif row.maximum is not None:
        text = f"<= {number(row.maximum * scale)}"
    return f"{text} {unit(row)}".strip() if text else ""


def setting(key, value):
    if key == "ramp":
        scale = {"n": "ns", "u": "us", "m": "ms"}
        return f"{value[:-1]} {scale[value[-1]]}" if value[-1] in scale else f"{value} s"
    if key in CONDITION_UNITS:
        return f"{value} {CONDITION_UNITS[key]}"
    return f"{key} {value}"


def magnitude(value):
    """A condition's value as a number, with SPICE's n, u and m suffixes."""
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    except ValueError:
        raise TableError(f"cannot read the condition value '{value}'")


def conditions(texts):
    """Conditions of one or more values, as '1.62 and 1.98 V, -40 and 85 C'."""
    settings = {}
    for text in texts:
        for item in text.split():
            key, value = item.split("=", 1)
            settings.setdefault(key, [])
            if value not in settings[key]:
                settings[key].append(value)
    if settings.get("vddd") == settings.get("vdd"):
        settings.pop("vddd", None)
    words = []
    for key in sorted(settings, key=lambda key: CONDITION_ORDER.index(key) if key in CONDITION_ORDER else 99):
        values = sorted(settings[key], key=magnitude)
        parts = [setting(key, value) for value in values]
        if len(parts) > 1 and key in CONDITION_UNITS:
            parts = values[:-1] + parts[-1:]
        phrase = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]
        if key == "ramp":
            phrase = f"ramp of {phrase}" if len(parts) == 1 else f"ramps of {phrase}"
        elif key == "vddd":
            phrase = f"VDDD {phrase}"
        words.append(phrase)
    return ", ".join(words)


def place(value):
    parts = [value.corner] if value.corner else []
    if value.conditions:
        parts.append(conditions([value.conditions]))
    if value.sample:
        parts.append(f"sample {value.sample}")
    return ", ".join(parts)


def corners_of(row):
    found = [value.corner for value in row.values]
    return [corner for corner in CORNERS if corner in found] + sorted(set(found) - set(CORNERS))


def span(row):
    """Where the row was judged: its corners, conditions and sample count."""
    text = ", ".join(corners_of(row))
    settings = conditions([value.conditions for value in row.values])
    if settings:
        text += f" at {settings}"
    if row.samples:
        text += f", {row.samples} samples"
    return text


def simple(row):
    """One figure a corner, with no conditions, samples or statistic."""
    corners = [value.corner for value in row.values]
    return (len(corners) == len(set(corners)) and not row.samples
            and all(not value.conditions for value in row.values))


def worst(row):
    if row.maximum is not None and row.minimum is None:
        return max(row.values, key=lambda value: value.value)
    if row.minimum is not None and row.maximum is None:
        return min(row.values, key=lambda value: value.value)
    return None


def summary(row):
    """Figure and place of a row, for the README."""
    if not row.values:
        return "not yet measured", ""
    if row.figure.endswith(".area_um2"):
        return number(row.values[0].value), ""
    if simple(row):
        ordered = sorted(row.values, key=lambda value: corners_of(row).index(value.corner))
        return (" / ".join(shown(row, value.value) for value in ordered),
                " / ".join(value.corner for value in ordered))
    extreme = worst(row)
    if extreme is not None:
        return shown(row, extreme.value), f"worst at {place(extreme)}"
    low = min(value.value for value in row.values)
    high = max(value.value for value in row.values)
    return f"{shown(row, low)} to {shown(row, high)}", span(row)


def typical(row):
    at_tt = [value.value for value in row.values if value.corner == "tt"]
    if not at_tt:
        return ""
    if row.samples:
        return shown(row, statistics.fmean(at_tt))
    if len(at_tt) == 1:
        return shown(row, at_tt[0])
    return ""


def status(row):
    text = {"not measured": "not yet measured"}.get(row.status, row.status)
    return f"{text} (stretch)" if row.stretch else text


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return out


def rst(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return out


def readme_block(rows, label):
    header = ["Row", "Limit", "Figure", "Corner", "Source"]

    def line(row):
        figure, where = summary(row)
        if row.values:
            figure = f"{figure} {unit(row)}".strip()
        name = row.label if row.figure.endswith(".area_um2") else f"{row.label} ({row.bench} bench)"
        bound = ", ".join(part for part in (limit(row), "stretch" if row.stretch else "") if part)
        return [name, bound, figure, where, row.source]

    out = [f"Written by `doc/tables.py` from {label}.", ""]
    out += markdown(header, [line(row) for row in rows if not row.own])
    out += ["", "The project adds rows of its own, judged in the same run.", ""]
    out += markdown(header, [line(row) for row in rows if row.own])
    return out


def electrical_block(rows, label):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source", "Bench"]
    lines = []
    for row in rows:
        if row.bench in ("logic", "flow") or row.figure.endswith(".area_um2"):
            continue
        if not row.values:
            lines.append([row.label, "", "", "not yet measured", "", unit(row), row.source, row.bench])
            continue
        low = shown(row, min(value.value for value in row.values))
        high = shown(row, max(value.value for value in row.values))
        lines.append([
            SHORT_LABELS.get(row.name, row.label), span(row),
            low if row.minimum is not None else "",
            typical(row),
            high if row.maximum is not None else "",
            unit(row), row.source, row.bench,
        ])
    return [f"Written by ``doc/tables.py`` from {label}.", ""] + rst(header, lines)


def rows_block(rows, label):
    header = ["Row", "Limit", "Figure", "Where", "Status", "Source"]
    lines = []
    for row in rows:
        if row.values:
            extreme = worst(row)
            if extreme is None and row.figure.endswith(".area_um2"):
                figure, where = number(row.values[0].value), ""
            elif extreme is None:
                figure, where = summary(row)
            else:
                figure, where = shown(row, extreme.value), place(extreme)
                if extreme.statistic:
                    where += f", {extreme.statistic}"
            figure = f"{figure} {unit(row)}".strip()
        else:
            figure, where = "", ""
        lines.append([f"``{row.name}``", limit(row), figure, where, status(row), row.source])
    return [f"Written by ``doc/tables.py`` from {label}.", ""] + rst(header, lines)


TIMING = (
    ("settling", "gate_ns", "Latest switch-gate crossing after the clock edge", "ns"),
    ("glitch", "skew_ps", "Bit-to-bit gate skew", "ps"),
    ("glitch", "edge_skew_ps", "0 to 1 less 1 to 0 crossing delay, largest bit", "ps"),
    ("glitch", "crossing_low", "Lowest gate crossing level, share of VDDA", ""),
)


def printed(path, name):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise TableError(f"{path}: expected one '{name} = value' line, found {len(found)}")
    return float(found[0])


def timing_block(spec, label):
    lines = []
    for bench, name, text, unit_name in TIMING:
        folders = [spec / bench / corner for corner in CORNERS]
        missing = [str(path) for path in folders if not path.is_dir()]
        if missing:
            raise TableError(f"run folder {missing[0]} is missing")
        figures = [number(printed(path / "post.log", name)) for path in folders]
        kinds = {extraction(path) for path in folders}
        lines.append([text] + figures + [unit_name, "extraction" if kinds == {True} else "schematic", bench])
    header = ["Parameter", "tt", "ss", "ff", "Unit", "Source", "Bench"]
    return [f"Written by ``doc/tables.py`` from {label}.", ""] + rst(header, lines)


# figures that the model bench prints into its command.log, with the worse side
NOISE = (
    ("noise_estimate_fullscale_uv", "Output noise at code 1023, 0 to 50 MHz", "uV", max),
    ("noise_estimate_midscale_uv", "Output noise at midscale, 0 to 50 MHz", "uV", max),
    ("snr_db", "SNR of the 4.9 MHz tone with that noise", "dB", min),
)


def noise_block(spec, label):
    folders = {corner: [path for path in sorted((spec / "model").glob(f"{corner}*"))
                        if path.is_dir() and re.fullmatch(rf"{corner}(_sample_\d+)?", path.name)]
               for corner in CORNERS}
    lines = []
    for name, text, unit_name, worse in NOISE:
        figures = []
        for corner in CORNERS:
            found = [printed(path / "command.log", name) for path in folders[corner]]
            figures.append(number(worse(found)) if found else "")
        if not any(folders.values()):
            figures[0] = "not yet measured"
        lines.append([f"{text} (.noise estimate)"] + figures + [unit_name, "model, .noise"])
    header = ["Parameter", "tt", "ss", "ff", "Unit", "Source"]
    return [f"Written by ``doc/tables.py`` from {label}.", ""] + rst(header, lines)


def device_area(cell):
    """Drawn area of the devices in a leaf's netlist: gates, resistor bodies, MIM plates, PNP emitters."""
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        raise TableError(f"{path} is missing; run make netlists")
    total = 0.0
    for line in path.read_text().splitlines():
        device = re.search(r"sky130_fd_pr__(\w+)", line)
        if line[:1] not in ("X", "x") or not device:
            continue
        sizes = dict(re.findall(r"\b(W|L|m|mult)=([\d.]+)\b", line))
        emitter = re.search(r"_W(\d+)p(\d+)L(\d+)p(\d+)", device[1])
        if emitter:
            area = float(f"{emitter[1]}.{emitter[2]}") * float(f"{emitter[3]}.{emitter[4]}")
        elif "W" in sizes and "L" in sizes:
            area = float(sizes["W"]) * float(sizes["L"])
        else:
            raise TableError(f"{path}: no size in '{line}'")
        total += area * float(sizes.get("m", 1)) * float(sizes.get("mult", 1))
    return total


def instances(path, cell):
    return sum(1 for line in (ROOT / path).read_text().splitlines()
               if line[:1] in ("X", "x") and line.split()[-1] == cell)


def cell_area(cell):
    """Liberty area, or the LEF size for a cell without timing (the taps)."""
    text = LIBERTY.read_text() if LIBERTY.is_file() else ""
    match = re.search(rf'cell \("{cell}"\) \{{.*?^\s*area : ([\d.]+);', text, re.S | re.M)
    if match:
        return float(match[1])
    text = LEF.read_text() if LEF.is_file() else ""
    match = re.search(rf"^MACRO {cell}$.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S | re.M)
    if not match:
        raise TableError(f"no area of {cell} in {LIBERTY} or {LEF}")
    return float(match[1]) * float(match[2])


def area_block(rows, label):
    drawn = [row for row in rows if row.figure == "flexsteer_master_array.area_um2" and row.values]
    if not drawn:
        raise TableError("the run has no area figure of the drawn master array")
    bounding_box = drawn[0].values[0].value
    units = instances("spice/flexsteer_master_array.spice", "flexsteer_master_unit")
    ratio = bounding_box / (units * device_area("flexsteer_master_unit"))
    lines = [["master array", f"{number(bounding_box)} um2", "layout, bounding box of the drawn array"]]
    blocks = {
        "bias generator": [(cell, 1) for cell in BIAS_CELLS],
        "slave array": [("flexsteer_slave_unit", instances("spice/flexsteer_slave_array.spice",
                                                          "flexsteer_slave_unit"))],
        "switches and dummy pairs": [(cell, instances(CORE, cell))
                                     for cell in ("flexsteer_switch", "flexsteer_slave_switch")],
        "drivers": [("flexsteer_driver", instances(CORE, "flexsteer_driver"))],
    }
    total = bounding_box
    for block, cells in blocks.items():
        area = ratio * sum(count * device_area(cell) for cell, count in cells)
        total += area
        lines.append([block, f"{number(area)} um2", f"estimate, device area times {ratio:.2f}"])
    register = [line.split()[-1] for line in (ROOT / REGISTER).read_text().splitlines()
                if line[:1] in ("X", "x") and line.split()[-1].startswith("sky130_fd_sc_hd__")]
    area = sum(cell_area(cell) for cell in register)
    total += area
    lines.append(["input register", f"{number(area)} um2", f"estimate, {len(register)} standard cells' Liberty area (LEF size for the taps)"])
    lines.append(["macro", f"{number(total)} um2", "estimate, sum of the above, without wiring between blocks"])
    header = ["Block", "Area", "Source"]
    return [f"Written by ``doc/tables.py`` from {label} and the netlists.", ""] + rst(header, lines)


def default_label(spec):
    result = subprocess.run(["git", "-C", str(spec), "log", "-1", "--format=%h"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise TableError(f"{spec} is not inside a git work tree, so name the run with --label")
    dirty = subprocess.run(["git", "-C", str(spec), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"the signoff run at commit {result.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


def fill(text, path, name, block, comment):
    begin = comment(f"begin {name}: written by doc/tables.py, edit the generator and not this block")
    end = comment(f"end {name}")
    pattern = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", re.S | re.M)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{path} needs exactly one pair of markers for block {name}")
    return pattern.sub(lambda _: "\n".join([begin, ""] + block + ["", end]), text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path)
    parser.add_argument("array_spec", type=Path)
    parser.add_argument("--label")
    args = parser.parse_args(argv)

    rows = load(args.spec, args.array_spec)
    label = args.label or default_label(args.spec)
    markdown_comment = lambda text: f"<!-- {text} -->"  # noqa: E731
    rst_comment = lambda text: f".. {text}"  # noqa: E731
    readme = ROOT / "README.md"
    datasheet = ROOT / "doc" / "datasheet.rst"
    texts = {readme: fill(readme.read_text(), readme, "results", readme_block(rows, label), markdown_comment)}
    sheet = datasheet.read_text()
    for name, block in (("electrical", electrical_block(rows, label)),
                        ("timing", timing_block(args.spec, label)),
                        ("noise", noise_block(args.spec, label)),
                        ("rows", rows_block(rows, label)),
                        ("areas", area_block(rows, label))):
        sheet = fill(sheet, datasheet, name, block, rst_comment)
    texts[datasheet] = sheet

    for path, text in texts.items():
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
