import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PAGE = "Corners\n=======\n\n.. begin mc figures\n.. end mc figures\n\nAfter.\n"

# code 0 and code 15 give +1.4 and -1.3 dB without mismatch, so the last sample is out of reach
UNTRIMMED = (-0.3, -0.1, 0.2, 1.6)
OWN_ENDS = ((1.2, -1.5), (1.3, -1.4), (1.6, -1.1), (3.0, 0.2))


def yield_run(tmp_path, untrimmed=UNTRIMMED, shares=(0.75, 0.75), nominal_code0=None, drop=None):
    folder = tmp_path / "mc"
    for index, (value, (code0, code15)) in enumerate(zip(untrimmed, OWN_ENDS), start=1):
        figures = {
            "trimmable": int(-1.3 <= value <= 1.4),
            "brackets": int(code15 <= 0 <= code0),
            "untrimmed_db": value,
            "code0_db": code0,
            "code15_db": code15,
            "code0_nominal_db": (nominal_code0 or {}).get(index, 1.4),
            "code15_nominal_db": -1.3,
        }
        if drop and drop[0] == index:
            del figures[drop[1]]
        sample = folder / "spec" / "yield" / f"slow_cold_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))

    count = len(untrimmed)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'trim_yield,"slow_cold, mean of {count} samples",{shares[0]},,schematic\n'
        f'trim_bracket,"slow_cold, mean of {count} samples",{shares[1]},,schematic\n')
    (tmp_path / "mc.seconds").write_text("42\n")
    page = tmp_path / "corners.rst"
    page.write_text(PAGE)
    return folder, page


def report(folder, page):
    return subprocess.run([sys.executable, "doc/corners.py", "mc", str(folder), "--command", "signoff sim x",
                           "--document", str(page)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def rows(page):
    found = {}
    for line in page.read_text().splitlines():
        parts = line.strip().split("  ")
        if len(parts) > 1 and not line.strip().startswith("="):
            found[parts[0]] = parts[-1].strip()
    return found


def test_known_samples_read_back(tmp_path):
    folder, page = yield_run(tmp_path)
    result = report(folder, page)
    assert result.returncode == 0, result.stderr
    table = rows(page)
    assert table["share trimmable (trim_yield, at least 0.95)"] == "0.750"
    assert table["share whose own codes 0 and 15 bracket zero (trim_bracket)"] == "0.750"
    assert table["untrimmed imbalance at code 8, mean"] == "+0.350 dB"
    # sample deviation, n - 1 in the denominator
    assert table["untrimmed imbalance at code 8, sigma"] == "0.858 dB"
    assert table["code 0 imbalance without mismatch"] == "+1.400 dB"
    assert table["code 15 imbalance without mismatch"] == "-1.300 dB"
    assert table["samples not trimmable"] == "4"
    assert table["samples whose own codes do not bracket zero"] == "4"
    assert "42 s of wall time" in page.read_text()
    assert page.read_text().endswith("\n.. end mc figures\n\nAfter.\n")


def test_sample_without_a_figure_fails(tmp_path):
    folder, page = yield_run(tmp_path, drop=(3, "untrimmed_db"))
    result = report(folder, page)
    assert result.returncode == 2
    assert "untrimmed_db" in result.stderr
    assert page.read_text() == PAGE


def test_share_that_disagrees_with_signoff_fails(tmp_path):
    folder, page = yield_run(tmp_path, shares=(1.0, 0.75))
    result = report(folder, page)
    assert result.returncode == 2
    assert "trim_yield" in result.stderr
    assert page.read_text() == PAGE


def test_nominal_end_that_moves_between_samples_fails(tmp_path):
    folder, page = yield_run(tmp_path, nominal_code0={2: 1.45})
    result = report(folder, page)
    assert result.returncode == 2
    assert "code0_nominal_db" in result.stderr


def test_unfinished_run_fails(tmp_path):
    folder, page = yield_run(tmp_path)
    (tmp_path / "mc.seconds").unlink()
    result = report(folder, page)
    assert result.returncode == 2
    assert page.read_text() == PAGE


def test_page_without_markers_fails(tmp_path):
    folder, page = yield_run(tmp_path)
    page.write_text("Corners\n=======\n")
    result = report(folder, page)
    assert result.returncode == 2
    assert page.read_text() == "Corners\n=======\n"


def test_configured_netlist_is_named_after_the_configuration(tmp_path):
    folder, page = yield_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",schematic\n", ",configured\n"))
    result = report(folder, page)
    assert result.returncode == 0, result.stderr
    text = " ".join(page.read_text().split())
    assert 'on the netlist extracted from its layout (parasitics "c") of balun_core' in text


OFFSET_PAGE = "Corners\n=======\n\n.. begin offsets figures\n.. end offsets figures\n"
OFFSET_FIGURES = {
    "tran433": {"gain_db": 6.4, "phase_error_deg": 2.5, "imbalance_db": -0.3},
    "trim": {"imbalance_db": 0.05, "best_code": 7, "phase_error_deg": 2.8},
    "headroom": {"cm_margin_mv": 61.0},
}


def offset_run(tmp_path, names, drop=None):
    folder = tmp_path / "offsets"
    for name in names:
        for bench, figures in OFFSET_FIGURES.items():
            run = folder / "spec" / bench / name
            run.mkdir(parents=True)
            # the power-saving runs read apart from the normal ones by their gain
            shown = dict(figures, gain_db=7.1) if "_lp_1" in name and bench == "tran433" else figures
            if drop == (bench, name):
                shown = {key: value for key, value in shown.items() if key != "phase_error_deg"}
            log = "command.log" if bench in ("trim", "headroom") else "post.log"
            (run / log).write_text("".join(f"{key} = {value}\n" for key, value in shown.items()))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,x,6.4,dB,configured\n")
    (tmp_path / "offsets.seconds").write_text("77\n")
    (tmp_path / "offsets.log").write_text("row gain, met: 6.4 dB (at least 4.5, at most 8) at slow_cold_vcm_low\n")
    page = tmp_path / "corners.rst"
    page.write_text(OFFSET_PAGE)
    return folder, page


def offset_report(folder, page):
    return subprocess.run([sys.executable, "doc/corners.py", "offsets", str(folder), "--command", "signoff sim y",
                           "--document", str(page)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_offset_runs_read_back_in_corner_and_offset_order(tmp_path):
    names = ["sf_cold_1v62_vcm_high_offset_0.002", "slow_cold_vcm_low_lp_1_offset_-0.002",
             "slow_cold_vcm_low_offset_0.002", "slow_cold_vcm_low_offset_-0.002"]
    folder, page = offset_run(tmp_path, names)
    result = offset_report(folder, page)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in page.read_text().splitlines() if line.strip().startswith(("slow", "sf"))]
    assert [line[:4] for line in lines] == [
        ["slow_cold_vcm_low", "normal", "-2", "6.40"],
        ["slow_cold_vcm_low", "normal", "+2", "6.40"],
        ["slow_cold_vcm_low", "power", "saving", "-2"],
        ["sf_cold_1v62_vcm_high", "normal", "+2", "6.40"],
    ]
    assert lines[2][4] == "7.10"
    assert lines[0][-4:] == ["0.050", "7", "2.80", "61"]
    assert "77 s of wall time" in page.read_text()


def test_offset_run_without_a_figure_fails(tmp_path):
    name = "slow_cold_vcm_low_offset_0.002"
    folder, page = offset_run(tmp_path, [name], drop=("trim", name))
    result = offset_report(folder, page)
    assert result.returncode == 2
    assert "phase_error_deg" in result.stderr
    assert page.read_text() == OFFSET_PAGE


def test_offset_run_at_an_unknown_corner_fails(tmp_path):
    folder, page = offset_run(tmp_path, ["nokit_corner_offset_0.002"])
    result = offset_report(folder, page)
    assert result.returncode == 2
    assert "nokit_corner" in result.stderr


def test_folder_without_offset_runs_fails(tmp_path):
    folder, page = offset_run(tmp_path, ["slow_cold_vcm_low"])
    result = offset_report(folder, page)
    assert result.returncode == 2
    assert "no tran433 run with an input offset" in result.stderr
