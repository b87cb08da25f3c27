import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError


@dataclass(frozen=True)
class Waveform:
    source: str
    names: tuple[str, ...]
    data: np.ndarray

    @property
    def time(self) -> np.ndarray:
        return self.data[:, 0]

    def column(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.names:
            found = ", ".join(self.names)
            raise MeasureError(f"{self.source}: no column '{name}' (columns: {found})")
        return self.data[:, self.names.index(key)]


def read_waveform(path) -> Waveform:
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    return parse_waveform(text, str(path))


def parse_waveform(text: str, source: str = "waveform") -> Waveform:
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
    if names[0] != "time":
        raise MeasureError(f"{source}: first column is '{header[0]}', expected 'time'")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{source}: duplicate column {', '.join(duplicates)}")
    if len(rows) < 2:
        raise MeasureError(f"{source}: fewer than two data rows")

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
        raise MeasureError(f"{source}: line {number}: time does not increase")

    return Waveform(source, names, data)


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True
