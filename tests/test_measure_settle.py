import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.settle import excursion, settling, sliding_windows, tone_amplitude, tone_offset
from measure.waveform import read_waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/measure"
SETTLE = f"{CASES}/settle"
FREQ = 433e6
PERIOD = 1 / FREQ
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)$")

# the settle time runs to the end of the last window outside the tolerance, and a three-period
# window reads its centre, so it lies half a period to a period and a half after the law's crossing
EARLIEST, LATEST = 0.5 * PERIOD - 0.3e-9, 1.5 * PERIOD + 0.3e-9


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def figures(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    parsed = [FIGURE.match(line) for line in lines]
    assert all(parsed), lines
    return {match[1]: float(match[2]) for match in parsed}


def assert_fails(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("measure: error: ")
    assert message in result.stderr


def settle(name, edge, stop, settled, *more):
    return figures("settle", f"{SETTLE}/{name}", "--freq", FREQ, "--edge", edge, "--stop", stop,
                   "--settled", settled, "--gain-db", 0.1, *more)


# the laws that tests/cases/measure/make_cases.py wrote, after each edge
def wake_law(after):
    amplitude = 0.01 * (1 - 0.98 * np.exp(-after / 12e-9))
    departure = 1.5 + 8.0 * np.exp(-after / 20e-9)
    return amplitude, departure


def saving_law(after):
    return 0.0125 - 0.0025 * np.exp(-after / 6e-9), 5.0 - 4.0 * np.exp(-after / 20e-9)


def normal_law(after):
    return 0.01 + 0.0025 * np.exp(-after / 15e-9), 1.0 + 4.0 * np.exp(-after / 8e-9)


def crossings(law, span, settled):
    """When the law's gain last lies 0.1 dB, and its departure 1 degree, from their means over the
    last SETTLED of SPAN; and those means."""
    after = np.linspace(0.0, span, 200001)
    amplitude, departure = law(after)
    gain = 20 * np.log10(amplitude * np.cos(np.radians(departure) / 2) / 0.005)
    last = after >= span - settled
    gain_settled, departure_settled = gain[last].mean(), departure[last].mean()
    gain_time = after[np.flatnonzero(np.abs(gain - gain_settled) > 0.1)[-1]]
    phase_time = after[np.flatnonzero(np.abs(departure - departure_settled) > 1.0)[-1]]
    return gain_time, phase_time, gain_settled, departure_settled


def assert_after_crossing(measured_us, crossing):
    assert crossing + EARLIEST <= measured_us * 1e-6 <= crossing + LATEST, (measured_us, crossing)


# figures
def test_wake_known_answer():
    values = settle("wake.txt", 20e-9, 220e-9, 30e-9, "--phase-deg", 1, "--mixer", "v(mixp)", "v(mixn)")
    assert list(values) == ["settle_us", "gain_settle_us", "phase_settle_us", "gain_db", "phase_error_deg",
                            "amplitude_mv", "excursion_mv", "mixer_amplitude_mv"]
    gain_time, phase_time, gain, departure = crossings(wake_law, 200e-9, 30e-9)
    assert gain_time > phase_time + 5e-9
    assert_after_crossing(values["gain_settle_us"], gain_time)
    assert_after_crossing(values["phase_settle_us"], phase_time)
    assert values["settle_us"] == values["gain_settle_us"]
    assert values["gain_db"] == pytest.approx(gain, abs=0.005)
    assert values["phase_error_deg"] == pytest.approx(departure, abs=0.02)
    # the fit resamples the record linearly, which reads a tone of 32 points a period about 0.4 % low
    assert values["amplitude_mv"] == pytest.approx(10 * math.cos(math.radians(0.75)), rel=0.006)

    # a 30 mV step on the mixer's side, decaying in 30 ns, under 0.9 of the output
    after = np.linspace(0.0, 200e-9, 400001)
    amplitude, departure = wake_law(after)
    angle = 2 * np.pi * FREQ * (20e-9 + after) + np.radians(20.0)
    mixer = 0.9 * amplitude * np.cos(np.radians(departure) / 2) * np.cos(angle) + 0.03 * np.exp(-after / 30e-9)
    assert values["excursion_mv"] == pytest.approx(np.max(np.abs(mixer)) * 1e3, abs=0.1)
    assert values["mixer_amplitude_mv"] == pytest.approx(0.9 * values["amplitude_mv"], abs=0.01)


def test_both_edges_known_answers():
    # to power saving the phase is last to settle, back to normal the gain
    rising = settle("modes.txt", 10e-9, 210e-9, 20e-9, "--end", 110e-9, "--phase-deg", 1)
    gain_time, phase_time, gain, departure = crossings(saving_law, 100e-9, 20e-9)
    assert phase_time > gain_time + 5e-9
    assert_after_crossing(rising["gain_settle_us"], gain_time)
    assert_after_crossing(rising["phase_settle_us"], phase_time)
    assert rising["settle_us"] == rising["phase_settle_us"]
    assert rising["gain_db"] == pytest.approx(gain, abs=0.005)
    assert rising["phase_error_deg"] == pytest.approx(departure, abs=0.02)

    falling = settle("modes.txt", 110e-9, 210e-9, 20e-9, "--phase-deg", 1)
    gain_time, phase_time, gain, departure = crossings(normal_law, 100e-9, 20e-9)
    assert gain_time > phase_time + 5e-9
    assert_after_crossing(falling["gain_settle_us"], gain_time)
    assert_after_crossing(falling["phase_settle_us"], phase_time)
    assert falling["settle_us"] == falling["gain_settle_us"]
    assert falling["gain_db"] == pytest.approx(gain, abs=0.005)
    assert rising["gain_db"] - falling["gain_db"] == pytest.approx(20 * math.log10(1.25), abs=0.02)


def test_gain_alone_leaves_the_phase_out():
    values = settle("modes.txt", 10e-9, 210e-9, 20e-9, "--end", 110e-9)
    assert "phase_settle_us" not in values
    gain_time, *_ = crossings(saving_law, 100e-9, 20e-9)
    assert values["settle_us"] == values["gain_settle_us"]
    assert_after_crossing(values["settle_us"], gain_time)


def test_exchanged_outputs_read_the_same_times():
    straight = settle("modes.txt", 110e-9, 210e-9, 20e-9, "--phase-deg", 1)
    exchanged = settle("modes.txt", 110e-9, 210e-9, 20e-9, "--phase-deg", 1, "--outp", "v(outn)", "--outn", "v(outp)")
    assert exchanged == pytest.approx(straight, abs=2e-6)


def test_settled_record_reads_zero():
    values = settle("modes.txt", 80e-9, 210e-9, 20e-9, "--end", 110e-9, "--phase-deg", 5)
    assert values["settle_us"] == 0.0


def test_windows_follow_the_law():
    wave = read_waveform(ROOT / SETTLE / "modes.txt")
    windows = sliding_windows(wave.time, wave.column("v(in)"), wave.column("v(outp)"), wave.column("v(outn)"),
                              FREQ, 110e-9, 210e-9)
    assert windows.start[0] == pytest.approx(110e-9)
    assert np.diff(windows.start) == pytest.approx(PERIOD)
    assert windows.end - windows.start == pytest.approx(3 * PERIOD)
    assert windows.end[-1] <= 210e-9 + 1e-15

    # each window reads the law's mean over the window
    inside = windows.start[:, None] - 110e-9 + np.linspace(0, 3 * PERIOD, 301)[None, :]
    amplitude, departure = normal_law(inside)
    np.testing.assert_allclose(windows.amplitude, np.mean(amplitude * np.cos(np.radians(departure) / 2), axis=1),
                               rtol=6e-3)
    np.testing.assert_allclose(windows.phase_departure_deg, np.mean(departure, axis=1), atol=0.06)


# failures
def test_record_too_short_to_settle_fails():
    assert_fails(run("settle", f"{SETTLE}/short.txt", "--freq", FREQ, "--edge", 10e-9, "--stop", 110e-9,
                     "--settled", 20e-9, "--gain-db", 0.1), "too short to settle")


def test_departure_in_the_last_windows_fails():
    # the gain is within the tolerance only from about 59 ns, inside a settled span of 60 ns
    assert_fails(run("settle", f"{SETTLE}/wake.txt", "--freq", FREQ, "--edge", 20e-9, "--stop", 220e-9,
                     "--end", 100e-9, "--settled", 60e-9, "--gain-db", 0.1), "too short to settle")


@pytest.mark.parametrize("time_constant, drifts", [(500e-9, True), (100e-9, False)])
def test_slow_tail_cut_short_fails(time_constant, drifts):
    # the departure falls by 8 degrees toward 1.5 and the record ends 1.4 us after the edge; with 500 ns
    # the last 100 ns lie within 0.06 degree of their mean, but half a degree above the final value
    edge, stop = 20e-9, 1.42e-6
    time = np.linspace(0.0, stop, round(stop * FREQ * 32) + 1)
    after = np.clip(time - edge, 0.0, None)
    departure = 1.5 + 8.0 * np.exp(-after / time_constant)
    angle = 2 * np.pi * FREQ * time
    half = np.radians(departure) / 2
    windows = sliding_windows(time, 0.005 * np.cos(angle), 0.005 * np.cos(angle + half),
                              -0.005 * np.cos(angle - half), FREQ, edge, stop)
    if drifts:
        with pytest.raises(MeasureError, match="the phase still drifts.*too short to settle"):
            settling(windows, edge, 100e-9, 0.1, 1.0)
    else:
        found = settling(windows, edge, 100e-9, 0.1, 1.0)
        assert found.phase_time == pytest.approx(time_constant * math.log(8.0), abs=2 * PERIOD)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no such file"),
        ("garbled.txt", "line 4: 'overflow' is not a number"),
        ("truncated.txt", "last line is cut off"),
        ("missing_column.txt", "no column 'v(outn)'"),
    ],
)
def test_broken_file_fails(name, message):
    assert_fails(run("settle", f"{CASES}/{name}", "--freq", FREQ, "--edge", 10e-9, "--stop", 30e-9,
                     "--settled", 5e-9, "--gain-db", 0.1), message)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--stop", 200e-9, "--settled", 30e-9, "--gain-db", 0.1], "past the stop time 200 ns"),
        (["--stop", 220e-9, "--end", 19e-9, "--settled", 30e-9, "--gain-db", 0.1], "does not lie within the run"),
        (["--stop", 220e-9, "--end", 24e-9, "--settled", 30e-9, "--gain-db", 0.1], "fewer than two windows"),
        (["--stop", 220e-9, "--settled", 1e-9, "--gain-db", 0.1], "no whole window lies in the last 1 ns"),
        (["--stop", 220e-9, "--settled", 8e-9, "--gain-db", 0.1], "too few to judge its drift"),
        (["--stop", 220e-9, "--settled", 30e-9, "--gain-db", -0.1], "tolerances must be positive"),
        (["--stop", 220e-9, "--settled", 30e-9, "--gain-db", 0.1, "--mixer", "v(mixp)", "v(mixq)"],
         "no column 'v(mixq)'"),
        (["--stop", 220e-9, "--settled", 30e-9], "--gain-db"),
    ],
)
def test_bad_request_fails(arguments, message):
    assert_fails(run("settle", f"{SETTLE}/wake.txt", "--freq", FREQ, "--edge", 20e-9, *arguments), message)


def test_silent_output_at_the_end_fails():
    time = np.linspace(0, 40e-9, 4001)
    tone = 0.005 * np.cos(2 * np.pi * FREQ * time)
    windows = sliding_windows(time, tone, np.zeros_like(time), np.zeros_like(time), FREQ, 0.0, 40e-9)
    with pytest.raises(MeasureError, match="no tone in the last windows"):
        settling(windows, 0.0, 10e-9, 0.1)


def test_missing_input_tone_fails():
    time = np.linspace(0, 40e-9, 4001)
    tone = 0.005 * np.cos(2 * np.pi * FREQ * time)
    with pytest.raises(MeasureError, match="no input tone"):
        sliding_windows(time, np.zeros_like(time), tone, -tone, FREQ, 0.0, 40e-9)


def test_excursion_amplitude_and_offset():
    time = np.linspace(0, 40e-9, 8001)
    values = 0.02 * np.cos(2 * np.pi * FREQ * time) - 0.05 * (time > 30e-9)
    assert excursion(time, values, 0.0, 25e-9) == pytest.approx(0.02, rel=1e-4)
    assert excursion(time, values, 0.0, 40e-9) == pytest.approx(0.07, rel=1e-3)
    assert tone_amplitude(time, values, FREQ, 2e-9, 10) == pytest.approx(0.02, rel=1e-4)
    assert tone_offset(time, values + 0.3, FREQ, 2e-9, 10) == pytest.approx(0.3, abs=1e-5)
    assert tone_offset(time, values, FREQ, 31e-9, 3) == pytest.approx(-0.05, abs=1e-5)
    with pytest.raises(MeasureError, match="no sample"):
        excursion(time, values, 41e-9, 42e-9)
    with pytest.raises(MeasureError, match="do not lie within the record"):
        tone_amplitude(time, values, FREQ, 30e-9, 10)
    with pytest.raises(MeasureError, match="do not lie within the record"):
        tone_offset(time, values, FREQ, 38e-9, 3)
