import re
import subprocess
from pathlib import Path

import pytest

from measure.reports import summary_count

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "logic"


def simulate(tmp_path, *sources):
    image = tmp_path / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True, cwd=tmp_path)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True,
                          cwd=tmp_path).stdout


def amplitudes(log, step):
    match = re.search(rf"^{step} a = (\S+) b = (\S+)$", log, re.MULTILINE)
    assert match, f"no '{step}' line in:\n{log}"
    return float(match.group(1)), float(match.group(2))


# tone meter: known sines with an offset and a harmonic on one of them
@pytest.fixture(scope="module")
def meter_log(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("meter"), ROOT / "tb" / "tone_meter.sv", CASES / "tone_meter_tb.sv")


def test_meter_reads_known_amplitudes(meter_log):
    a, b = amplitudes(meter_log, "first")
    assert a == pytest.approx(0.2, rel=2e-3)
    assert b == pytest.approx(0.1, rel=2e-3)


def test_meter_keeps_each_signal_apart(meter_log):
    a, b = amplitudes(meter_log, "second")
    assert a == pytest.approx(0.05, rel=2e-3)
    assert b == pytest.approx(0.15, rel=2e-3)


def test_unknown_signal_gives_no_amplitude(meter_log):
    match = re.search(r"^unknown a = (\S+) b", meter_log, re.MULTILINE)
    assert match and match.group(1) in ("nan", "-nan")


# reset test: a register whose reset waits for the clock must be caught
def test_reset_test_passes_the_register(tmp_path):
    log = simulate(tmp_path, ROOT / "rtl" / "trim_reg.sv", ROOT / "tb" / "trim_reg_reset_tb.sv")
    assert summary_count(log, "reset_unknowns") == 0


def test_reset_test_catches_a_synchronous_reset(tmp_path):
    source = (ROOT / "rtl" / "trim_reg.sv").read_text()
    synchronous = source.replace("posedge clk or negedge rst_n", "posedge clk")
    assert synchronous != source
    (tmp_path / "trim_reg.sv").write_text(synchronous)
    log = simulate(tmp_path, tmp_path / "trim_reg.sv", ROOT / "tb" / "trim_reg_reset_tb.sv")
    assert summary_count(log, "reset_unknowns") == 5


def test_reset_test_catches_lp_left_out_of_reset(tmp_path):
    source = (ROOT / "rtl" / "trim_reg.sv").read_text()
    partial = source.replace("{lp, trim} <= {1'b0, RESET_CODE};", "trim <= RESET_CODE;")
    assert partial != source
    (tmp_path / "trim_reg.sv").write_text(partial)
    log = simulate(tmp_path, tmp_path / "trim_reg.sv", ROOT / "tb" / "trim_reg_reset_tb.sv")
    assert summary_count(log, "reset_unknowns") == 4
    assert "unknown: lp = x" in log


# both testbenches must stay within what Verilator accepts as well as Icarus
@pytest.mark.parametrize("top, sources", [
    ("trim_reg_reset_tb", ["rtl/trim_reg.sv", "tb/trim_reg_reset_tb.sv"]),
    ("trim_reg_tb", ["rtl/trim_reg.sv", "model/balun_model.sv", "tb/tone_meter.sv", "tb/trim_reg_tb.sv"]),
])
def test_testbench_passes_verilator_lint(top, sources):
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", "--top-module", top, *sources],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr
