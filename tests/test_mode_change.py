# ------------------------------------------------------------------------------
# test_mode_change.py: settling, step and valid_o timing on known waveforms
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from golif import mode_change


def decay(amplitude, tau, change=0.1, end=1.0, level=0.4, step=1e-4):
    time = np.arange(0.0, end + step / 2, step)
    vout = np.full_like(time, level)
    after = time >= change
    vout[after] += amplitude * np.exp(-(time[after] - change) / tau)
    return time, vout


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------
def test_settle_time_of_an_exponential():
    time, vout = decay(10e-3, 20e-3)
    assert mode_change.settle_time(time, vout, 0.1) == pytest.approx(20e-3 * math.log(10.0), rel=2e-3)


def test_settle_time_is_the_same_below_the_level():
    time, vout = decay(-10e-3, 40e-3)
    assert mode_change.settle_time(time, vout, 0.1) == pytest.approx(40e-3 * math.log(10.0), rel=2e-3)


def test_settle_time_counts_from_the_change():
    time, vout = decay(10e-3, 20e-3, change=0.3)
    assert mode_change.settle_time(time, vout, 0.25) == pytest.approx(0.05 + 20e-3 * math.log(10.0), rel=2e-3)


def test_output_inside_the_band_settles_at_once():
    time, vout = decay(0.5e-3, 20e-3)
    assert mode_change.settle_time(time, vout, 0.1) == 0.0


def test_output_still_moving_at_the_end_fails():
    time, vout = decay(20e-3, 1.0)
    with pytest.raises(ValueError):
        mode_change.settle_time(time, vout, 0.1)


def test_output_outside_the_band_at_the_end_fails():
    time, vout = decay(10e-3, 20e-3)
    vout[time > 0.85] += 2e-3 * np.sin(2 * np.pi * 40 * time[time > 0.85])
    with pytest.raises(ValueError):
        mode_change.settle_time(time, vout, 0.1)


def test_settle_time_needs_a_long_record():
    time, vout = decay(10e-3, 20e-3)
    with pytest.raises(ValueError):
        mode_change.settle_time(time, vout, 0.7)


def test_garbled_trace_fails():
    time, vout = decay(10e-3, 20e-3)
    vout[500] = np.nan
    with pytest.raises(ValueError):
        mode_change.settle_time(time, vout, 0.1)


# ------------------------------------------------------------------------------
# step
# ------------------------------------------------------------------------------
def test_step_takes_the_larger_side():
    time = np.linspace(0.0, 1.0, 1001)
    dip = -3e-3 * np.exp(-((time - 0.3) / 0.02) ** 2)
    rise = 2e-3 * np.exp(-((time - 0.5) / 0.02) ** 2)
    assert mode_change.step(time, 0.4 + dip + rise, 0.2, 1.0) == pytest.approx(3e-3, rel=1e-3)
    assert mode_change.step(time, 0.4 - dip - rise, 0.2, 1.0) == pytest.approx(3e-3, rel=1e-3)


def test_step_ignores_what_came_before_the_change():
    time = np.linspace(0.0, 1.0, 1001)
    vout = 0.4 + 5e-3 * np.exp(-((time - 0.1) / 0.01) ** 2) + 1e-3 * np.exp(-((time - 0.5) / 0.02) ** 2)
    assert mode_change.step(time, vout, 0.3, 1.0) == pytest.approx(1e-3, rel=1e-3)


# ------------------------------------------------------------------------------
# valid_o
# ------------------------------------------------------------------------------
def logic(edges, end=1.0, high=1.2, step=1e-4):
    """A logic line that starts low and toggles at each time in `edges`, with 1 us edges."""
    time = np.arange(0.0, end + step / 2, step)
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        level = high if index % 2 == 0 else 0.0
        points += [(edge, high - level), (edge + 1e-6, level)]
    points.append((end, points[-1][1]))
    return time, np.interp(time, *zip(*points))


def test_valid_delay_after_a_fall_and_a_rise():
    time, valid = logic([0.05, 0.1002, 0.6])
    assert mode_change.valid_delay(time, valid, 0.1, 0.9, 0.6) == pytest.approx(0.5, abs=1e-4)


def test_valid_that_never_fell_gives_zero():
    time, valid = logic([0.05])
    assert mode_change.valid_delay(time, valid, 0.1, 0.9, 0.6) == 0.0


def test_valid_that_never_rose_fails():
    time, valid = logic([0.05, 0.1002])
    with pytest.raises(ValueError):
        mode_change.valid_delay(time, valid, 0.1, 0.9, 0.6)


def test_worst_margin_in_both_orders():
    settle = {"gauss_to_marr": 0.06, "marr_to_gauss": 0.07}
    assert mode_change.worst_margin({"gauss_to_marr": 0.40, "marr_to_gauss": 0.30}, settle) == ("marr_to_gauss", pytest.approx(0.23))
    assert mode_change.worst_margin({"gauss_to_marr": 0.30, "marr_to_gauss": 0.40}, settle) == ("gauss_to_marr", pytest.approx(0.24))


def test_worst_margin_needs_the_same_changes():
    with pytest.raises(ValueError):
        mode_change.worst_margin({"gauss_to_marr": 0.4}, {"marr_to_gauss": 0.07})


# ------------------------------------------------------------------------------
# decks and files
# ------------------------------------------------------------------------------
def test_fixture_drivers_are_replaced_and_resistors_kept():
    text = mode_change.fixture({name: f"* {name} replaced" for name in mode_change.DRIVERS})
    for name in mode_change.DRIVERS:
        assert f"* {name} replaced" in text
    assert "{sel_g}*v(vdd)" not in text
    assert "rselg  sel_g_drive sel_g 1k" in text


def test_fixture_without_a_driver_fails(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    original = (mode_change.ROOT / "bench" / "filter_fixture.spice").read_text()
    (tmp_path / "bench" / "filter_fixture.spice").write_text(original.replace("bselm", "* bselm"))
    monkeypatch.setattr(mode_change, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        mode_change.fixture({name: "" for name in mode_change.DRIVERS})


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(ValueError):
        mode_change.settle_figures(tmp_path)
