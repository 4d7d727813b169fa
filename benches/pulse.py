"""Pulse-train figures: output pulse width against the input's, and buffer compression at the peaks."""

import os
import sys

import numpy as np

from waveform import (MeasurementError, arguments, db, half_width, mean_over, read_figures,
                      read_table, run)

# Detection thresholds, as fractions of the largest input pulse
DETECT_HIGH = 0.10
DETECT_LOW = 0.05

# The baseline is the mean over BASELINE_SPAN, ending BASELINE_GUARD before the input's edge
BASELINE_GUARD = 0.5e-9
BASELINE_SPAN = 0.5e-9


def options(parser):
    parser.add_argument("--after-ns", type=float, default=300.0,
                        help="judge only pulses whose input starts after this time")


def find_pulses(time, current):
    """Index ranges [rise, fall) where the input current is in a pulse."""
    sampled = np.interp(np.linspace(time[0], time[-1], 50001), time, current)
    base = float(np.percentile(sampled, 5))
    span = float(np.max(current)) - base
    if not span > 0:
        raise MeasurementError("no pulses in iin")
    high = base + DETECT_HIGH * span
    low = base + DETECT_LOW * span

    # A current written with the wrong sign reads as wide pulses between narrow gaps
    if np.mean(sampled > high) > 0.5:
        raise MeasurementError("iin is in a pulse for more than half the time; positive pulses expected")

    pulses = []
    inside = False
    for index, value in enumerate(current):
        if not inside and value > high:
            inside = True
            rise = index
        elif inside and value < low:
            inside = False
            pulses.append((rise, index))
    if inside:
        pulses.append((rise, None))
    return pulses, high


def measure(argv=None):
    settings = arguments("Pulse width and buffer compression from pulse.txt", options, argv)
    data = read_table(os.path.join(settings.dir, "pulse.txt"), ["time", "iin", "vbuf_in", "vout"])
    gain = read_figures(os.path.join(settings.dir, "pulse_gain.txt"), ["buffer_gain"])["buffer_gain"]
    if not gain > 0:
        raise MeasurementError(f"buffer_gain must be positive, not {gain}")
    time, current, buffer_in, out = data["time"], data["iin"], data["vbuf_in"], data["vout"]
    after = settings.after_ns * 1e-9

    pulses, high = find_pulses(time, current)
    edges = []
    for rise, _ in pulses:
        if rise == 0:
            edges.append(time[0])
        else:
            edges.append(time[rise - 1] + (high - current[rise - 1]) * (time[rise] - time[rise - 1])
                         / (current[rise] - current[rise - 1]))

    width_errors = []
    compressions = []
    for number, ((rise, fall), edge) in enumerate(zip(pulses, edges)):
        if edge <= after:
            continue
        what = f"pulse at {edge * 1e9:.2f} ns"
        if fall is None:
            raise MeasurementError(f"{what}: input has not ended when the data ends")

        # Window from this pulse's baseline to the next one's
        base_stop = edge - BASELINE_GUARD
        base_start = base_stop - BASELINE_SPAN
        if number > 0 and time[pulses[number - 1][1]] > base_start:
            raise MeasurementError(f"{what}: too close to the pulse before it for a baseline")
        if number + 1 < len(edges):
            window_stop = edges[number + 1] - BASELINE_GUARD - BASELINE_SPAN
        else:
            window_stop = time[-1]
        first = int(np.searchsorted(time, base_stop))
        start = int(np.searchsorted(time, edge))
        last = int(np.searchsorted(time, window_stop, side="right"))

        # Input width
        current_base = mean_over(time, current, base_start, base_stop)
        current_excursion = current - current_base
        peak = rise + int(np.argmax(current[rise:fall]))
        width_in = half_width(time, current_excursion, peak, first, last, f"{what}, input")
        if not width_in > 0:
            raise MeasurementError(f"{what}: input width not positive")

        # Output width, either polarity
        out_excursion = out - mean_over(time, out, base_start, base_stop)
        peak = start + int(np.argmax(np.abs(out_excursion[start:last])))
        sign = 1.0 if out_excursion[peak] > 0 else -1.0
        width_out = half_width(time, sign * out_excursion, peak, first, last, f"{what}, output")
        width_errors.append(abs(width_out - width_in) / width_in * 100)

        # Each peak at its own extreme: the buffer's delay would otherwise shift the input
        # off its rounded top at the output's peak and read as a gain error.
        out_peak = abs(out_excursion[peak])
        buffer_excursion = buffer_in - mean_over(time, buffer_in, base_start, base_stop)
        buffer_peak = float(np.max(np.abs(buffer_excursion[start:last])))
        if not buffer_peak > 0:
            raise MeasurementError(f"{what}: no excursion at the buffer input")
        compressions.append(abs(db(out_peak / buffer_peak / gain)))

    if len(width_errors) < 3:
        raise MeasurementError(
            f"{len(width_errors)} pulses after {settings.after_ns:g} ns, at least 3 needed")
    return {
        "width_error_pct": max(width_errors),
        "buffer_compression_db": max(compressions),
        "pulses_judged": len(width_errors),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
