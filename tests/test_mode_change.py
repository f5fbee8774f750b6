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


# ------------------------------------------------------------------------------
# change bench
# ------------------------------------------------------------------------------
RTL_TEXT = """module golif_ctrl #(
    parameter int    SETTLE_MS    = 400,
    parameter int CLOCK_MAX_HZ = 40_000
) ();
"""


def test_rtl_parameters_are_read_from_the_source():
    assert mode_change.rtl_parameter("SETTLE_MS", RTL_TEXT) == 400
    assert mode_change.rtl_parameter("CLOCK_MAX_HZ", RTL_TEXT) == 40000


def test_rtl_parameter_stated_twice_or_never_fails():
    with pytest.raises(ValueError):
        mode_change.rtl_parameter("SETTLE_MS", RTL_TEXT + RTL_TEXT)
    with pytest.raises(ValueError):
        mode_change.rtl_parameter("GAP_CYCLES", RTL_TEXT)


def test_timeline_waits_for_valid_after_each_request():
    requests, end = mode_change.timeline(400)
    assert requests["gauss_to_marr"] == pytest.approx(0.15)
    assert requests["marr_to_gauss"] == pytest.approx(0.65)
    assert end == pytest.approx(1.15)


def test_timeline_ends_where_the_deck_does():
    for settle_ms in (40, 400, 600):
        requests, end = mode_change.timeline(settle_ms)
        assert float(f"{end:g}") == end
        assert float(f"{requests['marr_to_gauss']:.9g}") == requests["marr_to_gauss"]


def test_beat_repeats_with_its_own_period():
    lines = mode_change.beat_source(2.5).splitlines()
    assert lines[0].startswith("vecg vin_source vcm_ref") and lines[-1] == "+ )"
    points = np.array([[float(word) for word in line.split()[1:]] for line in lines[1:-1]])
    time, values = points[:, 0], points[:, 1]
    assert time[-1] == pytest.approx(2.5)
    assert np.interp(0.4, time, values) == pytest.approx(np.max(values), rel=1e-3)
    shifted = np.interp(time[time <= 1.5] + 1.0, time, values)
    assert np.max(np.abs(shifted - values[time <= 1.5])) < 1e-3 * np.max(values)


def test_logic_drivers_hold_the_fixture_until_the_handoff():
    drivers = mode_change.logic_drivers()
    assert set(drivers) == set(mode_change.DRIVERS)
    assert drivers["bselg"] == "bselg sel_g_drive 0 v = time < 0.002 ? {sel_g}*v(vdd) : v(sel_g_logic)"
    assert "v(tm_logic)" in drivers["btm"]


def test_held_drivers_are_constant_sources_at_vdd():
    drivers = mode_change.held_drivers()
    assert drivers["bselm"] == "vselm sel_m_drive 0 {sel_m*vdd}"
    text = mode_change.fixture(drivers)
    assert "bselg" not in text and "rselg  sel_g_drive sel_g 1k" in text


def test_request_edges_survive_formatting():
    lines = mode_change.logic_lines({"gauss_to_marr": 0.15, "marr_to_gauss": 0.65})
    mode = next(line for line in lines if line.startswith("vmode"))
    times = [float(word) for word in mode[mode.index("(") + 1:-1].split()[::2]]
    assert np.all(np.diff(times) > 0)


def held_pair(amplitude, tau, change=0.15, end=0.65, step=1e-4):
    time = np.arange(0.0, end + step / 2, step)
    held = 0.4 + 2e-3 * np.sin(2 * np.pi * 3 * time)
    vout = held.copy()
    after = time >= change
    vout[after] += amplitude * np.exp(-(time[after] - change) / tau)
    return time, vout, held


def test_settle_against_a_held_run_with_a_signal():
    time, vout, held = held_pair(10e-3, 20e-3)
    settle = mode_change.settle_against(time, vout, held, 0.15, 0.65)
    assert settle == pytest.approx(20e-3 * math.log(10.0), rel=2e-3)


def test_settle_against_a_held_run_that_is_never_left():
    time, vout, held = held_pair(0.5e-3, 20e-3)
    assert mode_change.settle_against(time, vout, held, 0.15, 0.65) == 0.0


def test_settling_late_in_the_window_fails():
    time, vout, held = held_pair(10e-3, 0.2)
    with pytest.raises(ValueError):
        mode_change.settle_against(time, vout, held, 0.15, 0.65)


def test_largest_difference_after_the_change():
    time, vout, held = held_pair(-7e-3, 20e-3)
    assert mode_change.largest_difference(time, vout, held, 0.15, 0.65) == pytest.approx(7e-3, rel=1e-3)
    assert mode_change.largest_difference(time, vout, held, 0.0, 0.149) == 0.0


def test_gap_between_the_select_edges():
    time = np.array([0.0, 0.1, 0.1500, 0.1501, 0.15015, 0.1505, 0.2])
    falling = np.array([1.2, 1.2, 1.2, 0.0, 0.0, 0.0, 0.0])
    rising = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2])
    assert mode_change.select_gap(time, falling, rising, 0.12, 0.2, 0.6) == pytest.approx(150e-6)


def test_selects_that_never_swap_fail():
    time = np.linspace(0.0, 0.2, 21)
    with pytest.raises(ValueError):
        mode_change.select_gap(time, np.full_like(time, 1.2), np.zeros_like(time), 0.12, 0.2, 0.6)


def write_change_run(folder, start_offset=0.0, late=0.0):
    """Waveform files of a change run and its two held runs, as the decks write them."""
    requests, end = mode_change.timeline(400)
    first, second = requests["gauss_to_marr"], requests["marr_to_gauss"]
    time = np.arange(0.0, end + 5e-5, 1e-4)
    gauss = 0.4 + 1e-3 * np.sin(2 * np.pi * 5 * time)
    marr = 0.4 + 2e-3 * np.cos(2 * np.pi * 7 * time)
    vout = np.where(time < first + 6e-4, gauss + start_offset, np.where(time < second + 6e-4, marr, gauss))
    for change, tau in ((first, 20e-3 + late), (second, 25e-3)):
        after = time >= change + 6e-4
        vout[after] += 8e-3 * np.exp(-(time[after] - change - 6e-4) / tau)

    def line(edges):
        return np.interp(time, *zip(*[(0.0, 0.0)] + [(t, level) for t, level in edges] + [(end, edges[-1][1])]))

    sel_g = line([(0.0, 1.2), (first + 6e-4, 1.2), (first + 6.01e-4, 0.0), (second + 7e-4, 0.0), (second + 7.01e-4, 1.2)])
    sel_m = line([(first + 7e-4, 0.0), (first + 7.01e-4, 1.2), (second + 6e-4, 1.2), (second + 6.01e-4, 0.0)])
    valid = line([(first + 0.4007, 0.0), (first + 0.4008, 1.2), (second + 6e-4, 1.2), (second + 6.01e-4, 0.0),
                  (second + 0.4007, 0.0), (second + 0.4008, 1.2)])
    zero = np.zeros_like(time)
    columns = [time, vout, time, sel_g, time, sel_m, time, zero, time, valid]
    np.savetxt(folder / "change.txt", np.column_stack(columns))
    keep = time <= second + 1e-9
    np.savetxt(folder / "held_marr.txt", np.column_stack([time[keep], marr[keep]]))
    np.savetxt(folder / "held_gauss.txt", np.column_stack([time, gauss]))
    return requests, end


def test_change_figures_of_a_known_run(tmp_path):
    requests, end = write_change_run(tmp_path)
    figures = mode_change.change_figures(tmp_path, requests, end)
    assert figures["start_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gauss_to_marr_settle_ms"] == pytest.approx(0.6 + 20 * math.log(8.0), rel=5e-3)
    assert figures["marr_to_gauss_settle_ms"] == pytest.approx(0.6 + 25 * math.log(8.0), rel=5e-3)
    assert figures["gauss_to_marr_step_mv"] == pytest.approx(8.0, rel=1e-3)
    assert figures["gauss_to_marr_valid_ms"] == pytest.approx(400.75, abs=0.1)
    assert figures["gauss_to_marr_gap_us"] == pytest.approx(100.0, abs=1.0)
    assert figures["margin_ms"] == pytest.approx(400.75 - 0.6 - 25 * math.log(8.0), rel=1e-3)


def test_change_run_that_starts_off_the_held_run_fails(tmp_path):
    requests, end = write_change_run(tmp_path, start_offset=0.8e-3)
    with pytest.raises(ValueError):
        mode_change.change_figures(tmp_path, requests, end)


def test_change_that_settles_after_valid_gives_a_negative_margin(tmp_path):
    requests, end = write_change_run(tmp_path, late=0.187)
    figures = mode_change.change_figures(tmp_path, requests, end)
    assert figures["gauss_to_marr_margin_ms"] < 0
    assert figures["margin_ms"] == figures["gauss_to_marr_margin_ms"]


def test_missing_held_run_fails(tmp_path):
    requests, end = write_change_run(tmp_path)
    (tmp_path / "held_marr.txt").unlink()
    with pytest.raises(ValueError):
        mode_change.change_figures(tmp_path, requests, end)
