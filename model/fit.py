"""Fits the AGC transimpedance model to block runs and compares it with the transistors."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares


class FitError(Exception):
    pass


BOLTZMANN_OVER_Q = 8.617333e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# Reading the block runs' tables

CORE_COLUMNS = ["vg", "iph", "vin", "vout", "i10", "irep", "gain", "zt", "gin", "vsh"]
AGC_COLUMNS = ["sweep", "drop", "vgs", "vsh", "shg", "rep"]
TIA_COLUMNS = ["iph", "vin", "vout", "vg", "vsh", "i10", "zt"]
MODEL_COLUMNS = ["iph", "zt"]


def read_rows(path, columns, header=False, least=3):
    """Read a table of numbers written by a block run, one row a line, checked for shape."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    if header:
        if not lines:
            raise FitError(f"{path}: empty")
        if len(lines[0]) != len(columns):
            raise FitError(f"{path}: header has {len(lines[0])} columns, expected {len(columns)}")
        lines = lines[1:]
    if len(lines) < least:
        raise FitError(f"{path}: {len(lines)} rows, expected at least {least}")
    data = np.empty((len(lines), len(columns)))
    for index, fields in enumerate(lines):
        if len(fields) != len(columns):
            raise FitError(f"{path}: row {index + 1} has {len(fields)} fields, expected {len(columns)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}: row {index + 1} has a field that is no number") from None
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: NaN or infinity in the table")
    return {name: data[:, column] for column, name in enumerate(columns)}


# Device laws

def _softplus(x):
    return np.logaddexp(0.0, x)


def _logistic(x):
    return 0.5 * (1.0 + np.tanh(0.5 * x))


def m10_current(p, vgs, vds, vout, ut):
    """M10's current, from in to out, as an EKV channel with a shift of threshold with out."""
    vt = p["vt"] + p["body"] * (vout - p["out_rest"])
    forward = _softplus((vgs - vt) / (2 * p["n"] * ut)) ** 2
    reverse = _softplus((vgs - vt - p["n"] * vds) / (2 * p["n"] * ut)) ** 2
    return p["ispec"] * (forward - reverse) / (1 + p["theta"] * _softplus((vgs - vt) / ut) * ut)


def m10_conductances(p, vgs, vds, vout, ut):
    """Small-signal conductances seen from out (gf) and from in (gr), gate held, by difference."""
    step = 1e-5
    gr = (m10_current(p, vgs, vds + step, vout, ut) - m10_current(p, vgs, vds - step, vout, ut)) / (2 * step)
    gf = (m10_current(p, vgs + step, vds + step, vout - step, ut)
          - m10_current(p, vgs - step, vds - step, vout + step, ut)) / (2 * step)
    return gf, gr


def core_gain(p, vgc, i10):
    """The inverter cascade's gain at 10 MHz: the gain-control devices load stages 2 and 3.

    vgc is vg less in, the gain-control devices' gate above the stages' common level."""
    control = p["gc"] * _softplus((vgc - p["vtg"]) / p["wg"])
    return p["a0"] / (1 + control) ** p["qg"] / (1 + np.maximum(i10, 0) / p["iout"])


def regulated_vgs(p, drop):
    """M10's gate-source voltage that the AGC sets for a drop across M10."""
    rise = p["dvreg"] * _logistic((drop - p["vreg"]) / p["wreg"])
    top = p["stop"] * p["wtop"] * _softplus((drop - p["vtop"]) / p["wtop"])
    return p["vgs0"] + rise + top


def shunt_current(p, drop):
    """The mean path's share: M11 takes the excess of the drop over the mean threshold, and leaks."""
    return p["ileak"] + p["gmean"] * p["wmean"] * _softplus((drop - p["vmean"]) / p["wmean"])


def shunt_conductance(p, ishunt):
    return ishunt / (p["early"] * np.sqrt(1 + ishunt / p["iknee"]))


# Fits to the block runs

def _fit(residual, start, name):
    try:
        result = least_squares(residual, start, method="lm", max_nfev=20000)
    except (ValueError, FloatingPointError) as error:
        raise FitError(f"{name}: fit failed ({error})") from None
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{name}: fit did not converge ({result.message})")
    return result.x, result.fun


def fit_m10(core, out_rest, ut, window=0.13):
    """EKV parameters of M10 from the core run, over the drops the AGC allows."""
    vgs = core["vg"] - core["vout"]
    vds = core["vin"] - core["vout"]
    use = (vds > 0.3e-3) & (vds < window) & (core["i10"] > 0)
    if np.count_nonzero(use) < 12:
        raise FitError("M10: fewer than 12 usable points in the core run")

    def params(x):
        return {"ispec": math.exp(x[0]), "vt": x[1], "n": x[2], "theta": x[3], "body": x[4],
                "out_rest": out_rest}

    def residual(x):
        model = m10_current(params(x), vgs[use], vds[use], core["vout"][use], ut)
        return np.log(np.maximum(model, 1e-30) / core["i10"][use])

    x, error = _fit(residual, [math.log(1e-5), 0.3, 1.2, 0.0, 0.0], "M10")
    fitted = params(x)
    fitted["m10_rms_pct"] = 100 * float(np.sqrt(np.mean(error ** 2)))
    if fitted["ispec"] <= 0 or not 0.5 < fitted["n"] < 3:
        raise FitError(f"M10: fitted slope factor {fitted['n']:.3g} is no MOS channel's")
    return fitted


def fit_gain(core, shunt):
    """The cascade's gain at 10 MHz against M10's gate-source voltage and its current."""
    vgc = np.concatenate([core["vg"] - core["vin"], shunt["vg"] - shunt["vin"]])
    i10 = np.concatenate([core["i10"], shunt["i10"]])
    gain = np.concatenate([core["gain"], shunt["gain"]])
    drop = np.concatenate([core["vin"] - core["vout"], shunt["vin"] - shunt["vout"]])
    use = (gain > 0.5) & (i10 < 0.4e-3) & (drop < 0.1)
    if np.count_nonzero(use) < 8:
        raise FitError("gain: fewer than 8 usable points in the core run")

    def params(x):
        return {"a0": x[0], "gc": math.exp(x[1]), "vtg": x[2], "wg": abs(x[3]), "iout": math.exp(x[4]),
                "qg": x[5]}

    def residual(x):
        return np.log(core_gain(params(x), vgc[use], i10[use]) / gain[use])

    start = [float(np.max(gain)), 0.0, 0.35, 0.05, math.log(1e-3), 2.0]
    x, error = _fit(residual, start, "gain")
    fitted = params(x)
    fitted["gain_rms_pct"] = 100 * float(np.sqrt(np.mean(error ** 2)))
    return fitted


def fit_shunt(shunt):
    """M11's output conductance at in against its current, from the shunt points of the core run."""
    ishunt = shunt["iph"] - shunt["i10"]
    use = (ishunt > 1e-6) & (shunt["i10"] > 0) & (shunt["gin"] > 0)
    if np.count_nonzero(use) < 3:
        raise FitError("shunt: fewer than 3 usable points in the core run")

    def params(x):
        return {"early": math.exp(x[0]), "iknee": math.exp(x[1])}

    def residual(x):
        return np.log(shunt_conductance(params(x), ishunt[use]) / shunt["gin"][use])

    x, _ = _fit(residual, [0.0, math.log(1e-3)], "shunt conductance")
    return params(x)


def fit_regulation(agc):
    """The peak path's law: M10's gate-source voltage against the drop, from the agc run."""
    drop, vgs = agc["drop"], agc["vgs"]
    if len(drop) < 20:
        raise FitError("regulation: fewer than 20 points in the agc run")
    vgs0 = float(vgs[np.argmin(drop)])
    rise = vgs - vgs0
    if np.max(rise) < 0.05:
        raise FitError("regulation: M10's gate-source voltage never rises with the drop")
    middle = float(drop[np.argmax(rise > 0.5 * min(0.2, np.max(rise)))])

    def params(x):
        return {"vgs0": x[0], "dvreg": x[1], "vreg": x[2], "wreg": abs(x[3]),
                "stop": x[4], "vtop": x[5], "wtop": abs(x[6])}

    def residual(x):
        return (regulated_vgs(params(x), drop) - vgs) / 1e-3

    start = [vgs0, 0.18, middle, 0.003, 1.0, middle + 0.02, 0.01]
    x, error = _fit(residual, start, "regulation")
    fitted = params(x)
    fitted["regulation_rms_mv"] = float(np.sqrt(np.mean(error ** 2)))
    return fitted


def shunt_law(shunt, leak):
    """M11's current against vsh: the leak points at 10 uA, then the shunt points at the most light
    where M11 carries more than 1 uA (below that their difference of two large currents is noise)."""
    largest = shunt["iph"] == np.max(shunt["iph"])
    high = (shunt["iph"] - shunt["i10"])[largest]
    high_vsh = shunt["vsh"][largest]
    use = (high > 1e-6) & (shunt["i10"][largest] > 0) & (high_vsh > np.max(leak["vsh"]))
    vsh = np.concatenate([leak["vsh"], high_vsh[use]])
    current = np.concatenate([leak["iph"] - leak["i10"], high[use]])
    order = np.argsort(vsh)
    vsh, current = vsh[order], current[order]
    if len(vsh) < 5 or np.any(current <= 0) or np.any(np.diff(current) < -0.02 * current[1:]) \
            or current[-1] < 100 * current[0]:
        raise FitError("mean path: M11's current does not rise with vsh in the core run")
    return vsh, np.maximum.accumulate(current)


def fit_mean(agc, shunt, leak):
    """The mean path's law: M11's current against the drop, the agc run's vsh through M11's law."""
    law_vsh, law_current = shunt_law(shunt, leak)

    def through_m11(vsh):
        return np.exp(np.interp(vsh, law_vsh, np.log(law_current)))

    rest = np.abs(agc["drop"]) < 1e-4
    if not np.any(rest):
        raise FitError("mean path: the agc run has no point at zero drop")
    ileak = float(through_m11(np.median(agc["vsh"][rest])))

    inside = (agc["vsh"] >= law_vsh[0]) & (agc["vsh"] <= law_vsh[-1])
    drop = agc["drop"][inside]
    excess = through_m11(agc["vsh"][inside]) - ileak
    inside = excess > max(10 * ileak, 1e-5)
    if np.count_nonzero(inside) < 3:
        raise FitError("mean path: the agc run's vsh never turns M11 on")
    drop, excess = drop[inside], excess[inside]

    def params(x):
        return {"gmean": math.exp(x[0]), "vmean": x[1], "wmean": abs(x[2]), "ileak": ileak}

    def residual(x):
        # relative above 0.1 mA, where the shunt carries the light, absolute below it
        return (shunt_current(params(x), drop) - ileak - excess) / (excess + 1e-4)

    # start from the line through a tenth of the largest current and the largest
    low, high = np.argmin(np.abs(excess - 0.1 * np.max(excess))), np.argmax(excess)
    slope = (excess[high] - excess[low]) / max(drop[high] - drop[low], 1e-5)
    start = [math.log(max(slope, 1e-3)), float(drop[low]), 5e-4]
    x, error = _fit(residual, start, "mean path")
    fitted = params(x)
    fitted["mean_rms_pct"] = 100 * float(np.sqrt(np.mean(error ** 2)))
    return fitted


# The model's law, as in the Verilog-A model

DROP_RANGE = (-0.2, 0.6)

def core_out(p, drop):
    """out falls by the drop while in rises by its share of it."""
    return p["in_rest"] - (1 - p["in_share"]) * drop


def operating_point(p, iph, ut):
    """Drop across M10 at a DC photocurrent: M10 and the shunt together carry it."""
    def excess(drop):
        vgs = regulated_vgs(p, drop)
        return m10_current(p, vgs, drop, core_out(p, drop), ut) + shunt_current(p, drop) - iph

    low, high = DROP_RANGE
    if excess(low) > 0 or excess(high) < 0:
        raise FitError(f"model: no operating point at {iph:.3g} A")
    return brentq(excess, low, high, xtol=1e-9, rtol=1e-12)


def transimpedance(p, iph, ut):
    """Small-signal transimpedance at out, at 10 MHz, at a DC photocurrent."""
    drop = operating_point(p, iph, ut)
    vgs = regulated_vgs(p, drop)
    vout = core_out(p, drop)
    i10 = m10_current(p, vgs, drop, vout, ut)
    gf, gr = m10_conductances(p, vgs, drop, vout, ut)
    gain = core_gain(p, vgs - drop, i10)
    gshunt = shunt_conductance(p, shunt_current(p, drop))
    return 1.0 / (gf + (gr + gshunt + p["gagc"]) / gain)


def linear_top(p, ut, compression_db=1.0):
    """The model's linear range: the DC photocurrent at which its transimpedance has fallen 1 dB.

    Where it has fallen that far already at 10 nA the range is given as 10 nA, and where it
    never falls that far it is given as 2 mA, the ends of the specification's range."""
    rest = transimpedance(p, 1e-8, ut)

    def excess(log_current):
        return 20 * math.log10(transimpedance(p, 10 ** log_current, ut) / rest) + compression_db

    if excess(math.log10(2e-8)) <= 0:
        return 1e-8
    if excess(math.log10(2e-3)) >= 0:
        return 2e-3
    return 10 ** brentq(excess, -8, math.log10(2e-3), xtol=1e-6)


def fit_all(core, shunt, leak, agc, in_rest, in_share, agc_load, temp_c, mean_agc=None):
    """Every parameter; mean_agc, where given, is the agc run with its fine sweep for the mean path."""
    ut = thermal_voltage(temp_c)
    p = {"in_rest": in_rest, "in_share": in_share, "gagc": agc_load}
    p.update(fit_m10(core, in_rest, ut))
    p.update(fit_gain(core, shunt))
    p.update(fit_shunt(shunt))
    p.update(fit_regulation(agc))
    p.update(fit_mean(agc if mean_agc is None else mean_agc, shunt, leak))
    return p


# Comparison

def compare(currents, transistors, model):
    """Each point's error in dB, model against transistors, and the largest magnitude."""
    currents = np.asarray(currents, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(currents) == 0 or not len(currents) == len(transistors) == len(model):
        raise FitError("compare: the sweeps differ in length or are empty")
    if np.any(transistors <= 0) or np.any(model <= 0) or not np.all(np.isfinite(model)):
        raise FitError("compare: a transimpedance is not positive and finite")
    errors = 20 * np.log10(model / transistors)
    worst = int(np.argmax(np.abs(errors)))
    return errors, float(abs(errors[worst])), float(currents[worst])
