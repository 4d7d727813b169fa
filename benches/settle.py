"""AGC settling after a photocurrent step, from the transimpedance demodulated cycle by cycle."""

import math
import os
import sys

import numpy as np

from waveform import MeasurementError, arguments, db, mean_over, read_table, run, tone_phasors

FINAL_CYCLES = 10
FINAL_SPREAD_DB = 0.2
BAND_DB = 1.0


def options(parser):
    parser.add_argument("--step-ns", type=float, default=500.0, help="time of the photocurrent step")
    parser.add_argument("--tone-mhz", type=float, default=50.0, help="tone frequency")


def measure(argv=None):
    settings = arguments("Settling of the transimpedance from settle.txt", options, argv)
    data = read_table(os.path.join(settings.dir, "settle.txt"), ["time", "iin", "vout"])
    time, current, out = data["time"], data["iin"], data["vout"]
    step = settings.step_ns * 1e-9
    frequency = settings.tone_mhz * 1e6
    if not frequency > 0:
        raise MeasurementError("tone frequency must be positive")
    period = 1 / frequency

    # Whole cycles from the step on
    count = int(math.floor((time[-1] - step) / period * (1 + 1e-9)))
    if count < FINAL_CYCLES + 1:
        raise MeasurementError(f"{max(count, 0)} whole cycles after the step, at least {FINAL_CYCLES + 1} needed")
    if step - period < time[0]:
        raise MeasurementError("no whole cycle before the step")
    starts = step + period * np.arange(count)

    # Step where it is expected: low for the cycle before, past midway one cycle after
    before = mean_over(time, current, step - period, step)
    final = mean_over(time, current, starts[-FINAL_CYCLES], starts[-1] + period)
    early = mean_over(time, current, starts[1], starts[1] + period)
    if not final > 2 * before or not early > 0.5 * (before + final):
        raise MeasurementError(f"no rising step of iin at {settings.step_ns:g} ns")

    transimpedance = []
    for start in starts:
        current_tone, out_tone = tone_phasors(time, (current, out), start, start + period, frequency)
        level = mean_over(time, current, start, start + period)
        if not abs(current_tone) > 0.01 * abs(level):
            raise MeasurementError(
                f"no tone in iin in the cycle at {start * 1e9:.2f} ns "
                f"({abs(current_tone):.3g} A on {level:.3g} A)")
        transimpedance.append(abs(out_tone) / abs(current_tone))
    transimpedance = np.array(transimpedance)
    if not np.all(transimpedance > 0):
        raise MeasurementError("no tone at vout")

    # Final value
    last = transimpedance[-FINAL_CYCLES:]
    spread = db(float(np.max(last)) / float(np.min(last)))
    if spread > FINAL_SPREAD_DB:
        raise MeasurementError(
            f"not settled: the last {FINAL_CYCLES} cycles spread by {spread:.3f} dB")
    final_value = float(np.median(last))

    # Last cycle outside the band
    deviation = 20 * np.log10(transimpedance / final_value)
    outside = np.nonzero(np.abs(deviation) > BAND_DB)[0]
    settle = (starts[outside[-1]] + period - step) if outside.size else 0.0

    return {
        "settle_ns": float(settle) * 1e9,
        "zt_final_dbohm": db(final_value),
        "cycles": int(count),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
