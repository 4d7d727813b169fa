"""Model bench: block runs give the model's parameters, then model and transistors are compared."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# Points of the comparison: four a decade from 10 nA, and 2 mA
CURRENTS = [10 ** (-8 + 0.25 * step) for step in range(22)] + [2e-3]

# The core run's grid: vg from well below its rest up to vdd - 50 mV, and the light
CORE_CURRENTS = [1e-7, 3.16e-7, 1e-6, 3.16e-6, 1e-5, 2e-5, 4e-5, 7e-5, 1e-4, 1.5e-4,
                 2.2e-4, 3.2e-4, 4.6e-4, 7e-4, 1e-3]
SHUNT_VSH = [0.30, 0.34, 0.38, 0.42, 0.46, 0.50, 0.54, 0.58, 0.62, 0.66]
LEAK_VSH = [0.0, 0.01, 0.02, 0.04, 0.08, 0.12, 0.16, 0.2, 0.25, 0.3]

# Parameters in the order of the Verilog-A model
MODEL_PARAMETERS = ["in_rest", "in_share", "ispec", "vt", "n", "theta", "body", "a0", "gc", "vtg",
                    "wg", "qg", "iout", "vgs0", "dvreg", "vreg", "wreg", "stop", "vtop", "wtop",
                    "gmean", "vmean", "wmean", "ileak", "early", "iknee", "gagc"]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise fit.FitError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def fill(template, values):
    with open(os.path.join(HERE, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text.replace("$&", ""):
        raise fit.FitError(f"{template}: a placeholder is left unfilled")
    return text


def simulate(folder, name, title, includes, body):
    """Write a deck from the header, netlist and a body, run ngspice, fail on its errors."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {title}\n")
        for path in includes:
            handle.write(f".include {path}\n")
        handle.write(body)
        handle.write("\n.end\n")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if result.returncode != 0 or "Error" in text or "error:" in text:
        raise fit.FitError(f"{name}: ngspice failed, see {name}.log")


def table(folder, name, columns, header=False, least=3):
    return fit.read_rows(os.path.join(folder, name), columns, header=header, least=least)


def clear(folder, *names):
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    clear(folder, "core.txt", "shunt.txt", "leak.txt", "agc.txt", "agc_fine.txt", "agc_load.txt", "tia.txt", "model.txt")

    # Block run 1, the core alone: M10, the cascade's gain, the shunt
    top = vdd - 0.05
    vg_list = [round(value, 3) for value in np.arange(0.82, top, 0.03)] + [round(top, 4)]
    body = fill("core_run.cir", {
        "vg_list": " ".join(f"{value:g}" for value in vg_list),
        "current_list": " ".join(f"{value:g}" for value in CORE_CURRENTS),
        "vg_top": f"{top:.4f}",
        "vsh_list": " ".join(f"{value:g}" for value in SHUNT_VSH),
        "leak_list": " ".join(f"{value:g}" for value in LEAK_VSH)})
    simulate(folder, "core", "model: core block run", [header, netlist], body)
    core = table(folder, "core.txt", fit.CORE_COLUMNS, least=12)
    shunt = table(folder, "shunt.txt", fit.CORE_COLUMNS, least=4)
    leak = table(folder, "leak.txt", fit.CORE_COLUMNS, least=len(LEAK_VSH))

    # The core's rest levels: in at the least light, and the gain at vg's top
    rest = core["iph"] == np.min(core["iph"])
    in_rest = float(np.median(core["vin"][rest]))
    gain = fit.fit_gain(core, shunt)
    a_top = float(fit.core_gain(gain, top - in_rest, 0.0))
    in_share = 1 / (1 + a_top)

    # Block run 2, the agc and its bias: the peak path's law, the mean path's, its load on in
    body = fill("agc_run.cir", {"in_rest": f"{in_rest:.6f}", "in_share": f"{in_share:.6f}",
                                "in_rest_ac": f"{1 - in_share:.6f}", "out_only_inrest_ac": f"{in_share:.6f}"})
    simulate(folder, "agc", "model: agc block run", [header, netlist, os.path.join(ROOT, "design", "agc.sp")], body)
    agc = table(folder, "agc.txt", fit.AGC_COLUMNS, header=True, least=100)
    fine = table(folder, "agc_fine.txt", fit.AGC_COLUMNS, header=True, least=100)
    order = np.argsort(np.concatenate([agc["drop"], fine["drop"]]), kind="stable")
    mean_agc = {name: np.concatenate([agc[name], fine[name]])[order] for name in agc}
    load = table(folder, "agc_load.txt", ["real", "imaginary"], least=2)
    admittance_in = complex(load["real"][0], load["imaginary"][0])
    admittance_out = complex(load["real"][1], load["imaginary"][1])

    parameters = fit.fit_all(core, shunt, leak, agc, in_rest, in_share, 0.0, temp, mean_agc)

    # The agc's load on in with out moving against it by the cascade's gain at rest
    rest_gain = float(fit.core_gain(parameters, parameters["vgs0"], 0.0))
    parameters["gagc"] = (admittance_in - rest_gain * admittance_out).real
    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        for name in MODEL_PARAMETERS:
            handle.write(f"{name} = {parameters[name]:.9g}\n")

    # The Verilog-A model, compiled and run over the sweep
    osdi = os.path.join(folder, "tia_agc.osdi")
    result = subprocess.run(["openvaf", os.path.join(HERE, "tia_agc.va"), "-o", osdi],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise fit.FitError("openvaf failed to compile the model: " + result.stderr.strip()[-400:])
    current_list = " ".join(f"{value:.4g}" for value in CURRENTS)
    line = " ".join(f"{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS)
    body = fill("model_run.cir", {"parameters": line, "osdi": osdi, "current_list": current_list})
    simulate(folder, "model", "model: Verilog-A model run", [], f".temp {temp:g}\n" + body)
    model = table(folder, "model.txt", fit.MODEL_COLUMNS, least=len(CURRENTS))

    # The transistors: whole circuit, core output, loop closed
    body = fill("tia_run.cir", {"current_list": current_list})
    simulate(folder, "tia", "model: transistor run", [header, netlist, os.path.join(ROOT, "design", "agc.sp"),
                                                          os.path.join(ROOT, "design", "tia.sp")], body)
    transistors = table(folder, "tia.txt", fit.TIA_COLUMNS, least=len(CURRENTS))

    if not (np.allclose(model["iph"], transistors["iph"], rtol=1e-3)
            and np.allclose(model["iph"], CURRENTS, rtol=1e-3)):
        raise fit.FitError("model and transistor sweeps cover different currents")
    errors, worst, where = fit.compare(transistors["iph"], transistors["zt"], model["zt"])

    # The Python form of the model's equations, which gives its linear range, must match the model
    ut = fit.thermal_voltage(temp)
    mirror = [fit.transimpedance(parameters, current, ut) for current in CURRENTS]
    _, mirror_error, mirror_where = fit.compare(CURRENTS, model["zt"], mirror)
    if mirror_error > 0.05:
        raise fit.FitError(f"the Verilog-A model and the fit's equations differ by {mirror_error:.3f} dB "
                           f"at {mirror_where:.3g} A")

    r0 = 1 / fit.m10_conductances(parameters, parameters["vgs0"], 0.0, in_rest, ut)[1]
    for current, measured, modelled, error in zip(transistors["iph"], transistors["zt"], model["zt"], errors):
        print(f"point {current:.3e} A: transistors {20 * np.log10(measured):.2f} dBOhm, "
              f"model {20 * np.log10(modelled):.2f} dBOhm, error {error:+.2f} dB")
    print(f"fit: M10 {parameters['m10_rms_pct']:.2f} % rms, gain {parameters['gain_rms_pct']:.2f} % rms, "
          f"regulation {parameters['regulation_rms_mv']:.2f} mV rms, mean path {parameters['mean_rms_pct']:.2f} % rms")
    print(f"r0_ohm = {r0:.6g}")
    print(f"a0_rest = {float(fit.core_gain(parameters, parameters['vgs0'], 0.0)):.6g}")
    print(f"vreg_mv = {1e3 * parameters['vreg']:.6g}")
    print(f"vmean_mv = {1e3 * parameters['vmean']:.6g}")
    print(f"linear_top_ua = {1e6 * fit.linear_top(parameters, ut):.6g}")
    print(f"worst_current_ua = {1e6 * where:.6g}")
    print(f"max_error_db = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
