# ------------------------------------------------------------------------------
# test_tester.py: production tester on captures of known answer
# ------------------------------------------------------------------------------
import csv
import json
import math

import numpy as np
import pytest

from golif import fit, tester, tester_cases, wavelet

REALISTIC = tester_cases.REALISTIC
OFF_NOMINAL = tester_cases.OFF_NOMINAL
SEEDS = range(1000, 1020)
HALF_A_PERCENT = "the reconstruction's one sigma is about 1% at 200 uV and 20 kHz, so this capture reads more than 0.5% off"


def trace(tmp_path, fc_hz=20.0, name="trace.csv", comment=True, **options):
    path = tmp_path / name
    time, vout = tester_cases.capture(fc_hz, **options)
    tester_cases.write(path, time, vout, f"test trace at {fc_hz} Hz", comment=comment)
    return path


def error_pct(predicted, fc_hz):
    return 100.0 * (predicted - fc_hz) / fc_hz


# ------------------------------------------------------------------------------
# clean captures of known answer
# ------------------------------------------------------------------------------
def test_known_answer(tmp_path):
    status, lines, predicted = tester.predict(trace(tmp_path, 20.0))
    assert status == tester.EXIT_PASS
    assert predicted == pytest.approx(20.0, rel=5e-4)
    assert lines[-1] == "PASS"


@pytest.mark.parametrize("fc_hz", [17.9, 20.0, 21.9])
def test_known_answers_in_the_window(tmp_path, fc_hz):
    status, _, predicted = tester.predict(trace(tmp_path, fc_hz))
    assert status == tester.EXIT_PASS
    assert predicted == pytest.approx(fc_hz, rel=5e-4)


@pytest.mark.parametrize("fc_hz, status", [(17.5, tester.EXIT_FAIL), (17.9, tester.EXIT_PASS),
                                           (21.9, tester.EXIT_PASS), (22.3, tester.EXIT_FAIL)])
def test_window_edges(tmp_path, fc_hz, status):
    assert tester.predict(trace(tmp_path, fc_hz))[0] == status


@pytest.mark.parametrize("fc_hz", [10.0, 40.0])
@pytest.mark.parametrize("options", [{}, REALISTIC], ids=["clean", "realistic"])
def test_factor_of_two_never_passes(tmp_path, fc_hz, options):
    status, lines, predicted = tester.predict(trace(tmp_path, fc_hz, **options))
    assert status in (tester.EXIT_FAIL, tester.EXIT_UNREADABLE)
    if status == tester.EXIT_FAIL:
        assert predicted == pytest.approx(fc_hz, rel=2e-2)
        assert lines[-1].startswith("FAIL")


def test_prediction_follows_the_peak_when_one_cell_is_off(tmp_path):
    # Raising one integrator's gm by 1% moves the Marr peak by about S_j percent,
    # and the tester must follow the peak, which is how the row defines f_c.
    base = json.loads(tester.COEFFICIENTS.read_text())
    taus = np.array(base["taus"])
    taus[2] /= 1.01
    coefficients = fit.coefficients_from_taus(taus)
    shifted = fit.centre_frequency(coefficients) / base["fc_ideal_normalised"]
    assert shifted > 1.02

    fc_normal = 20.0 * shifted
    scale = base["fc_ideal_normalised"] / (20.0 * tester.RATIO)
    time = np.arange(0.0, 22e-3, 10e-6)
    after = np.clip(time - 2e-3, 0.0, None) / scale
    impulse = wavelet.impulse(wavelet.numerator("marr", coefficients), wavelet.denominator(coefficients), after)
    impulse *= time >= 2e-3
    vout = 0.4 + 1e-3 * np.cumsum(impulse) / np.abs(np.cumsum(impulse)).max()
    path = tmp_path / "off.csv"
    tester_cases.write(path, time, vout, "one cell's gm 1% high")
    assert tester.predict(path)[2] == pytest.approx(fc_normal, rel=3e-3)


def test_spectral_peak_of_a_clean_trace():
    for fc_hz in (20.0, 40.0):
        time, vout = tester_cases.capture(fc_hz)
        assert tester.spectral_peak(time, vout, 100.0, 1500.0) == pytest.approx(fc_hz * tester.RATIO, rel=1e-3)
    time, vout = tester_cases.capture(20.0, deviations=OFF_NOMINAL)
    assert tester.spectral_peak(time, vout, 100.0, 1500.0) == pytest.approx(20.0 * tester.RATIO, rel=1e-3)
    time, vout = tester_cases.capture(20.0, polarity=-1.0)
    assert tester.spectral_peak(time, vout, 100.0, 1500.0) == pytest.approx(20.0 * tester.RATIO, rel=1e-3)


def test_spectral_peak_outside_its_bounds_is_refused():
    time, vout = tester_cases.capture(20.0)
    with pytest.raises(tester.Unreadable):
        tester.spectral_peak(time, vout, 400.0, 1500.0)


def test_off_nominal_shape_reads_its_peak_not_the_template(tmp_path):
    # the nominal shape's time scale reads 2.8% high on this part
    time, vout = tester_cases.capture(20.0, deviations=OFF_NOMINAL)
    figures = tester.measure(time, vout)
    assert figures["fc_test_hz"] / tester.RATIO == pytest.approx(20.0, rel=5e-4)
    assert figures["fc_fit_hz"] / tester.RATIO > 20.4


def test_far_off_shape_reads_its_peak(monkeypatch):
    time, vout = tester_cases.capture(20.0, deviations=(0.25, 0, 0, 0, 0, 0, -0.25))
    figures = tester.measure(time, vout)
    assert figures["fc_test_hz"] / tester.RATIO == pytest.approx(20.0, rel=1e-3)
    assert figures["fc_fit_hz"] / tester.RATIO < 19.0
    monkeypatch.setattr(tester, "DEVIATION_LIMIT", 0.2)
    with pytest.raises(tester.Unreadable, match="moved a time constant"):
        tester.measure(time, vout)


def test_far_off_shape_the_other_way_is_refused():
    time, vout = tester_cases.capture(20.0, deviations=(-0.25, 0, 0, 0, 0, 0, 0.25))
    with pytest.raises(tester.Unreadable, match="not a Marr step response"):
        tester.measure(time, vout)


@pytest.mark.parametrize("bits", [12, 14])
def test_quantised_off_nominal_shape_reads_its_peak(bits):
    time, vout = tester_cases.capture(20.0, deviations=OFF_NOMINAL, sample_s=50e-6, bits=bits)
    figures = tester.measure(time, vout)
    assert abs(error_pct(figures["fc_test_hz"] / tester.RATIO, 20.0)) <= 0.5
    assert figures["fc_fit_hz"] / tester.RATIO > 20.4


@pytest.mark.parametrize("cell", [2, 6])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["slow", "fast"])
def test_one_cell_off_at_the_limits(cell, sign):
    deviations = np.zeros(7)
    deviations[cell] = sign * 0.02
    errors = []
    for seed in range(1000, 1010):
        time, vout = tester_cases.capture(20.0, deviations=deviations, seed=seed, **REALISTIC)
        errors.append(error_pct(tester.measure(time, vout)["fc_test_hz"] / tester.RATIO, 20.0))
    assert abs(np.mean(errors)) <= 3.0 * np.std(errors) / math.sqrt(len(errors)) + 0.1


# ------------------------------------------------------------------------------
# captures as a production tester takes them
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("fc_hz", [17.9, 20.0, 21.9])
def test_twelve_bit_capture(tmp_path, fc_hz):
    status, _, predicted = tester.predict(trace(tmp_path, fc_hz, sample_s=50e-6, bits=12))
    assert status == tester.EXIT_PASS
    assert abs(error_pct(predicted, fc_hz)) <= 0.5


WANDER_MISS = pytest.mark.xfail(strict=True, reason="a wander that the quadratic baseline can't follow leaves 46 uV "
                                                    "that the free time constants take up, and the figure reads 0.62% "
                                                    "high")


@pytest.mark.parametrize("drift", [dict(ramp_v=1e-3), dict(ramp_v=-1e-3), dict(wander_v=1e-3, seed=3),
                                   pytest.param(dict(wander_v=1e-3, seed=4), marks=WANDER_MISS)],
                         ids=["ramp", "falling", "wander3", "wander4"])
def test_drifting_baseline(tmp_path, drift):
    status, _, predicted = tester.predict(trace(tmp_path, 20.0, **drift))
    assert status == tester.EXIT_PASS
    assert abs(error_pct(predicted, 20.0)) <= 0.5


def test_drift_without_a_step_is_unreadable(tmp_path):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, polarity=0.0, **REALISTIC))
    assert status == tester.EXIT_UNREADABLE
    assert "no step" in lines[0]


QUIET_MISS = pytest.mark.xfail(strict=True, reason="12 bits with no noise at all: the staircase is not white, and the "
                                                   "figure reads 0.7% low at 20 kHz")
AVERAGED_MISS = pytest.mark.xfail(strict=True, reason="12 bits with no noise at 1 MHz: the block average to 100 kHz "
                                                      "leaves the quantisation grid, and the figure reads 0.8% low")


@pytest.mark.parametrize("sample_s", [pytest.param(50e-6, marks=QUIET_MISS), 20e-6, 10e-6,
                                      pytest.param(1e-6, marks=AVERAGED_MISS)], ids=["20k", "50k", "100k", "1M"])
def test_sample_rates(tmp_path, sample_s):
    status, _, predicted = tester.predict(trace(tmp_path, 20.0, sample_s=sample_s, bits=12, ramp_v=1e-3))
    assert status == tester.EXIT_PASS
    assert abs(error_pct(predicted, 20.0)) <= 0.5


@pytest.mark.parametrize("options", [dict(pre_step_s=0.0),
                                     pytest.param(dict(capture_s=200e-3, sample_s=50e-6, noise_v=200e-6),
                                                  marks=pytest.mark.xfail(strict=True, reason=HALF_A_PERCENT)),
                                     pytest.param(dict(capture_s=60e-3, sample_s=1e-6, bits=12), marks=AVERAGED_MISS)],
                         ids=["step_at_start", "long_noisy", "long_1M_quantised"])
def test_other_record_lengths(tmp_path, options):
    status, _, predicted = tester.predict(trace(tmp_path, 20.0, **options))
    assert status == tester.EXIT_PASS
    assert abs(error_pct(predicted, 20.0)) <= 0.5


@pytest.mark.parametrize("bits", [10, 11])
def test_coarser_than_12_bits_is_unreadable(tmp_path, bits):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, sample_s=50e-6, noise_v=200e-6, bits=bits))
    assert status == tester.EXIT_UNREADABLE
    assert "12 bits" in lines[0]


@pytest.mark.parametrize("noise_v", [400e-6, 600e-6])
def test_noisier_than_specified_is_unreadable(tmp_path, noise_v):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, sample_s=50e-6, noise_v=noise_v, bits=12))
    assert status == tester.EXIT_UNREADABLE
    assert "too noisy" in lines[0]


def figures_at(fc_hz, sigma_pct):
    return {"fc_test_hz": fc_hz * tester.RATIO, "sigma_pct": sigma_pct, "noise_uv": 200.0}


@pytest.mark.parametrize("fc_hz", [17.0, 20.0, 22.6])
def test_guard_refuses_a_figure_that_could_change_the_verdict(fc_hz):
    assert tester.doubt(figures_at(fc_hz, 1.0)) is None
    assert "too noisy" in tester.doubt(figures_at(fc_hz, 2.0))


@pytest.mark.parametrize("fc_hz", [10.0, 40.0])
def test_guard_keeps_a_fail_that_stands_beyond_three_sigmas(fc_hz):
    assert tester.doubt(figures_at(fc_hz, 2.0)) is None
    assert tester.doubt(figures_at(fc_hz, 30.0)) is not None


def test_slower_than_20_khz_is_unreadable(tmp_path):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, sample_s=60e-6))
    assert status == tester.EXIT_UNREADABLE
    assert "20 kHz" in lines[0]


@pytest.mark.xfail(strict=True, reason="at 100 kHz and 200 uV the reconstruction's one sigma is 0.53%, and these "
                                       "three seeds read 0.72 to 0.79% low")
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noisy_capture(tmp_path, seed):
    status, _, predicted = tester.predict(trace(tmp_path, 20.0, sample_s=10e-6, noise_v=200e-6, seed=seed))
    assert status == tester.EXIT_PASS
    assert abs(error_pct(predicted, 20.0)) <= 0.5


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noisy_capture_within_its_sigma(tmp_path, seed):
    time, vout = tester_cases.capture(20.0, sample_s=10e-6, noise_v=200e-6, seed=seed)
    figures = tester.measure(time, vout)
    assert abs(error_pct(figures["fc_test_hz"] / tester.RATIO, 20.0)) <= 3.0 * figures["sigma_pct"]
    assert 0.3 <= figures["sigma_pct"] <= 0.8


@pytest.fixture(scope="module")
def at_the_limits():
    return tester_cases.spread(SEEDS)


def test_captures_at_the_limits_stay_within_their_sigma(at_the_limits):
    errors, sigmas = at_the_limits[:, 0], at_the_limits[:, 1]
    assert np.all(np.isfinite(errors)), "a capture at the specified limits was refused"
    assert np.all(np.abs(errors) <= 4.0 * sigmas)
    assert np.all(sigmas <= tester.SIGMA_LIMIT_PCT)
    assert math.sqrt(np.mean((errors / sigmas) ** 2)) <= 1.2


def test_nominal_shape_at_the_limits_is_not_biased(at_the_limits):
    errors = at_the_limits[:len(at_the_limits) // 2, 0]
    assert abs(np.mean(errors)) <= 3.0 * np.std(errors) / math.sqrt(len(errors))


@pytest.mark.xfail(strict=True, reason="the 10% prior on the time constants pulls an off-nominal shape back, and at "
                                       "the limits the figure reads 0.43% low on average (standard error 0.09%)")
def test_off_nominal_shape_at_the_limits_is_not_biased(at_the_limits):
    errors = at_the_limits[len(at_the_limits) // 2:, 0]
    assert abs(np.mean(errors)) <= 3.0 * np.std(errors) / math.sqrt(len(errors))


@pytest.mark.xfail(strict=True, reason="at 200 uV rms and 20 kHz the reconstruction's one sigma is 0.9 to 1.6%, "
                                       "near its Cramer-Rao bound with seven free time constants, so the rms error "
                                       "is about 1%")
def test_rms_error_at_the_limits_within_half_a_percent(at_the_limits):
    errors = at_the_limits[:, 0]
    assert math.sqrt(np.mean(errors ** 2)) <= 0.5


@pytest.mark.xfail(strict=True, reason="at 200 uV rms and 20 kHz the reconstruction's one sigma is 0.9 to 1.6%, so "
                                       "about two captures in three read more than 0.5% off")
def test_every_capture_at_the_limits_within_half_a_percent(at_the_limits):
    errors = np.abs(at_the_limits[:, 0])
    assert np.all(errors <= 0.5), f"{np.count_nonzero(errors > 0.5)} of {len(errors)} over 0.5%, worst {errors.max():.2f}%"


def test_a_good_part_at_the_limits_passes():
    for seed in SEEDS:
        time, vout = tester_cases.capture(20.0, seed=seed, **REALISTIC)
        predicted = tester.measure(time, vout)["fc_test_hz"] / tester.RATIO
        assert tester.PASS_LOW_HZ <= predicted <= tester.PASS_HIGH_HZ


# ------------------------------------------------------------------------------
# wrong shapes
# ------------------------------------------------------------------------------
def test_swapped_polarity_is_unreadable(tmp_path):
    status, lines, predicted = tester.predict(trace(tmp_path, 20.0, polarity=-1.0))
    assert status == tester.EXIT_UNREADABLE
    assert "inverted" in lines[0]
    assert predicted is None


def test_swapped_polarity_with_noise_is_unreadable(tmp_path):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, polarity=-1.0, **REALISTIC))
    assert status == tester.EXIT_UNREADABLE
    assert "inverted" in lines[0]


GAUSSIAN = [(fc_hz, 20e-3) for fc_hz in (8.0, 10.0, 12.0, 14.0, 17.0, 20.0, 24.0, 30.0, 40.0, 60.0)]
GAUSSIAN += [(fc_hz, 60e-3) for fc_hz in (8.0, 10.0, 12.0, 14.0)]


@pytest.mark.parametrize("fc_hz, capture_s", GAUSSIAN)
@pytest.mark.parametrize("polarity", [1.0, -1.0], ids=["upright", "inverted"])
def test_gaussian_mode_never_passes(fc_hz, polarity, capture_s):
    for options in (dict(sample_s=20e-6), REALISTIC):
        time, vout = tester_cases.capture(fc_hz, mode="gauss", polarity=polarity, capture_s=capture_s, **options)
        with pytest.raises(tester.Unreadable):
            tester.measure(time, vout)


def test_inverted_gaussian_mode_with_its_peak_on_20_hz(tmp_path):
    scale = tester_cases.gauss_scale_for(20.0)
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, mode="gauss", polarity=-1.0, scale_s=scale))
    assert status == tester.EXIT_UNREADABLE
    assert "not a Marr step response" in lines[0]


@pytest.mark.parametrize("capture_s", [4e-3, 6e-3, 8e-3])
def test_truncated_capture_is_unreadable(tmp_path, capture_s):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, capture_s=capture_s))
    assert status == tester.EXIT_UNREADABLE
    assert "short" in lines[0]


def test_capture_that_starts_late_is_unreadable(tmp_path):
    time, vout = tester_cases.capture(20.0)
    keep = time >= 8e-3
    path = tmp_path / "late.csv"
    tester_cases.write(path, time[keep], vout[keep], "starts 6 ms after the step")
    assert tester.predict(path)[0] == tester.EXIT_UNREADABLE


def test_very_noisy_capture_is_unreadable(tmp_path):
    status, lines, _ = tester.predict(trace(tmp_path, 20.0, sample_s=50e-6, noise_v=1e-3))
    assert status == tester.EXIT_UNREADABLE
    assert "noisy" in lines[0] or "no step" in lines[0]


# ------------------------------------------------------------------------------
# file format
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("comment", [True, False])
def test_header_with_or_without_comment_lines(tmp_path, comment):
    assert tester.predict(trace(tmp_path, 20.0, comment=comment))[0] == tester.EXIT_PASS


def test_no_header_and_other_separators(tmp_path):
    time, vout = tester_cases.capture(20.0)
    for separator in (",", ";", "\t", " "):
        path = tmp_path / "plain.csv"
        path.write_text("".join(f"{t:.8g}{separator}{v:.8g}\n" for t, v in zip(time, vout)))
        assert tester.predict(path)[0] == tester.EXIT_PASS


def test_byte_order_mark_and_quoted_fields(tmp_path):
    time, vout = tester_cases.capture(20.0)
    path = tmp_path / "quoted.csv"
    rows = "".join(f'"{t:.8g}","{v:.8g}"\r\n' for t, v in zip(time, vout))
    path.write_text('\ufeff"time_s","vout_v"\r\n' + rows, encoding="utf-8")
    assert tester.predict(path)[0] == tester.EXIT_PASS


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


@pytest.mark.parametrize("damage", ["letter", "three_columns", "nan", "backwards", "second_header"])
def test_garbled_lines_are_unreadable(tmp_path, damage):
    path = trace(tmp_path, 20.0)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "letter":
        lines[middle] = "0.0101,0.4O12"
    elif damage == "three_columns":
        lines[middle] += ",0.1"
    elif damage == "nan":
        lines[middle] = lines[middle].split(",")[0] + ",nan"
    elif damage == "backwards":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    else:
        lines[middle] = "time_s,vout_v"
    path.write_text("\n".join(lines) + "\n")
    assert tester.predict(path)[0] == tester.EXIT_UNREADABLE


@pytest.mark.parametrize("content", [b"", b"time_s,vout_v\n", b"\x00\xff\xfe garbage \x80" * 400,
                                     b"0,0.4\n" * 300])
def test_garbled_files_are_unreadable(tmp_path, content):
    path = tmp_path / "garbled.csv"
    path.write_bytes(content)
    assert tester.predict(path)[0] == tester.EXIT_UNREADABLE


def test_missing_file_is_unreadable(tmp_path):
    assert tester.predict(tmp_path / "absent.csv")[0] == tester.EXIT_UNREADABLE


def test_flat_trace_is_unreadable(tmp_path):
    path = tmp_path / "flat.csv"
    path.write_text("".join(f"{index * 1e-5:.8g},0.4\n" for index in range(2200)))
    assert tester.predict(path)[0] == tester.EXIT_UNREADABLE


def test_command_exit_status_and_help(tmp_path, capsys):
    assert tester.main([str(trace(tmp_path, 20.0))]) == tester.EXIT_PASS
    assert "PASS" in capsys.readouterr().out
    assert tester.main([str(trace(tmp_path, 40.0))]) == tester.EXIT_FAIL
    assert tester.main([str(trace(tmp_path, 20.0, polarity=-1.0))]) == tester.EXIT_UNREADABLE
    with pytest.raises(SystemExit):
        tester.main(["--help"])
    text = capsys.readouterr().out
    for fact in ("10 mV", "20 kHz", "200 uV", "12-bit", "1 mV"):
        assert fact in text


# ------------------------------------------------------------------------------
# committed captures and another base
# ------------------------------------------------------------------------------
def committed():
    folder = tester.COEFFICIENTS.parent.parent / "tests" / "cases"
    with open(folder / tester_cases.ANSWERS) as handle:
        return [(folder / row["file"], float(row["fc_hz"]), int(row["exit_status"])) for row in csv.DictReader(handle)]


COMMITTED_MISSES = {"tester_realistic_off_nominal": "reads 1.4% low, at 1.1 of its own sigma",
                    "tester_noisy": "reads 0.71% high, at 0.7 of its own sigma",
                    "tester_realistic_20p0": "reads 1.7% high, at 1.3 of its own sigma"}


def listed(row):
    path = row[0]
    if path.stem in COMMITTED_MISSES:
        return pytest.param(*row, marks=pytest.mark.xfail(strict=True, reason=COMMITTED_MISSES[path.stem]))
    return row


@pytest.mark.parametrize("path, fc_hz, status", [listed(row) for row in committed()],
                         ids=lambda value: getattr(value, "stem", None))
def test_committed_captures(path, fc_hz, status):
    found, _, predicted = tester.predict(path)
    assert found == status
    if status == tester.EXIT_PASS:
        assert abs(error_pct(predicted, fc_hz)) <= 0.5
    elif status == tester.EXIT_FAIL:
        assert abs(error_pct(predicted, fc_hz)) <= 2.0


def test_another_base(tmp_path, monkeypatch):
    coefficients = np.array([1, 4.4833, 6.1443, 7.6027, 4.1921, 2.6708, 0.5942, 0.226])
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps({"coefficients": coefficients.tolist(), "taus": fit.time_constants(coefficients).tolist(),
                                "fc_ideal_normalised": fit.centre_frequency(coefficients)}))
    monkeypatch.setattr(tester, "COEFFICIENTS", path)
    for fc_hz in (17.9, 20.0, 21.9):
        status, _, predicted = tester.predict(trace(tmp_path, fc_hz))
        assert status == tester.EXIT_PASS
        assert predicted == pytest.approx(fc_hz, rel=5e-4)
    assert tester.predict(trace(tmp_path, 20.0, polarity=-1.0))[0] == tester.EXIT_UNREADABLE
    assert tester.predict(trace(tmp_path, 20.0, mode="gauss"))[0] == tester.EXIT_UNREADABLE
    rows = tester_cases.spread(range(1000, 1005))
    assert np.all(np.abs(rows[:, 0]) <= 4.0 * rows[:, 1])


@pytest.mark.xfail(strict=True, reason="on this base too the reconstruction's rms error at the limits is near 0.7%")
def test_another_base_within_half_a_percent(tmp_path, monkeypatch):
    coefficients = np.array([1, 4.4833, 6.1443, 7.6027, 4.1921, 2.6708, 0.5942, 0.226])
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps({"coefficients": coefficients.tolist(), "taus": fit.time_constants(coefficients).tolist(),
                                "fc_ideal_normalised": fit.centre_frequency(coefficients)}))
    monkeypatch.setattr(tester, "COEFFICIENTS", path)
    errors = tester_cases.spread(range(1000, 1005))[:, 0]
    assert math.sqrt(np.mean(errors ** 2)) <= 0.5
