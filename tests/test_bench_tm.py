# ------------------------------------------------------------------------------
# test_bench_tm.py: the test-mode prediction bench outside sign-off
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from golif import bench_tm, measure, post, spice, tester, tester_cases


def test_refuses_to_run_outside_a_command_bench(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        spice.command_bench()
    with pytest.raises(RuntimeError):
        bench_tm.main()


def test_deck_holds_the_levels_above_the_cells(tmp_path):
    text = bench_tm.deck("title", tmp_path / "header.spice", tmp_path / "cells.spice",
                         [".param sel_g=0 sel_m=1 tm=1 vdd_start={vdd}"], ["tran 10u 1m"])
    assert text.startswith("title\n")
    assert ".subckt golif_filter" in text and ".subckt golif_buf" in text
    assert ".subckt golif_ota" not in text
    assert "golif_ota.spice" not in text
    assert text.rstrip().endswith(".end")


# ------------------------------------------------------------------------------
# the specified capture
# ------------------------------------------------------------------------------
def flat(level=0.4, duration_s=22e-3):
    time = np.arange(0.0, duration_s, 10e-6)
    return time, np.full_like(time, level)


def test_capture_is_20_khz_12_bits_and_200_uv():
    time, vout = flat()
    grid, codes = bench_tm.specified_capture(time, vout, 0)
    assert np.allclose(np.diff(grid), 50e-6)
    assert grid[0] == time[0] and grid[-1] <= time[-1]
    step = 1.2 / 4096
    assert np.allclose(codes / step, np.round(codes / step))
    assert np.std(codes) == pytest.approx(np.hypot(200e-6, step / np.sqrt(12.0)), rel=0.1)
    assert np.mean(codes) == pytest.approx(0.4, abs=30e-6)


def test_capture_clips_at_the_converter_range():
    for level, code in ((1.5, 4095), (-0.2, 0)):
        _, codes = bench_tm.specified_capture(*flat(level), 0)
        assert np.allclose(codes, code * 1.2 / 4096)


def test_capture_noise_is_fixed_by_the_sample():
    time, vout = flat()
    first = bench_tm.specified_capture(time, vout, 3)[1]
    assert np.array_equal(first, bench_tm.specified_capture(time, vout, 3)[1])
    assert not np.array_equal(first, bench_tm.specified_capture(time, vout, 4)[1])


@pytest.mark.parametrize("text, seed", [("", 0), ("  ", 0), ("0", 0), ("17", 17)])
def test_sample_seed(monkeypatch, text, seed):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    assert bench_tm.sample_seed() == seed


@pytest.mark.parametrize("text", ["x", "-3", "1.5"])
def test_garbled_sample_seed_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    with pytest.raises(ValueError):
        bench_tm.sample_seed()


# ------------------------------------------------------------------------------
# the bench on a synthetic trace in place of ngspice
# ------------------------------------------------------------------------------
def offline(monkeypatch, tmp_path, trace, fc_hz=20.0):
    monkeypatch.setattr(spice, "command_bench", lambda: (tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice"))
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: "")
    monkeypatch.setattr(post, "centre_frequency", lambda folder: fc_hz)
    monkeypatch.setattr(measure, "read_columns", lambda path, count: (trace[0], [trace[1]]))
    monkeypatch.setenv("SIGNOFF_SEED", "")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line and "error:" not in line)}


def part(fc_hz, deviations=None):
    time, vout = tester_cases.capture(fc_hz, pre_step_s=bench_tm.STEP_S, capture_s=20e-3, deviations=deviations)
    keep = time >= bench_tm.CAPTURE_FROM_S
    return time[keep], vout[keep]


@pytest.mark.parametrize("deviations", [None, tester_cases.OFF_NOMINAL], ids=["nominal", "off_nominal"])
def test_bench_reads_the_specified_capture(monkeypatch, tmp_path, capsys, deviations):
    offline(monkeypatch, tmp_path, part(20.0, deviations))
    assert bench_tm.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["clean_peak_hz"] == pytest.approx(20.0 * tester.RATIO, rel=1e-3)
    assert found["estimator_pct"] == pytest.approx(100.0 * (found["capture_fc_hz"] / found["clean_peak_hz"] - 1.0),
                                                   abs=1e-3)
    assert abs(found["estimator_pct"]) <= 3.0 * found["sigma_pct"]
    assert 0.5 <= found["sigma_pct"] <= tester.SIGMA_LIMIT_PCT
    assert found["signed_error_pct"] == pytest.approx(100.0 * (found["predicted_fc_hz"] / 20.0 - 1.0), abs=1e-3)
    assert found["error_pct"] == pytest.approx(abs(found["signed_error_pct"]))
    assert found["clean_ratio"] == pytest.approx(tester.RATIO, rel=1e-3)

    grid, codes = tester.read_trace(tmp_path / "tm_capture.csv")
    assert np.allclose(np.diff(grid), 50e-6)
    assert np.allclose(codes / (1.2 / 4096), np.round(codes / (1.2 / 4096)))
    assert len(tester.read_trace(tmp_path / "tm_trace.csv")[0]) == len(part(20.0)[0])


def test_bench_signs_a_slow_prediction(monkeypatch, tmp_path, capsys):
    offline(monkeypatch, tmp_path, part(20.0), fc_hz=22.0)
    assert bench_tm.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["signed_error_pct"] < -5.0
    assert found["error_pct"] == pytest.approx(-found["signed_error_pct"])


def test_bench_fails_on_a_trace_without_a_step(monkeypatch, tmp_path):
    time, vout = part(20.0)
    offline(monkeypatch, tmp_path, (time, np.full_like(vout, 0.4)))
    with pytest.raises(RuntimeError, match="no spectral peak"):
        bench_tm.main()


def test_bench_fails_on_an_inverted_trace(monkeypatch, tmp_path, capsys):
    time, vout = part(20.0)
    offline(monkeypatch, tmp_path, (time, 0.8 - vout))
    assert bench_tm.main() == 1
    assert "error:" in capsys.readouterr().out
