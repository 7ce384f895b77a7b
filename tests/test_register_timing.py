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
