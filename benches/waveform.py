"""Shared reading and measurement helpers for the transient benches."""

import argparse
import math
import os
import re
import sys

import numpy as np


class MeasurementError(Exception):
    pass


# Files

def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays by position.

    `columns` names the expected columns, the first being time; the header's names are
    the deck's own, so only their count and the leading `time` are checked.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = lines[0]
    if header[0].lower() != "time":
        raise MeasurementError(f"{path}: header does not start with time: {' '.join(header)}")
    if len(header) != len(columns):
        raise MeasurementError(
            f"{path}: header has {len(header)} columns, expected {len(columns)} ({', '.join(columns)})")

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    data = np.empty((len(rows), len(columns)))
    for index, fields in enumerate(rows):
        if len(fields) != len(columns):
            raise MeasurementError(
                f"{path}: row {index + 2} has {len(fields)} columns, expected {len(columns)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: row {index + 2} has an unparsable number") from None
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasurementError(f"{path}: row {row + 2} holds NaN or infinity")

    # Repeated time points carry no information and would break interpolation
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.nonzero(step < 0)[0][0])
        raise MeasurementError(f"{path}: time goes backwards at row {row + 3}")
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    if len(data) < 2:
        raise MeasurementError(f"{path}: time does not advance")
    return {name: data[:, index] for index, name in enumerate(columns)}


NUMBER_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Read `name = number` lines and return the named values; other lines are ignored."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = NUMBER_LINE.match(line)
            if not match or match.group(1) not in names:
                continue
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {name} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {name} is {value}")
            if name in found and not math.isclose(found[name], value, rel_tol=1e-5):
                raise MeasurementError(f"{path}: {name} given twice with different values")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


# Signals

def outside(time, start, stop):
    """True if [start, stop] leaves the data by more than rounding."""
    slack = 1e-9 * (time[-1] - time[0])
    return start < time[0] - slack or stop > time[-1] + slack


def mean_over(time, values, start, stop, points=64):
    """Mean of the piecewise-linear signal over [start, stop]."""
    if outside(time, start, stop):
        raise MeasurementError(
            f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data")
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return float(np.mean(np.interp(grid, time, values)))


def crossing(time, values, level, index):
    """Time where values crosses level between samples index and index + 1 (linear)."""
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return float(t0)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def half_width(time, excursion, peak, first, last, what):
    """Width at half height of the lobe holding sample `peak`, searched in samples [first, last).

    `excursion` is taken from the baseline and is positive at the peak.
    """
    half = 0.5 * excursion[peak]
    if not half > 0:
        raise MeasurementError(f"{what}: no excursion from the baseline")
    before = np.nonzero(excursion[first:peak] < half)[0]
    if not before.size:
        raise MeasurementError(f"{what}: already beyond half amplitude at the start of its window")
    after = np.nonzero(excursion[peak:last] < half)[0]
    if not after.size:
        raise MeasurementError(f"{what}: does not return to half amplitude within its window")
    rise = crossing(time, excursion, half, first + int(before[-1]))
    fall = crossing(time, excursion, half, peak + int(after[0]) - 1)
    return fall - rise


def tone_phasors(time, signals, start, stop, frequency, points_per_cycle=128):
    """Complex amplitude at `frequency` of each signal over [start, stop].

    The window must span whole cycles. A mean and a linear trend are fitted together with
    the tone, so a settling DC level does not leak into the tone. The phasor A gives the
    signal as Re(A * exp(j*w*t)).
    """
    if outside(time, start, stop):
        raise MeasurementError(
            f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    cycles = (stop - start) * frequency
    count = int(round(cycles))
    if count < 1 or abs(cycles - count) > 1e-6:
        raise MeasurementError("demodulation window is not a whole number of cycles")

    # Midpoint samples on a uniform grid make the tone terms exactly orthogonal
    points = count * points_per_cycle
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    omega = 2 * math.pi * frequency
    centre = 0.5 * (start + stop)
    basis = np.column_stack([
        np.ones(points),
        (grid - centre) / (stop - start),
        np.cos(omega * grid),
        np.sin(omega * grid),
    ])
    results = []
    for values in signals:
        resampled = np.interp(grid, time, values)
        coefficients, *_ = np.linalg.lstsq(basis, resampled, rcond=None)
        results.append(complex(coefficients[2], -coefficients[3]))
    return results


def db(ratio):
    return 20 * math.log10(ratio)


# Command line

def arguments(description, add_options=None, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    if add_options:
        add_options(parser)
    options = parser.parse_args(argv)
    if options.dir is None:
        options.dir = os.environ.get("SIGNOFF_DIR")
    if not options.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    return options


def emit(figures):
    """Print every figure, or none if any is not a finite number."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} could not be decided")
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def run(measure, argv=None):
    """Run a measurement and turn its failures into a message and exit status 1."""
    script = os.path.basename(sys.argv[0]) or "measurement"
    try:
        figures = measure(argv)
        emit(figures)
    except MeasurementError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    return 0
