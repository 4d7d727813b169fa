"""Large-signal transimpedance at each photocurrent level against the small-signal one."""

import math
import os
import sys

from waveform import MeasurementError, arguments, db, mean_over, read_figures, read_table, run, tone_phasors

LEVEL_TOLERANCE = 0.1
TONE_MINIMUM = 0.01


def levels(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise ValueError(f"levels must be numbers separated by commas: {text}") from None
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"levels must be positive: {text}")
    return values


def options(parser):
    parser.add_argument("--start-ns", type=float, default=2000.0, help="start of the first segment")
    parser.add_argument("--segment-ns", type=float, default=1000.0, help="length of each segment")
    parser.add_argument("--tone-mhz", type=float, default=10.0, help="tone frequency")
    parser.add_argument("--levels", type=levels, default=levels("20e-6,200e-6,2e-3"),
                        help="DC photocurrent of each segment in A, comma-separated")


def measure(argv=None):
    settings = arguments("Compression of the transimpedance from function.txt", options, argv)
    data = read_table(os.path.join(settings.dir, "function.txt"), ["time", "iin", "vout"])
    names = [f"zt_ss_{number}" for number in range(1, len(settings.levels) + 1)]
    small_signal = read_figures(os.path.join(settings.dir, "function_ss.txt"), names)
    time, current, out = data["time"], data["iin"], data["vout"]
    frequency = settings.tone_mhz * 1e6
    if not frequency > 0:
        raise MeasurementError("tone frequency must be positive")
    period = 1 / frequency

    figures = {}
    deviations = []
    for index, level in enumerate(settings.levels):
        number = index + 1
        reference = small_signal[f"zt_ss_{number}"]
        if not reference > 0:
            raise MeasurementError(f"zt_ss_{number} must be positive, not {reference}")

        # Whole cycles in the segment's last half
        stop = (settings.start_ns + number * settings.segment_ns) * 1e-9
        cycles = int(math.floor(0.5 * settings.segment_ns * 1e-9 / period * (1 + 1e-9)))
        if cycles < 1:
            raise MeasurementError("half a segment holds no whole cycle of the tone")
        start = stop - cycles * period

        mean = mean_over(time, current, start, stop)
        if abs(mean - level) > LEVEL_TOLERANCE * level:
            raise MeasurementError(
                f"segment {number}: iin averages {mean:.4g} A, expected {level:.4g} A")
        current_tone, out_tone = tone_phasors(time, (current, out), start, stop, frequency)
        if abs(current_tone) < TONE_MINIMUM * level:
            raise MeasurementError(
                f"segment {number}: no tone in iin ({abs(current_tone):.3g} A on {level:.3g} A)")
        if not abs(out_tone) > 0:
            raise MeasurementError(f"segment {number}: no tone at vout")

        deviation = db(abs(out_tone) / abs(current_tone) / reference)
        deviations.append(abs(deviation))
        figures[f"compression_{number}_db"] = abs(deviation)
        figures[f"deviation_{number}_db"] = deviation

    return {"compression_db": max(deviations), **figures}


if __name__ == "__main__":
    sys.exit(run(measure))
