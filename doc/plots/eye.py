"""Draws doc/eye_prbs7.png from a sensitivity run's waveform."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
from sensitivity import eye  # noqa: E402
from waveform import MeasurementError, read_figures, read_table  # noqa: E402

POINTS_PER_BIT = 64


def plot(folder, png, corner):
    setup = read_figures(os.path.join(folder, "sensitivity_setup.txt"),
                         ["bit_time", "lead", "pattern_bits", "amplitude"])
    data = read_table(os.path.join(folder, "sensitivity.txt"), ["time", "iin", "vout"])
    bit_time = setup["bit_time"]
    count = int(round(setup["pattern_bits"]))
    if not bit_time > 0 or count < 2:
        raise MeasurementError("sensitivity_setup.txt: bit_time or pattern_bits out of range")
    start = setup["lead"] + count * bit_time
    result = eye(data["time"], data["iin"], data["vout"], bit_time, start, count)

    # Two bits around each sampling instant; the last bit's late half may lie past the data
    offsets = np.linspace(-1, 1, 2 * POINTS_PER_BIT + 1)
    centres = result["starts"] + result["delay"]
    centres = centres[centres + bit_time <= data["time"][-1]]
    traces = np.interp(centres[:, None] + offsets[None, :] * bit_time, data["time"], data["vout"])

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot(offsets, traces.T * 1e3, color="tab:blue", linewidth=0.6, alpha=0.35)
    samples = np.interp(result["starts"] + result["delay"], data["time"], data["vout"]) * 1e3
    ones, zeros = samples[result["bits"]], samples[~result["bits"]]
    if result["sign"] > 0:
        inner = (ones.min(), zeros.max())
    else:
        inner = (ones.max(), zeros.min())
    axes.axvline(0, color="0.3", linestyle="--", linewidth=0.8)
    axes.annotate("", xy=(0, inner[0]), xytext=(0, inner[1]),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axes.text(0.04, 0.5 * (inner[0] + inner[1]), f"{result['opening'] * 1e3:.2f} mV",
              color="tab:red", va="center", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the sampling instant (bit periods)")
    axes.set_ylabel("v(outp, outn) (mV)")
    axes.set_title(f"PRBS-7 at {1e-6 / bit_time:.2f} Mb/s, {setup['amplitude'] * 1e6:g} uA "
                   f"peak to peak, {corner}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Eye diagram of the sensitivity bench")
    parser.add_argument("folder", help="run folder of the sensitivity bench")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt", help="corner named in the title")
    options = parser.parse_args()
    try:
        plot(options.folder, options.png, options.corner)
    except MeasurementError as error:
        print(f"eye.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
