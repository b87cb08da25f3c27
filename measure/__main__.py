import argparse
import math
import sys
from contextlib import contextmanager
from pathlib import Path

from .errors import MeasureError
from .fit import balun_figures, gain_db, imbalance_db, phase_departure_deg
from .reports import flow_figures
from .settle import excursion, settling, sliding_windows, tone_amplitude
from .sweep import MIN_AMPLITUDES, TRIM_CODES, best_code, input_p1db
from .waveform import check_stop, read_waveform


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"{message} (see python3 -m measure --help)")


def main(argv=None) -> int:
    try:
        arguments = _parser().parse_args(argv)
        lines = [f"{name} = {_number(value)}" for name, value in arguments.handler(arguments)]
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0


def _parser() -> argparse.ArgumentParser:
    parser = _Parser(prog="measure", description="Figures from ngspice wrdata waveforms and flow reports.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    tran = commands.add_parser("tran", help="gain, imbalance, phase error and input level of one file")
    tran.add_argument("file", type=Path, metavar="FILE")
    tran.set_defaults(handler=_tran)

    gain = commands.add_parser("gain", help="differential gain of one file")
    gain.add_argument("file", type=Path, metavar="FILE")
    gain.set_defaults(handler=_gain)

    trim = commands.add_parser("trim", help="best trim code from DIR/trim_00.txt .. trim_15.txt")
    trim.add_argument("directory", type=Path, metavar="DIR")
    trim.set_defaults(handler=_trim)

    p1db = commands.add_parser("p1db", help="input 1 dB compression point from DIR/p1db_*.txt")
    p1db.add_argument("directory", type=Path, metavar="DIR")
    p1db.set_defaults(handler=_p1db)

    settle = commands.add_parser("settle", help="time for gain and phase to settle after an edge, in sliding windows")
    settle.add_argument("file", type=Path, metavar="FILE")
    settle.add_argument("--freq", type=float, required=True, help="signal frequency (Hz)")
    settle.add_argument("--edge", type=float, required=True, help="time of the edge, where the first window starts (s)")
    settle.add_argument("--stop", type=float, required=True,
                        help="stop time of the bench's transient, where the record must end (s)")
    settle.add_argument("--end", type=float, help="end of the span after the edge (s, default the stop time)")
    settle.add_argument("--settled", type=float, required=True,
                        help="span before the end whose windows give the settled values (s)")
    settle.add_argument("--gain-db", type=float, required=True, help="gain tolerance about its settled value (dB)")
    settle.add_argument("--phase-deg", type=float, help="phase tolerance about its settled value (deg), if judged")
    settle.add_argument("--in", dest="vin", default="v(in)", help="input column (default v(in))")
    settle.add_argument("--outp", default="v(outp)", help="positive output column (default v(outp))")
    settle.add_argument("--outn", default="v(outn)", help="negative output column (default v(outn))")
    settle.add_argument("--mixer", nargs=2, metavar=("POSITIVE", "NEGATIVE"),
                        help="columns whose difference gives the largest excursion after the edge")
    settle.set_defaults(handler=_settle)

    flow = commands.add_parser("flow", help="route violations and worst slack from a flow/trim_reg.sh folder")
    flow.add_argument("directory", type=Path, metavar="DIR")
    flow.set_defaults(handler=_flow)

    for command in (tran, gain, trim, p1db):
        command.add_argument("--freq", type=float, required=True, help="signal frequency (Hz)")
        command.add_argument("--start", type=float, required=True, help="start of the fit window (s)")
        command.add_argument("--stop", type=float, required=True,
                             help="stop time of the bench's transient, where every record must end (s)")
        command.add_argument("--in", dest="vin", default="v(in)", help="input column (default v(in))")
        command.add_argument("--outp", default="v(outp)", help="positive output column (default v(outp))")
        command.add_argument("--outn", default="v(outn)", help="negative output column (default v(outn))")
    return parser


# commands
def _tran(arguments):
    wave = read_waveform(arguments.file)
    columns = _columns(wave, arguments)
    _check_stop(wave, arguments)
    with _about(wave.source):
        figures = balun_figures(*columns, arguments.freq, arguments.start)
    return [
        ("gain_db", figures.gain_db),
        ("imbalance_db", figures.imbalance_db),
        ("phase_error_deg", figures.phase_error_deg),
        ("in_mv", figures.in_amplitude * 1e3),
    ]


def _gain(arguments):
    wave = read_waveform(arguments.file)
    columns = _columns(wave, arguments)
    _check_stop(wave, arguments)
    with _about(wave.source):
        gain = gain_db(*columns, arguments.freq, arguments.start)
    return [("gain_db", gain)]


def _trim(arguments):
    directory = _directory(arguments.directory)
    paths = {code: directory / f"trim_{code:02d}.txt" for code in TRIM_CODES}
    missing = [str(code) for code, path in paths.items() if not path.is_file()]
    if missing:
        raise MeasureError(f"{directory}: no trim file for code {', '.join(missing)}")

    imbalances, departures = {}, {}
    for code, path in paths.items():
        wave = read_waveform(path)
        columns = wave.time, wave.column(arguments.outp), wave.column(arguments.outn)
        _check_stop(wave, arguments)
        with _about(wave.source):
            imbalances[code] = imbalance_db(*columns, arguments.freq, arguments.start)
            departures[code] = phase_departure_deg(*columns, arguments.freq, arguments.start)

    code, magnitude = best_code(imbalances)
    return [
        ("imbalance_db", magnitude),
        ("best_code", code),
        ("phase_error_deg", abs(departures[code])),
        *[(f"imbalance_code{each}_db", imbalances[each]) for each in TRIM_CODES],
        ("phase_error_code0_deg", abs(departures[0])),
        ("phase_error_code15_deg", abs(departures[15])),
    ]


def _p1db(arguments):
    directory = _directory(arguments.directory)
    paths = sorted(directory.glob("p1db_*.txt"))
    if len(paths) < MIN_AMPLITUDES:
        raise MeasureError(f"{directory}: {len(paths)} p1db_*.txt files, at least {MIN_AMPLITUDES} needed")

    amplitudes, gains = [], []
    for path in paths:
        wave = read_waveform(path)
        columns = _columns(wave, arguments)
        _check_stop(wave, arguments)
        with _about(wave.source):
            figures = balun_figures(*columns, arguments.freq, arguments.start)
        amplitudes.append(figures.in_amplitude * 1e3)
        gains.append(figures.gain_db)

    with _about(directory):
        compression = input_p1db(amplitudes, gains)
    return [("in_p1db_mv", compression.in_p1db_mv), ("gain_small_db", compression.gain_small_db)]


def _settle(arguments):
    wave = read_waveform(arguments.file)
    columns = _columns(wave, arguments)
    end = arguments.stop if arguments.end is None else arguments.end
    check_stop(wave, arguments.stop)
    if not arguments.edge < end <= arguments.stop:
        raise MeasureError(f"the span from {arguments.edge * 1e9:g} to {end * 1e9:g} ns does not lie within the run")
    mixer = [wave.column(name) for name in arguments.mixer or ()]

    with _about(wave.source):
        windows = sliding_windows(*columns, arguments.freq, arguments.edge, end)
        found = settling(windows, arguments.edge, arguments.settled, arguments.gain_db, arguments.phase_deg)
        figures = [
            ("settle_us", found.time * 1e6),
            ("gain_settle_us", found.gain_time * 1e6),
        ]
        if arguments.phase_deg is not None:
            figures.append(("phase_settle_us", found.phase_time * 1e6))
        figures += [
            ("gain_db", found.gain_db),
            ("phase_error_deg", abs(found.phase_departure_deg)),
            ("amplitude_mv", found.amplitude * 1e3),
        ]
        if mixer:
            difference = mixer[0] - mixer[1]
            periods = math.floor(arguments.settled * arguments.freq + 1e-6)
            start = windows.end[-1] - periods / arguments.freq
            figures += [
                ("excursion_mv", excursion(wave.time, difference, arguments.edge, end) * 1e3),
                ("mixer_amplitude_mv", tone_amplitude(wave.time, difference, arguments.freq, start, periods) * 1e3),
            ]
    return figures


def _flow(arguments):
    return flow_figures(_directory(arguments.directory))


# helpers
def _check_stop(wave, arguments):
    if not arguments.stop > arguments.start:
        raise MeasureError(f"stop time {arguments.stop * 1e9:g} ns does not lie after the fit start "
                           f"{arguments.start * 1e9:g} ns")
    check_stop(wave, arguments.stop)


def _columns(wave, arguments):
    return (
        wave.time,
        wave.column(arguments.vin),
        wave.column(arguments.outp),
        wave.column(arguments.outn),
    )


@contextmanager
def _about(source):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{source}: {error}") from None


def _directory(path: Path) -> Path:
    if not path.is_dir():
        raise MeasureError(f"{path}: no such directory")
    return path


def _number(value) -> str:
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise MeasureError("a figure is not a finite number")
    text = f"{value:.6f}"
    return "0.000000" if float(text) == 0 else text


if __name__ == "__main__":
    sys.exit(main())
