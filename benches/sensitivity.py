"""Receiver sensitivity at 155.52 Mb/s from the PRBS-7 eye and the output noise of .noise."""

import math
import os
import sys

import numpy as np

from waveform import MeasurementError, arguments, read_figures, read_table, run

# Q for a bit error ratio of 1e-12
Q_BER = 7.03

# Sampling instants tried, from the input's bit boundary
SEARCH_BITS = 3
STEPS_PER_BIT = 64


def sent_bits(time, current, starts, bit_time):
    """Bits sent in the slots starting at `starts`, read from the current at each slot's middle."""
    middle = np.interp(starts + 0.5 * bit_time, time, current)
    low, high = float(np.min(middle)), float(np.max(middle))
    if not high > low:
        raise MeasurementError("iin carries no pattern in the judged bits")
    bits = middle > 0.5 * (low + high)
    if bits.all() or not bits.any():
        raise MeasurementError("iin holds only one level in the judged bits")
    return bits, float(np.mean(middle[bits]) - np.mean(middle[~bits]))


def eye(time, current, out, bit_time, start, count):
    """Vertical eye opening at the best sampling instant over `count` bits from `start`.

    The output may be inverted, and its delay may be up to SEARCH_BITS bits.
    """
    starts = start + bit_time * np.arange(count)
    if starts[0] < time[0] or starts[-1] + SEARCH_BITS * bit_time > time[-1]:
        raise MeasurementError(
            f"the data ({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns) does not cover the judged "
            f"bits and the delays searched ({starts[0] * 1e9:.1f} to "
            f"{(starts[-1] + SEARCH_BITS * bit_time) * 1e9:.1f} ns)")
    bits, swing = sent_bits(time, current, starts, bit_time)

    delays = bit_time * np.arange(SEARCH_BITS * STEPS_PER_BIT) / STEPS_PER_BIT
    samples = np.interp(starts[None, :] + delays[:, None], time, out)
    ones, zeros = samples[:, bits], samples[:, ~bits]
    sign = np.where(ones.mean(axis=1) >= zeros.mean(axis=1), 1.0, -1.0)
    opening = np.where(sign > 0,
                       ones.min(axis=1) - zeros.max(axis=1),
                       sign * ones.max(axis=1) - sign * zeros.min(axis=1))
    best = int(np.argmax(opening))
    if not opening[best] > 0:
        raise MeasurementError("the eye is closed at every sampling instant")
    if best == len(delays) - 1:
        raise MeasurementError(f"the eye opens widest at the end of the {SEARCH_BITS} bits searched")
    return {
        "opening": float(opening[best]),
        "delay": float(delays[best]),
        "sign": float(sign[best]),
        "swing": swing,
        "bits": bits,
        "starts": starts,
    }


def sensitivity(opening_per_amp, noise_rms, responsivity):
    """Peak-to-peak photocurrent whose eye opening is 2 Q times the noise, and the average
    optical power for equally many ones and zeros with no light in the zeros."""
    current = 2 * Q_BER * noise_rms / opening_per_amp
    power = current / 2 / responsivity
    return current, 10 * math.log10(power / 1e-3)


def measure(argv=None):
    settings = arguments("Eye opening and sensitivity from sensitivity.txt", argv=argv)
    setup = read_figures(os.path.join(settings.dir, "sensitivity_setup.txt"),
                         ["bit_time", "lead", "pattern_bits", "responsivity", "amplitude",
                          "out_noise_rms"])
    data = read_table(os.path.join(settings.dir, "sensitivity.txt"), ["time", "iin", "vout"])
    for name in ["bit_time", "pattern_bits", "responsivity", "amplitude", "out_noise_rms"]:
        if not setup[name] > 0:
            raise MeasurementError(f"{name} must be positive, not {setup[name]}")
    count = int(round(setup["pattern_bits"]))

    # The second period is judged: the first one carries the start from the mean's op
    start = setup["lead"] + count * setup["bit_time"]
    result = eye(data["time"], data["iin"], data["vout"], setup["bit_time"], start, count)
    if abs(result["swing"] / setup["amplitude"] - 1) > 0.02:
        raise MeasurementError(
            f"iin swings {result['swing'] * 1e6:.4g} uA, the setup says {setup['amplitude'] * 1e6:.4g} uA")

    # The noise comes from .noise, because ngspice's devices are silent in a transient
    per_amp = result["opening"] / result["swing"]
    current, dbm = sensitivity(per_amp, setup["out_noise_rms"], setup["responsivity"])
    return {
        "out_noise_rms_mv": setup["out_noise_rms"] * 1e3,
        "eye_opening_mv": result["opening"] * 1e3,
        "eye_per_ua_mv": per_amp * 1e-3,
        "sample_delay_ns": result["delay"] * 1e9,
        "sensitivity_ua": current * 1e6,
        "sensitivity_dbm": dbm,
    }


if __name__ == "__main__":
    sys.exit(run(measure))
