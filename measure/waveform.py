import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError


@dataclass(frozen=True)
class Table:
    """Columns of one ngspice wrdata file, the sweep variable first."""

    source: str
    names: tuple[str, ...]
    data: np.ndarray

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    @property
    def time(self) -> np.ndarray:
        return self.data[:, 0]

    def column(self, name: str) -> np.ndarray:
        return self.data[:, column_index(self.names, name, self.source)]


Waveform = Table


def column_index(names, name, source) -> int:
    key = name.lower()
    if key not in names:
        raise MeasureError(f"{source}: no column '{name}' (columns: {', '.join(names)})")
    return names.index(key)


def read_text(path) -> str:
    path = Path(path)
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None


def read_waveform(path) -> Waveform:
    return parse_waveform(read_text(path), str(path))


def check_stop(wave: Waveform, stop: float) -> None:
    """Refuse a record whose last sample does not lie at STOP, the stop time of the bench's transient."""
    if not (math.isfinite(stop) and stop > 0):
        raise MeasureError(f"stop time must be positive, got {stop:g}")

    # ngspice puts its last point on the stop time itself, so only print rounding should part
    # the two. Half a median step catches a record that has lost one row of ordinary length.
    end = wave.time[-1]
    tolerance = 0.5 * float(np.median(np.diff(wave.time)))
    if end < stop - tolerance:
        raise MeasureError(f"{wave.source}: record ends at {end * 1e9:.6g} ns, short of the stop time "
                           f"{stop * 1e9:.6g} ns (truncated waveform)")
    if end > stop + tolerance:
        raise MeasureError(f"{wave.source}: record ends at {end * 1e9:.6g} ns, past the stop time "
                           f"{stop * 1e9:.6g} ns (the bench and its --stop disagree)")


def parse_waveform(text: str, source: str = "waveform") -> Waveform:
    return parse_table(text, source, scale="time", min_rows=2)


def parse_table(text: str, source: str, scale=None, min_rows=2, paired=False) -> Table:
    """Parse wrdata output written with wr_singlescale and wr_vecnames.

    SCALE names the first column where it must have that name; the values of the first column
    must rise. With PAIRED, each name heads two columns (real and imaginary part), as wrdata writes
    a complex vector, and the names are checked for repeats once the pairs are taken apart.
    """
    if not text.strip():
        raise MeasureError(f"{source}: empty file")

    # wrdata ends every row with a newline, so a missing one means the write was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{source}: last line is cut off (truncated file)")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    (_, header), rows = lines[0], lines[1:]

    # header
    names = tuple(name.lower() for name in header)
    if _is_number(names[0]):
        raise MeasureError(f"{source}: no header line of vector names (set wr_vecnames before wrdata)")
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{source}: first column is '{header[0]}', expected '{scale}'")
    if paired:
        _pairs(names, source)
    else:
        _no_repeats(names, source, "column")
    if len(rows) < min_rows:
        raise MeasureError(f"{source}: {len(rows)} data rows, at least {min_rows} needed")

    # rows
    data = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{source}: line {number}: {len(fields)} fields, expected {len(names)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{source}: line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}: line {number}: '{field}' is not a finite number")
            data[index, column] = value

    stalled = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if stalled.size:
        number = rows[stalled[0] + 1][0]
        raise MeasureError(f"{source}: line {number}: {scale or 'sweep value'} does not increase")

    return Table(source, names, data)


def _pairs(names, source):
    pairs = names[1:]
    if not pairs or len(pairs) % 2:
        raise MeasureError(f"{source}: {len(pairs)} columns after {names[0]}, expected a real and an "
                           f"imaginary column for each vector")
    for real, imaginary in zip(pairs[0::2], pairs[1::2]):
        if real != imaginary:
            raise MeasureError(f"{source}: columns '{real}' and '{imaginary}' do not form one complex vector")
    _no_repeats(pairs[0::2], source, "vector")


def _no_repeats(names, source, kind):
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{source}: duplicate {kind} {', '.join(repeated)}")


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True
