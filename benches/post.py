"""Figures from the transient decks' records, run by signoff after each deck.

Usage: python3 benches/post.py function|settling|glitch|startup
Reads the record in $SIGNOFF_DIR and prints "name = value" lines.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flexsteer import measure as ms  # noqa: E402
from flexsteer import stimulus as st  # noqa: E402

LOAD_TAU = 200 * (2e-12 + 0.08e-12)
FULL_SCALE_A = 2.0e-3


def record(name, columns):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return ms.read_columns(folder / name, columns)


def function():
    t, diff = record("function.txt", 1)
    codes = st.FUNCTION_CODES
    samples = np.interp([st.sample_time(k) for k in range(len(codes))], t, diff)
    error, rule = ms.code_error(codes, samples)
    print(f"code_error_lsb = {error:.4f}")
    print(f"line: {rule}")


def settling():
    t, diff, high, low = record("settling.txt", 3)
    band = ms.LSB_V / 2
    (up_edge, _, up_before), (down_edge, _, down_before) = st.settling_steps()

    # The finals are the output at the end of each hold. One that still moves
    # by a tenth of the band over the hold's last period would hide a slow
    # tail, so the hold is then too short and the run fails.
    for name, final, before in (("high", high[-1], up_before), ("low", low[-1], down_before)):
        drift = final - np.interp(before, t, diff)
        if not abs(drift) <= band / 10:
            raise ms.MeasureError(f"{name} final value moved {drift / ms.LSB_V:.3f} LSB over the last period of its hold")

    # a dead or reversed step would settle at once onto its own final value
    swing = (high[-1] - low[-1]) / ms.LSB_V
    if ms.is_dead(swing, ms.CODES - 1):
        raise ms.MeasureError(f"full-scale step of {swing:.1f} LSB, more than 30 % off 1023 LSB")

    window = t <= down_edge
    up = ms.settling_time(t[window], diff[window], up_edge, high[-1], band)
    down = ms.settling_time(t, diff, down_edge, low[-1], band)
    print(f"settle_up_ns = {up * 1e9:.4f}")
    print(f"settle_down_ns = {down * 1e9:.4f}")
    print(f"settle_ns = {max(up, down) * 1e9:.4f}")
    print(f"gate_ns = {(max(crossings('gate')) - up_edge) * 1e9:.4f}")
    last_up, last_down = max(crossings("gate")), max(crossings("downgate"))
    gate_to_band = max(up_edge + up - last_up, down_edge + down - last_down)
    print(f"gate_to_band_ns = {gate_to_band * 1e9:.4f}")


NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"


def run_log():
    return (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()


def logged(name):
    found = re.findall(rf"^{name}\s*=\s*({NUMBER})", run_log(), re.M)
    if len(found) != 1:
        raise ms.MeasureError(f"{name} missing from run.log")
    return float(found[0])


def crossings(name):
    """Gate crossing times (or levels) that the deck's measures wrote into run.log."""
    found = dict(re.findall(rf"^{name}(\d)\s*=\s*({NUMBER})", run_log(), re.M))
    if sorted(found) != [str(bit) for bit in range(10)]:
        raise ms.MeasureError(f"switch crossings {name}0..9 missing from run.log")
    return [float(found[str(bit)]) for bit in range(10)]


def glitch():
    t, diff = record("glitch.txt", 1)
    codes, edges = st.GLITCH_CODES, st.GLITCH_EDGES
    cross = {name: crossings(name) for name in edges}
    areas = {}
    for name, k in edges.items():
        before = np.interp(st.edge(k), t, diff)
        after = np.interp(st.edge(k + 1) - st.SAMPLE_LEAD, t, diff)
        areas[name] = ms.glitch_area(t, diff, st.edge(k), cross[name][9], before, after, LOAD_TAU)
        print(f"glitch_{name}_pvs = {areas[name] * 1e12:.4f}")
    print(f"glitch_pvs = {max(abs(a) for a in areas.values()) * 1e12:.4f}")

    # skews of each pair of transitions, the first after reset and the repeated
    skews, loads, directions = [], [], []
    for up, down in (("up", "down"), ("upagain", "downagain")):
        skews.append(max(max(cross[up]) - min(cross[up]), max(cross[down]) - min(cross[down])))
        k = edges[up]
        rising = [(codes[k] >> bit) & 1 and not (codes[k - 1] >> bit) & 1 for bit in range(10)]
        load, direction = ms.crossing_skews(cross[up], cross[down], st.edge(k), st.edge(edges[down]), rising)
        loads.append(load)
        directions.append(direction)
        print(f"edge_skew_{up}_ps = {direction * 1e12:.2f}")
    print(f"skew_ps = {max(skews) * 1e12:.2f}")
    print(f"load_skew_ps = {max(loads) * 1e12:.2f}")
    print(f"edge_skew_ps = {max(directions, key=abs) * 1e12:.2f}")

    levels = np.array([level for name in edges for level in crossings(f"{name}level")]) / logged("vdda_level")
    print(f"crossing_low = {levels.min():.3f}")
    print(f"crossing_high = {levels.max():.3f}")
    current_node_dips()


def current_node_dips():
    """Each bit's largest current-node dip over the midscale edges, against its static Vds - Vdsat."""
    left = []
    for bit in range(10):
        dip = max(logged(f"{name}node{bit}") - logged(f"{name}lowest{bit}") for name in st.GLITCH_EDGES)
        vds = min(logged(f"{name}node{bit}") - logged(f"{name}below{bit}") for name in st.GLITCH_EDGES)
        margin = vds - logged(f"vdsat{bit}")
        print(f"dip{bit}_mv = {dip * 1e3:.2f}")
        print(f"margin{bit}_mv = {margin * 1e3:.2f}")
        left.append(margin - dip)
    print(f"dip_margin_mv = {min(left) * 1e3:.2f}")


def startup():
    t, steady, ramped = record("startup.txt", 2)
    final = steady[-1]
    if ms.is_dead(final, FULL_SCALE_A):
        raise ms.MeasureError(f"full scale {final * 1e3:.3f} mA at full supply: bias dead")
    ramp = float(os.environ.get("SIGNOFF_RAMP", "nan").replace("u", "e-6").replace("n", "e-9").replace("m", "e-3"))
    if not np.isfinite(ramp):
        raise ms.MeasureError("SIGNOFF_RAMP is not set")
    time = ms.settling_time(t, ramped, ramp, final, 0.01 * final)
    print(f"full_scale_ma = {final * 1e3:.4f}")
    print(f"startup_us = {time * 1e6:.4f}")


if __name__ == "__main__":
    try:
        {"function": function, "settling": settling, "glitch": glitch, "startup": startup}[sys.argv[1]]()
    except (ms.MeasureError, KeyError, IndexError) as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(1)
