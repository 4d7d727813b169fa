"""AGC recovery after the light falls, from the transimpedance demodulated cycle by cycle."""

import math
import os
import sys

import numpy as np

from waveform import MeasurementError, arguments, db, mean_over, read_table, run, tone_phasors

FINAL_CYCLES = 10
FINAL_SPREAD_DB = 0.2
BAND_DB = 1.0


def options(parser):
    parser.add_argument("--rise-ns", type=float, default=500.0, help="time of the rising step")
    parser.add_argument("--fall-ns", type=float, default=2500.0, help="time of the falling step")
    parser.add_argument("--tone-mhz", type=float, default=50.0, help="tone frequency")


def measure(argv=None):
    settings = arguments("Recovery of the transimpedance after a fall of light, from recovery.txt", options, argv)
    data = read_table(os.path.join(settings.dir, "recovery.txt"), ["time", "iin", "vout", "vsh", "vgs"])
    time, current, out = data["time"], data["iin"], data["vout"]
    rise = settings.rise_ns * 1e-9
    fall = settings.fall_ns * 1e-9
    frequency = settings.tone_mhz * 1e6
    if not frequency > 0:
        raise MeasurementError("tone frequency must be positive")
    period = 1 / frequency
    if not rise < fall:
        raise MeasurementError("the rise must come before the fall")

    # Whole cycles from the fall on
    count = int(math.floor((time[-1] - fall) / period * (1 + 1e-9)))
    if count < FINAL_CYCLES + 1:
        raise MeasurementError(f"{max(count, 0)} whole cycles after the fall, at least {FINAL_CYCLES + 1} needed")
    if rise - period < time[0]:
        raise MeasurementError("no whole cycle before the rise")
    starts = fall + period * np.arange(count)

    # Steps where they are expected: bright between rise and fall, dim before and after
    before = mean_over(time, current, rise - period, rise)
    bright = mean_over(time, current, fall - period, fall)
    after = mean_over(time, current, starts[-FINAL_CYCLES], starts[-1] + period)
    early = mean_over(time, current, starts[1], starts[1] + period)
    if not bright > 2 * before:
        raise MeasurementError(f"no rising step of iin at {settings.rise_ns:g} ns")
    if not bright > 2 * after or not early < 0.5 * (bright + after):
        raise MeasurementError(f"no falling step of iin at {settings.fall_ns:g} ns")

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

    # Final value: the last cycles must agree, and lie inside the band
    last = transimpedance[-FINAL_CYCLES:]
    spread = db(float(np.max(last)) / float(np.min(last)))
    if spread > FINAL_SPREAD_DB:
        raise MeasurementError(
            f"not recovered: the last {FINAL_CYCLES} cycles spread by {spread:.3f} dB")
    final_value = float(np.median(last))

    # Last cycle outside the band, from the fall
    deviation = 20 * np.log10(transimpedance / final_value)
    outside = np.nonzero(np.abs(deviation) > BAND_DB)[0]
    if outside.size and outside[-1] >= count - FINAL_CYCLES:
        raise MeasurementError("not recovered by the end of the run")
    recovery = (starts[outside[-1]] + period - fall) if outside.size else 0.0

    # Where the shunt drive and M10's gate stand at the end against before the rise
    residuals = {}
    for name in ("vsh", "vgs"):
        rest = mean_over(time, data[name], rise - period, rise)
        end = mean_over(time, data[name], starts[-1], starts[-1] + period)
        residuals[name] = (end - rest) * 1e3

    return {
        "recovery_ns": float(recovery) * 1e9,
        "zt_final_dbohm": db(final_value),
        "peak_deviation_db": float(np.max(np.abs(deviation))),
        "vsh_residual_mv": residuals["vsh"],
        "vgs_residual_mv": residuals["vgs"],
        "cycles": int(count),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
