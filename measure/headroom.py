import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .waveform import Table, parse_table, read_text

MIN_POINTS = 3


class EdgeOutsideSweep(MeasureError):
    """The window reaches an end of the sweep, so that edge is not known."""


@dataclass(frozen=True)
class Window:
    low_v: float
    high_v: float
    low_device: str
    high_device: str
    vcm: float

    @property
    def cm_margin_mv(self) -> float:
        return 1000 * min(self.vcm - self.low_v, self.high_v - self.vcm)

    @property
    def contains_vcm(self) -> bool:
        return self.low_v <= self.vcm <= self.high_v


# wrdata file
def read_sweep(path) -> Table:
    return parse_sweep(read_text(path), str(path))


def parse_sweep(text: str, source: str = "sweep") -> Table:
    return parse_table(text, source, min_rows=MIN_POINTS)


# saturation margins
def saturation_margins(vds, vdsat) -> np.ndarray:
    """|vds| - |vdsat| for each device (rows) and sweep point (columns), in volts."""
    vds = np.asarray(vds, dtype=float)
    vdsat = np.asarray(vdsat, dtype=float)
    if vds.shape != vdsat.shape:
        raise MeasureError(f"vds is {vds.shape} and vdsat is {vdsat.shape}, expected equal shapes")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise MeasureError("a vds or vdsat value is not a finite number")
    return np.abs(vds) - np.abs(vdsat)


def worst_margin(margins) -> tuple[np.ndarray, np.ndarray]:
    """The smallest margin at each point and the row of the device that has it (first row on a tie)."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 2 or 0 in margins.shape:
        raise MeasureError("margins must be a 2-D array of devices by sweep points")
    rows = np.argmin(margins, axis=0)
    return margins[rows, np.arange(margins.shape[1])], rows


def interpolate_at(sweep, rows, value) -> np.ndarray:
    """Each row (a device's margin, or a node voltage) at one sweep value, linear between points."""
    sweep, rows, _ = _checked(sweep, rows, [str(row) for row in range(np.shape(rows)[0])])
    if not math.isfinite(value) or not sweep[0] <= value <= sweep[-1]:
        raise MeasureError(f"{value:.4g} V lies outside the sweep, {sweep[0]:.4g} to {sweep[-1]:.4g} V")
    return np.array([np.interp(value, sweep, row) for row in rows])


# window
def window(sweep, margins, names, vcm) -> Window:
    """The interval of the sweep in which every device has a positive margin, taken around vcm.

    When vcm lies in no such interval, the nearest one is returned, so its cm_margin_mv is negative.
    """
    sweep, margins, names = _checked(sweep, margins, names)
    if not math.isfinite(vcm) or not sweep[0] <= vcm <= sweep[-1]:
        raise MeasureError(f"vcm {vcm:.4g} V lies outside the sweep, {sweep[0]:.4g} to {sweep[-1]:.4g} V")

    worst, _ = worst_margin(margins)
    inside = worst > 0
    if not inside.any():
        raise MeasureError("no point of the sweep has every device saturated")

    # runs of saturated points
    steps = np.diff(inside.astype(int))
    starts = np.concatenate(([0] if inside[0] else [], np.flatnonzero(steps == 1) + 1))
    ends = np.concatenate((np.flatnonzero(steps == -1), [len(inside) - 1] if inside[-1] else []))
    runs = []
    for start, end in zip(starts.astype(int), ends.astype(int)):
        low = _crossing(sweep, margins, start - 1, start) if start > 0 else None
        high = _crossing(sweep, margins, end + 1, end) if end < len(sweep) - 1 else None
        runs.append((low, high))

    # the run around vcm, or else the nearest one
    def distance(run):
        low = sweep[0] if run[0] is None else run[0][0]
        high = sweep[-1] if run[1] is None else run[1][0]
        return max(low - vcm, vcm - high, 0.0)

    low, high = min(runs, key=distance)
    if low is None:
        raise EdgeOutsideSweep(f"the window's low edge lies below the sweep start, {sweep[0]:.4g} V")
    if high is None:
        raise EdgeOutsideSweep(f"the window's high edge lies above the sweep end, {sweep[-1]:.4g} V")
    return Window(low[0], high[0], names[low[1]], names[high[1]], float(vcm))


def _crossing(sweep, margins, outer, inner):
    # every margin is taken as linear between the two points, so the edge is the crossing nearest
    # the inner point among the devices out of saturation at the outer one
    before, after = margins[:, outer], margins[:, inner]
    rows = np.flatnonzero(before <= 0)
    fractions = before[rows] / (before[rows] - after[rows])
    place = sweep[outer] + fractions * (sweep[inner] - sweep[outer])
    pick = int(np.argmax(place)) if inner > outer else int(np.argmin(place))
    return float(place[pick]), int(rows[pick])


def _checked(sweep, margins, names):
    sweep = np.asarray(sweep, dtype=float)
    margins = np.asarray(margins, dtype=float)
    names = tuple(names)
    if sweep.ndim != 1 or sweep.size < MIN_POINTS:
        raise MeasureError(f"the sweep must be a 1-D array of at least {MIN_POINTS} points")
    if margins.ndim != 2 or margins.shape[1] != sweep.size:
        raise MeasureError(f"margins are {margins.shape}, expected devices by {sweep.size} points")
    if margins.shape[0] == 0:
        raise MeasureError("no devices")
    if len(names) != margins.shape[0]:
        raise MeasureError(f"{len(names)} device names for {margins.shape[0]} rows of margins")
    if len(set(names)) != len(names):
        raise MeasureError("two devices have the same name")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(margins))):
        raise MeasureError("a sweep value or margin is not a finite number")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep values must increase")
    return sweep, margins, names
