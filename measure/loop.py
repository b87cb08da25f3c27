import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .waveform import column_index, parse_table, read_text

MIN_POINTS = 3

# a loop whose low-frequency phase is further than this from 0 is not negative feedback
MAX_LOW_PHASE_DEG = 90.0


@dataclass(frozen=True)
class AcSweep:
    source: str
    names: tuple[str, ...]
    freq: np.ndarray
    data: np.ndarray

    def column(self, name: str) -> np.ndarray:
        return self.data[:, column_index(self.names, name, self.source)]


@dataclass(frozen=True)
class LoopMargin:
    ugf_hz: float
    phase_margin_deg: float
    low_gain: float


def read_ac(path) -> AcSweep:
    return parse_ac(read_text(path), str(path))


def parse_ac(text: str, source: str = "ac sweep") -> AcSweep:
    """Read ngspice wrdata output of complex vectors (wr_singlescale, wr_vecnames set).

    Each vector takes two columns under its name twice, real part then imaginary part.
    """
    table = parse_table(text, source, scale="frequency", min_rows=MIN_POINTS, paired=True)
    names = table.names[1::2]
    freq = table.scale
    if freq[0] <= 0:
        raise MeasureError(f"{source}: first frequency must be positive")
    data = table.data[:, 1::2] + 1j * table.data[:, 2::2]
    return AcSweep(source, names, freq, data)


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current) -> np.ndarray:
    """Loop gain from a Tian probe driven by a unit voltage and then a unit current.

    The probe's 0 V source runs from node x (positive terminal) to the broken input and its
    current source injects into x. v_ is the voltage of x and i_ the current from x through
    the voltage source, in the voltage-injection run and then in the current-injection run.
    """
    arrays = [np.asarray(values, dtype=complex) for values in (v_voltage, i_voltage, v_current, i_current)]
    if any(values.ndim != 1 or values.shape != arrays[0].shape for values in arrays):
        raise MeasureError("the four probe responses must be 1-D arrays of equal length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("a probe response contains a NaN or infinite value")
    v1, i1, v2, i2 = arrays

    # T = -1 / (1 - 1/d), written as d / (1 - d)
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = d / (1 - d)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the probe responses give an infinite loop gain")
    return gain


def sweep_loop_gain(voltage: AcSweep, current: AcSweep, node: str, probe: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and loop gain from the two injection sweeps, NODE and PROBE naming their columns."""
    if voltage.freq.shape != current.freq.shape or not np.allclose(voltage.freq, current.freq, rtol=1e-6, atol=0):
        raise MeasureError(f"{voltage.source} and {current.source} are not on the same frequencies")
    gain = tian_loop_gain(voltage.column(node), voltage.column(probe), current.column(node), current.column(probe))
    return voltage.freq, gain


def loop_margin(freq, gain) -> LoopMargin:
    """Unity-gain frequency and phase margin at the first fall of |T| through 1."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)

    # checks
    if freq.ndim != 1 or freq.shape != gain.shape:
        raise MeasureError("frequency and loop gain must be 1-D arrays of equal length")
    if freq.size < MIN_POINTS:
        raise MeasureError(f"{freq.size} frequencies, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("frequency or loop gain contains a NaN or infinite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")

    magnitude = np.abs(gain)
    if not np.any(magnitude >= 1):
        raise MeasureError(f"|T| never reaches 1 between {freq[0]:.4g} Hz and {freq[-1]:.4g} Hz (largest {magnitude.max():.4g})")
    low_phase = math.degrees(np.angle(gain[0]))
    if abs(low_phase) >= MAX_LOW_PHASE_DEG:
        raise MeasureError(
            f"loop gain has a phase of {low_phase:.1f} deg at {freq[0]:.4g} Hz, so it is not a negative-feedback "
            "loop (or the probe is reversed)"
        )

    # first crossing from above
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not falls.size:
        raise MeasureError(f"|T| never falls below 1 up to {freq[-1]:.4g} Hz")
    lower = falls[0]
    upper = lower + 1

    # log frequency, log magnitude, phase unwrapped from the lowest frequency
    levels = np.log(magnitude[lower : upper + 1])
    fraction = levels[0] / (levels[0] - levels[1])
    decades = np.log10(freq[lower : upper + 1])
    ugf = 10 ** (decades[0] + fraction * (decades[1] - decades[0]))
    phase = np.degrees(np.unwrap(np.angle(gain[: upper + 1])))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return LoopMargin(float(ugf), float(180 + crossing_phase), float(magnitude[0]))


def smallest_margin(margins) -> tuple[str, float]:
    """Name and value of the smallest phase margin, the first listed on a tie."""
    if not isinstance(margins, Mapping):
        raise MeasureError("phase margins must be given by loop name")
    if not margins:
        raise MeasureError("no phase margins")
    for name, value in margins.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"phase margin of {name} is not a finite number")
    name = min(margins, key=margins.get)
    return name, float(margins[name])
