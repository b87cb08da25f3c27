import math
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .waveform import read_text

NAME = re.compile(r"[a-z_][a-z0-9_]*")
LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def tail_currents(tail_code8: float, dac: list[float]) -> list[float]:
    """Trimmed load tail current at each code: its code 8 current in the core plus the DAC's change."""
    if len(dac) != 16:
        raise MeasureError(f"{len(dac)} DAC currents, 16 needed")
    if not all(math.isfinite(value) for value in [tail_code8, *dac]):
        raise MeasureError("a tail or DAC current is not a finite number")
    if any(later <= earlier for earlier, later in zip(dac, dac[1:])):
        raise MeasureError("the DAC currents do not rise with the code")
    currents = [tail_code8 + value - dac[8] for value in dac]
    if currents[0] <= 0:
        raise MeasureError(f"code 0 leaves a tail current of {currents[0] * 1e6:g} uA")
    return currents


def parameter_list(parameters: dict[str, float]) -> str:
    """Parameter overrides for an instance of balun_model, one '.name(value)' a line."""
    if not parameters:
        raise MeasureError("no model parameters")
    lines = []
    for name, value in parameters.items():
        if not NAME.fullmatch(name):
            raise MeasureError(f"'{name}' is not a parameter name")
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not a finite number")
        lines.append(f"    .{name}({value:.12g})")
    return ",\n".join(lines) + "\n"


def read_parameters(path) -> dict[str, float]:
    """The 'name = value' lines that the model bench writes beside its parameter list."""
    source = str(path)
    parameters = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{source}:{number}: '{line.strip()}' is not 'name = value'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}:{number}: {match.group(1)} is not a finite number")
        if match.group(1) in parameters:
            raise MeasureError(f"{source}:{number}: {match.group(1)} is given twice")
        parameters[match.group(1)] = value
    if not parameters:
        raise MeasureError(f"{source}: no parameters")
    return parameters


def tone_amplitudes(time, values, freqs, start: float) -> list[float]:
    """Amplitudes of the tones at FREQS in values, by least squares over the record from START."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform contains a NaN or infinite value")
    if not freqs or any(not (math.isfinite(freq) and freq > 0) for freq in freqs):
        raise MeasureError("tone frequencies must be positive")
    if len(set(freqs)) != len(freqs):
        raise MeasureError("a tone frequency is given twice")

    # the window must hold a whole period of the closest pair of tones, or they cannot be told apart
    spacing = min(abs(a - b) for a in freqs for b in freqs if a != b) if len(freqs) > 1 else min(freqs)
    window = time >= start
    if not window.any() or (time[-1] - start) * spacing < 1 - 1e-9:
        raise MeasureError(f"the record from {start * 1e9:g} ns is shorter than one period of "
                           f"{spacing / 1e6:g} MHz, the closest tone spacing")

    angles = [2 * np.pi * freq * time[window] for freq in freqs]
    basis = np.column_stack([np.ones(int(window.sum()))] + [f(angle) for angle in angles for f in (np.cos, np.sin)])
    solution, *_ = np.linalg.lstsq(basis, values[window], rcond=None)
    return [float(np.hypot(solution[1 + 2 * index], solution[2 + 2 * index])) for index in range(len(freqs))]


@dataclass(frozen=True)
class Intercept:
    iip3: float
    fundamental_slope: float
    im3_slope: float


def input_ip3(amplitudes, fundamentals, products, slope_tolerance=0.1) -> Intercept:
    """Input amplitude at which the lines fitted to the fundamental and to the third-order products
    (in dB against the input in dB) cross. Both slopes must lie near 1 and 3."""
    points = list(zip(amplitudes, fundamentals, products))
    if len(points) < 2:
        raise MeasureError(f"{len(points)} input levels, at least 2 needed")
    if any(not (math.isfinite(value) and value > 0) for point in points for value in point):
        raise MeasureError("every amplitude must be a positive number")
    if len({point[0] for point in points}) != len(points):
        raise MeasureError("an input level is given twice")

    level = 20 * np.log10([point[0] for point in points])
    fundamental = np.polyfit(level, 20 * np.log10([point[1] for point in points]), 1)
    product = np.polyfit(level, 20 * np.log10([point[2] for point in points]), 1)
    if abs(fundamental[0] - 1) > slope_tolerance or abs(product[0] - 3) > slope_tolerance:
        raise MeasureError(f"slopes {fundamental[0]:.3f} and {product[0]:.3f} are not near 1 and 3; "
                           f"take lower input levels")
    crossing = (fundamental[1] - product[1]) / (product[0] - fundamental[0])
    return Intercept(float(10 ** (crossing / 20)), float(fundamental[0]), float(product[0]))


@dataclass(frozen=True)
class Search:
    best_code: int
    imbalance_db: float
    readings: tuple[tuple[int, float], ...]


def trim_search(read, first=8) -> Search:
    """Walk the code from FIRST towards zero imbalance, one code a step, until the reading changes
    sign or the code reaches an end, and keep the better of the last two codes read (the lower on a tie).

    READ(code) writes the code and returns the imbalance in dB. A lower code raises outp, so a
    positive imbalance moves the code up.
    """
    if first not in range(16):
        raise MeasureError(f"first code {first} is not a 4-bit code")
    readings = [(first, _reading(read, first))]
    step = 1 if readings[0][1] > 0 else -1
    while readings[-1][1] != 0:
        code = readings[-1][0] + step
        if code not in range(16):
            break
        readings.append((code, _reading(read, code)))
        if (readings[-1][1] > 0) != (readings[-2][1] > 0):
            break
    code, imbalance = min(readings[-2:], key=lambda reading: (abs(reading[1]), reading[0]))
    return Search(code, imbalance, tuple(readings))


def _reading(read, code):
    value = read(code)
    if not (isinstance(value, float) and math.isfinite(value)):
        raise MeasureError(f"code {code}: the imbalance reading {value!r} is not a finite number")
    return value
