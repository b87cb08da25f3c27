import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .fit import fit_sine

WINDOW_PERIODS = 3

# share of a period by which window times may part from their grid through rounding
SLACK = 1e-6


@dataclass(frozen=True)
class Windows:
    """Sine fits over windows of whole periods, each starting one period after the one before."""

    start: np.ndarray
    end: np.ndarray
    gain_db: np.ndarray
    phase_departure_deg: np.ndarray
    amplitude: np.ndarray


@dataclass(frozen=True)
class Settling:
    time: float
    gain_time: float
    phase_time: float
    gain_db: float
    phase_departure_deg: float
    amplitude: float


def sliding_windows(time, vin, voutp, voutn, freq: float, begin: float, end: float,
                    periods: int = WINDOW_PERIODS) -> Windows:
    """Differential gain, phase departure of outp from antiphase with outn, and differential amplitude
    in every window of PERIODS whole periods that starts a whole number of periods after BEGIN and
    ends by END."""
    time = np.asarray(time, dtype=float)
    vin, voutp, voutn = (np.asarray(values, dtype=float) for values in (vin, voutp, voutn))

    # checks
    if time.ndim != 1 or any(values.shape != time.shape for values in (vin, voutp, voutn)):
        raise MeasureError("time and every column must be 1-D arrays of equal length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must hold at least two samples and increase")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency must be positive, got {freq:g}")
    if not (math.isfinite(begin) and math.isfinite(end) and time[0] <= begin < end <= time[-1] + SLACK / freq):
        raise MeasureError(f"windows from {begin * 1e9:g} to {end * 1e9:g} ns do not lie within the record, "
                           f"{time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    count = math.floor((end - begin) * freq + SLACK) - periods + 1
    if count < 2:
        raise MeasureError(f"fewer than two windows of {periods} periods of {freq / 1e6:g} MHz fit between "
                           f"{begin * 1e9:g} and {end * 1e9:g} ns")

    starts = begin + np.arange(count) / freq
    ends = starts + periods / freq
    differential = voutp - voutn
    gains, departures, amplitudes = [], [], []
    for start, stop in zip(starts, ends):
        source = _window_fit(time, vin, freq, start, stop)
        if not source.amplitude > 0:
            raise MeasureError(f"no input tone in the window from {start * 1e9:g} ns")
        output = _window_fit(time, differential, freq, start, stop)
        positive = _window_fit(time, voutp, freq, start, stop)
        negative = _window_fit(time, voutn, freq, start, stop)

        # a silent output gives -inf, which lies outside any tolerance
        with np.errstate(divide="ignore"):
            gains.append(20 * np.log10(output.amplitude / source.amplitude))
        departures.append(_wrap_deg(math.degrees(positive.phase - negative.phase) - 180))
        amplitudes.append(output.amplitude)
    return Windows(starts, ends, np.array(gains), np.array(departures), np.array(amplitudes))


def settling(windows: Windows, edge: float, settled_span: float, gain_db: float,
             phase_deg: float | None = None) -> Settling:
    """Settled values, the means over the windows that lie wholly in the record's last SETTLED_SPAN,
    and the time from EDGE to the end of the last window whose gain lies more than GAIN_DB from its
    settled value, or whose phase departure lies more than PHASE_DEG from its own where that is given.
    A record whose settled windows still lie apart or drift is refused."""
    if not (gain_db > 0 and (phase_deg is None or phase_deg > 0)):
        raise MeasureError("tolerances must be positive")
    period = float(windows.start[1] - windows.start[0])
    first = windows.end[-1] - settled_span - SLACK * period
    settled = windows.start >= first
    if not np.any(settled):
        raise MeasureError(f"no whole window lies in the last {settled_span * 1e9:g} ns of the record")
    if not np.all(np.isfinite(windows.gain_db[settled])):
        raise MeasureError("the output has no tone in the last windows, so there is nothing to settle to")

    gain = float(np.mean(windows.gain_db[settled]))
    departure = float(_wrap_deg(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(
        windows.phase_departure_deg[settled])))))))
    amplitude = float(np.mean(windows.amplitude[settled]))

    # the last windows must agree within half a tolerance, or the record ends before the signal settles
    gain_off = np.abs(windows.gain_db - gain)
    phase_off = np.abs(_wrap_deg(windows.phase_departure_deg - departure))
    if np.max(gain_off[settled]) > gain_db / 2:
        raise MeasureError(f"the gain still moves by more than {gain_db / 2:g} dB in the last windows: "
                           f"the record is too short to settle")
    if phase_deg is not None and np.max(phase_off[settled]) > phase_deg / 2:
        raise MeasureError(f"the phase still moves by more than {phase_deg / 2:g} deg in the last windows: "
                           f"the record is too short to settle")

    # a slow tail can stay within half a tolerance over the settled span and still carry the settled
    # values off, so the settled windows' trend, carried over the whole span from the edge, must also
    # stay within half a tolerance, which bounds the settled values' error for any exponential tail
    # whose time constant is no longer than that span
    starts = windows.start[settled]
    if starts.size < 2:
        raise MeasureError(f"only one whole window lies in the last {settled_span * 1e9:g} ns of the record, "
                           f"too few to judge its drift")
    span = float(windows.end[-1]) - edge
    trends = [("gain", windows.gain_db[settled] - gain, gain_db, "dB")]
    if phase_deg is not None:
        trends.append(("phase", _wrap_deg(windows.phase_departure_deg[settled] - departure), phase_deg, "deg"))
    for label, values, tolerance, unit in trends:
        drift = abs(float(np.polyfit(starts - starts[0], values, 1)[0])) * span
        if drift > tolerance / 2:
            raise MeasureError(f"the {label} still drifts: the trend of the last {settled_span * 1e9:g} ns, carried "
                               f"over the {span * 1e9:.0f} ns from the edge, moves it by {drift:.3g} {unit}, more "
                               f"than half the {tolerance:g} {unit} tolerance: the record is too short to settle")

    gain_time = _last_out(windows, edge, gain_off > gain_db)
    phase_time = 0.0 if phase_deg is None else _last_out(windows, edge, phase_off > phase_deg)
    return Settling(max(gain_time, phase_time), gain_time, phase_time, gain, departure, amplitude)


def tone_amplitude(time, values, freq: float, start: float, periods: int) -> float:
    """Amplitude of the tone at FREQ over PERIODS whole periods from START."""
    return _periods_fit(time, values, freq, start, periods).amplitude


def tone_offset(time, values, freq: float, start: float, periods: int) -> float:
    """Mean of VALUES over PERIODS whole periods of FREQ from START, the tone fitted out."""
    return _periods_fit(time, values, freq, start, periods).offset


def excursion(time, values, begin: float, end: float) -> float:
    """Largest magnitude of VALUES from BEGIN to END."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be 1-D arrays of equal length")
    inside = (time >= begin) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"no sample between {begin * 1e9:g} and {end * 1e9:g} ns")
    return float(np.max(np.abs(values[inside])))


def _periods_fit(time, values, freq, start, periods):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be 1-D arrays of equal length")
    stop = start + periods / freq
    if not (time[0] <= start and stop <= time[-1] + SLACK / freq):
        raise MeasureError(f"{periods} periods from {start * 1e9:g} ns do not lie within the record")
    return _window_fit(time, values, freq, start, stop)


def _window_fit(time, values, freq, start, stop):
    # the window's ends are interpolated in, so that the fit covers exactly its whole periods
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return fit_sine(np.concatenate(([start], time[inside], [stop])),
                    np.concatenate(([ends[0]], values[inside], [ends[1]])), freq, start)


def _last_out(windows, edge, out):
    if not np.any(out):
        return 0.0
    return max(float(windows.end[np.flatnonzero(out)[-1]]) - edge, 0.0)


def _wrap_deg(angle):
    return (np.asarray(angle) + 180) % 360 - 180
