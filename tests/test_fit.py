# ------------------------------------------------------------------------------
# test_fit.py: the wavelet base, the integrator model and the committed fit
# ------------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from golif import fit, fit_check, wavelet

COMMITTED_PATH = fit.__file__.replace("fit.py", "coefficients.json")
COMMITTED = json.loads(open(COMMITTED_PATH).read())
PUBLISHED = np.array([1, 4.4833, 6.1443, 7.6027, 4.1921, 2.6708, 0.5942, 0.226])
PUBLISHED_RSS = 4.92
IDEAL = fit.Corner(excess_phase_deg=1e-4, ga_excess_phase_deg=1e-4, gain_db=300.0, ga_gain_db=300.0,
                   link_ps=0.0, gm_ns=6.5, test_phase_deg=1e-4)


def committed_parameters():
    return np.array([value for pole in COMMITTED["poles"][:3] for value in pole] + [COMMITTED["poles"][3][0]])


# ------------------------------------------------------------------------------
# committed fit
# ------------------------------------------------------------------------------
def test_committed_file_is_what_its_poles_give():
    # The base leaves the Gaussian error at slow_cold on its cap, where the cost
    # has a kink, so another machine's rounding moves the cost by about 1e-6.
    # The tolerance is the fit check's own.
    again = fit.report(committed_parameters())
    for key in ("l2_marr_pct", "l2_gauss_pct", "sensitivity_rss", "fc_normalised", "cost"):
        assert abs(again[key] - COMMITTED[key]) <= 1e-6 * max(1.0, abs(COMMITTED[key]))
    assert again["coefficients"] == pytest.approx(COMMITTED["coefficients"], rel=1e-12)


def test_committed_fit_meets_its_targets():
    assert COMMITTED["l2_marr_pct"] <= fit.MARR_CAP_PCT + 0.05
    assert COMMITTED["l2_gauss_pct"] < 10.0
    assert COMMITTED["jump_at_step"] < 0.1
    _, published = fit.errors_ideal(PUBLISHED)
    assert COMMITTED["l2_marr_pct"] < published["marr"][0]


@pytest.mark.xfail(strict=True, reason="listed miss: the committed base's RSS of the modelled "
                   "filter's S_j is 5.61, above the published base's 4.92; the lower-RSS lever of "
                   "the OTA redesign was not reached, and the gm matching alone met fc_spread")
def test_committed_fit_has_lower_rss_than_the_published_base():
    assert COMMITTED["sensitivity_rss"] < PUBLISHED_RSS


def test_committed_base_is_stable_with_its_test_mode_poles():
    coefficients = np.array(COMMITTED["coefficients"])
    for corner in fit.CORNERS.values():
        model, fc, _ = fit.circuit(fit.time_constants(coefficients), corner, test=True)
        assert np.all(model.expansion("marr")[0].real < 0)


# ------------------------------------------------------------------------------
# ideal base
# ------------------------------------------------------------------------------
def test_time_constants_round_trip():
    taus = fit.time_constants(PUBLISHED)
    assert taus[0] == pytest.approx(4.4833)
    assert taus[1] == pytest.approx(6.1443 / 4.4833)
    assert fit.coefficients_from_taus(taus) == pytest.approx(PUBLISHED)


def test_centre_frequency_agrees_with_a_numeric_peak():
    numeric = wavelet.peak_frequency(wavelet.numerator("marr", PUBLISHED), wavelet.denominator(PUBLISHED), 0.01, 10.0)
    assert fit.centre_frequency(PUBLISHED) == pytest.approx(numeric, rel=1e-7)


def test_sensitivities_add_up_to_one():
    # every gm raised together scales f_c by the same factor
    assert np.sum(fit.sensitivities(PUBLISHED)) == pytest.approx(1.0, abs=1e-4)
    assert np.sum(fit.sensitivities(np.array(COMMITTED["coefficients"]))) == pytest.approx(1.0, abs=1e-4)


def test_one_sensitivity_by_hand():
    taus = fit.time_constants(PUBLISHED)
    raised = taus.copy()
    raised[3] /= 1.001
    change = math.log(fit.centre_frequency(fit.coefficients_from_taus(raised)) / fit.centre_frequency(PUBLISHED))
    assert fit.sensitivities(PUBLISHED)[3] == pytest.approx(change / math.log(1.001), rel=0.01)


def test_poles_give_a_stable_normalised_denominator():
    coefficients = fit.coefficients_from_poles(committed_parameters())
    assert coefficients[0] == 1.0
    assert np.all(coefficients > 0)
    assert np.all(np.roots(wavelet.denominator(coefficients)).real < 0)


# ------------------------------------------------------------------------------
# integrator model
# ------------------------------------------------------------------------------
def test_model_with_ideal_integrators_is_the_base():
    model, fc, _ = fit.circuit(fit.time_constants(PUBLISHED), IDEAL)
    assert fc == pytest.approx(fit.centre_frequency(PUBLISHED), rel=1e-5)
    time = np.linspace(0.0, fit.WINDOW, fit.POINTS)
    for mode in wavelet.MODES:
        ideal = wavelet.impulse(wavelet.numerator(mode, PUBLISHED), wavelet.denominator(PUBLISHED), time)
        # IDEAL keeps 1e-4 degrees of excess phase, which moves the response by about 1e-5 of its peak
        assert model.impulse(mode, time) == pytest.approx(ideal, abs=5e-5 * np.abs(ideal).max())


def test_model_sensitivities_match_the_ideal_ones():
    model, fc, _ = fit.circuit(fit.time_constants(PUBLISHED), IDEAL)
    assert fit.circuit_sensitivities(model, fc) == pytest.approx(fit.sensitivities(PUBLISHED), abs=2e-3)


def test_pole_ratio_from_phase():
    assert fit.Corner(45.0, 45.0, 60.0, 60.0, 0.0, 6.5, 45.0).pole_ratio() == pytest.approx(1.0)
    corner = fit.Corner(2.0, 4.0, 60.0, 60.0, 0.0, 6.5, 8.0)
    assert corner.pole_ratio() == pytest.approx(1.0 / math.tan(math.radians(2.0)))
    assert corner.pole_ratio(test=True) == pytest.approx(1.0 / math.tan(math.radians(8.0)))
    assert corner.ga_pole_scale() == pytest.approx(math.tan(math.radians(2.0)) / math.tan(math.radians(4.0)))


def test_excess_phase_raises_the_centre_frequency():
    # the lag steepens the loop, which lifts the peak; a sign slip in the pole would lower it
    corner = fit.Corner(2.0, 4.0, 300.0, 300.0, 0.0, 6.5, 6.0)
    _, fc, _ = fit.circuit(fit.time_constants(PUBLISHED), corner)
    assert fc > 1.005 * fit.centre_frequency(PUBLISHED)


def test_loss_and_input_links_on_the_matrix():
    taus = fit.time_constants(PUBLISHED)
    corner = fit.Corner(2.0, 4.0, 40.0, 40.0, 6.5, 6.5, 6.0)
    matrix = fit.Filter(taus, 10.0, corner).matrix()
    loss, link = 0.01, 1e-3
    assert corner.link() == pytest.approx(link)
    # X7 holds its own loss and the seven links of the INN gates
    assert matrix[6, 6] == pytest.approx(-(loss + 7 * link) / taus[6])
    # X3 holds its loss and one link to X7 through integrator 4's INP
    assert matrix[2, 2] == pytest.approx(-(loss + link) / taus[2])
    assert matrix[2, 6] == pytest.approx(link / taus[2])
    assert matrix[6, 2] == pytest.approx(link / taus[6])


def test_shape_distance_finds_the_delay():
    time = np.linspace(0.0, 20.0, 2000)
    response = wavelet.psi("marr", time - 8.0)
    assert fit.shape_distance(response, np.roll(response, 50)) < 1.0
    # the inverted wavelet lines up with one of its side lobes and still reads far
    assert fit.shape_distance(response, -response) > 50.0


def test_search_is_repeatable():
    first = fit.search(generations=1, polish=10)
    second = fit.search(generations=1, polish=10)
    assert np.array_equal(first, second)


# ------------------------------------------------------------------------------
# fit check
# ------------------------------------------------------------------------------
def test_fit_check_accepts_the_committed_file_against_itself():
    assert fit_check.main(COMMITTED_PATH, COMMITTED_PATH) == 0


def test_fit_check_refuses_a_garbled_or_missing_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"poles": [[1, 2]], "cost": ')
    assert fit_check.main(COMMITTED_PATH, str(garbled)) == 1
    assert fit_check.main(str(tmp_path / "missing.json"), COMMITTED_PATH) == 1


def test_fit_check_refuses_a_better_fresh_fit(tmp_path):
    better = dict(COMMITTED, cost=COMMITTED["cost"] - 1.0)
    path = tmp_path / "better.json"
    path.write_text(json.dumps(better))
    assert fit_check.main(COMMITTED_PATH, str(path)) == 1


# ------------------------------------------------------------------------------
# test-mode ratio over the corners
# ------------------------------------------------------------------------------
def test_ratio_of_ideal_integrators_is_the_gm_ratio():
    taus = fit.time_constants(PUBLISHED)
    corner = fit.Corner(1e-4, 1e-4, 300.0, 300.0, 0.0, 6.5, 1e-4, test_gm_ratio=15.0, test_bias_ratio=0.98)
    assert fit.test_ratio(taus, corner) == pytest.approx(15.0 * 0.98, rel=1e-4)


def test_ratio_follows_a_lag_that_differs_between_modes():
    taus = fit.time_constants(PUBLISHED)
    equal = fit.Corner(2.0, 2.0, 300.0, 300.0, 0.0, 6.5, 2.0)
    unequal = fit.Corner(2.0, 2.0, 300.0, 300.0, 0.0, 6.5, 4.0)
    assert fit.test_ratio(taus, equal) == pytest.approx(16.0, rel=2e-3)
    assert abs(fit.test_ratio(taus, unequal) / 16.0 - 1.0) > 0.01


def test_ratio_spread_takes_the_worst_side_in_either_order():
    assert fit.ratio_spread({"typ": 16.0, "slow_cold": 15.2, "fast_hot": 16.4}) == pytest.approx(5.0)
    assert fit.ratio_spread({"typ": 16.0, "slow_cold": 16.4, "fast_hot": 15.2}) == pytest.approx(5.0)
    with pytest.raises(KeyError):
        fit.ratio_spread({"slow_cold": 16.0})
