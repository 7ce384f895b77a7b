import math

import numpy as np
import pytest

from benches import post
from flexsteer import measure as ms
from flexsteer import stimulus as st

DELAY = 0.7e-9
GATE = 0.9e-9
FULL = 1023 * ms.LSB_V


def step(t, start, change, tau):
    age = np.clip(t - start, 0, None)
    return np.where(t > start, change * (1 - np.exp(-age / tau)), 0.0)


def write_run(folder, tau_up, tau_down, tail_lsb=0.0, tail_tau=1e-9, scale=1.0, columns=3, gates=10):
    """Single-pole steps up and down, with a share of each step on a slower pole."""
    (up_edge, up_end, _), (down_edge, down_end, _) = st.settling_steps()
    t = np.linspace(0, st.stop_time(st.SETTLING_CODES), 40001)
    fast, slow = scale * FULL - tail_lsb * ms.LSB_V, tail_lsb * ms.LSB_V
    diff = -FULL / 2 + step(t, up_edge + DELAY, fast, tau_up) + step(t, up_edge + DELAY, slow, tail_tau)
    diff -= step(t, down_edge + DELAY, fast, tau_down) + step(t, down_edge + DELAY, slow, tail_tau)
    high = np.full_like(t, np.interp(up_end, t, diff))
    low = np.full_like(t, np.interp(down_end, t, diff))
    values = [diff, high, low][:columns]
    np.savetxt(folder / "settling.txt", np.column_stack([array for value in values for array in (t, value)]))
    lines = [f"gate{bit} = {up_edge + GATE - 0.01e-9 * bit:.6e}" for bit in range(gates)]
    lines += [f"downgate{bit} = {down_edge + GATE - 0.01e-9 * bit:.6e}" for bit in range(gates)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_single_pole_known_answer(tmp_path, post_figures):
    write_run(tmp_path, 0.4e-9, 0.5e-9)
    result = post_figures(post.settling, tmp_path)
    # a single pole leaves the 0.5 LSB band after tau ln(2046)
    assert result["settle_up_ns"] == pytest.approx(0.7 + 0.4 * math.log(2046), abs=0.01)
    assert result["settle_down_ns"] == pytest.approx(0.7 + 0.5 * math.log(2046), abs=0.01)
    assert result["settle_ns"] == result["settle_down_ns"]
    assert result["gate_ns"] == pytest.approx(0.9, abs=1e-6)
    # the last gate crossing of the slower step to its band
    assert result["gate_to_band_ns"] == pytest.approx(0.7 + 0.5 * math.log(2046) - 0.9, abs=0.01)


def test_slow_tail_counts(tmp_path, post_figures):
    write_run(tmp_path, 0.3e-9, 0.3e-9, tail_lsb=5.0, tail_tau=1.8e-9)
    result = post_figures(post.settling, tmp_path)
    # 5 LSB on a 1.8 ns pole leave the band after 1.8 ns ln(10), long after the fast pole
    assert result["settle_up_ns"] == pytest.approx(0.7 + 1.8 * math.log(10), abs=0.02)
    assert result["settle_down_ns"] == pytest.approx(0.7 + 1.8 * math.log(10), abs=0.02)


def test_tail_outlasting_the_hold_fails(tmp_path, post_figures):
    write_run(tmp_path, 0.4e-9, 0.4e-9, tail_lsb=0.4, tail_tau=15e-9)
    with pytest.raises(ms.MeasureError, match="high final value moved"):
        post_figures(post.settling, tmp_path)


@pytest.mark.parametrize("scale", [0.0, -1.0, 0.5])
def test_dead_reversed_or_half_step_fails(tmp_path, post_figures, scale):
    write_run(tmp_path, 0.4e-9, 0.5e-9, scale=scale)
    with pytest.raises(ms.MeasureError, match="full-scale step"):
        post_figures(post.settling, tmp_path)


@pytest.mark.parametrize("columns,gates", [(1, 10), (3, 9)])
def test_missing_record_or_crossings_fail(tmp_path, post_figures, columns, gates):
    write_run(tmp_path, 0.4e-9, 0.5e-9, columns=columns, gates=gates)
    with pytest.raises(ms.MeasureError):
        post_figures(post.settling, tmp_path)


def test_garbled_record_fails(tmp_path, post_figures):
    write_run(tmp_path, 0.4e-9, 0.5e-9)
    text = (tmp_path / "settling.txt").read_text().splitlines()
    text[100] = text[100].replace(text[100].split()[1], "nan", 1)
    (tmp_path / "settling.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ms.MeasureError):
        post_figures(post.settling, tmp_path)
