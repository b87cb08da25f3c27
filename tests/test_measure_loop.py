import math
import re

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import loop_margin, parse_ac, read_ac, smallest_margin, sweep_loop_gain, tian_loop_gain


A0 = 6.0
F1 = 300e6
F2 = 4e9


def two_pole(freq, a0=A0, f1=F1, f2=F2):
    s = 2j * np.pi * np.asarray(freq)
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_margin(a0=A0, f1=F1, f2=F2):
    # |T| = 1 solved as a quadratic in (f / f1)^2, then the two pole phases subtracted from 180
    r = (f1 / f2) ** 2
    x = (-(1 + r) + math.sqrt((1 + r) ** 2 - 4 * r * (1 - a0**2))) / (2 * r)
    ugf = f1 * math.sqrt(x)
    return ugf, 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))


def probe_responses(freq, gain, reverse=0.0):
    """V(x) and I(probe) of a Tian probe around a two-port whose loop gain is GAIN.

    Port a is the amplifier output (probe node x), port b its input. REVERSE scales a capacitive
    feedthrough from a to b, which Tian's loop gain counts in y12 + y21.
    """
    s = 2j * np.pi * np.asarray(freq)
    y11 = 1e-3 + s * 150e-15
    y22 = 2e-4 + s * 60e-15
    y21 = -reverse * s * 20e-15
    y12 = gain * (y11 + y22) - y21

    responses = []
    for vz, iz in ((1, 0), (0, 1)):
        v = np.empty(len(s), complex)
        j = np.empty(len(s), complex)
        for k in range(len(s)):
            # unknowns va, vb, j: va - vb = vz, y11 va + y12 vb + j = iz, y21 va + y22 vb - j = 0
            matrix = np.array([[1, -1, 0], [y11[k], y12[k], 1], [y21[k], y22[k], -1]])
            va, _, j[k] = np.linalg.solve(matrix, [vz, iz, 0])
            v[k] = va
        responses += [v, j]
    return responses


FREQ = np.logspace(6, math.log10(20e9), 861)


# tian's formula
@pytest.mark.parametrize("reverse", [0.0, 1.0])
def test_probe_responses_give_back_the_loop_gain(reverse):
    gain = tian_loop_gain(*probe_responses(FREQ, two_pole(FREQ), reverse))
    np.testing.assert_allclose(gain, two_pole(FREQ), rtol=1e-9)


@pytest.mark.parametrize("points_per_decade", [200, 20])
def test_two_pole_margin_read_back(points_per_decade):
    freq = np.logspace(6, math.log10(20e9), int(points_per_decade * math.log10(20e9 / 1e6)) + 1)
    margin = loop_margin(freq, tian_loop_gain(*probe_responses(freq, two_pole(freq), reverse=1.0)))
    ugf, phase_margin = two_pole_margin()
    assert 60 < phase_margin < 80
    assert margin.phase_margin_deg == pytest.approx(phase_margin, abs=0.5)
    assert margin.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert margin.low_gain == pytest.approx(A0, rel=0.01)


def test_doubled_gain_reads_a_lower_margin():
    single = loop_margin(FREQ, two_pole(FREQ))
    double = loop_margin(FREQ, two_pole(FREQ, a0=2 * A0))
    ugf, phase_margin = two_pole_margin(a0=2 * A0)
    assert double.phase_margin_deg == pytest.approx(phase_margin, abs=0.5)
    assert double.phase_margin_deg < single.phase_margin_deg - 5
    assert double.low_gain == pytest.approx(2 * A0, rel=0.01)


@pytest.mark.xfail(strict=True, reason="the expected value subtracts atan(1/sqrt(A0^2 - 1)) from 90 deg, but a single "
                   "pole crosses unity at sqrt(A0^2 - 1) times the pole and leaves 90 deg plus that angle (99.6 deg)")
def test_single_pole_reads_90_degrees():
    margin = loop_margin(FREQ, two_pole(FREQ, f2=1e15))
    assert margin.phase_margin_deg == pytest.approx(90 - math.degrees(math.atan(1 / math.sqrt(A0**2 - 1))), abs=0.5)


def test_single_pole_margin():
    margin = loop_margin(FREQ, two_pole(FREQ, f2=1e15))
    assert margin.phase_margin_deg == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(A0**2 - 1))), abs=0.5)
    assert margin.ugf_hz == pytest.approx(F1 * math.sqrt(A0**2 - 1), rel=0.01)


def test_reversed_probe_current_is_caught():
    v1, i1, v2, i2 = probe_responses(FREQ, two_pole(FREQ))
    gain = tian_loop_gain(v1, -i1, v2, -i2)
    assert not np.allclose(gain, two_pole(FREQ), rtol=0.1)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        loop_margin(FREQ, -two_pole(FREQ))


def test_gain_below_one_fails():
    with pytest.raises(MeasureError, match="never reaches 1"):
        loop_margin(FREQ, two_pole(FREQ, a0=0.8))


def test_gain_that_never_falls_below_one_fails():
    with pytest.raises(MeasureError, match="never falls below 1"):
        loop_margin(FREQ, two_pole(FREQ, f1=1e12, f2=1e13))


@pytest.mark.xfail(strict=True, reason="with a Q of 0.05 the band-pass term doubles |T| at 8 GHz at most, too little "
                   "to lift it through 1 again, so the case never has a second crossing")
def test_first_fall_through_one_is_taken():
    # a resonance after the first crossing lifts |T| through 1 a second time
    s = 2j * np.pi * FREQ
    resonance = 1 + 20 * (s / (2 * np.pi * 8e9)) / (1 + s / (2 * np.pi * 8e9) / 0.05 + (s / (2 * np.pi * 8e9)) ** 2)
    gain = two_pole(FREQ) * resonance
    assert np.count_nonzero(np.diff(np.abs(gain) < 1)) > 1
    ugf, _ = two_pole_margin()
    assert loop_margin(FREQ, gain).ugf_hz == pytest.approx(ugf, rel=0.02)


def test_first_fall_is_taken_before_a_resonance():
    # a peak of Q 40 at 12 GHz lifts |T| through 1 twice more
    def gain(freq):
        w = 1j * np.asarray(freq) / 12e9
        return two_pole(freq) / (1 + w / 40 + w**2)

    assert np.count_nonzero(np.diff(np.abs(gain(FREQ)) < 1)) == 3

    low, high = 1e8, 5e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    margin = loop_margin(FREQ, gain(FREQ))
    assert margin.ugf_hz == pytest.approx(low, rel=0.01)
    assert margin.phase_margin_deg == pytest.approx(180 + math.degrees(np.angle(gain(low))), abs=0.5)


@pytest.mark.parametrize(
    "freq, gain, message",
    [
        (FREQ[:2], two_pole(FREQ[:2]), "at least 3 needed"),
        (FREQ, two_pole(FREQ)[:-1], "equal length"),
        (FREQ[::-1], two_pole(FREQ), "positive and increasing"),
        (np.where(FREQ == FREQ[5], np.nan, FREQ), two_pole(FREQ), "NaN"),
    ],
)
def test_bad_margin_input_fails(freq, gain, message):
    with pytest.raises(MeasureError, match=message):
        loop_margin(freq, gain)


def test_probe_arrays_of_unequal_length_fail():
    v1, i1, v2, i2 = probe_responses(FREQ, two_pole(FREQ))
    with pytest.raises(MeasureError, match="equal length"):
        tian_loop_gain(v1, i1, v2, i2[:-1])


def test_probe_nan_fails():
    v1, i1, v2, i2 = probe_responses(FREQ, two_pole(FREQ))
    v2[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tian_loop_gain(v1, i1, v2, i2)


# smallest margin
@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_either_order(order):
    margins = dict(list({"load_p_code0": 71.5, "load_p_code15": 64.25, "load_n": 78.0}.items())[::order])
    assert smallest_margin(margins) == ("load_p_code15", 64.25)


@pytest.mark.parametrize("first, second", [(62.0, 75.0), (75.0, 62.0)])
def test_smallest_of_two(first, second):
    assert smallest_margin({"a": first, "b": second})[1] == 62.0


@pytest.mark.parametrize("margins, message", [({}, "no phase margins"), ({"a": 70.0, "b": math.nan}, "b is not"),
                                               ([70.0, 65.0], "by loop name")])
def test_smallest_margin_bad_input_fails(margins, message):
    with pytest.raises(MeasureError, match=message):
        smallest_margin(margins)


# wrdata files
def wrdata(freq, columns):
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    lines = ["".join(f" {name:<15}" for name in names)]
    for k, f in enumerate(freq):
        values = [f] + [part for name in columns for part in (columns[name][k].real, columns[name][k].imag)]
        lines.append("".join(f"{value: .8e} " for value in values))
    return "\n".join(lines) + "\n"


def sweep_texts(freq, gain):
    v1, i1, v2, i2 = probe_responses(freq, gain)
    return (wrdata(freq, {"v(outn)": v1, "i(v.xdut.vloop)": i1}),
            wrdata(freq, {"v(outn)": v2, "i(v.xdut.vloop)": i2}))


GOOD = wrdata([1e6, 2e6, 4e6], {"v(a)": np.array([1 + 2j, 3 - 4j, 5j]), "i(v1)": np.array([1e-3, 2e-3j, -3e-3])})


def test_wrdata_columns_read_as_complex():
    sweep = parse_ac(GOOD)
    assert sweep.names == ("v(a)", "i(v1)")
    np.testing.assert_array_equal(sweep.freq, [1e6, 2e6, 4e6])
    np.testing.assert_allclose(sweep.column("V(A)"), [1 + 2j, 3 - 4j, 5j])
    np.testing.assert_allclose(sweep.column("i(v1)"), [1e-3, 2e-3j, -3e-3])


def test_sweep_files_give_the_margin(tmp_path):
    voltage, current = sweep_texts(FREQ, two_pole(FREQ))
    (tmp_path / "voltage.txt").write_text(voltage)
    (tmp_path / "current.txt").write_text(current)
    freq, gain = sweep_loop_gain(read_ac(tmp_path / "voltage.txt"), read_ac(tmp_path / "current.txt"),
                                 "v(outn)", "i(v.xdut.vloop)")
    assert loop_margin(freq, gain).phase_margin_deg == pytest.approx(two_pole_margin()[1], abs=0.5)


def test_sweeps_on_other_frequencies_fail():
    voltage, _ = sweep_texts(FREQ, two_pole(FREQ))
    _, current = sweep_texts(FREQ * 1.01, two_pole(FREQ))
    with pytest.raises(MeasureError, match="not on the same frequencies"):
        sweep_loop_gain(parse_ac(voltage, "v"), parse_ac(current, "i"), "v(outn)", "i(v.xdut.vloop)")


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match=re.escape("no column 'v(outp)' (columns: v(a), i(v1))")):
        parse_ac(GOOD).column("v(outp)")


ROW = GOOD.splitlines()[2]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        (GOOD.rstrip("\n"), "last line is cut off"),
        (GOOD.replace(ROW, ROW.replace("e+00", "e+0O", 1)), "line 3: "),
        (GOOD.replace(ROW, " ".join(ROW.split()[:-1])), "line 3: 4 fields, expected 5"),
        (GOOD.replace(ROW, ROW.replace("-4.00000000e+00", "nan")), "line 3: 'nan' is not a finite number"),
        (GOOD.replace("4.00000000e+06", "1.00000000e+06"), "line 4: frequency does not increase"),
        (GOOD.replace(" 1.00000000e+06", "-1.00000000e+06", 1), "frequency must be positive"),
        (GOOD.split("\n", 1)[1], "no header line"),
        (GOOD.replace("frequency", "time     "), "first column is 'time', expected 'frequency'"),
        (GOOD.replace("i(v1)           ", "", 1), "columns after frequency"),
        (GOOD.replace("i(v1)", "i(v2)", 1), "do not form one complex vector"),
        (GOOD.replace("i(v1)", "v(a) "), "duplicate vector v(a)"),
        ("\n".join(GOOD.splitlines()[:3]) + "\n", "2 data rows, at least 3 needed"),
    ],
)
def test_broken_text_fails(text, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        parse_ac(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_ac(tmp_path / "absent.txt")
