import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/measure"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)$")
AT_433 = ["--freq", "433e6", "--start", "10e-9", "--stop", "30e-9"]

# trim and p1db records are shorter
SHORT_433 = ["--freq", "433e6", "--start", "10e-9", "--stop", "20e-9"]
AT_10 = ["--freq", "10e6", "--start", "200e-9", "--stop", "650e-9"]


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    parsed = [FIGURE.match(line) for line in lines]
    assert all(parsed), lines
    values = {match[1]: float(match[2]) for match in parsed}
    assert len(values) == len(lines)
    return values


def assert_fails(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("measure: error: ")
    assert message in lines[0]


# figures
def test_tran_known_pair():
    values = figures("tran", f"{CASES}/balun_433.txt", *AT_433)
    assert list(values) == ["gain_db", "imbalance_db", "phase_error_deg", "in_mv"]
    expected_gain = 20 * math.log10(abs(1.10 + 0.95 * complex(math.cos(math.radians(3.0)), math.sin(math.radians(3.0)))))
    assert values["gain_db"] == pytest.approx(expected_gain, abs=0.01)
    assert values["imbalance_db"] == pytest.approx(20 * math.log10(1.10 / 0.95), abs=0.01)
    assert values["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert values["in_mv"] == pytest.approx(50.0, rel=2e-3)


def test_tran_exchanged_outputs():
    straight = figures("tran", f"{CASES}/balun_433.txt", *AT_433)
    exchanged = figures("tran", f"{CASES}/balun_433.txt", *AT_433, "--outp", "V(OUTN)", "--outn", "v(outp)")
    assert exchanged["imbalance_db"] == pytest.approx(-straight["imbalance_db"], abs=2e-6)
    assert exchanged["phase_error_deg"] == pytest.approx(straight["phase_error_deg"], abs=2e-6)
    assert exchanged["gain_db"] == pytest.approx(straight["gain_db"], abs=2e-6)


def test_fit_starts_after_the_start_up():
    settled = figures("tran", f"{CASES}/startup_433.txt", *AT_433)
    known = figures("tran", f"{CASES}/balun_433.txt", *AT_433)
    for name in ("gain_db", "imbalance_db", "phase_error_deg"):
        assert settled[name] == pytest.approx(known[name], abs=1e-4)

    # the same file fitted from its first sample reads the start-up too
    whole = figures("tran", f"{CASES}/startup_433.txt", "--freq", "433e6", "--start", "0", "--stop", "30e-9")
    assert abs(whole["gain_db"] - known["gain_db"]) > 0.5
    assert abs(whole["phase_error_deg"] - known["phase_error_deg"]) > 2.0


def test_gain_at_10_mhz():
    values = figures("gain", f"{CASES}/gain_10mhz.txt", *AT_10)
    assert list(values) == ["gain_db"]
    assert values["gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize(
    "directory, law, departure, code",
    [
        ("trim_rising", lambda code: 0.15 * (code - 4.3), lambda code: 0.3 * (code - 2.5), 4),
        ("trim_falling", lambda code: -0.12 * (code - 10.4), lambda code: -0.25 * (code - 12), 10),
    ],
)
def test_trim(directory, law, departure, code):
    values = figures("trim", f"{CASES}/{directory}", *SHORT_433)
    assert list(values) == [
        "imbalance_db",
        "best_code",
        "phase_error_deg",
        *[f"imbalance_code{each}_db" for each in range(16)],
        "phase_error_code0_deg",
        "phase_error_code15_deg",
    ]
    assert values["best_code"] == code
    assert values["imbalance_db"] == pytest.approx(abs(law(code)), abs=1e-3)
    for each in range(16):
        assert values[f"imbalance_code{each}_db"] == pytest.approx(law(each), abs=1e-3)

    # the phase is read at the code that the imbalance picks, as a magnitude
    assert values["phase_error_deg"] == pytest.approx(abs(departure(code)), abs=0.01)
    for reported in (0, 15):
        assert values[f"phase_error_code{reported}_deg"] == pytest.approx(abs(departure(reported)), abs=0.01)


def test_p1db():
    values = figures("p1db", f"{CASES}/p1db", *SHORT_433)
    assert list(values) == ["in_p1db_mv", "gain_small_db"]

    # outputs follow in / sqrt(1 + (in / 150 mV)^2), referred to the 10 mV point
    expected = 150.0 * math.sqrt((1 + (10.0 / 150.0) ** 2) * 10**0.1 - 1)
    assert values["in_p1db_mv"] == pytest.approx(expected, rel=0.02)
    assert values["gain_small_db"] == pytest.approx(20 * math.log10(2 / math.sqrt(1 + (10.0 / 150.0) ** 2)), abs=0.01)


@pytest.mark.parametrize(
    "arguments",
    [
        ["tran", f"{CASES}/balun_433.txt", *AT_433],
        ["gain", f"{CASES}/gain_10mhz.txt", *AT_10],
        ["trim", f"{CASES}/trim_falling", *SHORT_433],
        ["p1db", f"{CASES}/p1db", *SHORT_433],
    ],
)
def test_printed_lines_parse(arguments):
    result = run(*arguments)
    assert result.returncode == 0
    for line in result.stdout.splitlines():
        name, equals, number = line.split(" ")
        assert name.isidentifier() and equals == "="
        assert math.isfinite(float(number))


# failures
@pytest.mark.parametrize(
    "name, stop, message",
    [
        ("absent.txt", "30e-9", "no such file"),
        ("empty.txt", "30e-9", "empty file"),
        ("truncated.txt", "30e-9", "last line is cut off"),
        ("cut_on_row.txt", "30e-9", "record ends at 19.894 ns, short of the stop time 30 ns"),
        ("balun_433.txt", "20e-9", "record ends at 30 ns, past the stop time 20 ns"),
        ("short_periods.txt", "16e-9", "only 2 whole periods"),
        ("garbled.txt", "30e-9", "line 4: 'overflow' is not a number"),
        ("missing_column.txt", "30e-9", "no column 'v(outn)'"),
        ("nan_value.txt", "30e-9", "line 4: 'nan' is not a finite number"),
        ("short_row.txt", "30e-9", "line 3: 3 fields, expected 4"),
        ("time_backwards.txt", "30e-9", "line 4: time does not increase"),
        ("no_header.txt", "30e-9", "no header line"),
    ],
)
@pytest.mark.parametrize("command", ["tran", "gain"])
def test_broken_file_fails(command, name, stop, message):
    assert_fails(run(command, f"{CASES}/{name}", "--freq", "433e6", "--start", "10e-9", "--stop", stop), message)


def test_cut_record_would_read_without_its_stop():
    # four whole periods remain after the cut, so only the stop time tells it from a whole record
    values = figures("tran", f"{CASES}/cut_on_row.txt", "--freq", "433e6", "--start", "10e-9", "--stop", "19.894e-9")
    assert values["phase_error_deg"] == pytest.approx(3.0, abs=0.05)


def test_missing_trim_code_fails(tmp_path):
    for code in range(16):
        if code != 9:
            shutil.copy(ROOT / CASES / "trim_rising" / f"trim_{code:02d}.txt", tmp_path)
    assert_fails(run("trim", tmp_path, *SHORT_433), "no trim file for code 9")


@pytest.mark.parametrize(
    "case, message",
    [
        ("truncated.txt", "trim_12.txt: last line is cut off"),
        ("cut_on_row.txt", "trim_12.txt: record ends at 19.894 ns, short of the stop time 20 ns"),
    ],
)
def test_broken_trim_file_fails(tmp_path, case, message):
    for code in range(16):
        shutil.copy(ROOT / CASES / "trim_rising" / f"trim_{code:02d}.txt", tmp_path)
    shutil.copy(ROOT / CASES / case, tmp_path / "trim_12.txt")
    assert_fails(run("trim", tmp_path, *SHORT_433), message)


def test_cut_p1db_file_fails(tmp_path):
    for path in (ROOT / CASES / "p1db").glob("p1db_*.txt"):
        shutil.copy(path, tmp_path)
    shutil.copy(ROOT / CASES / "cut_on_row.txt", tmp_path / "p1db_050.txt")
    assert_fails(run("p1db", tmp_path, *SHORT_433), "p1db_050.txt: record ends at 19.894 ns, short of the stop time 20 ns")


def test_p1db_without_fall_fails(tmp_path):
    for amplitude_mv in (10, 25, 50):
        shutil.copy(ROOT / CASES / "p1db" / f"p1db_{amplitude_mv:03d}.txt", tmp_path)
    assert_fails(run("p1db", tmp_path, *SHORT_433), "gain did not fall 1 dB up to 49.9")


def test_p1db_with_too_few_files_fails(tmp_path):
    shutil.copy(ROOT / CASES / "p1db" / "p1db_010.txt", tmp_path)
    assert_fails(run("p1db", tmp_path, *SHORT_433), "1 p1db_*.txt files, at least 3 needed")


@pytest.mark.parametrize("command", ["trim", "p1db"])
def test_missing_directory_fails(command):
    assert_fails(run(command, f"{CASES}/absent", *SHORT_433), "no such directory")


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["tran", f"{CASES}/balun_433.txt", "--start", "10e-9", "--stop", "30e-9"], "--freq"),
        (["tran", f"{CASES}/balun_433.txt", "--freq", "433e6", "--start", "10e-9"], "--stop"),
        (["tran", f"{CASES}/balun_433.txt", "--freq", "fast", "--start", "10e-9", "--stop", "30e-9"], "invalid float value"),
        (["tran", f"{CASES}/balun_433.txt", "--freq=-433e6", "--start", "10e-9", "--stop", "30e-9"], "frequency must be positive"),
        (["tran", f"{CASES}/balun_433.txt", "--freq", "433e6", "--start", "1e-9", "--stop", "30e-9"], "before the first sample"),
        (["tran", f"{CASES}/balun_433.txt", "--freq", "433e6", "--start", "40e-9", "--stop", "30e-9"], "does not lie after the fit start"),
        (["sweep", "x"], "invalid choice"),
        ([], "required"),
    ],
)
def test_bad_request_fails(arguments, message):
    assert_fails(run(*arguments), message)
