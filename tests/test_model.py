import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

UT = fit.thermal_voltage(27)

# A front end like the landed one at tt, in the model's own terms
TRUTH = {
    "in_rest": 0.604, "in_share": 0.25, "gagc": 3e-5,
    "ispec": 2.0e-5, "vt": 0.33, "n": 1.08, "theta": -0.25, "body": 0.1, "out_rest": 0.604,
    "a0": 15.9, "gc": 0.011, "vtg": 0.32, "wg": 0.041, "qg": 27.8, "iout": 1e-3,
    "vgs0": 0.349, "dvreg": 0.16, "vreg": 0.034, "wreg": 0.003, "stop": 1.2, "vtop": 0.045, "wtop": 0.01,
    "gmean": 3.0, "vmean": 0.085, "wmean": 0.0004, "ileak": 2e-8, "early": 0.85, "iknee": 1e-3,
}


def core_run(truth):
    """The core run's table as the model's own laws would give it."""
    vgs, vds = np.meshgrid(np.linspace(0.30, 0.56, 14), np.linspace(0.001, 0.12, 12))
    vgs, vds = vgs.ravel(), vds.ravel()
    vout = truth["in_rest"] - 0.75 * vds
    vin = vout + vds
    i10 = fit.m10_current(truth, vgs, vds, vout, UT)
    gain = fit.core_gain(truth, vgs - vds, i10)
    zeros = np.zeros_like(vgs)
    return {"vg": vout + vgs, "iph": i10, "vin": vin, "vout": vout, "i10": i10, "irep": zeros,
            "gain": gain, "zt": zeros, "gin": zeros, "vsh": zeros}


def leak_run(truth):
    vsh = np.array([-0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25])
    ishunt = 1e-5 * np.exp((vsh - 0.30) / 0.05)
    i10 = 1e-5 - ishunt
    return {"vg": np.full_like(vsh, 1.15), "iph": np.full_like(vsh, 1e-5), "vin": np.full_like(vsh, 0.605),
            "vout": np.full_like(vsh, 0.60), "i10": i10, "irep": np.zeros_like(vsh),
            "gain": np.zeros_like(vsh), "zt": np.zeros_like(vsh), "gin": np.zeros_like(vsh), "vsh": vsh}


def shunt_run(truth):
    vsh = np.linspace(0.30, 0.58, 8)
    ishunt = 1e-5 * np.exp((vsh - 0.30) / 0.05)
    i10 = 2e-3 - ishunt
    return {"vg": np.full_like(vsh, 1.15), "iph": np.full_like(vsh, 2e-3), "vin": np.full_like(vsh, 0.62),
            "vout": np.full_like(vsh, 0.54), "i10": i10, "irep": np.zeros_like(vsh),
            "gain": np.full_like(vsh, 3.0), "zt": np.zeros_like(vsh),
            "gin": fit.shunt_conductance(truth, ishunt), "vsh": vsh}


def agc_run(truth):
    drop = np.linspace(-0.01, 0.2, 1051)
    vgs = fit.regulated_vgs(truth, drop)
    ishunt = fit.shunt_current(truth, drop)
    # vsh that makes M11 carry that current under the leak and shunt runs' law
    vsh = 0.30 + 0.05 * np.log(ishunt / 1e-5)
    return {"sweep": drop, "drop": drop, "vgs": vgs, "vsh": vsh, "shg": 0.9 * vsh, "rep": np.zeros_like(drop)}


def close(fitted, name, share=0.03):
    assert fitted[name] == pytest.approx(TRUTH[name], rel=share), name


# Fits to a known curve

def test_m10_fit_finds_the_channel():
    fitted = fit.fit_m10(core_run(TRUTH), TRUTH["in_rest"], UT)
    for name in ["ispec", "vt", "n"]:
        close(fitted, name)
    assert fitted["m10_rms_pct"] < 0.1


def test_gain_fit_finds_the_cascade():
    core, shunt = core_run(TRUTH), shunt_run(TRUTH)
    fitted = fit.fit_gain(core, shunt)
    vgc = np.linspace(0.0, 0.6, 25)
    assert np.allclose(fit.core_gain(fitted, vgc, 1e-4), fit.core_gain(TRUTH, vgc, 1e-4), rtol=0.03)


def test_regulation_fit_finds_the_peak_path():
    fitted = fit.fit_regulation(agc_run(TRUTH))
    for name in ["vgs0", "dvreg", "vreg"]:
        close(fitted, name)
    assert fitted["regulation_rms_mv"] < 0.1


def test_mean_fit_finds_the_shunt_share():
    fitted = fit.fit_mean(agc_run(TRUTH), shunt_run(TRUTH), leak_run(TRUTH))
    close(fitted, "ileak", share=0.01)
    close(fitted, "vmean", share=0.01)
    close(fitted, "gmean", share=0.1)


def test_whole_fit_reproduces_the_transimpedance():
    fitted = fit.fit_all(core_run(TRUTH), shunt_run(TRUTH), leak_run(TRUTH), agc_run(TRUTH), TRUTH["in_rest"],
                         TRUTH["in_share"], TRUTH["gagc"], 27)
    currents = np.logspace(-8, np.log10(2e-3), 12)
    truth = [fit.transimpedance(TRUTH, current, UT) for current in currents]
    model = [fit.transimpedance(fitted, current, UT) for current in currents]
    errors, worst, _ = fit.compare(currents, truth, model)
    assert worst < 0.2


def test_regions_of_the_known_curve():
    # inactive: R0 A0/(1 + A0); both-active: about 250 ohm with the shunt
    rest = fit.transimpedance(TRUTH, 1e-8, UT)
    gr = fit.m10_conductances(TRUTH, TRUTH["vgs0"], 0.0, TRUTH["in_rest"], UT)[1]
    gain = fit.core_gain(TRUTH, TRUTH["vgs0"], 0.0)
    assert rest == pytest.approx(1 / (gr + (gr + TRUTH["gagc"]) / gain), rel=0.01)
    assert 1500 < rest < 3000
    assert 150 < fit.transimpedance(TRUTH, 2e-3, UT) < 400


# A wrong parameter shows as a large error

def test_doubled_channel_shows_as_six_db():
    wrong = dict(TRUTH, ispec=2 * TRUTH["ispec"])
    currents = [1e-8, 1e-7, 1e-6]
    truth = [fit.transimpedance(TRUTH, current, UT) for current in currents]
    model = [fit.transimpedance(wrong, current, UT) for current in currents]
    errors, worst, where = fit.compare(currents, truth, model)
    assert worst == pytest.approx(6.0, abs=0.5)
    assert np.all(errors < 0)


def test_worst_point_is_found_in_either_order():
    currents = [1e-8, 1e-6, 1e-4]
    errors, worst, where = fit.compare(currents, [1000, 1000, 1000], [1000, 500, 1100])
    assert worst == pytest.approx(6.02, abs=0.01) and where == 1e-6
    errors, worst, where = fit.compare(currents, [1000, 1000, 1000], [1100, 1000, 500])
    assert worst == pytest.approx(6.02, abs=0.01) and where == 1e-4


def test_shifted_threshold_moves_the_linear_range():
    low = dict(TRUTH, vreg=TRUTH["vreg"] / 4)
    assert fit.linear_top(low, UT) < 0.5 * fit.linear_top(TRUTH, UT)
    top = fit.linear_top(TRUTH, UT)
    assert 3e-6 < top < 3e-5
    assert 20 * np.log10(fit.transimpedance(TRUTH, top, UT) / fit.transimpedance(TRUTH, 1e-8, UT)) == \
        pytest.approx(-1.0, abs=0.01)


# Missing or garbled input fails

def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_rows(str(tmp_path / "core.txt"), fit.CORE_COLUMNS)


def test_garbled_table_fails():
    with pytest.raises(fit.FitError, match="fields"):
        fit.read_rows(os.path.join(CASES, "garbled.txt"), fit.CORE_COLUMNS)


def test_text_in_a_row_fails(tmp_path):
    path = tmp_path / "tia.txt"
    path.write_text("1e-8 0.6 0.6 0.95 0.002 1e-8 2092\n1e-7 0.6 0.6 0.95 0.002 1e-7 2092\n"
                    "1e-6 0.6 0.6 0.95 0.002 1e-6 nan\n")
    with pytest.raises(fit.FitError, match="NaN"):
        fit.read_rows(str(path), fit.TIA_COLUMNS)
    path.write_text("1e-8 0.6 0.6 0.95 0.002 1e-8 2092\n1e-7 0.6 0.6 0.95 0.002 1e-7 2092\n"
                    "1e-6 0.6 0.6 0.95 0.002 1e-6 2092Warning:\n")
    with pytest.raises(fit.FitError, match="no number"):
        fit.read_rows(str(path), fit.TIA_COLUMNS)


def test_flat_regulation_cannot_be_fitted():
    agc = agc_run(TRUTH)
    agc["vgs"] = np.full_like(agc["vgs"], 0.35)
    with pytest.raises(fit.FitError, match="never rises"):
        fit.fit_regulation(agc)


def test_unequal_sweeps_fail():
    with pytest.raises(fit.FitError):
        fit.compare([1e-8, 1e-7], [1000, 1000], [1000])
    with pytest.raises(fit.FitError):
        fit.compare([1e-8, 1e-7], [1000, 1000], [1000, -5])


def test_linear_range_reads_the_ends_of_the_sweep(monkeypatch):
    monkeypatch.setattr(fit, "transimpedance", lambda p, current, ut: 2000.0)
    assert fit.linear_top(TRUTH, UT) == 2e-3
    monkeypatch.setattr(fit, "transimpedance", lambda p, current, ut: 2000.0 * (1e-8 / current) ** 0.5)
    assert fit.linear_top(TRUTH, UT) == 1e-8
