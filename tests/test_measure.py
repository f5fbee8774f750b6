# ------------------------------------------------------------------------------
# test_measure.py: bench figures on waveforms with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from golif import measure, post, wavelet


def resonance(frequency, centre=19.8, quality=1.2):
    s = 2j * math.pi * frequency
    w0 = 2.0 * math.pi * centre
    return np.abs(s * s / (s * s + s * w0 / quality + w0 * w0) / (1.0 + s / (5 * w0)))


def test_peak_of_a_coarse_sweep():
    frequency = np.geomspace(1.0, 1000.0, 151)
    fine = np.geomspace(1.0, 1000.0, 200001)
    expected = fine[np.argmax(resonance(fine))]
    assert measure.peak_of_magnitude(frequency, resonance(frequency)) == pytest.approx(expected, rel=2e-3)


def test_peak_tells_a_factor_of_two():
    frequency = np.geomspace(1.0, 1000.0, 151)
    low = measure.peak_of_magnitude(frequency, resonance(frequency, 19.8))
    high = measure.peak_of_magnitude(frequency, resonance(frequency, 39.6))
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_peak_at_the_edge_fails():
    frequency = np.geomspace(1.0, 10.0, 50)
    with pytest.raises(ValueError):
        measure.peak_of_magnitude(frequency, resonance(frequency))


def test_low_pass_response_gives_the_sweep_end(tmp_path, capsys):
    frequency = np.geomspace(1.0, 1000.0, 601)
    magnitude = 5.0 / np.abs(1.0 + 2j * math.pi * frequency / (2.0 * math.pi * 3.0))
    np.savetxt(tmp_path / "ac_marr.txt", np.column_stack([frequency, magnitude]))
    assert post.ac(tmp_path)["fc_hz"] == 1.0
    assert "no peak inside the sweep" in capsys.readouterr().out


def bandpass(frequency, centre=20.0, quality=2.0):
    s = 2j * math.pi * frequency
    w0 = 2.0 * math.pi * centre
    return (w0 / quality) * s / (s * s + s * w0 / quality + w0 * w0) / (1.0 + s / (4 * w0)) ** 3


def test_impulse_from_a_known_bandpass():
    from scipy import signal
    frequency = np.arange(1, 2001) * 0.25
    time, response = measure.impulse_from_ac(frequency, bandpass(frequency))
    w0 = 2.0 * math.pi * 20.0
    p = 4 * w0
    poles = np.polymul([1.0, p], np.polymul([1.0, p], [1.0, p]))
    system = signal.lti([w0 / 2.0 * p ** 3, 0.0], np.polymul([1.0, w0 / 2.0, w0 * w0], poles))
    keep = time < 0.5
    _, expected = signal.impulse(system, T=time[keep])
    assert np.max(np.abs(response[keep] - expected)) < 0.01 * np.abs(expected).max()


def test_impulse_needs_a_linear_sweep_that_falls_off():
    frequency = np.arange(1, 2001) * 0.25
    with pytest.raises(ValueError):
        measure.impulse_from_ac(np.geomspace(0.25, 500.0, 2000), bandpass(frequency))
    with pytest.raises(ValueError):
        measure.impulse_from_ac(frequency[:100], bandpass(frequency[:100]))
    with pytest.raises(ValueError):
        measure.impulse_from_ac(frequency, bandpass(frequency)[:-1])


def test_settled_mean():
    time = np.linspace(0.0, 1.0, 1001)
    values = 0.4 + 2e-3 * (time > 0.5)
    assert measure.settled_mean(time, values, 0.8, 1.0) == pytest.approx(0.402, abs=1e-9)
    with pytest.raises(ValueError):
        measure.settled_mean(time, values, 0.8, 1.2)


def transform_case(mode, fc_hz=19.8, delay_scales=3.5):
    time = np.linspace(0.0, 1.9, 3801)
    signal = 5e-3 * np.exp(-((time - 1.3) / 0.016) ** 2 / 2.0)
    delay = delay_scales * wavelet.F_PSI_MARR / fc_hz
    output = 0.4 + 0.37 * measure.ideal_transform(time, signal, mode, fc_hz, delay)
    return time, output, signal


@pytest.mark.parametrize("mode", wavelet.MODES)
def test_transform_of_an_ideal_filter_reads_zero(mode):
    time, output, signal = transform_case(mode)
    assert measure.transform_error(time, output, signal, mode, 19.8, (1.0, 1.9), (0.85, 0.98)) < 0.5


@pytest.mark.parametrize("mode", wavelet.MODES)
def test_transform_inverted_reads_large(mode):
    time, output, signal = transform_case(mode)
    inverted = 0.8 - output
    assert measure.transform_error(time, inverted, signal, mode, 19.8, (1.0, 1.9), (0.85, 0.98)) > 100.0


def test_transform_at_twice_the_frequency_is_told_apart():
    time, output, signal = transform_case("marr", fc_hz=39.6)
    assert measure.transform_error(time, output, signal, "marr", 19.8, (1.0, 1.9), (0.85, 0.98)) > 30.0


def test_transform_with_a_window_outside_the_trace_fails():
    time, output, signal = transform_case("marr")
    with pytest.raises(ValueError):
        measure.transform_error(time, output, signal, "marr", 19.8, (2.0, 3.0), (0.85, 0.98))
    with pytest.raises(ValueError):
        measure.transform_error(time, output, signal[:-1], "marr", 19.8, (1.0, 1.9), (0.85, 0.98))


def test_wrdata_file_checks(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{index} {index * 2.0}\n" for index in range(10)))
    scale, (values,) = measure.read_columns(good, 1)
    assert values[3] == 6.0
    with pytest.raises(ValueError):
        measure.read_columns(good, 2)
    with pytest.raises(ValueError):
        measure.read_columns(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n2 3\n")
    with pytest.raises(ValueError):
        measure.read_columns(garbled, 1)


def test_post_step_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ac_marr"]) == 1
    assert "error" in capsys.readouterr().out


def test_post_ac_from_a_written_sweep(monkeypatch, tmp_path, capsys):
    frequency = np.geomspace(1.0, 1000.0, 151)
    np.savetxt(tmp_path / "ac_marr.txt", np.column_stack([frequency, resonance(frequency, 21.0)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ac_marr"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    fine = np.geomspace(1.0, 1000.0, 200001)
    assert value == pytest.approx(fine[np.argmax(resonance(fine, 21.0))], rel=2e-3)


def test_smallest_in_both_orders():
    assert measure.smallest({"tail1_na": 2.52, "tail2_na": 2.31}) == ("tail2_na", 2.31)
    assert measure.smallest({"tail2_na": 2.31, "tail1_na": 2.52}) == ("tail2_na", 2.31)
    assert measure.smallest({"tail1_na": 2.31, "tail2_na": 2.52}) == ("tail1_na", 2.31)
    with pytest.raises(ValueError):
        measure.smallest({})
    with pytest.raises(ValueError):
        measure.smallest({"tail1_na": float("nan")})


def test_post_tails_from_a_run_log(monkeypatch, tmp_path, capsys):
    lines = [f"tail{index}_na = {2.5 + 0.01 * index}" for index in range(1, 8)]
    lines[4] = "tail5_na = 2.27"
    (tmp_path / "run.log").write_text("\n".join(["Doing analysis at TEMP = 27", *lines]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tails"]) == 0
    assert capsys.readouterr().out.strip() == "min_tail_na = 2.27"


def test_post_tails_with_a_missing_or_garbled_tail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("".join(f"tail{index}_na = 2.5\n" for index in range(1, 7)))
    assert post.main(["tails"]) == 1
    (tmp_path / "run.log").write_text("".join(f"tail{index}_na = 2.5\n" for index in range(1, 7)) + "tail7_na = 2.5x\n")
    assert post.main(["tails"]) == 1
    assert "error" in capsys.readouterr().out
