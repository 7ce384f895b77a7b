import pytest

from benches import register_timing as timing


def test_only_run_is_the_single_folder(tmp_path):
    (tmp_path / "ss_temp_-40.0_vdd_1.62_vddd_1.62").mkdir()
    (tmp_path / "table.md").write_text("")
    assert timing.only_run(tmp_path).name == "ss_temp_-40.0_vdd_1.62_vddd_1.62"


@pytest.mark.parametrize("folders", [[], ["ss", "ss_temp_85.0_vdd_1.62_vddd_1.98"]])
def test_none_or_several_runs_fail(tmp_path, folders):
    for name in folders:
        (tmp_path / name).mkdir()
    with pytest.raises(timing.TimingError, match="run folders, not one"):
        timing.only_run(tmp_path)


def test_run_away_from_the_slow_corner_fails(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(timing.TimingError, match="not a run at the slow corner"):
        timing.slow_log(tmp_path)


def test_each_output_takes_its_own_drivers_delay():
    arrivals = {(1.05, "fall", "Q[0]"): 1.5, (1.05, "fall", "QN[0]"): 1.4}
    assert timing.clock_to_gate(arrivals, {"Q[0]": 0.5, "QN[0]": 0.55}, 1.05) == pytest.approx(2.0)
    assert timing.clock_to_gate(arrivals, {"Q[0]": 0.55, "QN[0]": 0.5}, 1.05) == pytest.approx(2.05)


def test_output_without_arrival_fails():
    with pytest.raises(timing.TimingError, match="no Liberty arrival for QN"):
        timing.clock_to_gate({(1.05, "fall", "Q[0]"): 1.5}, {"Q[0]": 0.5, "QN[0]": 0.5}, 1.05)


def test_driver_delays_by_port():
    lines = []
    for name in ("up", "down", "upagain", "downagain"):
        gate = "3.1e-9" if name == "upagain" else "3e-9"
        lines.append(f"{name}clk = 1e-9")
        for bit in range(10):
            lines += [f"{name}{bit} = {gate}", f"{name}q{bit} = 2.4e-9", f"{name}qn{bit} = 2.5e-9"]
    delays, register = timing.driver_delays("\n".join(lines))
    # bit 9 rises on the way up and every other bit on the way down, each on
    # QN, and each port takes its later transition
    assert delays["QN[9]"] == pytest.approx(0.6) and delays["Q[9]"] == pytest.approx(0.6)
    assert delays["QN[0]"] == pytest.approx(0.5) and delays["Q[0]"] == pytest.approx(0.7)
    assert len(delays) == 20
    assert register == pytest.approx(1.5)
