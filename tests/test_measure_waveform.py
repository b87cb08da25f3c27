import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, check_stop, parse_waveform, read_waveform

CASES = Path(__file__).resolve().parent / "cases" / "measure"

GOOD = """\
 time             v(in)            V(OUTP)
 0.00000000e+00  1.00000000e-02  9.00000000e-01
 1.00000000e-11  2.00000000e-02  9.10000000e-01
 3.50000000e-11 -1.00000000e-02  8.90000000e-01
"""


def test_columns_by_name_ignore_case():
    wave = parse_waveform(GOOD)
    assert wave.names == ("time", "v(in)", "v(outp)")
    np.testing.assert_array_equal(wave.time, [0.0, 1e-11, 3.5e-11])
    np.testing.assert_array_equal(wave.column("V(in)"), [0.01, 0.02, -0.01])
    np.testing.assert_array_equal(wave.column("v(outp)"), [0.9, 0.91, 0.89])


def test_missing_column_names_the_columns():
    with pytest.raises(MeasureError, match=r"no column 'v\(outn\)' \(columns: time, v\(in\), v\(outp\)\)"):
        parse_waveform(GOOD).column("v(outn)")


def test_trailing_blank_line_is_accepted():
    assert parse_waveform(GOOD + "\n").data.shape == (3, 3)


def test_case_file_reads():
    wave = read_waveform(CASES / "balun_433.txt")
    assert wave.names == ("time", "v(in)", "v(outp)", "v(outn)")
    assert np.all(np.diff(wave.time) > 0)
    assert np.ptp(np.diff(wave.time)) > 0.5 * np.mean(np.diff(wave.time))


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("  \n\n", "empty file"),
        (GOOD.rstrip("\n"), "last line is cut off"),
        (GOOD[: GOOD.rindex("\n", 0, -1)], "last line is cut off"),
        (GOOD.replace("9.10000000e-01", "9.1O000000e-01"), "line 3: '9.1O000000e-01' is not a number"),
        (GOOD.replace("9.10000000e-01", ""), "line 3: 2 fields, expected 3"),
        (GOOD.replace("9.10000000e-01", "9.1e-01 1.0"), "line 3: 4 fields, expected 3"),
        (GOOD.replace("9.10000000e-01", "nan"), "line 3: 'nan' is not a finite number"),
        (GOOD.replace("9.10000000e-01", "inf"), "line 3: 'inf' is not a finite number"),
        (GOOD.replace("3.50000000e-11", "1.00000000e-11"), "line 4: time does not increase"),
        (GOOD.replace("3.50000000e-11", "0.50000000e-11"), "line 4: time does not increase"),
        (GOOD.split("\n", 1)[1], "no header line"),
        (GOOD.replace(" time ", " v(x) "), "first column is 'v(x)', expected 'time'"),
        (GOOD.replace("V(OUTP)", "v(in)"), "duplicate column v(in)"),
        ("\n".join(GOOD.splitlines()[:2]) + "\n", "1 data rows, at least 2 needed"),
    ],
)
def test_broken_text_fails(text, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        parse_waveform(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_waveform(tmp_path / "absent.txt")


def test_directory_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_waveform(tmp_path)


# stop time
def test_record_on_its_stop_time_passes():
    check_stop(parse_waveform(GOOD), 35e-12)
    check_stop(parse_waveform(GOOD), 35.0001e-12)


@pytest.mark.parametrize(
    "stop, message",
    [
        (47e-12, "record ends at 0.035 ns, short of the stop time 0.047 ns"),
        (23e-12, "record ends at 0.035 ns, past the stop time 0.023 ns"),
        (0.0, "stop time must be positive"),
        (float("nan"), "stop time must be positive"),
    ],
)
def test_record_off_its_stop_time_fails(stop, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        check_stop(parse_waveform(GOOD), stop)


def test_record_short_by_one_row_fails():
    wave = read_waveform(CASES / "balun_433.txt")
    check_stop(wave, 30e-9)
    shorter = parse_waveform("\n".join((CASES / "balun_433.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError, match="short of the stop time 30 ns"):
        check_stop(shorter, 30e-9)
