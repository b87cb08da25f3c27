import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

MIN_PERIODS = 3
MIN_POINTS_PER_PERIOD = 64

# a fitted amplitude below this share of the signal level is taken as no signal
NO_SIGNAL = 1e-9


@dataclass(frozen=True)
class Sine:
    amplitude: float
    phase: float
    offset: float


@dataclass(frozen=True)
class BalunFigures:
    gain_db: float
    imbalance_db: float
    phase_error_deg: float
    phase_departure_deg: float
    in_amplitude: float


def fit_sine(time, values, freq: float, start: float, points_per_period: int = 256) -> Sine:
    """Fit values = amplitude cos(2 pi freq t + phase) + offset over whole periods from start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # checks
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform contains a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency must be positive, got {freq:g}")
    if points_per_period < MIN_POINTS_PER_PERIOD:
        raise MeasureError(f"at least {MIN_POINTS_PER_PERIOD} points per period are needed")
    if not math.isfinite(start) or start < time[0]:
        raise MeasureError(f"fit start {start * 1e9:g} ns lies before the first sample at {time[0] * 1e9:g} ns")

    # the small slack keeps a record that ends exactly on a period from losing it to rounding
    periods = math.floor((time[-1] - start) * freq + 1e-9)
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"only {max(periods, 0)} whole periods of {freq / 1e6:g} MHz between {start * 1e9:g} ns "
            f"and the last sample at {time[-1] * 1e9:g} ns, at least {MIN_PERIODS} needed"
        )

    # uniform resampling
    count = periods * points_per_period
    grid = start + np.arange(count) / (freq * points_per_period)
    samples = np.interp(grid, time, values)

    # least squares
    angle = 2 * np.pi * freq * grid
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones(count)))
    (a, b, c), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return Sine(float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(c))


def gain_db(time, vin, voutp, voutn, freq: float, start: float) -> float:
    source = _fit(time, vin, freq, start, "in")
    differential = _fit(time, _difference(voutp, voutn), freq, start, "outp - outn")
    return _ratio_db(differential, source)


def imbalance_db(time, voutp, voutn, freq: float, start: float) -> float:
    positive = _fit(time, voutp, freq, start, "outp")
    negative = _fit(time, voutn, freq, start, "outn")
    return _ratio_db(positive, negative)


def phase_departure_deg(time, voutp, voutn, freq: float, start: float) -> float:
    """Signed departure of the phase of outp over outn from 180 degrees, within +/-180."""
    positive = _fit(time, voutp, freq, start, "outp")
    negative = _fit(time, voutn, freq, start, "outn")
    return _departure_deg(positive, negative)


def balun_figures(time, vin, voutp, voutn, freq: float, start: float) -> BalunFigures:
    source = _fit(time, vin, freq, start, "in")
    positive = _fit(time, voutp, freq, start, "outp")
    negative = _fit(time, voutn, freq, start, "outn")
    differential = _fit(time, _difference(voutp, voutn), freq, start, "outp - outn")
    departure = _departure_deg(positive, negative)
    return BalunFigures(
        gain_db=_ratio_db(differential, source),
        imbalance_db=_ratio_db(positive, negative),
        phase_error_deg=abs(departure),
        phase_departure_deg=departure,
        in_amplitude=source.amplitude,
    )


def _fit(time, values, freq, start, label) -> Sine:
    sine = fit_sine(time, values, freq, start)
    if not sine.amplitude > NO_SIGNAL * (abs(sine.offset) + sine.amplitude):
        raise MeasureError(f"{label} has no component at {freq / 1e6:g} MHz")
    return sine


def _difference(voutp, voutn) -> np.ndarray:
    voutp = np.asarray(voutp, dtype=float)
    voutn = np.asarray(voutn, dtype=float)
    if voutp.shape != voutn.shape:
        raise MeasureError("outp and outn must have equal length")
    return voutp - voutn


def _ratio_db(numerator: Sine, denominator: Sine) -> float:
    return 20 * math.log10(numerator.amplitude / denominator.amplitude)


def _departure_deg(positive: Sine, negative: Sine) -> float:
    departure = positive.phase - negative.phase - math.pi
    return math.degrees((departure + math.pi) % (2 * math.pi) - math.pi)
