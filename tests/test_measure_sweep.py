import math

import numpy as np
import pytest

from measure import MeasureError, best_code, input_p1db


# trim pick
@pytest.mark.parametrize(
    "imbalances, code",
    [
        ([0.15 * (code - 4.3) for code in range(16)], 4),
        ([-0.12 * (code - 10.4) for code in range(16)], 10),
        ([0.15 * (code - 4.3) for code in reversed(range(16))], 11),
        ([-0.12 * (code - 10.4) for code in reversed(range(16))], 5),
    ],
)
def test_best_code_on_a_slope(imbalances, code):
    assert best_code(imbalances) == (code, pytest.approx(abs(imbalances[code])))


def test_best_code_low_and_negative():
    imbalances = [0.5, 0.4, -0.03, 0.3] + [0.2] * 5 + [0.05] + [0.9] * 6
    assert best_code(imbalances) == (2, pytest.approx(0.03))


def test_best_code_high_and_positive():
    imbalances = [1.0, -0.04] + [-0.6] * 11 + [0.02, 0.7, 0.8]
    assert best_code(imbalances) == (13, pytest.approx(0.02))


def test_tie_takes_lower_code():
    imbalances = [0.5] * 16
    imbalances[11] = -0.1
    imbalances[5] = 0.1
    assert best_code(imbalances) == (5, pytest.approx(0.1))
    assert best_code({code: -value for code, value in enumerate(imbalances)})[0] == 5


def test_mapping_in_any_order():
    imbalances = {code: 0.1 * (code - 12.2) for code in reversed(range(16))}
    assert best_code(imbalances) == (12, pytest.approx(0.02))


def test_missing_code_fails():
    imbalances = {code: 0.1 * code for code in range(16) if code != 7}
    with pytest.raises(MeasureError, match="no imbalance for trim code 7"):
        best_code(imbalances)


def test_short_list_fails():
    with pytest.raises(MeasureError, match="trim code 15"):
        best_code([0.1] * 15)


def test_unknown_code_fails():
    with pytest.raises(MeasureError, match="unknown trim code 16"):
        best_code([0.1] * 17)


def test_nan_imbalance_fails():
    imbalances = [0.1] * 16
    imbalances[3] = math.nan
    with pytest.raises(MeasureError, match="trim code 3"):
        best_code(imbalances)


# compression
def soft_limit(amplitudes_mv, knee_mv=150.0, small_gain_db=6.0):
    amplitudes = np.asarray(amplitudes_mv, dtype=float)
    return small_gain_db - 10 * np.log10(1 + (amplitudes / knee_mv) ** 2)


def soft_limit_p1db(smallest_mv, knee_mv=150.0):
    return knee_mv * math.sqrt((1 + (smallest_mv / knee_mv) ** 2) * 10**0.1 - 1)


def test_linear_law_is_exact():
    amplitudes = np.array([5.0, 20.0, 40.0, 80.0, 160.0])
    gains = 6.0 - 0.5 * 20 * np.log10(amplitudes / 5.0) / 6.0206
    expected = 5.0 * 10 ** (1.0 * 6.0206 / 0.5 / 20)
    compression = input_p1db(amplitudes, gains)
    assert compression.in_p1db_mv == pytest.approx(expected, rel=1e-9)
    assert compression.gain_small_db == pytest.approx(6.0)


def test_soft_limit_within_2_percent():
    amplitudes = [10, 25, 50, 65, 80, 95, 110]
    compression = input_p1db(amplitudes, soft_limit(amplitudes))
    assert compression.in_p1db_mv == pytest.approx(soft_limit_p1db(10), rel=0.02)
    assert compression.gain_small_db == pytest.approx(soft_limit(10), abs=1e-12)


def test_order_of_points_does_not_matter():
    amplitudes = np.array([80, 10, 110, 50, 25, 95, 65])
    sorted_result = input_p1db(np.sort(amplitudes), soft_limit(np.sort(amplitudes)))
    assert input_p1db(amplitudes, soft_limit(amplitudes)) == sorted_result


def test_first_crossing_is_taken():
    amplitudes = [10, 20, 30, 40, 50]
    gains = [6.0, 5.5, 4.5, 6.5, 3.0]
    assert input_p1db(amplitudes, gains).in_p1db_mv == pytest.approx(10 ** ((20 * math.log10(20) + 20 * math.log10(30)) / 40))


def test_no_fall_fails():
    with pytest.raises(MeasureError, match="gain did not fall 1 dB up to 50 mV"):
        input_p1db([10, 25, 50], soft_limit([10, 25, 50]))


@pytest.mark.parametrize(
    "amplitudes, gains, message",
    [
        ([10, 20], [6.0, 4.0], "at least 3"),
        ([10, 20, 20], [6.0, 5.5, 4.0], "same input amplitude"),
        ([0, 20, 40], [6.0, 5.5, 4.0], "positive"),
        ([10, 20, 40], [6.0, math.nan, 4.0], "finite"),
        ([10, 20, 40], [6.0, 5.5], "equal length"),
    ],
)
def test_bad_sweep_fails(amplitudes, gains, message):
    with pytest.raises(MeasureError, match=message):
        input_p1db(amplitudes, gains)
