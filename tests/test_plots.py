import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def imbalance(code):
    return 1.5 - 0.19 * code + 0.004 * code**2


def trim_log(tmp_path, corner="tt", codes=range(16), extra=""):
    folder = tmp_path / "spec" / "trim" / corner
    folder.mkdir(parents=True)
    lines = ["imbalance_db = 0.028208", "best_code = 8", "phase_error_deg = 1.078911"]

    # codes written in reverse, so that a reader relying on order is caught
    lines += [f"imbalance_code{code}_db = {imbalance(code):.6f}" for code in reversed(codes)]
    lines += ["phase_error_code0_deg = 3.170822", "phase_error_code15_deg = 0.119545"]
    (folder / "command.log").write_text("\n".join(lines) + "\n" + extra)
    return tmp_path


def ac_response(tmp_path, corner="tt", header="frequency gain phase_error_deg", rows=20):
    folder = tmp_path / "spec" / "ac" / corner
    folder.mkdir(parents=True)
    lines = [f" {header} "]
    for index in range(rows):
        frequency = 1e6 * 10 ** (index / 5)
        gain = 6.0 - 10 * math.log10(1 + (frequency / 2e9) ** 2)
        phase = -1e-9 * frequency
        lines.append(f" {frequency:.10e}  {gain:.10e}  {phase:.10e} ")
    (folder / "ac_response.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


# trim
def test_trim_curve_in_code_order(tmp_path):
    curve = plots.trim_curve(trim_log(tmp_path), "tt")
    assert curve == pytest.approx([imbalance(code) for code in range(16)], abs=1e-6)
    assert curve[0] > 0 > curve[15]


def test_trim_curve_missing_code_fails(tmp_path):
    run = trim_log(tmp_path, codes=[code for code in range(16) if code != 11])
    with pytest.raises(plots.PlotError, match="no imbalance for code 11"):
        plots.trim_curve(run, "tt")


def test_trim_curve_garbled_line_fails(tmp_path):
    run = trim_log(tmp_path, extra="imbalance_code3_db = -0.4x\n")
    with pytest.raises(plots.PlotError, match="line 22: not a figure"):
        plots.trim_curve(run, "tt")


def test_trim_curve_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.trim_curve(tmp_path, "slow_cold")


# ac response
def test_response_columns(tmp_path):
    frequency, gain, phase = plots.read_response(ac_response(tmp_path), "tt")
    assert frequency[0] == pytest.approx(1e6)
    assert gain[0] == pytest.approx(6.0, abs=1e-5)
    assert gain[-1] < gain[0] - 3
    assert phase[10] == pytest.approx(-1e-9 * frequency[10])


def test_response_without_phase_fails(tmp_path):
    run = ac_response(tmp_path, header="frequency gain phase")
    with pytest.raises(plots.PlotError, match="no column 'phase_error_deg'"):
        plots.read_response(run, "tt")


def test_response_cut_short_fails(tmp_path):
    run = ac_response(tmp_path, rows=4)
    with pytest.raises(plots.PlotError, match="4 data rows"):
        plots.read_response(run, "tt")


def test_response_missing_corner_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_response(ac_response(tmp_path), "fast_hot")
