import subprocess
import sys
from pathlib import Path

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.settle import excursion, tone_offset  # noqa: E402
from measure.waveform import read_waveform  # noqa: E402

FREQ = 433e6
# rise of a late vcm reference
RAMP = 100e-9
# the off state is the operating point with en low, so en need only wait for the tone's first periods
EDGE = 50e-9
WAKE = 1.4e-6
# a vcm reference that rises with en recharges the input coupling with the slow pole of its bias
LATE_WAKE = 4e-6
SETTLED = 100e-9
GAIN_DB = 0.1
PHASE_DEG = 1.0
PERIODS = 3
VECTORS = ("v(in)", "v(outp)", "v(outn)", "v(mixp)", "v(mixn)", "v(xdut.in_g)", "v(xdut.vcm_split)", "v(vcm)")

CONTROL = """
.control
save {vectors}
tran 10p {stop!r} 0 36p
set wr_singlescale
set wr_vecnames
wrdata wake.txt {vectors}
.endc
"""

SETTLE = ["settle_us", "gain_settle_us", "phase_settle_us", "gain_db", "phase_error_deg", "amplitude_mv",
          "excursion_mv", "mixer_amplitude_mv"]


def main():
    directory = Path(deck.environment("SIGNOFF_DIR"))
    late = float(deck.run_parameters().get("late", "0")) > 0.5
    stop = EDGE + (LATE_WAKE if late else WAKE)
    try:
        control = CONTROL.format(vectors=" ".join(VECTORS), stop=stop)
        # 7 minutes at slow_cold when CI runs eight benches at once, and the late record, nearly three
        # times as long, took 24 minutes on a loaded machine, both within signoff's 30 minutes a run
        deck.simulate("wake", f".param ramp={RAMP!r} edge={EDGE!r}\n" + deck.body("wake.sp") + control,
                      minutes=28 if late else 20)
        result = subprocess.run(
            [sys.executable, "-m", "measure", "settle", str(directory / "wake.txt"), "--freq", str(FREQ),
             "--edge", str(EDGE), "--stop", str(stop), "--settled", str(SETTLED), "--gain-db", str(GAIN_DB),
             "--phase-deg", str(PHASE_DEG), "--mixer", "v(mixp)", "v(mixn)"],
            cwd=deck.ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise deck.SimulationError(result.stderr.strip())
        settle = deck.figures(result.stdout, SETTLE)

        # off state over the periods before en rises, and the gates' offset at the end
        wave = read_waveform(directory / "wake.txt")
        before = {name: tone_offset(wave.time, wave.column(name), FREQ, EDGE - PERIODS / FREQ, PERIODS)
                  for name in VECTORS[1:]}
        gate_edge = before["v(xdut.in_g)"] - before["v(xdut.vcm_split)"]
        gates = wave.column("v(xdut.in_g)") - wave.column("v(xdut.vcm_split)")
        gate_end = tone_offset(wave.time, gates, FREQ, stop - PERIODS / FREQ, PERIODS)

        # mixer side's common mode against its off level
        common = (wave.column("v(mixp)") + wave.column("v(mixn)")) / 2
        common_off = (before["v(mixp)"] + before["v(mixn)"]) / 2
        common_step = excursion(wave.time, common - common_off, EDGE, stop)
        common_end = tone_offset(wave.time, common, FREQ, stop - PERIODS / FREQ, PERIODS) - common_off

        # outputs' extremes during the wake
        awake = wave.time >= EDGE
        outputs = [wave.column(name)[awake] for name in ("v(outp)", "v(outn)")]
    except (deck.SimulationError, MeasureError) as error:
        deck.fail(error)

    lines = [
        f"wake_time_us = {settle['settle_us']:.6f}",
        f"gain_settle_us = {settle['gain_settle_us']:.6f}",
        f"phase_settle_us = {settle['phase_settle_us']:.6f}",
        f"gain_db = {settle['gain_db']:.6f}",
        f"phase_error_deg = {settle['phase_error_deg']:.6f}",
        f"excursion_mv = {settle['excursion_mv']:.6f}",
        f"mixer_amplitude_mv = {settle['mixer_amplitude_mv']:.6f}",
        f"wake_cm_step_mv = {common_step * 1e3:.6f}",
        f"wake_cm_end_mv = {common_end * 1e3:.6f}",
        f"gate_offset_edge_mv = {gate_edge * 1e3:.6f}",
        f"gate_offset_end_mv = {gate_end * 1e3:.6f}",
        f"vcm_split_error_mv = {(before['v(xdut.vcm_split)'] - before['v(vcm)']) * 1e3:.6f}",
        f"outp_off_v = {before['v(outp)']:.6f}",
        f"outn_off_v = {before['v(outn)']:.6f}",
        f"out_low_v = {min(values.min() for values in outputs):.6f}",
        f"out_high_v = {max(values.max() for values in outputs):.6f}",
        f"mixer_off_mv = {(before['v(mixp)'] - before['v(mixn)']) * 1e3:.6f}",
    ]
    print("\n".join(lines))

    # an offset at en's edge means the off state had not settled, one at the end that the wake had not
    deck.check_gate_offsets([("at en's edge", gate_edge), ("at the end of the record", gate_end)])


if __name__ == "__main__":
    main()
