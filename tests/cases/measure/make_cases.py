# generates the waveform files beside it, apart from the short hand-written broken files
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
F433 = 433e6
COMMON_MODE = 0.9


def irregular_time(begin, end, mean_step):
    # steps of 0.4 to 1.6 times the mean follow a golden-ratio sequence rather than a random generator to keep the files reproducible
    steps = []
    total = begin
    while total < end:
        step = mean_step * (0.4 + 1.2 * ((len(steps) * 0.6180339887) % 1.0))
        steps.append(step)
        total += step

    # the last point lands on the stop time, as ngspice's does
    time = begin + np.concatenate(([0.0], np.cumsum(steps)))
    time[-1] = end
    return time


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    # same layout as ngspice wrdata at its default precision, trailing blanks included
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return lines


def cosine(time, freq, amplitude, phase_deg, offset=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + np.radians(phase_deg)) + offset


def balun_pair():
    time = irregular_time(8e-9, 30e-9, 1 / F433 / 100)
    lines = write(HERE / "balun_433.txt", {
        "time": time,
        "v(in)": cosine(time, F433, 0.05, 20.0, 0.002),
        "v(outp)": cosine(time, F433, 1.10 * 0.05, 20.0, COMMON_MODE),
        "v(outn)": cosine(time, F433, 0.95 * 0.05, 20.0 + 183.0, COMMON_MODE + 0.003),
    })

    # cut mid-number in the last row, with no newline after it
    cut = "\n".join(lines[:60]) + "\n" + lines[60][: len(lines[60]) - 7]
    (HERE / "truncated.txt").write_text(cut)

    # cut after the last whole row before 19.9 ns, so every line is complete and four periods remain
    rows = 1 + int(np.count_nonzero(time <= 19.9e-9))
    (HERE / "cut_on_row.txt").write_text("\n".join(lines[:rows]) + "\n")


def startup_pair():
    # the pair of balun_433.txt from 10 ns on, after a start-up in which the outputs' envelope
    # grows from zero, outn lags by up to 25 degrees more and both outputs settle from 100 mV higher
    settle = 10e-9
    time = irregular_time(0.0, 30e-9, 1 / F433 / 100)
    left = np.clip(1 - time / settle, 0.0, 1.0) ** 2
    write(HERE / "startup_433.txt", {
        "time": time,
        "v(in)": cosine(time, F433, 0.05, 20.0, 0.002),
        "v(outp)": (1 - left) * cosine(time, F433, 1.10 * 0.05, 20.0) + COMMON_MODE + 0.1 * left,
        "v(outn)": (1 - left) * cosine(time, F433, 0.95 * 0.05, 20.0 + 183.0 - 25.0 * left) + COMMON_MODE + 0.003 + 0.1 * left,
    })


def short_record():
    time = irregular_time(8e-9, 16e-9, 1 / F433 / 100)
    write(HERE / "short_periods.txt", {
        "time": time,
        "v(in)": cosine(time, F433, 0.05, 0.0),
        "v(outp)": cosine(time, F433, 0.05, 0.0, COMMON_MODE),
        "v(outn)": cosine(time, F433, 0.05, 180.0, COMMON_MODE),
    })


def gain_10mhz():
    freq = 10e6
    time = irregular_time(150e-9, 650e-9, 1 / freq / 100)
    write(HERE / "gain_10mhz.txt", {
        "time": time,
        "v(in)": cosine(time, freq, 0.02, 0.0),
        "v(outp)": cosine(time, freq, 0.02, 0.0, COMMON_MODE),
        "v(outn)": cosine(time, freq, 0.02, 180.0, COMMON_MODE),
    })


def trim_sweep(directory, imbalance, departure):
    # outn lags outp by 180 degrees less the code's phase departure
    for code in range(16):
        time = irregular_time(9.8e-9, 20e-9, 1 / F433 / 40)
        ratio = 10 ** (imbalance(code) / 40)
        write(HERE / directory / f"trim_{code:02d}.txt", {
            "time": time,
            "v(outp)": cosine(time, F433, 0.1 * ratio, 0.0, COMMON_MODE),
            "v(outn)": cosine(time, F433, 0.1 / ratio, 180.0 - departure(code), COMMON_MODE),
        })


def compression_sweep():
    # each output follows in / sqrt(1 + (in / 150 mV)^2), plus a third harmonic that grows with drive
    knee = 0.150
    for amplitude_mv in (10, 25, 50, 65, 80, 95, 110):
        amplitude = amplitude_mv * 1e-3
        fundamental = amplitude / math.sqrt(1 + (amplitude / knee) ** 2)
        third = 0.1 * amplitude * (amplitude / knee) ** 2
        time = irregular_time(9.5e-9, 20e-9, 1 / F433 / 60)
        write(HERE / "p1db" / f"p1db_{amplitude_mv:03d}.txt", {
            "time": time,
            "v(in)": cosine(time, F433, amplitude, 0.0),
            "v(outp)": cosine(time, F433, fundamental, 0.0, COMMON_MODE) + cosine(time, 3 * F433, third, 0.0),
            "v(outn)": cosine(time, F433, fundamental, 180.0, COMMON_MODE) + cosine(time, 3 * F433, third, 180.0),
        })


def settling_pair(path, time, input_phase_deg, amplitude, departure_deg, columns=None):
    # outp and outn each carry half of AMPLITUDE, DEPARTURE_DEG from antiphase split evenly between them
    half = np.radians(departure_deg) / 2
    angle = 2 * np.pi * F433 * time + np.radians(input_phase_deg)
    write(path, {
        "time": time,
        "v(in)": 0.005 * np.cos(angle) + 0.95,
        "v(outp)": amplitude / 2 * np.cos(angle + half) + COMMON_MODE,
        "v(outn)": -amplitude / 2 * np.cos(angle - half) + COMMON_MODE,
        **(columns or {}),
    })


def settle_wake():
    # off until 20 ns, then the gain rises to 2 and the departure falls to 1.5 degrees, and the
    # mixer's side carries 0.9 of the output with a 30 mV step that decays in 30 ns
    edge = 20e-9
    time = irregular_time(0.0, 220e-9, 1 / F433 / 32)
    after = np.clip(time - edge, 0.0, None)
    on = time >= edge
    amplitude = np.where(on, 0.01 * (1 - 0.98 * np.exp(-after / 12e-9)), 0.01 * 0.002)
    departure = np.where(on, 1.5 + 8.0 * np.exp(-after / 20e-9), 40.0)
    half = np.radians(departure) / 2
    angle = 2 * np.pi * F433 * time + np.radians(20.0)
    differential = amplitude * np.cos(half) * np.cos(angle)
    mixer = 0.9 * differential + np.where(on, 0.03 * np.exp(-after / 30e-9), 0.0)
    settling_pair(HERE / "settle" / "wake.txt", time, 20.0, amplitude, departure,
                  {"v(mixp)": 0.3 + mixer / 2, "v(mixn)": 0.3 - mixer / 2})


def settle_modes():
    # at 10 ns the gain steps from 2 to 2.5 (6 ns) and the departure from 1 to 5 degrees (20 ns),
    # at 110 ns both return, the gain in 15 ns and the departure in 8 ns
    first, second = 10e-9, 110e-9
    time = irregular_time(0.0, 210e-9, 1 / F433 / 32)
    amplitude = np.full(time.shape, 0.01)
    departure = np.full(time.shape, 1.0)
    rise = (time >= first) & (time < second)
    fall = time >= second
    amplitude[rise] = 0.0125 - 0.0025 * np.exp(-(time[rise] - first) / 6e-9)
    departure[rise] = 5.0 - 4.0 * np.exp(-(time[rise] - first) / 20e-9)
    amplitude[fall] = 0.01 + 0.0025 * np.exp(-(time[fall] - second) / 15e-9)
    departure[fall] = 1.0 + 4.0 * np.exp(-(time[fall] - second) / 8e-9)
    settling_pair(HERE / "settle" / "modes.txt", time, -35.0, amplitude, departure)


def settle_short():
    # still rising when the record ends
    edge = 10e-9
    time = irregular_time(0.0, 110e-9, 1 / F433 / 32)
    after = np.clip(time - edge, 0.0, None)
    settling_pair(HERE / "settle" / "short.txt", time, 0.0, 0.01 * (1 - 0.5 * np.exp(-after / 200e-9)),
                  np.full(time.shape, 1.0))


if __name__ == "__main__":
    balun_pair()
    startup_pair()
    short_record()
    gain_10mhz()
    trim_sweep("trim_rising", lambda code: 0.15 * (code - 4.3), lambda code: 0.3 * (code - 2.5))
    trim_sweep("trim_falling", lambda code: -0.12 * (code - 10.4), lambda code: -0.25 * (code - 12))
    compression_sweep()
    settle_wake()
    settle_modes()
    settle_short()
