import sys
from pathlib import Path

import numpy as np

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.waveform import check_stop, read_waveform  # noqa: E402

EDGE = 10e-9
FALL = 20e-9
STOP = 4.5e-6
# in_g must stay in the band for this long before the end, or the record does not show that it settled
HOLD = 0.5e-6
BAND = 1e-3
VECTORS = ("v(in)", "v(xdut.in_g)", "v(xdut.vcm_split)", "v(vcm)")

# the run starts from the dc point with the source at vdd, so no power-up has to be simulated
CONTROL = f"""
.control
save {' '.join(VECTORS)}
tran 1n {STOP!r} 0 5n
set wr_singlescale
set wr_vecnames
wrdata lna_settle.txt {' '.join(VECTORS)}
.endc
"""


def settle_time(time, error, edge, band, hold):
    """Time from EDGE until ERROR lies, and stays to the end of the record, within BAND."""
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0 or time[outside[-1]] < edge:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"in_g is still {error[-1] * 1e3:.3f} mV from vcm_split when the record ends at "
                           f"{time[-1] * 1e6:g} us")

    # crossing of the band between the last sample outside and the first one inside
    before, after = abs(error[last]), abs(error[last + 1])
    crossing = time[last] + (time[last + 1] - time[last]) * (before - band) / (before - after)
    if crossing > time[-1] - hold:
        raise MeasureError(f"in_g enters the {band * 1e3:g} mV band at {crossing * 1e6:.3f} us, less than "
                           f"{hold * 1e6:g} us before the record ends at {time[-1] * 1e6:g} us")
    return crossing - edge


def dip(time, values, edge):
    """Fall of the lowest value after EDGE below the value at EDGE."""
    return float(np.interp(edge, time, values) - np.min(values[time >= edge]))


def main():
    directory = Path(deck.environment("SIGNOFF_DIR"))
    try:
        deck.simulate("lna_settle", f".param edge={EDGE!r} fall={FALL!r}\n" + deck.body("lna_settle.sp") + CONTROL)
        wave = read_waveform(directory / "lna_settle.txt")
        check_stop(wave, STOP)
        gates, split, pin = (wave.column(name) for name in VECTORS[1:])
        settle = settle_time(wave.time, gates - split, EDGE, BAND, HOLD)
    except (deck.SimulationError, MeasureError) as error:
        deck.fail(error)

    lines = [
        f"lna_settle_time_us = {settle * 1e6:.6f}",
        f"vcm_dip_mv = {dip(wave.time, pin, EDGE) * 1e3:.6f}",
        f"vcm_split_dip_mv = {dip(wave.time, split, EDGE) * 1e3:.6f}",
        f"vcm_split_low_v = {np.min(split):.6f}",
        f"in_g_error_start_mv = {(gates[0] - split[0]) * 1e3:.6f}",
        f"in_g_error_end_mv = {(gates[-1] - split[-1]) * 1e3:.6f}",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
