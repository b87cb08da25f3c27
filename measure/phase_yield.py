import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasureError
from .sweep import TRIM_CODES, best_code

PHASE_LIMIT_DEG = 4.0
IMBALANCE_LIMIT_DB = 0.2

# figure prefix, the deck's label and the report's name for each mode
MODES = {"lp_": "lp1", "": "lp0"}
MODE_NAMES = {"lp_": "power saving", "": "normal mode"}

POINT = re.compile(r"^\s*(imbalance|phase)_([\w-]+?)_code(\d+)_(db|deg)\s*=\s*(\S+)\s*$", re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE | re.IGNORECASE)


@dataclass(frozen=True)
class Trimmed:
    best_code: int
    imbalance_db: float
    phase_deg: float

    @property
    def within(self) -> int:
        return int(abs(self.phase_deg) <= PHASE_LIMIT_DEG)


def read_points(log: str) -> dict[str, dict[int, tuple[float, float]]]:
    """The imbalance and phase that a sweep deck echoed at each code, by the label between the name and the code.

    A deck echoes lines such as 'imbalance_lp1_code5_db = 0.12' and 'phase_lp1_code5_deg = -2.3'.
    """
    imbalances, phases = {}, {}
    for kind, label, code, _unit, text in POINT.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{kind} of {label} at code {code} is not a number: {text!r}")
        target = imbalances if kind == "imbalance" else phases
        key = (label, int(code))
        if key in target:
            raise MeasureError(f"{kind} of {label} at code {code} is given twice")
        target[key] = value

    labels = sorted({label for label, _code in imbalances} | {label for label, _code in phases})
    if not labels:
        raise MeasureError("the deck echoed no imbalance or phase")
    points = {}
    for label in labels:
        missing = [f"{kind} at code {code}" for code in TRIM_CODES
                   for kind, target in (("imbalance", imbalances), ("phase", phases)) if (label, code) not in target]
        if missing:
            raise MeasureError(f"{label}: no {', '.join(missing)}")
        unknown = sorted({code for name, code in (*imbalances, *phases) if name == label} - set(TRIM_CODES))
        if unknown:
            raise MeasureError(f"{label}: unknown trim code {', '.join(map(str, unknown))}")
        points[label] = {code: (imbalances[label, code], phases[label, code]) for code in TRIM_CODES}
    return points


def trimmed(points: dict[int, tuple[float, float]]) -> Trimmed:
    """The best code by the trim bench's rule, with the signed imbalance and phase error there."""
    code, _magnitude = best_code({code: imbalance for code, (imbalance, _phase) in points.items()})
    imbalance, phase = points[code]
    if not math.isfinite(phase):
        raise MeasureError(f"phase error at trim code {code} is not a finite number")
    return Trimmed(code, imbalance, phase)


def at_code(points: dict[int, tuple[float, float]], code: int) -> tuple[float, float]:
    if code not in points:
        raise MeasureError(f"no figures at trim code {code}")
    imbalance, phase = points[code]
    if not (math.isfinite(imbalance) and math.isfinite(phase)):
        raise MeasureError(f"a figure at trim code {code} is not a finite number")
    return imbalance, phase


# distributions over mismatch samples
@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    worst: float

    def line(self, name: str, unit: str) -> str:
        return f"{name:28s} mean {self.mean:+8.3f}  sigma {self.sigma:6.3f}  worst {self.worst:+8.3f} {unit}"


def spread(values) -> Spread:
    """Mean, sample standard deviation and the value of largest magnitude (its sign kept)."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, at least 2 needed for a spread")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a sample's figure is not a finite number")
    return Spread(len(values), statistics.fmean(values), statistics.stdev(values), max(values, key=abs))


def over(values, limit: float) -> int:
    """How many values exceed LIMIT in magnitude."""
    return sum(abs(value) > limit for value in values)


def histogram(values, width: float, bar: int = 40) -> list[str]:
    """A text histogram in bins of WIDTH, aligned on multiples of WIDTH, empty bins between kept."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no samples for a histogram")
    if not width > 0:
        raise MeasureError("histogram bins must have a positive width")
    first = math.floor(min(values) / width)
    last = math.floor(max(values) / width)
    counts = [0] * (last - first + 1)
    for value in values:
        counts[math.floor(value / width) - first] += 1
    scale = max(counts)
    lines = []
    for index, count in enumerate(counts):
        low = (first + index) * width
        marks = "#" * math.ceil(count * bar / scale) if count else ""
        lines.append(f"{low:+7.2f} .. {low + width:+7.2f}  {count:4d}  {marks}")
    return lines


# figures that a signoff sim run left, one sample a folder
def sample_folders(bench_folder: Path, corner: str) -> list[Path]:
    folders = sorted(Path(bench_folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"{bench_folder} holds no {corner} sample")
    return folders


def sample_figures(folder: Path, names) -> dict[str, float]:
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise MeasureError(f"{folder} holds no command.log")
    found = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log} gives no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{log}: {', '.join(bad)} not a finite number")
    return {name: found[name] for name in names}


# trim found at room temperature and kept over the range
TEMPERATURES = {"room": 27, "cold": -40, "hot": 85}


def drift_figures(points: dict[str, dict[int, tuple[float, float]]]) -> dict[str, float]:
    """For each mode, the best code at each temperature and the figures at the room temperature's code."""
    figures = {}
    for prefix, mode in MODES.items():
        sweeps = {}
        for name, temp in TEMPERATURES.items():
            label = f"{mode}_t{temp}"
            if label not in points:
                raise MeasureError(f"no sweep {label}")
            sweeps[name] = points[label]
        kept = trimmed(sweeps["room"]).best_code
        for name, sweep in sweeps.items():
            best = trimmed(sweep)
            figures[f"{prefix}{name}_best_code"] = best.best_code
            figures[f"{prefix}{name}_imbalance_db"] = best.imbalance_db
            figures[f"{prefix}{name}_phase_deg"] = best.phase_deg
            if name != "room":
                imbalance, phase = at_code(sweep, kept)
                figures[f"{prefix}{name}_kept_imbalance_db"] = imbalance
                figures[f"{prefix}{name}_kept_phase_deg"] = phase
    return figures


def drift_names() -> list[str]:
    names = []
    for prefix in MODES:
        for name in TEMPERATURES:
            names += [f"{prefix}{name}_best_code", f"{prefix}{name}_imbalance_db", f"{prefix}{name}_phase_deg"]
            if name != "room":
                names += [f"{prefix}{name}_kept_imbalance_db", f"{prefix}{name}_kept_phase_deg"]
    return names


def code_line(codes, reference=None) -> str:
    codes = [int(code) for code in codes]
    if not codes:
        raise MeasureError("no samples for a code line")
    line = f"best code {min(codes)} to {max(codes)}, mean {sum(codes) / len(codes):.2f}"
    if reference is not None:
        steps = [code - int(first) for code, first in zip(codes, reference, strict=True)]
        line += f", step from the {TEMPERATURES['room']} C code {min(steps):+d} to {max(steps):+d}"
    return line


def _column(samples, name):
    return [sample[name] for sample in samples]


def _counts(imbalances, phases):
    return (f"over {IMBALANCE_LIMIT_DB:g} dB: {over(imbalances, IMBALANCE_LIMIT_DB)}, "
            f"over {PHASE_LIMIT_DEG:g} deg: {over(phases, PHASE_LIMIT_DEG)}")


def drift_report(samples: list[dict[str, float]]) -> list[str]:
    """Counts over the limits and the spread of every drift figure, by mode and temperature."""
    lines = [f"{len(samples)} samples; standard deviations are of the sample (n - 1)"]
    for prefix, mode_name in MODE_NAMES.items():
        room = _column(samples, f"{prefix}room_best_code")
        lines += ["", f"## {mode_name}, code found at {TEMPERATURES['room']} C"]
        for name, temp in TEMPERATURES.items():
            if name == "room":
                continue
            imbalances = _column(samples, f"{prefix}{name}_kept_imbalance_db")
            phases = _column(samples, f"{prefix}{name}_kept_phase_deg")
            lines.append(f"{temp} C at the {TEMPERATURES['room']} C code: {_counts(imbalances, phases)}")
            lines.append("  " + spread(imbalances).line("imbalance", "dB"))
            lines.append("  " + spread(phases).line("phase error", "deg"))
        lines += ["", f"## {mode_name}, code found at each temperature"]
        for name, temp in TEMPERATURES.items():
            imbalances = _column(samples, f"{prefix}{name}_imbalance_db")
            phases = _column(samples, f"{prefix}{name}_phase_deg")
            codes = _column(samples, f"{prefix}{name}_best_code")
            moved = sum(code != first for code, first in zip(codes, room))
            lines.append(f"{temp} C at its best code: {_counts(imbalances, phases)}, "
                         f"code other than at {TEMPERATURES['room']} C: {moved}")
            lines.append("  " + spread(imbalances).line("imbalance", "dB"))
            lines.append("  " + spread(phases).line("phase error", "deg"))
            lines.append("  " + code_line(codes, room))
    return lines


# best-code phase over the samples of the phase-yield bench
YIELD_NAMES = [f"{prefix}{name}" for prefix in MODES for name in ("within", "phase_deg", "best_code", "imbalance_db")]


def distribution_report(samples: list[dict[str, float]], bin_deg: float = 0.25) -> list[str]:
    lines = [f"{len(samples)} samples; standard deviations are of the sample (n - 1)"]
    for prefix, mode_name in MODE_NAMES.items():
        phases = _column(samples, f"{prefix}phase_deg")
        inside = sum(int(value) for value in _column(samples, f"{prefix}within"))
        lines += ["", f"## {mode_name}",
                  f"within {PHASE_LIMIT_DEG:g} deg: {inside} of {len(samples)}",
                  spread(phases).line("phase error at best code", "deg"),
                  spread(_column(samples, f"{prefix}imbalance_db")).line("imbalance at best code", "dB"),
                  code_line(_column(samples, f"{prefix}best_code")),
                  "", f"phase error at best code (deg), bins of {bin_deg:g}:"]
        lines += histogram(phases, bin_deg)
    return lines
