"""Draws doc/pulse_train.png from the pulse bench's pulse.txt."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
from waveform import MeasurementError, read_table  # noqa: E402

AFTER = 300e-9
PULSES_SHOWN = 3
BEFORE_EDGE = 20e-9
ZOOM = (-3e-9, 12e-9)


def pulse_edges(time, current):
    """Times where the current first rises through half its swing, one a pulse."""
    low, high = float(np.min(current)), float(np.max(current))
    if not high > low:
        raise MeasurementError("iin holds no pulse")
    above = current > 0.5 * (low + high)
    rising = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return time[rising]


def window(time, current):
    edges = pulse_edges(time, current)
    edges = edges[edges > AFTER]
    if len(edges) < PULSES_SHOWN + 1:
        raise MeasurementError(
            f"{len(edges)} pulses after {AFTER * 1e9:g} ns, {PULSES_SHOWN + 1} needed for {PULSES_SHOWN} whole periods")
    start = edges[0] - BEFORE_EDGE
    stop = edges[PULSES_SHOWN] - BEFORE_EDGE
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise MeasurementError("too few samples in the plotted pulses")
    return start, stop, inside, edges[PULSES_SHOWN - 1], float(np.mean(np.diff(edges)))


def overlay_scale(current, out):
    """Baselines, and the factor that puts the output's pulse top on the input's."""
    current_base = float(np.median(current))
    out_base = float(np.median(out))
    current_peak = float(np.max(current)) - current_base
    excursion = out - out_base
    extreme = excursion[int(np.argmax(np.abs(excursion)))]
    if not current_peak > 0 or extreme == 0:
        raise MeasurementError("no pulse at the input or the output in the plotted window")

    # The output's top, not its ringing peak: the median of its samples beyond half the extreme
    top = float(np.median(excursion[excursion / extreme > 0.5]))
    return current_base, out_base, top / current_peak


def draw(axes, time, current, out, start, stop, scale):
    """Input on the left axis, output on the right, scaled so that baselines and peaks meet."""
    current_base, out_base, volts_per_amp = scale
    twin = axes.twinx()
    axes.plot(time * 1e9, current * 1e3, color="tab:blue", linewidth=1.4, label="photocurrent")
    twin.plot(time * 1e9, out, color="tab:red", linewidth=1.0, label="v(outp, outn)")

    # Limits in amperes that hold the input and the output mapped onto it
    mapped = current_base + (out - out_base) / volts_per_amp
    low = min(float(np.min(current)), float(np.min(mapped)))
    high = max(float(np.max(current)), float(np.max(mapped)))
    margin = 0.08 * (high - low)
    low, high = low - margin, high + margin
    axes.set_ylim(low * 1e3, high * 1e3)
    twin.set_ylim(out_base + (low - current_base) * volts_per_amp,
                  out_base + (high - current_base) * volts_per_amp)
    axes.set_xlim(start * 1e9, stop * 1e9)
    axes.grid(alpha=0.3)
    return twin


def plot(path, png, corner):
    data = read_table(path, ["time", "iin", "vbin", "vout"])
    time, current, out = data["time"], data["iin"], data["vout"]
    start, stop, inside, last_edge, period = window(time, current)
    scale = overlay_scale(current[inside], out[inside])
    inverted = scale[2] < 0

    figure, (train, pulse) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 2]})
    right_label = "v(outp, outn) (V" + (", axis inverted)" if inverted else ")")
    twin = draw(train, time[inside], current[inside], out[inside], start, stop, scale)
    train.set_title(f"{np.max(current) * 1e3:.3g} mA pulses every {period * 1e9:.0f} ns at {corner}, "
                    "and the last one drawn out", fontsize=10)

    near = (time >= last_edge + ZOOM[0]) & (time <= last_edge + ZOOM[1])
    pulse_twin = draw(pulse, time[near], current[near], out[near],
                      last_edge + ZOOM[0], last_edge + ZOOM[1], scale)
    pulse.set_xlabel("time (ns)")
    figure.supylabel("photocurrent (mA)", color="tab:blue", fontsize=10)
    figure.text(0.99, 0.5, right_label, color="tab:red", fontsize=10, rotation=90,
                ha="right", va="center")

    lines = train.get_lines()[:1] + twin.get_lines()[:1]
    train.legend(lines, [line.get_label() for line in lines], loc="upper right", fontsize=8)
    figure.tight_layout(rect=(0, 0, 0.96, 1))
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Input and output of the pulse train, overlaid")
    parser.add_argument("data", help="pulse.txt of a pulse run")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt", help="corner named in the title")
    options = parser.parse_args()
    try:
        plot(options.data, options.png, options.corner)
    except MeasurementError as error:
        print(f"pulse.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
