# ------------------------------------------------------------------------------
# test_tester.py: production tester on traces with known answers
# ------------------------------------------------------------------------------
import pytest

from golif import tester, tester_cases


def trace(tmp_path, fc_hz=20.0, name="trace.csv", **options):
    path = tmp_path / name
    time, vout = tester_cases.step_response(fc_hz, **options)
    tester_cases.write(path, time, vout, f"test trace at {fc_hz} Hz")
    return path


def test_known_answer(tmp_path):
    status, lines, predicted = tester.predict(trace(tmp_path, 20.0))
    assert status == tester.EXIT_PASS
    assert predicted == pytest.approx(20.0, rel=2e-3)
    assert lines[-1] == "PASS"


@pytest.mark.parametrize("fc_hz", [18.3, 21.6])
def test_other_known_answers(tmp_path, fc_hz):
    assert tester.predict(trace(tmp_path, fc_hz))[2] == pytest.approx(fc_hz, rel=2e-3)


@pytest.mark.parametrize("fc_hz", [10.0, 40.0])
def test_factor_of_two_fails(tmp_path, fc_hz):
    status, lines, predicted = tester.predict(trace(tmp_path, fc_hz, capture_s=40e-3))
    assert status == tester.EXIT_FAIL
    assert predicted == pytest.approx(fc_hz, rel=5e-3)
    assert lines[-1].startswith("FAIL")


def test_slow_part_in_a_short_capture_never_passes(tmp_path):
    assert tester.predict(trace(tmp_path, 10.0))[0] != tester.EXIT_PASS


@pytest.mark.parametrize("fc_hz, status", [(17.5, tester.EXIT_FAIL), (17.9, tester.EXIT_PASS),
                                           (21.9, tester.EXIT_PASS), (22.3, tester.EXIT_FAIL)])
def test_window_edges(tmp_path, fc_hz, status):
    assert tester.predict(trace(tmp_path, fc_hz))[0] == status


def test_noise_on_the_trace(tmp_path):
    predicted = tester.predict(trace(tmp_path, 20.0, noise_v=20e-6))[2]
    assert predicted == pytest.approx(20.0, rel=1e-2)


def test_swapped_polarity_is_unreadable(tmp_path):
    status, lines, predicted = tester.predict(trace(tmp_path, 20.0, polarity=-1.0))
    assert status == tester.EXIT_UNREADABLE
    assert "inverted" in lines[0]
    assert predicted is None


def test_truncated_capture_is_unreadable(tmp_path):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, capture_s=4e-3))
    assert status == tester.EXIT_UNREADABLE
    assert "short" in lines[0]


def test_file_cut_short_is_unreadable(tmp_path):
    path = trace(tmp_path, 20.0)
    text = path.read_text()
    path.write_text(text[: len(text) // 3])
    assert tester.predict(path)[0] == tester.EXIT_UNREADABLE


def test_file_cut_mid_line_is_unreadable(tmp_path):
    path = trace(tmp_path, 20.0)
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rindex(",") + 1])
    assert tester.predict(path)[0] == tester.EXIT_UNREADABLE


def test_garbled_line_is_unreadable(tmp_path):
    path = trace(tmp_path, 20.0)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "0.0101,0.4O12"
    path.write_text("\n".join(lines) + "\n")
    status, messages, _ = tester.predict(path)
    assert status == tester.EXIT_UNREADABLE
    assert "not two numbers" in messages[0]


def test_missing_file_is_unreadable(tmp_path):
    assert tester.predict(tmp_path / "absent.csv")[0] == tester.EXIT_UNREADABLE


def test_flat_trace_is_unreadable(tmp_path):
    path = tmp_path / "flat.csv"
    path.write_text("".join(f"{index * 1e-5:.8g},0.4\n" for index in range(2200)))
    assert tester.predict(path)[0] == tester.EXIT_UNREADABLE


def test_command_exit_status(tmp_path, capsys):
    assert tester.main([str(trace(tmp_path, 20.0))]) == tester.EXIT_PASS
    assert "PASS" in capsys.readouterr().out
    assert tester.main([str(trace(tmp_path, 40.0))]) == tester.EXIT_FAIL
    assert tester.main([str(trace(tmp_path, 20.0, polarity=-1.0))]) == tester.EXIT_UNREADABLE


def test_prediction_follows_the_peak_when_one_cell_is_off(tmp_path):
    # Raising one integrator's gm by 1% moves the Marr peak by about S_j percent,
    # and the tester must follow the peak, which is how the row defines f_c.
    import json

    import numpy as np

    from golif import fit, wavelet

    base = json.loads(tester.COEFFICIENTS.read_text())
    taus = np.array(base["taus"])
    taus[2] /= 1.01
    coefficients = fit.coefficients_from_taus(taus)
    shifted = fit.centre_frequency(coefficients) / base["fc_normalised"]
    assert shifted > 1.02

    fc_normal = 20.0 * shifted
    scale = base["fc_normalised"] / (20.0 * tester.RATIO)
    time = np.arange(0.0, 22e-3, 10e-6)
    after = np.clip(time - 2e-3, 0.0, None) / scale
    impulse = wavelet.impulse(wavelet.numerator("marr", coefficients), wavelet.denominator(coefficients), after)
    impulse *= time >= 2e-3
    vout = 0.4 + 1e-3 * np.cumsum(impulse) / np.abs(np.cumsum(impulse)).max()
    path = tmp_path / "off.csv"
    tester_cases.write(path, time, vout, "one cell's gm 1% high")
    assert tester.predict(path)[2] == pytest.approx(fc_normal, rel=3e-3)
