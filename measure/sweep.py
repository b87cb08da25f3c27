import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

TRIM_CODES = range(16)
MIN_AMPLITUDES = 3


@dataclass(frozen=True)
class Compression:
    in_p1db_mv: float
    gain_small_db: float


def best_code(imbalances) -> tuple[int, float]:
    """Return the trim code of smallest |imbalance| (lower code on a tie) and that |imbalance|.

    imbalances maps each code 0..15 to its imbalance in dB, or lists them in code order.
    """
    if not isinstance(imbalances, Mapping):
        imbalances = dict(enumerate(imbalances))

    missing = [code for code in TRIM_CODES if code not in imbalances]
    if missing:
        raise MeasureError(f"no imbalance for trim code {', '.join(map(str, missing))}")
    unknown = sorted(set(imbalances) - set(TRIM_CODES))
    if unknown:
        raise MeasureError(f"unknown trim code {', '.join(map(str, unknown))}")
    for code in TRIM_CODES:
        if not math.isfinite(imbalances[code]):
            raise MeasureError(f"imbalance at trim code {code} is not a finite number")

    code = min(TRIM_CODES, key=lambda code: (abs(imbalances[code]), code))
    return code, abs(imbalances[code])


def input_p1db(amplitudes_mv, gains_db) -> Compression:
    """Input amplitude at which the gain has fallen 1 dB below the gain at the smallest amplitude."""
    amplitudes = np.asarray(amplitudes_mv, dtype=float)
    gains = np.asarray(gains_db, dtype=float)

    # checks
    if amplitudes.ndim != 1 or amplitudes.shape != gains.shape:
        raise MeasureError("amplitudes and gains must be 1-D arrays of equal length")
    if amplitudes.size < MIN_AMPLITUDES:
        raise MeasureError(f"{amplitudes.size} input amplitudes, at least {MIN_AMPLITUDES} needed")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise MeasureError("an amplitude or gain is not a finite number")
    if np.any(amplitudes <= 0):
        raise MeasureError("input amplitudes must be positive")

    order = np.argsort(amplitudes, kind="stable")
    amplitudes, gains = amplitudes[order], gains[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("two points have the same input amplitude")

    # first crossing of -1 dB
    drop = gains - gains[0]
    below = np.flatnonzero(drop <= -1.0)
    if not below.size:
        raise MeasureError(f"gain did not fall 1 dB up to {amplitudes[-1]:.4g} mV")
    upper = below[0]
    lower = upper - 1

    levels = 20 * np.log10(amplitudes)
    fraction = (-1.0 - drop[lower]) / (drop[upper] - drop[lower])
    level = levels[lower] + fraction * (levels[upper] - levels[lower])
    return Compression(float(10 ** (level / 20)), float(gains[0]))
