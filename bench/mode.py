import subprocess
import sys
from pathlib import Path

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.settle import tone_offset  # noqa: E402
from measure.waveform import read_waveform  # noqa: E402

FREQ = 433e6
FIRST = 50e-9
# each mode is held long enough to read a change of up to about 1.1 us, beyond the row's limit
SECOND = 1.3e-6
STOP = 2.55e-6
SETTLED = 100e-9
GAIN_DB = 0.1
PHASE_DEG = 1.0
PERIODS = 3
VECTORS = "v(in) v(outp) v(outn) v(xdut.in_g) v(xdut.vcm_split)"

CONTROL = f"""
.control
save {VECTORS}
tran 10p {STOP!r} 0 36p
set wr_singlescale
set wr_vecnames
wrdata mode.txt {VECTORS}
.endc
"""

SETTLE = ["gain_settle_us", "phase_settle_us", "gain_db", "phase_error_deg"]


def settle(wave, edge, end):
    result = subprocess.run(
        [sys.executable, "-m", "measure", "settle", str(wave), "--freq", str(FREQ), "--edge", str(edge),
         "--end", str(end), "--stop", str(STOP), "--settled", str(SETTLED), "--gain-db", str(GAIN_DB),
         "--phase-deg", str(PHASE_DEG)],
        cwd=deck.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise deck.SimulationError(result.stderr.strip())
    return deck.figures(result.stdout, SETTLE)


def main():
    directory = Path(deck.environment("SIGNOFF_DIR"))

    # the deck starts from its dc point in its own mode, as every normal-mode bench does
    try:
        # over 10 minutes at tt in one CI run with eight benches at once (557 s alone)
        deck.simulate("mode", f".param first={FIRST!r} second={SECOND!r}\n" + deck.body("mode.sp") + CONTROL,
                      minutes=20)
        first = settle(directory / "mode.txt", FIRST, SECOND)
        second = settle(directory / "mode.txt", SECOND, STOP)

        # offset of the signal gates from the spare gates before the first edge and at the end
        wave = read_waveform(directory / "mode.txt")
        gates = wave.column("v(xdut.in_g)") - wave.column("v(xdut.vcm_split)")
        gate_edge, gate_end = (tone_offset(wave.time, gates, FREQ, start, PERIODS)
                               for start in (FIRST - PERIODS / FREQ, STOP - PERIODS / FREQ))
    except (deck.SimulationError, MeasureError) as error:
        deck.fail(error)

    # the first edge leaves the run's own lp level
    lp = float(deck.run_parameters().get("lp", "0"))
    saving, normal = (first, second) if lp < 0.5 else (second, first)

    lines = [
        f"mode_change_time_us = {max(first['gain_settle_us'], second['gain_settle_us']):.6f}",
        f"to_saving_us = {saving['gain_settle_us']:.6f}",
        f"to_normal_us = {normal['gain_settle_us']:.6f}",
        f"phase_to_saving_us = {saving['phase_settle_us']:.6f}",
        f"phase_to_normal_us = {normal['phase_settle_us']:.6f}",
        f"gain_saving_db = {saving['gain_db']:.6f}",
        f"gain_normal_db = {normal['gain_db']:.6f}",
        f"phase_error_saving_deg = {saving['phase_error_deg']:.6f}",
        f"phase_error_normal_deg = {normal['phase_error_deg']:.6f}",
        f"gate_offset_edge_mv = {gate_edge * 1e3:.6f}",
        f"gate_offset_end_mv = {gate_end * 1e3:.6f}",
    ]
    print("\n".join(lines))

    deck.check_gate_offsets([("at the first edge", gate_edge), ("at the end of the record", gate_end)])


if __name__ == "__main__":
    main()
