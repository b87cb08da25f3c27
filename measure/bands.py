import cmath
import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .loop import AcSweep
from .sweep import TRIM_CODES, best_code

BANDS_MHZ = (315, 433, 868, 915)
RESET_CODE = 8

# wrdata prints ten digits, so a point of the sweep's grid reads back within a few parts in 1e10
SAME_FREQ = 1e-9


@dataclass(frozen=True)
class BandPoint:
    gain_db: float
    imbalance_db: float
    phase_departure_deg: float


@dataclass(frozen=True)
class BandFigures:
    reset: BandPoint
    best_code: int
    trimmed: BandPoint


def band_point(sweeps: Sequence[AcSweep], freq: float) -> BandPoint:
    """Gain over v(in), imbalance and signed phase departure at exactly FREQ, from the first sweep holding it."""
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"band frequency must be positive, got {freq:g}")
    for sweep in sweeps:
        hits = np.flatnonzero(np.abs(sweep.freq - freq) <= SAME_FREQ * freq)
        if hits.size:
            index = hits[0]
            try:
                return response_point(*(sweep.column(name)[index] for name in ("v(in)", "v(outp)", "v(outn)")))
            except MeasureError as error:
                raise MeasureError(f"{sweep.source}: {error} at {freq / 1e6:g} MHz") from None
    sources = ", ".join(sweep.source for sweep in sweeps) or "no sweep"
    raise MeasureError(f"{freq / 1e6:g} MHz is not a point of {sources}")


def response_point(vin: complex, outp: complex, outn: complex) -> BandPoint:
    values = complex(vin), complex(outp), complex(outn)
    if not all(cmath.isfinite(value) for value in values):
        raise MeasureError("a response is not a finite number")
    if any(value == 0 for value in values):
        raise MeasureError("v(in), v(outp) or v(outn) is zero")
    vin, outp, outn = values
    return BandPoint(
        gain_db=20 * math.log10(abs((outp - outn) / vin)),
        imbalance_db=20 * math.log10(abs(outp)) - 20 * math.log10(abs(outn)),
        phase_departure_deg=math.degrees(cmath.phase(-outp / outn)),
    )


def band_figures(sweeps: Mapping[int, Sequence[AcSweep]], freq: float) -> BandFigures:
    """Figures at code 8 and at the code of smallest |imbalance| at FREQ, SWEEPS holding each code's sweeps."""
    missing = [str(code) for code in TRIM_CODES if code not in sweeps]
    if missing:
        raise MeasureError(f"no sweep for trim code {', '.join(missing)}")
    points = {code: band_point(sweeps[code], freq) for code in TRIM_CODES}
    code, _ = best_code({code: point.imbalance_db for code, point in points.items()})
    return BandFigures(points[RESET_CODE], code, points[code])


def band_lines(prefix: str, mhz: int, figures: BandFigures) -> list[tuple[str, float | int]]:
    """Named figures of one band, signed departures beside the magnitudes that rows judge."""
    reset, trimmed = figures.reset, figures.trimmed
    return [
        (f"{prefix}band_gain_{mhz}_db", reset.gain_db),
        (f"{prefix}band_imbalance_code8_{mhz}_db", reset.imbalance_db),
        (f"{prefix}band_phase_departure_code8_{mhz}_deg", reset.phase_departure_deg),
        (f"{prefix}band_phase_error_code8_{mhz}_deg", abs(reset.phase_departure_deg)),
        (f"{prefix}band_best_code_{mhz}", figures.best_code),
        (f"{prefix}band_gain_trimmed_{mhz}_db", trimmed.gain_db),
        (f"{prefix}band_imbalance_signed_trimmed_{mhz}_db", trimmed.imbalance_db),
        (f"{prefix}band_imbalance_trimmed_{mhz}_db", abs(trimmed.imbalance_db)),
        (f"{prefix}band_phase_departure_trimmed_{mhz}_deg", trimmed.phase_departure_deg),
        (f"{prefix}band_phase_error_trimmed_{mhz}_deg", abs(trimmed.phase_departure_deg)),
    ]
