from .errors import MeasureError
from .fit import BalunFigures, Sine, balun_figures, fit_sine, gain_db, imbalance_db, phase_departure_deg
from .sweep import Compression, best_code, input_p1db
from .waveform import Waveform, check_stop, parse_waveform, read_waveform

__all__ = [
    "BalunFigures",
    "Compression",
    "MeasureError",
    "Sine",
    "Waveform",
    "balun_figures",
    "best_code",
    "check_stop",
    "fit_sine",
    "gain_db",
    "imbalance_db",
    "input_p1db",
    "parse_waveform",
    "phase_departure_deg",
    "read_waveform",
]
