import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from measure.errors import MeasureError  # noqa: E402
from measure.phase_yield import (TEMPERATURES, YIELD_NAMES, drift_figures, drift_names, drift_report,  # noqa: E402
                                 distribution_report, histogram, over, read_points, sample_figures,
                                 sample_folders, spread, trimmed)

CASES = ROOT / "tests" / "cases" / "phase_yield"


def sweep_log(label, imbalance, phase):
    lines = []
    for code in range(16):
        lines.append(f"imbalance_{label}_code{code}_db = {imbalance(code)!r}")
        lines.append(f"phase_{label}_code{code}_deg = {phase(code)!r}")
    return "\n".join(lines) + "\n"


def slope(zero, step=-0.15):
    return lambda code: step * (code - zero)


# deck output
def test_sample_log_from_ngspice():
    points = read_points((CASES / "slow_cold_sample.log").read_text())
    assert sorted(points) == ["lp0", "lp1"]
    assert points["lp1"][8] == pytest.approx((0.0671005, -3.61939))
    assert points["lp0"][15] == pytest.approx((-1.21938, -0.326226))


def test_sample_log_best_codes():
    points = read_points((CASES / "slow_cold_sample.log").read_text())
    saving, normal = trimmed(points["lp1"]), trimmed(points["lp0"])
    assert (saving.best_code, saving.within) == (8, 1)
    assert saving.phase_deg == pytest.approx(-3.61939)
    assert (normal.best_code, normal.imbalance_db) == (8, pytest.approx(-0.00410275))


def test_labels_with_a_sign():
    log = sweep_log("lp1_t-40", slope(7.2), lambda code: -2.0) + sweep_log("lp1_t85", slope(8.6), lambda code: -1.0)
    assert sorted(read_points(log)) == ["lp1_t-40", "lp1_t85"]


def test_missing_code_fails():
    log = sweep_log("lp1", slope(7.2), lambda code: -2.0).replace("phase_lp1_code11_deg", "phase_lp1_code_deg")
    with pytest.raises(MeasureError, match="lp1: no phase at code 11"):
        read_points(log)


def test_repeated_point_fails():
    log = sweep_log("lp0", slope(7.2), lambda code: -2.0)
    with pytest.raises(MeasureError, match="given twice"):
        read_points(log + "imbalance_lp0_code3_db = 0.1\n")


def test_unknown_code_fails():
    log = sweep_log("lp0", slope(7.2), lambda code: -2.0)
    with pytest.raises(MeasureError, match="unknown trim code 16"):
        read_points(log + "imbalance_lp0_code16_db = 0.1\nphase_lp0_code16_deg = 1\n")


def test_no_points_fails():
    with pytest.raises(MeasureError, match="echoed no imbalance"):
        read_points("Note: Simulation executed from .control section\n")


def test_garbled_value_fails():
    log = sweep_log("lp0", slope(7.2), lambda code: -2.0).replace("phase_lp0_code4_deg = -2.0", "phase_lp0_code4_deg = x2")
    with pytest.raises(MeasureError, match="not a number"):
        read_points(log)


# best code and the phase limit
def test_phase_read_at_best_code():
    points = read_points(sweep_log("lp1", slope(10.4), lambda code: -6.0 + 0.5 * code))["lp1"]
    result = trimmed(points)
    assert result.best_code == 10
    assert result.imbalance_db == pytest.approx(-0.15 * (10 - 10.4))
    assert result.phase_deg == pytest.approx(-1.0)


@pytest.mark.parametrize("phase, within", [(-4.0, 1), (4.0, 1), (-4.001, 0), (4.001, 0), (0.0, 1)])
def test_within_at_the_limit(phase, within):
    points = {code: (0.1 * (code - 8), phase) for code in range(16)}
    assert trimmed(points).within == within


def test_nan_phase_at_best_code_fails():
    points = {code: (0.1 * (code - 8), math.nan if code == 8 else -2.0) for code in range(16)}
    with pytest.raises(MeasureError, match="phase error at trim code 8"):
        trimmed(points)


def test_nan_imbalance_fails():
    points = {code: (math.nan if code == 3 else 0.1 * (code - 8), -2.0) for code in range(16)}
    with pytest.raises(MeasureError, match="trim code 3"):
        trimmed(points)


# drift over temperature
def drift_log(room_zero, cold_zero, hot_zero):
    log = ""
    for mode in ("lp1", "lp0"):
        for zero, temp in zip((room_zero, cold_zero, hot_zero), TEMPERATURES.values()):
            log += sweep_log(f"{mode}_t{temp}", slope(zero), lambda code, temp=temp: -0.01 * temp - 0.3 * code)
    return log


def test_drift_keeps_the_room_code():
    figures = drift_figures(read_points(drift_log(8.1, 6.6, 9.7)))
    assert figures["lp_room_best_code"] == 8
    assert figures["cold_best_code"] == 7
    assert figures["hot_best_code"] == 10
    assert figures["cold_kept_imbalance_db"] == pytest.approx(-0.15 * (8 - 6.6))
    assert figures["hot_kept_imbalance_db"] == pytest.approx(-0.15 * (8 - 9.7))
    assert figures["hot_kept_phase_deg"] == pytest.approx(-0.85 - 2.4)
    assert figures["hot_phase_deg"] == pytest.approx(-0.85 - 3.0)
    assert sorted(figures) == sorted(drift_names())


def test_drift_needs_every_temperature():
    log = drift_log(8.1, 6.6, 9.7).replace("_t85_", "_t80_")
    with pytest.raises(MeasureError, match="no sweep lp1_t85"):
        drift_figures(read_points(log))


def test_drift_report_counts():
    samples = [drift_figures(read_points(drift_log(8.1, zero, 9.7))) for zero in (6.6, 8.0, 5.9)]
    text = "\n".join(drift_report(samples))
    assert "3 samples" in text
    # kept code 8 at -40 C: 0.21, 0.0 and 0.315 dB
    assert "-40 C at the 27 C code: over 0.2 dB: 2, over 4 deg: 0" in text
    assert "code other than at 27 C: 2" in text


# spread and histogram
def test_spread():
    result = spread([-1.0, -3.0, 2.0])
    assert result.mean == pytest.approx(-2.0 / 3)
    assert result.sigma == pytest.approx(math.sqrt(((1 / 3) ** 2 + (7 / 3) ** 2 + (8 / 3) ** 2) / 2))
    assert result.worst == -3.0


def test_spread_needs_two_samples():
    with pytest.raises(MeasureError, match="at least 2"):
        spread([1.0])


def test_spread_refuses_nan():
    with pytest.raises(MeasureError, match="finite"):
        spread([1.0, math.nan])


def test_over_counts_magnitudes():
    assert over([-4.2, 4.0, 3.9, 4.01, -4.0], 4.0) == 2


def test_histogram_bins():
    lines = histogram([-3.9, -3.8, -2.9, -2.6], 0.5, bar=4)
    assert [line.split()[0] for line in lines] == ["-4.00", "-3.50", "-3.00"]
    assert [int(line.split()[3]) for line in lines] == [2, 0, 2]
    assert lines[0].endswith("####")
    assert lines[1].rstrip().endswith("0")


def test_histogram_refuses_no_samples():
    with pytest.raises(MeasureError, match="no samples"):
        histogram([], 0.25)


# run folders
def test_sample_folders_in_number_order():
    folders = sample_folders(CASES / "samples", "slow_cold")
    assert [folder.name for folder in folders] == ["slow_cold_sample_1", "slow_cold_sample_2", "slow_cold_sample_10"]


def test_no_sample_at_the_corner_fails():
    with pytest.raises(MeasureError, match="no fast_hot sample"):
        sample_folders(CASES / "samples", "fast_hot")


def test_sample_lacking_a_figure_fails():
    with pytest.raises(MeasureError, match="gives no lp_best_code"):
        sample_figures(CASES / "samples" / "tt_sample_1", YIELD_NAMES)


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no command.log"):
        sample_figures(tmp_path, YIELD_NAMES)


def test_distribution_report():
    samples = [sample_figures(folder, YIELD_NAMES) for folder in sample_folders(CASES / "samples", "slow_cold")]
    text = "\n".join(distribution_report(samples))
    assert "within 4 deg: 2 of 3" in text
    assert "within 4 deg: 3 of 3" in text
    assert "worst   -4.250 deg" in text
    assert "best code 8 to 9" in text


# the drift deck
def test_drift_deck_writes_each_temperature_out():
    import trim_drift

    body = trim_drift.body()
    assert "{temp}" not in body
    assert [line.strip() for line in body.splitlines() if "option temp" in line] == [
        f"option temp = {temp}" for temp in TEMPERATURES.values()]
    assert body.count(".control") == 1 and body.count(".endc") == 1
