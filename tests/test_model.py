import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import icarus  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.fit import balun_figures, fit_sine  # noqa: E402
from measure.model import (input_ip3, parameter_list, read_parameters, tail_currents, tone_amplitudes,  # noqa: E402
                           trim_search)
from measure.waveform import read_waveform  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
FREQ = 433e6

# a model with round figures, the trimmed tail 10 uA a code about 400 uA
KNOWN = {
    "freq_hz": FREQ, "vlim": 0.15, "coupling_re": 1.0, "coupling_im": 0.0,
    "gm1_p_re": 4.0e-3, "gm1_p_im": -0.4e-3, "gm1_n_re": 4.0e-3, "gm1_n_im": -0.4e-3,
    "y3_p_re": 3.4e-3, "y3_p_im": -0.1e-3, "y3_n_re": 3.4e-3, "y3_n_im": -0.1e-3,
    "yo_p_re": 0.16e-3, "yo_p_im": 0.13e-3, "yo_n_re": 0.16e-3, "yo_n_im": 0.13e-3,
    "g_mix": 0.5e-3, "c_mix": 100e-15, "c_wire_p": 50e-15, "c_wire_n": 50e-15,
    "y_share": 0.25e-3, "y3_exponent": 1.0,
    **{f"i_tail_{code}": 400e-6 + (code - 8) * 10e-6 for code in range(16)},
}


def phasors(parameters, code):
    """outp and outn per volt of input, from the model's node equations at freq_hz."""
    omega = 2 * math.pi * parameters["freq_hz"]
    scale = (parameters[f"i_tail_{code}"] / parameters["i_tail_8"]) ** parameters["y3_exponent"]
    admittance = {}
    for side, factor in (("p", scale), ("n", 1.0)):
        conductance = factor * parameters[f"y3_{side}_re"] + parameters[f"yo_{side}_re"] + parameters["g_mix"]
        capacitance = ((parameters[f"y3_{side}_im"] + parameters[f"yo_{side}_im"]) / omega + parameters["c_mix"]
                       + parameters[f"c_wire_{side}"])
        admittance[side] = conductance + 1j * omega * capacitance
    pull = (parameters["g_mix"] + parameters["y_share"]) / 2
    matrix = np.array([[admittance["p"] - pull, -pull], [-pull, admittance["n"] - pull]])
    coupling = complex(parameters["coupling_re"], parameters["coupling_im"])
    drive = [coupling * abs(complex(parameters["gm1_p_re"], parameters["gm1_p_im"])),
             -coupling * abs(complex(parameters["gm1_n_re"], parameters["gm1_n_im"]))]
    return np.linalg.solve(matrix, drive)


def run_model(parameters, code, directory, amplitude=1e-3):
    image = icarus.compile_bench("sine_tb.sv", parameters, directory)
    icarus.run(["vvp", "-n", str(image), f"+amplitude={amplitude!r}", f"+code={code}", "+file=model.txt"], directory)
    return read_waveform(Path(directory) / "model.txt")


def simulate(parameters, code, directory, amplitude=1e-3):
    wave = run_model(parameters, code, directory, amplitude)
    return balun_figures(wave.time, wave.column("v(in)"), wave.column("v(outp)"), wave.column("v(outn)"), FREQ, 10e-9)


def output_phase_deg(wave):
    """Phase of outp - outn against the input at FREQ."""
    source = fit_sine(wave.time, wave.column("v(in)"), FREQ, 10e-9)
    output = fit_sine(wave.time, wave.column("v(outp)") - wave.column("v(outn)"), FREQ, 10e-9)
    return math.degrees(cmath.phase(cmath.exp(1j * (output.phase - source.phase))))


# the model in Icarus
@pytest.mark.parametrize("code", [0, 8, 15])
def test_model_follows_its_node_equations(tmp_path, code):
    outp, outn = phasors(KNOWN, code)
    figures = simulate(KNOWN, code, tmp_path)
    assert figures.gain_db == pytest.approx(20 * math.log10(abs(outp - outn)), abs=0.02)
    assert figures.imbalance_db == pytest.approx(20 * math.log10(abs(outp) / abs(outn)), abs=0.02)


@pytest.mark.parametrize("magnitude, degrees", [(0.9, 5.0), (0.98, -2.0)])
def test_coupling_scales_and_turns_the_outputs(tmp_path, magnitude, degrees):
    factor = magnitude * cmath.exp(1j * math.radians(degrees))
    coupled = dict(KNOWN, coupling_re=factor.real, coupling_im=factor.imag)
    plain_wave = run_model(KNOWN, 8, tmp_path / "plain")
    coupled_wave = run_model(coupled, 8, tmp_path / "coupled")
    plain, figures = (balun_figures(wave.time, wave.column("v(in)"), wave.column("v(outp)"), wave.column("v(outn)"),
                                    FREQ, 10e-9) for wave in (plain_wave, coupled_wave))
    outp, outn = phasors(coupled, 8)
    assert figures.gain_db == pytest.approx(20 * math.log10(abs(outp - outn)), abs=0.02)
    assert figures.gain_db - plain.gain_db == pytest.approx(20 * math.log10(magnitude), abs=0.005)
    assert output_phase_deg(coupled_wave) - output_phase_deg(plain_wave) == pytest.approx(degrees, abs=0.02)
    assert figures.imbalance_db == pytest.approx(plain.imbalance_db, abs=0.002)
    assert figures.phase_error_deg == pytest.approx(plain.phase_error_deg, abs=0.01)


def test_lower_code_raises_outp(tmp_path):
    low = simulate(KNOWN, 0, tmp_path / "low")
    high = simulate(KNOWN, 15, tmp_path / "high")
    assert low.imbalance_db > 1.0
    assert high.imbalance_db < -0.8


def test_stronger_outn_side_reads_negative(tmp_path):
    stronger = dict(KNOWN, gm1_n_re=2 * KNOWN["gm1_n_re"], gm1_n_im=2 * KNOWN["gm1_n_im"])
    outp, outn = phasors(stronger, 8)
    figures = simulate(stronger, 8, tmp_path)
    assert figures.imbalance_db == pytest.approx(20 * math.log10(abs(outp) / abs(outn)), abs=0.02)
    assert figures.imbalance_db < -4


def static_gain_change_db(parameters, amplitude):
    """Fundamental gain at AMPLITUDE against small signal, for one side with its node capacitance left
    out: gm1 vlim tanh(vin / vlim) = (yo + g_mix) v + I3 tanh(g3 v / I3), solved sample by sample."""
    gm1 = abs(complex(parameters["gm1_p_re"], parameters["gm1_p_im"]))
    limit, g3, i3 = parameters["vlim"], parameters["y3_p_re"], parameters["i_tail_8"]
    rest = parameters["yo_p_re"] + parameters["g_mix"]
    angle = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    outputs = []
    for current in gm1 * limit * np.tanh(amplitude * np.sin(angle) / limit):
        low, high = -10.0, 10.0
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (low, middle) if rest * middle + i3 * math.tanh(g3 * middle / i3) > current else (middle, high)
        outputs.append(low)
    fundamental = 2 * abs(np.mean(np.array(outputs) * np.exp(-1j * angle)))
    return 20 * math.log10(fundamental / amplitude) - 20 * math.log10(gm1 / (g3 + rest))


def test_input_limit_compresses_as_tanh(tmp_path):
    # loads that never run out of current leave the splitting pairs' limit alone
    parameters = dict(KNOWN, **{f"i_tail_{code}": 1e3 * KNOWN[f"i_tail_{code}"] for code in range(16)})
    small = simulate(parameters, 8, tmp_path / "small")
    large = simulate(parameters, 8, tmp_path / "large", amplitude=0.3)
    expected = static_gain_change_db(parameters, 0.3)
    assert expected < -4
    assert large.gain_db - small.gain_db == pytest.approx(expected, abs=0.05)


def test_load_limit_expands(tmp_path):
    # a linear input leaves the loads' limit alone; the node capacitance moves it by about 5 %
    parameters = dict(KNOWN, vlim=100.0)
    small = simulate(parameters, 8, tmp_path / "small")
    large = simulate(parameters, 8, tmp_path / "large", amplitude=0.05)
    expected = static_gain_change_db(parameters, 0.05)
    assert expected > 0.25
    assert large.gain_db - small.gain_db == pytest.approx(expected, rel=0.1)


def test_unknown_code_gives_no_output(tmp_path):
    (tmp_path / "balun_parameters.svh").write_text(parameter_list(KNOWN))
    (tmp_path / "unknown_tb.sv").write_text("""`timescale 1ps / 1fs
module unknown_tb;
    real in = 1e-3, outp, outn;
    logic [3:0] trim = 4'b1x00;
    balun_model #(
`include "balun_parameters.svh"
    ) dut (.in(in), .trim(trim), .outp(outp), .outn(outn));
    initial begin
        #1000 $display("unknown %0d %0d", outp != outp, outn != outn);
        trim = 4'd8;
        #1000 $display("known %0d %0d", outp != outp, outn != outn);
        $finish;
    end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "unknown.vvp"),
                    str(ROOT / "model" / "balun_model.sv"), str(tmp_path / "unknown_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "unknown.vvp")], capture_output=True, text=True,
                            check=True).stdout
    assert "unknown 1 1" in output
    assert "known 0 0" in output


# parameter files
def test_parameter_list_is_instance_overrides():
    assert parameter_list({"vlim": 0.15, "g_mix": 5e-4}) == "    .vlim(0.15),\n    .g_mix(0.0005)\n"


@pytest.mark.parametrize("parameters, message", [
    ({}, "no model parameters"),
    ({"vlim": math.inf}, "not a finite number"),
    ({"2vlim": 0.15}, "not a parameter name"),
])
def test_parameter_list_refuses(parameters, message):
    with pytest.raises(MeasureError, match=message):
        parameter_list(parameters)


def test_read_parameters_known_file():
    parameters = read_parameters(CASES / "parameters.txt")
    assert list(parameters) == ["freq_hz", "vlim", "gm1_p_re", "gm1_p_im", "gm1_n_re", "gm1_n_im"]
    assert parameters["vlim"] == 0.15
    assert parameters["gm1_p_im"] == -0.0004
    assert parameters["gm1_n_re"] == 0.0041


@pytest.mark.parametrize("name, message", [
    ("no_equals.txt", "is not 'name = value'"),
    ("not_a_number.txt", "'fast' is not a number"),
    ("repeated.txt", "vlim is given twice"),
    ("nan_value.txt", "not a finite number"),
    ("empty.txt", "no parameters"),
    ("missing.txt", "no such file"),
])
def test_read_parameters_refuses(name, message):
    with pytest.raises(MeasureError, match=message):
        read_parameters(CASES / name)


# tail currents
def test_tail_currents_follow_the_dac_about_code_8():
    dac = [10e-6 * code for code in range(16)]
    currents = tail_currents(400e-6, dac)
    assert currents[8] == pytest.approx(400e-6)
    assert currents[0] == pytest.approx(320e-6)
    assert currents[15] == pytest.approx(470e-6)


@pytest.mark.parametrize("dac, message", [
    ([10e-6 * code for code in range(15)], "15 DAC currents"),
    ([10e-6 * code for code in range(15, -1, -1)], "do not rise"),
    ([10e-6 * code for code in range(15)] + [math.nan], "not a finite number"),
    ([100e-6 * code for code in range(16)], "code 0 leaves"),
])
def test_tail_currents_refuse(dac, message):
    with pytest.raises(MeasureError, match=message):
        tail_currents(400e-6, dac)


# two tones
def two_tone_record(amplitude, vlim, freqs=(432e6, 434e6), stop=520.1e-9, step=1 / (64 * 433e6)):
    time = np.arange(0, stop, step)
    source = amplitude * sum(np.sin(2 * np.pi * freq * time) for freq in freqs)
    return time, vlim * np.tanh(source / vlim)


def test_tone_amplitudes_known_tones():
    time = np.arange(0, 521e-9, 1 / (64 * 433e6))
    values = (0.3 + 2.0 * np.cos(2 * np.pi * 432e6 * time + 0.4) + 0.5 * np.sin(2 * np.pi * 434e6 * time)
              + 1e-3 * np.cos(2 * np.pi * 430e6 * time))
    amplitudes = tone_amplitudes(time, values, [432e6, 434e6, 430e6, 436e6], 20e-9)
    assert amplitudes == pytest.approx([2.0, 0.5, 1e-3, 0.0], abs=1e-6)


def test_tanh_intercept_is_twice_vlim():
    vlim = 0.15
    levels = [1e-3, 2e-3, 4e-3, 8e-3]
    rows = []
    for level in levels:
        time, values = two_tone_record(level, vlim)
        tones = tone_amplitudes(time, values, [432e6, 434e6, 430e6, 436e6], 20e-9)
        rows.append((level, (tones[0] + tones[1]) / 2, (tones[2] + tones[3]) / 2))
    intercept = input_ip3(*zip(*rows))
    assert intercept.iip3 == pytest.approx(2 * vlim, rel=0.01)
    assert intercept.im3_slope == pytest.approx(3, abs=0.02)
    assert intercept.fundamental_slope == pytest.approx(1, abs=0.02)


def test_intercept_of_straight_lines():
    # fundamental 2x, products 0.5 x^3: they cross where 2 x = 0.5 x^3, at x = 2
    levels = [0.01, 0.02, 0.04]
    intercept = input_ip3(levels, [2 * x for x in levels], [0.5 * x ** 3 for x in levels])
    assert intercept.iip3 == pytest.approx(2.0, rel=1e-9)


def test_intercept_refuses_compressed_levels():
    levels = [0.1, 0.2, 0.4]
    with pytest.raises(MeasureError, match="not near 1 and 3"):
        input_ip3(levels, [2 * x for x in levels], [0.5 * x ** 2 for x in levels])


@pytest.mark.parametrize("levels, fundamentals, products, message", [
    ([0.01], [0.02], [1e-6], "at least 2"),
    ([0.01, 0.02], [0.02, 0.0], [1e-6, 8e-6], "positive"),
    ([0.01, 0.01], [0.02, 0.02], [1e-6, 1e-6], "given twice"),
])
def test_intercept_refuses(levels, fundamentals, products, message):
    with pytest.raises(MeasureError, match=message):
        input_ip3(levels, fundamentals, products)


def test_tone_amplitudes_refuse_short_record():
    time = np.arange(0, 300e-9, 1 / (64 * 433e6))
    with pytest.raises(MeasureError, match="shorter than one period"):
        tone_amplitudes(time, np.sin(2 * np.pi * 432e6 * time), [432e6, 434e6], 20e-9)


def test_tone_amplitudes_refuse_nan():
    time = np.arange(0, 600e-9, 1 / (64 * 433e6))
    values = np.sin(2 * np.pi * 432e6 * time)
    values[100] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        tone_amplitudes(time, values, [432e6, 434e6], 20e-9)


# trim search
def line(offset):
    """Imbalance falling 0.18 dB a code, zero at code 8 + offset / 0.18."""
    return lambda code: float(offset - 0.18 * (code - 8))


def test_search_walks_up_to_the_crossing():
    search = trim_search(line(0.50))
    assert [code for code, _ in search.readings] == [8, 9, 10, 11]
    assert search.best_code == 11
    assert search.imbalance_db == pytest.approx(-0.04)


def test_search_walks_down_to_the_crossing():
    search = trim_search(line(-0.50))
    assert [code for code, _ in search.readings] == [8, 7, 6, 5]
    assert search.best_code == 5
    assert search.imbalance_db == pytest.approx(0.04)


@pytest.mark.parametrize("offset, best", [(0.10, 9), (0.08, 8), (-0.10, 7), (-0.08, 8)])
def test_search_keeps_the_smaller_of_the_last_two(offset, best):
    assert trim_search(line(offset)).best_code == best


def test_search_tie_takes_the_lower_code():
    assert trim_search(line(0.09)).best_code == 8
    assert trim_search(line(-0.09)).best_code == 7


@pytest.mark.parametrize("offset, best", [(3.0, 15), (-3.0, 0)])
def test_search_stops_at_the_ends(offset, best):
    search = trim_search(line(offset))
    assert search.best_code == best
    assert search.readings[-1][0] == best


def test_search_refuses_a_missing_reading():
    with pytest.raises(MeasureError, match="code 9"):
        trim_search(lambda code: 0.3 if code == 8 else math.nan)


def test_search_refuses_a_bad_first_code():
    with pytest.raises(MeasureError, match="not a 4-bit code"):
        trim_search(line(0.0), first=16)


def test_missing_icarus_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(MeasureError, match="iverilog is not on the path"):
        icarus.check_tools()
