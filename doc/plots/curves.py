"""Draws doc/curves_*.png from a run of the curves bench (make curves)."""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

REGIONS = [
    ("inactive", "1 µA, inactive", "tab:blue"),
    ("one_active", "31.6 µA, one active", "tab:orange"),
    ("both_active", "1 mA, both active", "tab:green"),
]
SIZE = (7.0, 4.5)
DPI = 100
BAND = (1e6, 150e6)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class BadInput(Exception):
    pass


def read_table(path, columns, start, stop):
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["frequency", *columns]:
        raise BadInput(f"{path}: header {header}, expected frequency {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number") from None
        if len(values) != len(header) or not all(math.isfinite(v) for v in values):
            raise BadInput(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(values)
    frequency = [row[0] for row in rows]
    if len(rows) < 20 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise BadInput(f"{path}: {len(rows)} rows, frequency not rising")
    if not (math.isclose(frequency[0], start) and math.isclose(frequency[-1], stop)):
        raise BadInput(f"{path}: runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                       f"expected {start:g} to {stop:g} Hz")
    return {name: [row[i] for row in rows] for i, name in enumerate(header)}


def read_figures(path, names):
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BadInput(f"{path}: no figure {', '.join(missing)} (did the deck stop early?)")
    return figures


def finish(figure, axes, path):
    for axis in axes:
        axis.set_xscale("log")
        axis.grid(True, which="major", alpha=0.4)
        axis.grid(True, which="minor", alpha=0.12)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots/curves.py"})
    plt.close(figure)
    print(f"wrote {path}")


def read_run(run):
    tables = {"noise": read_table(run / "noise_inactive.txt", ["density"], 1e5, 1e9)}
    names = ["noise_rms_na"]
    for region, _, _ in REGIONS:
        tables[region] = read_table(run / f"zt_{region}.txt", ["zt", "ztout"], 1e4, 1e10)
        names += [f"zt10_{region}_dbohm", f"bw_{region}_mhz"]
        for shunt in ("held", "live"):
            tables[shunt, region] = read_table(run / f"loop_{shunt}_{region}.txt",
                                               ["gain", "phase"], 1e5, 2e10)
            names += [f"fc_{shunt}_{region}_mhz", f"pm_{shunt}_{region}_deg"]
    return tables, read_figures(run / "run.log", names)


def plot_transimpedance(tables, figures, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for region, label, colour in REGIONS:
        data = tables[region]
        zt = figures[f"zt10_{region}_dbohm"]
        bandwidth = figures[f"bw_{region}_mhz"]
        axis.plot(data["frequency"], data["zt"], color=colour,
                  label=f"{label}: {zt:.1f} dBΩ, {bandwidth:.0f} MHz")
        axis.plot(data["frequency"], data["ztout"], color=colour, linestyle="--", linewidth=1)
    axis.plot([], [], color="grey", linestyle="--", linewidth=1, label="core output out")
    top = max(figures[f"zt10_{region}_dbohm"] for region, _, _ in REGIONS)
    axis.set_ylim(top - 50, top + 8)
    axis.set_xlim(1e4, 1e10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transimpedance (dBΩ)")
    axis.set_title("Transimpedance at outp − outn, 200 fF each, tt")
    axis.legend(loc="lower left", fontsize=8)
    finish(figure, [axis], out / "curves_transimpedance.png")


def plot_loop(tables, figures, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for region, label, colour in REGIONS:
        held, live = (figures[f"pm_{shunt}_{region}_deg"] for shunt in ("held", "live"))
        text = f"{label}: PM {held:.1f}° held, {live:.1f}° live"
        for shunt, style in (("held", "-"), ("live", "--")):
            data = tables[shunt, region]
            gain_axis.plot(data["frequency"], data["gain"], color=colour, linestyle=style)
            phase_axis.plot(data["frequency"], data["phase"], color=colour, linestyle=style,
                            label=text if shunt == "held" else None)
    for shunt, style in (("held", "-"), ("live", "--")):
        gain_axis.plot([], [], color="grey", linestyle=style, label=f"shunt path {shunt}")
    gain_axis.axhline(0, color="black", linewidth=0.8)
    phase_axis.axhline(-180, color="black", linewidth=0.8)
    gain_axis.set_ylim(-30, 35)
    phase_axis.set_ylim(-300, 120)
    phase_axis.set_yticks([-270, -180, -90, 0, 90])
    gain_axis.set_ylabel("Gain (dB)")
    phase_axis.set_ylabel("Phase (°)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_xlim(1e5, 2e10)
    gain_axis.set_title("Core loop gain, broken at out → fb, tt")
    gain_axis.legend(loc="lower left", fontsize=8)
    phase_axis.legend(loc="lower left", fontsize=7.5)
    finish(figure, [gain_axis, phase_axis], out / "curves_loop.png")


def plot_noise(tables, figures, out):
    data = tables["noise"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data["frequency"], data["density"], color="tab:blue", label="1 µA, inactive")
    rms = figures["noise_rms_na"]
    axis.axvspan(*BAND, color="tab:orange", alpha=0.15,
                 label=f"1 to 150 MHz: {rms:.1f} nA rms")
    axis.set_yscale("log")
    axis.set_xlim(1e5, 1e9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (pA/√Hz)")
    axis.set_title("Input-referred noise current density, tt")
    axis.legend(loc="upper right", fontsize=8)
    finish(figure, [axis], out / "curves_noise.png")


def main(argv):
    if len(argv) != 3:
        print("usage: curves.py RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])

    # every input is checked before the first plot is drawn
    try:
        tables, figures = read_run(run)
    except BadInput as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1

    plot_transimpedance(tables, figures, out)
    plot_loop(tables, figures, out)
    plot_noise(tables, figures, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
