# ------------------------------------------------------------------------------
# test_fit.py: the wavelet base and its committed coefficients
# ------------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from golif import fit, wavelet

COMMITTED = json.loads(open(fit.__file__.replace("fit.py", "coefficients.json")).read())
PUBLISHED = np.array([1, 4.4833, 6.1443, 7.6027, 4.1921, 2.6708, 0.5942, 0.226])


def committed_parameters():
    return np.array([value for pole in COMMITTED["poles"][:3] for value in pole] + [COMMITTED["poles"][3][0]])


def test_committed_file_is_what_its_poles_give():
    again = fit.report(committed_parameters())
    for key in ("l2_marr_pct", "l2_gauss_pct", "sensitivity_rss", "fc_normalised"):
        assert again[key] == pytest.approx(COMMITTED[key], rel=1e-9)
    assert again["coefficients"] == pytest.approx(COMMITTED["coefficients"], rel=1e-12)


def test_committed_fit_beats_the_published_base():
    _, published = fit.errors(PUBLISHED)
    assert max(COMMITTED["l2_marr_pct"], COMMITTED["l2_gauss_pct"]) < published["marr"][0]
    assert COMMITTED["l2_marr_pct"] < 15.0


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


def test_search_is_repeatable():
    first = fit.search(generations=2, polish=40)
    second = fit.search(generations=2, polish=40)
    assert np.array_equal(first, second)
