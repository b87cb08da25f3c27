import math

import numpy as np
import pytest

from measure import MeasureError, balun_figures, fit_sine, gain_db, imbalance_db, phase_departure_deg

F433 = 433e6
START = 10e-9


def irregular_time(begin, end, mean_step, seed=7):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(2 * (end - begin) / mean_step))
    time = begin + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def cosine(time, amplitude, phase_deg, offset=0.0, freq=F433):
    return amplitude * np.cos(2 * np.pi * freq * time + math.radians(phase_deg)) + offset


@pytest.fixture
def time():
    return irregular_time(8e-9, START + 9.4 / F433, 1 / F433 / 100)


# sine fit
@pytest.mark.parametrize("phase_deg", [-150.0, -90.0, 0.0, 40.0, 179.0])
def test_fit_recovers_amplitude_phase_offset(time, phase_deg):
    sine = fit_sine(time, cosine(time, 0.3, phase_deg, 0.1), F433, START)
    assert sine.amplitude == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(sine.phase) == pytest.approx(phase_deg, abs=0.05)
    assert sine.offset == pytest.approx(0.1, abs=1e-4)


def test_sine_wave_has_phase_minus_90(time):
    sine = fit_sine(time, np.sin(2 * np.pi * F433 * time), F433, START)
    assert math.degrees(sine.phase) == pytest.approx(-90.0, abs=0.05)


def test_harmonics_are_rejected(time):
    values = cosine(time, 0.2, 30.0) + cosine(time, 0.05, 10.0, freq=2 * F433) + cosine(time, 0.03, 0.0, freq=3 * F433)
    sine = fit_sine(time, values, F433, START)
    assert sine.amplitude == pytest.approx(0.2, rel=2e-3)
    assert math.degrees(sine.phase) == pytest.approx(30.0, abs=0.1)


def test_exactly_three_periods_is_enough():
    time = np.linspace(0.0, 3 / F433, 1001)
    assert fit_sine(time, cosine(time, 1.0, 0.0), F433, 0.0).amplitude == pytest.approx(1.0, rel=1e-3)


def test_too_few_periods_fails():
    time = np.linspace(0.0, 2.99 / F433, 1001)
    with pytest.raises(MeasureError, match="only 2 whole periods of 433 MHz"):
        fit_sine(time, cosine(time, 1.0, 0.0), F433, 0.0)


def test_fit_ignores_what_lies_before_start(time):
    # a different sine before START, as a start-up would leave
    values = np.where(time < START, cosine(time, 0.6, 75.0, 0.4), cosine(time, 0.3, 40.0, 0.1))
    sine = fit_sine(time, values, F433, START)
    assert sine.amplitude == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(sine.phase) == pytest.approx(40.0, abs=0.05)
    assert sine.offset == pytest.approx(0.1, abs=1e-4)


def test_start_before_first_sample_fails(time):
    with pytest.raises(MeasureError, match="before the first sample"):
        fit_sine(time, cosine(time, 1.0, 0.0), F433, 1e-9)


def test_nan_fails(time):
    values = cosine(time, 1.0, 0.0)
    values[len(values) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit_sine(time, values, F433, START)


def test_unequal_lengths_fail(time):
    with pytest.raises(MeasureError, match="equal length"):
        fit_sine(time, cosine(time, 1.0, 0.0)[:-1], F433, START)


def test_coarse_resampling_is_refused(time):
    with pytest.raises(MeasureError, match="64 points per period"):
        fit_sine(time, cosine(time, 1.0, 0.0), F433, START, points_per_period=32)


# balun figures
def balun(time, positive=1.10, negative=0.95, negative_phase_deg=183.0):
    vin = cosine(time, 0.05, 20.0, 0.002)
    voutp = cosine(time, positive * 0.05, 20.0, 0.9)
    voutn = cosine(time, negative * 0.05, 20.0 + negative_phase_deg, 0.903)
    return vin, voutp, voutn


def test_known_pair(time):
    vin, voutp, voutn = balun(time)
    figures = balun_figures(time, vin, voutp, voutn, F433, START)
    expected_gain = 20 * math.log10(abs(1.10 - 0.95 * np.exp(1j * math.radians(183.0))))
    assert figures.gain_db == pytest.approx(expected_gain, abs=0.01)
    assert figures.imbalance_db == pytest.approx(20 * math.log10(1.10 / 0.95), abs=0.01)
    assert figures.phase_error_deg == pytest.approx(3.0, abs=0.05)
    assert figures.phase_departure_deg == pytest.approx(-3.0, abs=0.05)
    assert figures.in_amplitude == pytest.approx(0.05, rel=2e-3)


def test_exchanged_outputs(time):
    vin, voutp, voutn = balun(time)
    straight = balun_figures(time, vin, voutp, voutn, F433, START)
    exchanged = balun_figures(time, vin, voutn, voutp, F433, START)
    assert exchanged.imbalance_db == pytest.approx(-straight.imbalance_db, abs=1e-9)
    assert exchanged.phase_error_deg == pytest.approx(straight.phase_error_deg, abs=1e-9)
    assert exchanged.phase_departure_deg == pytest.approx(-straight.phase_departure_deg, abs=1e-9)
    assert exchanged.gain_db == pytest.approx(straight.gain_db, abs=1e-9)


@pytest.mark.parametrize(
    "negative_phase_deg, departure_deg",
    [(180.0, 0.0), (177.5, 2.5), (-177.5, -2.5), (0.0, -180.0), (90.0, 90.0)],
)
def test_phase_departure_wraps(time, negative_phase_deg, departure_deg):
    figures = balun_figures(time, *balun(time, 1.0, 0.9, negative_phase_deg), F433, START)
    assert (figures.phase_departure_deg - departure_deg + 180) % 360 - 180 == pytest.approx(0.0, abs=0.05)
    assert 0.0 <= figures.phase_error_deg <= 180.0
    assert figures.phase_error_deg == pytest.approx(abs(departure_deg), abs=0.05)


def test_gain_of_ideal_balun_is_6_db(time):
    vin, voutp, voutn = balun(time, 1.0, 1.0, 180.0)
    assert gain_db(time, vin, voutp, voutn, F433, START) == pytest.approx(20 * math.log10(2.0), abs=0.005)


def test_gain_fits_the_difference(time):
    vin, voutp, _ = balun(time)
    assert gain_db(time, vin, voutp, np.full_like(time, 0.9), F433, START) == pytest.approx(
        20 * math.log10(1.10), abs=0.005
    )


def test_imbalance_alone(time):
    _, voutp, voutn = balun(time, 1.0, 2.0, 180.0)
    assert imbalance_db(time, voutp, voutn, F433, START) == pytest.approx(-20 * math.log10(2.0), abs=0.005)


@pytest.mark.parametrize("negative_phase_deg, departure_deg", [(182.5, -2.5), (177.5, 2.5), (185.0, -5.0)])
def test_phase_departure_alone(time, negative_phase_deg, departure_deg):
    _, voutp, voutn = balun(time, 1.0, 0.8, negative_phase_deg)
    assert phase_departure_deg(time, voutp, voutn, F433, START) == pytest.approx(departure_deg, abs=0.02)
    assert phase_departure_deg(time, voutn, voutp, F433, START) == pytest.approx(-departure_deg, abs=0.02)


def test_phase_departure_of_flat_output_fails(time):
    _, voutp, _ = balun(time)
    with pytest.raises(MeasureError, match="outn has no component"):
        phase_departure_deg(time, voutp, np.full_like(time, 0.9), F433, START)


def test_flat_input_fails(time):
    _, voutp, voutn = balun(time)
    with pytest.raises(MeasureError, match="in has no component at 433 MHz"):
        balun_figures(time, np.full_like(time, 0.9), voutp, voutn, F433, START)


def test_flat_output_fails(time):
    vin, voutp, _ = balun(time)
    with pytest.raises(MeasureError, match="outn has no component"):
        imbalance_db(time, voutp, np.zeros_like(time), F433, START)
