import cmath
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.bands import BANDS_MHZ, band_figures, band_lines, band_point, response_point
from measure.loop import AcSweep, read_ac

# the bench's two grids: 5 MHz steps from 300 MHz to 1 GHz, and 433, 650.5 and 868 MHz
WIDE = 300e6 + 5e6 * np.arange(141)
POINTS = np.array([433e6, 650.5e6, 868e6])

# the code where the imbalance crosses zero, and so the best code, moves up with frequency
CROSSING = {315e6: 6.2, 433e6: 8.1, 650.5e6: 9.0, 868e6: 10.7, 915e6: 12.4}
BEST = {315: 6, 433: 8, 868: 11, 915: 12}
SLOPE_DB = 0.2
AMPLITUDE = 0.95
INPUT = cmath.rect(0.97, -0.1)


def imbalance_law(code, freq):
    crossing = np.interp(freq, sorted(CROSSING), [CROSSING[key] for key in sorted(CROSSING)])
    return SLOPE_DB * (code - crossing)


def departure_law(code, freq):
    return -(1.0 + 0.3 * code) * freq / 433e6


def pair(imbalance_db, departure_deg, theta=0.4):
    # -outp/outn carries the imbalance and the departure whole
    half = np.radians(departure_deg) / 2
    outp = INPUT * AMPLITUDE * 10 ** (imbalance_db / 40) * np.exp(1j * (theta + half))
    outn = -INPUT * AMPLITUDE * 10 ** (-imbalance_db / 40) * np.exp(1j * (theta - half))
    return outp, outn


def expected_gain_db(imbalance_db, departure_deg):
    half = math.radians(departure_deg) / 2
    spread = 10 ** (imbalance_db / 40) * cmath.exp(1j * half) + 10 ** (-imbalance_db / 40) * cmath.exp(-1j * half)
    return 20 * math.log10(AMPLITUDE * abs(spread))


def sweep(freq, code, source="sweep"):
    freq = np.asarray(freq, dtype=float)
    outp, outn = pair(imbalance_law(code, freq), departure_law(code, freq))
    data = np.column_stack([np.full(freq.shape, INPUT), outp, outn])
    return AcSweep(source, ("v(in)", "v(outp)", "v(outn)"), freq, data)


def bench_sweeps():
    return {code: [sweep(WIDE, code, f"wide_{code}"), sweep(POINTS, code, f"points_{code}")] for code in range(16)}


# one point
def test_response_point_reads_back_the_pair():
    outp, outn = pair(0.3, -2.5)
    point = response_point(INPUT, outp, outn)
    assert point.imbalance_db == pytest.approx(0.3, abs=1e-12)
    assert point.phase_departure_deg == pytest.approx(-2.5, abs=1e-12)
    assert point.gain_db == pytest.approx(expected_gain_db(0.3, -2.5), abs=1e-12)


def test_ideal_pair_has_no_departure():
    point = response_point(1.0, 1.0, -1.0)
    assert point.gain_db == pytest.approx(20 * math.log10(2))
    assert point.imbalance_db == 0
    assert point.phase_departure_deg == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("values", [(1.0, 1.0, 0.0), (0.0, 1.0, -1.0), (1.0, complex(math.nan, 0), -1.0)])
def test_zero_or_nan_response_fails(values):
    with pytest.raises(MeasureError):
        response_point(*values)


# exactly on a grid
@pytest.mark.parametrize("mhz", BANDS_MHZ)
def test_each_band_is_read_at_its_own_frequency(mhz):
    sweeps = [sweep(WIDE, 8), sweep(POINTS, 8)]
    point = band_point(sweeps, mhz * 1e6)
    imbalance, departure = imbalance_law(8, mhz * 1e6), departure_law(8, mhz * 1e6)
    assert point.imbalance_db == pytest.approx(imbalance, abs=1e-12)
    assert point.phase_departure_deg == pytest.approx(departure, abs=1e-12)


def test_point_between_grid_points_fails():
    with pytest.raises(MeasureError, match="433 MHz is not a point of wide"):
        band_point([sweep(WIDE, 8, "wide")], 433e6)


def test_nearby_point_is_not_taken():
    with pytest.raises(MeasureError, match="is not a point"):
        band_point([sweep([314.999e6, 315.001e6, 320e6], 8)], 315e6)


def test_printed_digits_still_match():
    # wrdata's ten digits can leave a grid point a few parts in 1e10 off
    point = band_point([sweep([300e6, 315e6 * (1 + 3e-10), 330e6], 8)], 315e6)
    assert point.imbalance_db == pytest.approx(imbalance_law(8, 315e6), abs=1e-6)


def test_no_sweep_fails():
    with pytest.raises(MeasureError, match="no sweep"):
        band_point([], 315e6)


# best code
@pytest.mark.parametrize("mhz", BANDS_MHZ)
def test_best_code_follows_the_crossing(mhz):
    freq = mhz * 1e6
    figures = band_figures(bench_sweeps(), freq)
    code = BEST[mhz]
    assert figures.best_code == code
    assert figures.trimmed.imbalance_db == pytest.approx(imbalance_law(code, freq), abs=1e-12)
    assert figures.trimmed.phase_departure_deg == pytest.approx(departure_law(code, freq), abs=1e-12)
    assert figures.reset.phase_departure_deg == pytest.approx(departure_law(8, freq), abs=1e-12)
    assert figures.reset.gain_db == pytest.approx(
        expected_gain_db(imbalance_law(8, freq), departure_law(8, freq)), abs=1e-12)


def test_tie_takes_the_lower_code():
    sweeps = {code: [sweep(WIDE, 8)] for code in range(16)}
    assert band_figures(sweeps, 315e6).best_code == 0


def test_missing_code_fails():
    sweeps = bench_sweeps()
    del sweeps[13]
    with pytest.raises(MeasureError, match="no sweep for trim code 13"):
        band_figures(sweeps, 315e6)


# figure names
def test_band_lines_give_magnitudes_for_rows():
    lines = dict(band_lines("lp_", 915, band_figures(bench_sweeps(), 915e6)))
    assert lines["lp_band_best_code_915"] == 12
    assert isinstance(lines["lp_band_best_code_915"], int)
    assert lines["lp_band_phase_departure_trimmed_915_deg"] < 0
    assert lines["lp_band_phase_error_trimmed_915_deg"] == -lines["lp_band_phase_departure_trimmed_915_deg"]
    assert lines["lp_band_imbalance_trimmed_915_db"] == abs(lines["lp_band_imbalance_signed_trimmed_915_db"])
    assert lines["lp_band_phase_error_code8_915_deg"] == pytest.approx(abs(departure_law(8, 915e6)))
    assert lines["lp_band_gain_915_db"] == pytest.approx(
        expected_gain_db(imbalance_law(8, 915e6), departure_law(8, 915e6)))
    assert set(lines) == {
        f"lp_band_{name}_915{unit}" for name, unit in (
            ("gain", "_db"), ("imbalance_code8", "_db"), ("phase_departure_code8", "_deg"),
            ("phase_error_code8", "_deg"), ("best_code", ""), ("gain_trimmed", "_db"),
            ("imbalance_signed_trimmed", "_db"), ("imbalance_trimmed", "_db"),
            ("phase_departure_trimmed", "_deg"), ("phase_error_trimmed", "_deg"))
    }


# wrdata files, as the bench writes them
def wrdata(table):
    names = ["frequency"] + [name for name in table.names for _ in range(2)]
    lines = ["".join(f" {name:<17}" for name in names)]
    for freq, row in zip(table.freq, table.data):
        values = [freq] + [part for value in row for part in (value.real, value.imag)]
        lines.append("".join(f"{value: .10e} " for value in values))
    return "\n".join(lines) + "\n"


def test_files_give_the_figures(tmp_path):
    sweeps = {}
    for code in range(16):
        paths = [tmp_path / f"band_lp0_{code:02d}_{part}.txt" for part in ("sweep", "points")]
        for path, grid in zip(paths, (WIDE, POINTS)):
            path.write_text(wrdata(sweep(grid, code)))
        sweeps[code] = [read_ac(path) for path in paths]
    for mhz in BANDS_MHZ:
        figures = band_figures(sweeps, mhz * 1e6)
        assert figures.best_code == BEST[mhz]
        assert figures.trimmed.phase_departure_deg == pytest.approx(departure_law(BEST[mhz], mhz * 1e6), abs=1e-6)
