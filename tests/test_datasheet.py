# ------------------------------------------------------------------------------
# test_datasheet.py: datasheet curves refuse missing runs
# ------------------------------------------------------------------------------
from golif import datasheet


def test_missing_runs_fail(tmp_path):
    assert datasheet.main(["--runs", str(tmp_path / "none"), "--label", "test", "--out", str(tmp_path)]) == 1


def test_one_mismatch_sample_is_not_a_histogram(tmp_path):
    sample = tmp_path / "ac_marr" / "typ_sample_1"
    sample.mkdir(parents=True)
    (sample / "ac_marr.txt").write_text("1 1\n")
    try:
        datasheet.fc_histogram(tmp_path, tmp_path, "test")
    except ValueError as error:
        assert "fewer than two" in str(error)
    else:
        raise AssertionError("a single sample gave a histogram")


def test_wider_qrs_gives_less_marr_response():
    assert datasheet.wide_qrs_ratio(1.0) == 1.0
    assert 0.5 < datasheet.wide_qrs_ratio(4.0 / 3.0) < datasheet.wide_qrs_ratio(1.1) < 1.0
