"""Single pulses from dark over the amplitude range: output width at half amplitude against the input's."""

import os
import sys

import numpy as np

from waveform import MeasurementError, arguments, half_width, mean_over, read_table, run

LEVELS = ["50u", "100u", "200u", "300u", "500u", "1m", "2m"]
SCALE = {"u": 1e-6, "m": 1e-3}

# Detection threshold and the allowed error of the pulse's height, as fractions of its amplitude
DETECT = 0.10
AMPLITUDE_TOLERANCE = 0.05

# The baseline is the mean over BASELINE_SPAN, ending BASELINE_GUARD before the input's edge
BASELINE_GUARD = 0.5e-9
BASELINE_SPAN = 1.0e-9

# The output must be back within RETURN_FRACTION of its peak excursion over the last RETURN_SPAN
RETURN_FRACTION = 0.05
RETURN_SPAN = 1.0e-9


def options(parser):
    parser.add_argument("--levels", default=" ".join(LEVELS),
                        help="pulse amplitudes as the deck names its files (50u, 1m, ...)")


def amplitude(level):
    try:
        return float(level[:-1]) * SCALE[level[-1]]
    except (KeyError, ValueError, IndexError):
        raise MeasurementError(f"amplitude {level!r} is not a number with u or m") from None


def measure_pulse(path, expected):
    data = read_table(path, ["time", "iin", "vout"])
    time, current, out = data["time"], data["iin"], data["vout"]
    what = os.path.basename(path)

    # Input pulse: one rising crossing of the detection level, and a height near the amplitude
    dark = float(current[0])
    above = current - dark > DETECT * expected
    if not above.any():
        raise MeasurementError(f"{what}: no pulse in iin")
    rises = np.nonzero(above[1:] & ~above[:-1])[0]
    if above[0] or len(rises) != 1:
        raise MeasurementError(f"{what}: {len(rises)} rising edges in iin, one expected")
    rise = int(rises[0]) + 1
    height = float(np.max(current)) - dark
    if abs(height - expected) > AMPLITUDE_TOLERANCE * expected:
        raise MeasurementError(f"{what}: iin pulse of {height * 1e6:.1f} uA, {expected * 1e6:.1f} uA expected")
    level = dark + DETECT * expected
    edge = time[rise - 1] + (level - current[rise - 1]) * (time[rise] - time[rise - 1]) / (current[rise] - current[rise - 1])

    base_stop = edge - BASELINE_GUARD
    base_start = base_stop - BASELINE_SPAN
    first = int(np.searchsorted(time, base_stop))
    last = len(time)

    # Input width
    current_excursion = current - mean_over(time, current, base_start, base_stop)
    peak = int(np.argmax(current_excursion))
    width_in = half_width(time, current_excursion, peak, first, last, f"{what}, input")
    if not width_in > 0:
        raise MeasurementError(f"{what}: input width not positive")

    # Output width, either polarity
    out_excursion = out - mean_over(time, out, base_start, base_stop)
    start = int(np.searchsorted(time, edge))
    peak = start + int(np.argmax(np.abs(out_excursion[start:])))
    sign = 1.0 if out_excursion[peak] > 0 else -1.0
    out_peak = abs(float(out_excursion[peak]))
    width_out = half_width(time, sign * out_excursion, peak, first, last, f"{what}, output")

    # Back to the baseline by the end of the data
    tail = mean_over(time, np.abs(out_excursion), time[-1] - RETURN_SPAN, time[-1])
    if tail > RETURN_FRACTION * out_peak:
        raise MeasurementError(
            f"{what}: output still {tail * 1e3:.1f} mV off its baseline at the end, "
            f"{tail / out_peak * 100:.0f}% of its peak")
    return out_peak, width_in, width_out


def measure(argv=None):
    settings = arguments("Output pulse widths over the amplitude sweep from pulse_sweep_*.txt", options, argv)
    levels = settings.levels.split()
    if not levels:
        raise MeasurementError("no amplitudes given")

    figures = {}
    errors = []
    for level in levels:
        path = os.path.join(settings.dir, f"pulse_sweep_{level}.txt")
        out_peak, width_in, width_out = measure_pulse(path, amplitude(level))
        error = (width_out - width_in) / width_in * 100
        errors.append(abs(error))
        name = level.replace("u", "ua").replace("m", "ma")
        figures[f"peak_{name}_mv"] = out_peak * 1e3
        figures[f"width_{name}_ns"] = width_out * 1e9
        figures[f"width_error_{name}_pct"] = error
    figures["sweep_width_error_pct"] = max(errors)
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
