import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import records  # noqa: E402


def write_logs(folder, corner, rows, template):
    for number, row in enumerate(rows, start=1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir()
        (sample / "command.log").write_text(template.format(*row))


def write_samples(folder, corner, rows):
    write_logs(folder, corner, rows, "full_scale_ma = {2}\nunit_sigma_pct = 0.1\ndnl_lsb = {0}\ninl_lsb = {1}\n")


def test_known_summary(tmp_path):
    write_samples(tmp_path, "tt", [(0.2, 0.1, 1.9), (0.4, 0.3, 2.1), (0.3, 0.2, 2.0)])
    result = records.summary(records.read_corner(tmp_path, "tt"))
    assert result["samples"] == 3
    worst, mean, three_sigma = result["dnl_lsb"]
    assert worst == pytest.approx(0.4)
    assert mean == pytest.approx(0.3)
    assert three_sigma == pytest.approx(0.3 + 3 * 0.1)
    low, high, mean, spread = result["full_scale_ma"]
    assert (low, high) == pytest.approx((1.9, 2.1))
    assert spread == pytest.approx(0.1 / 2.0)


def test_worst_in_either_order(tmp_path):
    write_samples(tmp_path, "ss", [(0.5, 0.1, 2.0), (0.1, 0.6, 2.0)])
    result = records.summary(records.read_corner(tmp_path, "ss"))
    assert result["dnl_lsb"][0] == pytest.approx(0.5)
    assert result["inl_lsb"][0] == pytest.approx(0.6)


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.2, 0.1, 2.0), (0.3, 0.2, 2.0)])
    log = tmp_path / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("dnl_lsb", "dnl"))
    with pytest.raises(records.RecordError):
        records.read_corner(tmp_path, "tt")


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.2, 0.1, 2.0), (0.3, 0.2, 2.0), (0.3, 0.2, 2.0)])
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(records.RecordError):
        records.read_corner(tmp_path, "tt")


def test_no_corner_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_corner(tmp_path, "ff")


def write_model_samples(folder, corner, rows):
    write_logs(folder, corner, rows, "inl_error_lsb = 0.01\ndnl_lsb = {0}\ninl_lsb = {1}\nsfdr_dbc = {2}\n")


def test_model_records_take_the_lowest_sfdr(tmp_path):
    write_model_samples(tmp_path, "ss", [(0.2, 0.1, 72.0), (0.4, 0.3, 66.0), (0.3, 0.2, 69.0)])
    result = records.summary(records.read_corner(tmp_path, "ss", "model"))
    worst, mean, three_sigma = result["sfdr_dbc"]
    assert worst == pytest.approx(66.0)
    assert mean == pytest.approx(69.0)
    assert three_sigma == pytest.approx(69.0 - 3 * 3.0)
    assert result["dnl_lsb"][0] == pytest.approx(0.4)
    assert "full_scale_ma" not in result


def test_model_record_without_sfdr_fails(tmp_path):
    write_model_samples(tmp_path, "tt", [(0.2, 0.1, 72.0), (0.3, 0.2, 70.0)])
    log = tmp_path / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("sfdr_dbc = 72.0", "sfdr_dbc = n/a"))
    with pytest.raises(records.RecordError):
        records.read_corner(tmp_path, "tt", "model")


def test_unknown_bench_fails(tmp_path):
    write_model_samples(tmp_path, "tt", [(0.2, 0.1, 72.0)])
    with pytest.raises(records.RecordError):
        records.read_corner(tmp_path, "tt", "settling")
