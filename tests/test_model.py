# ------------------------------------------------------------------------------
# test_model.py: state-space model, block fits and the model report
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from golif import bench_dr, bench_model, blocks, fit, model, model_report

COEFFICIENTS = json.loads((Path(fit.__file__).with_name("coefficients.json")).read_text())


def plain_filter(pole=2 * math.pi * 500.0, v_lin=math.inf, drive_v_lin=math.inf):
    """The committed base on 6.4 nS integrators, scaled to about 20 Hz, with an OTA pole near 500 Hz."""
    scale = COEFFICIENTS["fc_ideal_normalised"] / 20.0
    cells = [model.Cell(gm=6.4e-9, capacitance=6.4e-9 * tau * scale, pole=pole, v_lin=v_lin)
             for tau in COEFFICIENTS["taus"]]
    return model.Filter(cells, model.Drive(gm=0.4 * 6.4e-9, pole=pole, v_lin=drive_v_lin))


# ------------------------------------------------------------------------------
# linear model
# ------------------------------------------------------------------------------
def test_ideal_integrators_give_the_fits_own_centre_frequency():
    ideal = model.ideal(COEFFICIENTS["taus"])
    expected = fit.centre_frequency(np.array(COEFFICIENTS["coefficients"]))
    assert ideal.centre_frequency() == pytest.approx(expected, rel=1e-6)


def test_ideal_integrators_give_the_fits_own_errors():
    ideal = model.ideal(COEFFICIENTS["taus"])
    assert ideal.l2_error("marr") == pytest.approx(COEFFICIENTS["l2_marr_ideal_pct"], abs=0.1)
    assert ideal.l2_error("gauss") == pytest.approx(COEFFICIENTS["l2_gauss_ideal_pct"], abs=0.1)


def test_centre_frequency_scales_with_every_gm():
    base = plain_filter(pole=math.inf)
    faster = base.with_gains([1.1] * model.ORDER)
    assert faster.centre_frequency() == pytest.approx(1.1 * base.centre_frequency(), rel=1e-6)


def test_both_taps_keep_the_wavelets_sign():
    # the error is sign-aware, so a wrong tap sign would read near 200%
    base = plain_filter()
    assert base.l2_error("marr") < 20.0
    assert base.l2_error("gauss") < 20.0


def test_excess_pole_moves_the_peak():
    assert plain_filter().centre_frequency() != pytest.approx(plain_filter(pole=math.inf).centre_frequency(), rel=1e-3)


def test_large_signal_run_refuses_a_stiff_model():
    with pytest.raises(ValueError, match="stiff"):
        plain_filter(pole=math.inf, v_lin=0.06).thd("marr", 0.01)


def test_unknown_mode_is_refused():
    with pytest.raises(ValueError):
        plain_filter().response("mexican", [20.0])


# ------------------------------------------------------------------------------
# large signals
# ------------------------------------------------------------------------------
def test_a_lone_tanh_gives_one_percent_thd_where_its_series_says():
    # tanh x = x - x^3/3 + ...: HD3 of a sine of amplitude x is x^2/12, 1% at x = 0.346
    theta = 2.0 * math.pi * np.arange(4 * 256) / 256
    found = optimize_amplitude(lambda x: model.harmonic_distortion(np.tanh(x * np.sin(theta)), 4))
    assert found == pytest.approx(math.sqrt(0.12), rel=0.03)


def optimize_amplitude(thd):
    from scipy import optimize
    return optimize.brentq(lambda x: thd(x) - 1.0, 0.05, 1.0)


def test_filter_thd_is_the_input_stage_thd_shaped_by_the_filter():
    # only g_a is nonlinear, so each of its harmonics passes through H(k f)
    v_lin = 0.06
    amplitude = 0.3 * v_lin
    nonlinear = plain_filter(drive_v_lin=v_lin)
    frequency = nonlinear.peak("marr")[0]
    theta = 2.0 * math.pi * np.arange(256) / 256
    spectrum = np.fft.rfft(v_lin * np.tanh(amplitude * np.sin(theta) / v_lin))
    shaped = [abs(spectrum[order] * nonlinear.response("marr", order * frequency)[0]) for order in range(1, 10)]
    expected = 100.0 * math.sqrt(sum(value ** 2 for value in shaped[1:])) / shaped[0]
    assert nonlinear.thd("marr", amplitude, frequency) == pytest.approx(expected, rel=0.02)


def test_linear_filter_has_no_distortion():
    assert plain_filter().thd("marr", 0.02) < 1e-4


def test_largest_input_meets_the_limit():
    nonlinear = plain_filter(v_lin=0.06, drive_v_lin=0.06)
    amplitude = nonlinear.largest_input("marr")
    assert nonlinear.thd("marr", amplitude) == pytest.approx(1.0, abs=0.01)


def test_dynamic_range_of_the_budget():
    # 11 mV peak over 78 uV rms is the 40 dB of the budget
    assert model.dynamic_range_db(11e-3, 78e-6) == pytest.approx(40.0, abs=0.05)


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
def test_output_noise_of_one_white_source():
    base = plain_filter()
    cells = list(base.cells)
    cells[0] = model.Cell(**{**vars(cells[0]), "white": 1e-12})
    noisy = model.Filter(cells, base.drive)
    frequency = np.array([1.0, 20.0, 200.0])
    gain = np.abs(noisy.transfer("marr", frequency, noisy.noise_inputs("marr"))[:, 0]) ** 2
    assert noisy.output_noise("marr", frequency) == pytest.approx(1e-12 * gain, rel=1e-9)


def test_noise_fit_recovers_white_floor_and_corner():
    frequency = np.geomspace(0.1, 1e4, 51)
    density = np.sqrt(model.density(2e-11, 30.0, frequency))
    white, corner = blocks.fitted_noise(frequency, density)
    assert white == pytest.approx(2e-11, rel=1e-6)
    assert corner == pytest.approx(30.0, rel=1e-6)


def test_tanh_fit_recovers_the_limit_and_offset():
    voltage = np.linspace(-0.09, 0.09, 181)
    gm = 6.4e-9
    current = 1e-11 + gm * 0.063 * np.tanh((voltage - 0.002) / 0.063)
    v_lin, shift, offset_current, residual = blocks.fitted_tanh(voltage, current, gm)
    assert v_lin == pytest.approx(0.063, rel=1e-4)
    assert shift == pytest.approx(0.002, rel=1e-4)
    assert offset_current == pytest.approx(1e-11, rel=1e-3)
    assert residual < 1e-6


# ------------------------------------------------------------------------------
# block decks
# ------------------------------------------------------------------------------
def test_capacitor_block_drives_each_lead_from_its_own_node():
    lines = blocks.array_lines()
    leads = [line for line in lines if line.startswith("xr")]
    assert [line.split()[1] for line in leads] == [f"n{cell}" for cell in range(1, 8)]
    assert not any(" VSS " in line or line.endswith(" VSS") for line in lines)


def test_capacitor_block_refuses_a_netlist_without_markers():
    with pytest.raises(ValueError):
        blocks.array_lines("xr1 X1 CT1 VSS rppd w=0.5u l=100u\n")


def test_ota_guesses_name_only_nodes_of_the_ota_deck():
    for line in blocks.guesses().splitlines():
        assert "xdut" not in line and "xbuffer" not in line


def test_benches_refuse_to_run_outside_a_command_bench(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    for bench in (bench_model, bench_dr):
        with pytest.raises(RuntimeError):
            bench.main()


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def write_log(folder, corner, figures):
    place = folder / "spec" / "model" / corner
    place.mkdir(parents=True)
    (place / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_report_reads_every_figure(tmp_path):
    figures = {name: 1.0 for name in model_report.FIGURES}
    for corner in model_report.CORNERS:
        write_log(tmp_path, corner, figures)
    rows = model_report.corner_rows(tmp_path)
    assert len(rows) == len(model_report.CORNERS)


def test_report_fails_on_a_missing_figure(tmp_path):
    figures = {name: 1.0 for name in model_report.FIGURES}
    del figures["model_dr_db"]
    for corner in model_report.CORNERS:
        write_log(tmp_path, corner, figures)
    with pytest.raises(ValueError, match="model_dr_db"):
        model_report.corner_rows(tmp_path)


def test_report_fails_on_a_missing_corner(tmp_path):
    write_log(tmp_path, "typ", {name: 1.0 for name in model_report.FIGURES})
    with pytest.raises(ValueError):
        model_report.corner_rows(tmp_path)


def test_match_sigmas_read_every_cell(tmp_path):
    place = tmp_path / "spec"
    place.mkdir()
    lines = ["row,where,value,unit,netlist"]
    lines += [f'ota_gm{index}_sigma,"typ, sigma/mean of 30 samples",0.004,,schematic' for index in range(1, 8)]
    (place / "values.csv").write_text("\n".join(lines) + "\n")
    sigmas, count = model_report.match_sigmas(tmp_path)
    assert count == 30 and np.allclose(sigmas, 0.004)


def test_match_sigmas_fail_on_a_missing_cell(tmp_path):
    place = tmp_path / "spec"
    place.mkdir()
    lines = ["row,where,value,unit,netlist"]
    lines += [f'ota_gm{index}_sigma,"typ, sigma/mean of 30 samples",0.004,,schematic' for index in range(1, 7)]
    (place / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="ota_gm7_sigma"):
        model_report.match_sigmas(tmp_path)


def test_input_link_joins_the_integrators_inputs():
    base = plain_filter()
    cells = list(base.cells)
    cells[2] = model.Cell(**{**vars(cells[2]), "link": 1e-11})
    cells[0] = model.Cell(**{**vars(cells[0]), "link": 2e-11})
    matrix = model.Filter(cells, base.drive).conductances("marr")
    expected = np.zeros((7, 7))
    expected[1, 1] = expected[6, 6] = 1e-11
    expected[1, 6] = expected[6, 1] = -1e-11
    expected[6, 6] += 2e-11
    assert np.allclose(matrix, expected, rtol=0, atol=1e-20)
