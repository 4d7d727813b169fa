import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_script(name, folder, *options):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", name), "--dir", str(folder), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key.strip()] = float(value)
    return result.returncode, figures, result.stderr


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def trapezoid(time, start, rise, flat):
    """Unit pulse with linear edges; its width at half height is rise + flat."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - rise - flat) / rise, 0, 1)
    return up - down


# function.py

def function_case(folder, gains, references):
    time = np.arange(50001) * 0.1e-9  # 0 to 5 us inclusive: the last segment ends at 5 us
    levels = np.select([time < 2e-6, time < 3e-6, time < 4e-6], [10e-9, 20e-6, 200e-6], 2e-3)
    tone = 0.2 * levels * np.sin(2 * math.pi * 10e6 * time)
    gain = np.select([time < 3e-6, time < 4e-6], [gains[0], gains[1]], gains[2])
    write_table(folder / "function.txt", ["time", "iin", "vout"], [time, levels + tone, -gain * tone])
    with open(folder / "function_ss.txt", "w") as handle:
        for number, value in enumerate(references, 1):
            handle.write(f"zt_ss_{number} = {value}\n")


def test_function_known_compression(tmp_path):
    function_case(tmp_path, [1000, 200, 100], [1000, 400, 100])
    code, figures, _ = run_script("function.py", tmp_path)
    assert code == 0
    assert figures["compression_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert figures["compression_1_db"] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("gains", [[500, 200, 100], [1000, 200, 50]])
def test_function_worst_in_either_order(tmp_path, gains):
    function_case(tmp_path, gains, [1000, 200, 100])
    code, figures, _ = run_script("function.py", tmp_path)
    assert code == 0
    assert figures["compression_db"] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_function_expansion_counts(tmp_path):
    function_case(tmp_path, [1000, 400, 100], [1000, 200, 100])
    code, figures, _ = run_script("function.py", tmp_path)
    assert code == 0
    assert figures["compression_db"] == pytest.approx(6.02, abs=0.02)
    assert figures["deviation_2_db"] > 0


# pulse.py

def pulse_case(folder, out_flat, out_scale, last_scale=None):
    time = np.arange(0, 1000e-9, 0.05e-9)
    current = np.full_like(time, 1e-6)
    out = np.zeros_like(time)
    starts = 50e-9 + 100e-9 * np.arange(9)  # nine pulses, 50 to 850 ns; six start after 300 ns
    for number, start in enumerate(starts):
        current += 2e-3 * trapezoid(time, start, 0.5e-9, 4.5e-9)
        scale = out_scale
        if last_scale is not None and number == 8:
            scale = last_scale
        out -= scale * 0.3 * trapezoid(time, start + 1e-9, 0.5e-9, out_flat)
    buffer_in = np.zeros_like(time)
    for start in starts:
        buffer_in -= 0.25 * trapezoid(time, start + 1e-9, 0.5e-9, out_flat)
    write_table(folder / "pulse.txt", ["time", "iin", "vbuf_in", "vout"], [time, current, buffer_in, out])
    (folder / "pulse_gain.txt").write_text(f"buffer_gain = {0.3 / 0.25}\n")


def test_pulse_width_error(tmp_path):
    pulse_case(tmp_path, 5.5e-9, 1.0)
    code, figures, _ = run_script("pulse.py", tmp_path)
    assert code == 0
    assert figures["width_error_pct"] == pytest.approx(20, abs=0.5)
    assert figures["buffer_compression_db"] == pytest.approx(0, abs=0.05)
    assert figures["pulses_judged"] == 6


def test_pulse_short_output(tmp_path):
    pulse_case(tmp_path, 3.5e-9, 1.0)
    code, figures, _ = run_script("pulse.py", tmp_path)
    assert code == 0
    assert figures["width_error_pct"] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("scales", [(10 ** (-1 / 20), 1.0), (1.0, 10 ** (-1 / 20))])
def test_pulse_compression_worst_in_either_order(tmp_path, scales):
    pulse_case(tmp_path, 4.5e-9, scales[0], last_scale=scales[1])
    code, figures, _ = run_script("pulse.py", tmp_path)
    assert code == 0
    assert figures["buffer_compression_db"] == pytest.approx(1.0, abs=0.05)


# bad inputs

@pytest.mark.parametrize("script", ["pulse.py", "settle.py", "function.py", "recovery.py"])
def test_missing_input_fails(tmp_path, script):
    code, figures, error = run_script(script, tmp_path)
    assert code != 0
    assert not figures
    assert "missing" in error


@pytest.mark.parametrize("script,name", [("pulse.py", "pulse.txt"), ("settle.py", "settle.txt"),
                                         ("function.py", "function.txt"), ("recovery.py", "recovery.txt")])
def test_garbled_input_fails(tmp_path, script, name):
    with open(os.path.join(CASES, "garbled.txt")) as handle:
        (tmp_path / name).write_text(handle.read())
    (tmp_path / "pulse_gain.txt").write_text("buffer_gain = 1.2\n")
    (tmp_path / "function_ss.txt").write_text("zt_ss_1 = 1\nzt_ss_2 = 1\nzt_ss_3 = 1\n")
    code, figures, _ = run_script(script, tmp_path)
    assert code != 0
    assert not figures


# settle.py

def settle_case(folder, tau, excess):
    """Step from 10 uA to 1 mA at 500 ns with a 5% tone at 50 MHz; the transimpedance starts at
    (1 + excess) times its final 1 kOhm and returns to it with time constant tau."""
    time = np.arange(40001) * 0.05e-9
    level = np.where(time < 500e-9, 10e-6, 1e-3)
    tone = 0.05 * level * np.sin(2 * math.pi * 50e6 * time)
    after = np.clip(time - 500e-9, 0, None)
    gain = 1000 * (1 + np.where(time < 500e-9, 0, excess * np.exp(-after / tau)))
    write_table(folder / "settle.txt", ["time", "iin", "vout"], [time, level + tone, -gain * tone])


def test_settle_known_time(tmp_path):
    # 1 dB band reached when exp(-t/tau) = 0.122, at 2.1 tau = 105 ns; judged by whole 20 ns cycles
    settle_case(tmp_path, 50e-9, 1.0)
    code, figures, _ = run_script("settle.py", tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(100, abs=20)
    assert figures["zt_final_dbohm"] == pytest.approx(60, abs=0.05)


def test_settle_doubled_time_constant(tmp_path):
    settle_case(tmp_path, 100e-9, 1.0)
    code, figures, _ = run_script("settle.py", tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(200, abs=20)


def test_settle_dip_counts(tmp_path):
    # A transimpedance that starts low: 1 dB below when 0.5 exp(-t/tau) = 0.109, at 1.52 tau = 76 ns
    settle_case(tmp_path, 50e-9, -0.5)
    code, figures, _ = run_script("settle.py", tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(80, abs=20)


def test_settle_unsettled_fails(tmp_path):
    settle_case(tmp_path, 2e-6, 1.0)
    code, figures, _ = run_script("settle.py", tmp_path)
    assert code != 0
    assert not figures


# pulse_sweep.py

SWEEP_LEVELS = {"50u": 50e-6, "100u": 100e-6, "200u": 200e-6, "300u": 300e-6, "500u": 500e-6, "1m": 1e-3,
                "2m": 2e-3}


def sweep_case(folder, out_flats, skip=None, tail=0.0):
    """One file a level: a 5 ns input pulse at 5 ns and an inverted output of the given flat top."""
    time = np.arange(0, 30e-9, 0.05e-9)
    for level, amplitude in SWEEP_LEVELS.items():
        current = np.full_like(time, 10e-9)
        if level != skip:
            current += amplitude * trapezoid(time, 5e-9, 0.5e-9, 4.5e-9)
        out = -0.4 * trapezoid(time, 6e-9, 0.5e-9, out_flats.get(level, 4.5e-9))
        out -= tail * 0.4 * (time > 25e-9)
        write_table(folder / f"pulse_sweep_{level}.txt", ["time", "iin", "vout"], [time, current, out])


def test_sweep_known_widths(tmp_path):
    # A 5.5 ns output against the 5 ns input is 10% wide
    sweep_case(tmp_path, {"300u": 5.0e-9})
    code, figures, _ = run_script("pulse_sweep.py", tmp_path)
    assert code == 0
    assert figures["sweep_width_error_pct"] == pytest.approx(10, abs=0.5)
    assert figures["width_error_300ua_pct"] == pytest.approx(10, abs=0.5)
    assert figures["width_error_50ua_pct"] == pytest.approx(0, abs=0.5)
    assert figures["peak_2ma_mv"] == pytest.approx(400, abs=1)


def test_sweep_short_output(tmp_path):
    sweep_case(tmp_path, {"1m": 0.5e-9})
    code, figures, _ = run_script("pulse_sweep.py", tmp_path)
    assert code == 0
    assert figures["sweep_width_error_pct"] == pytest.approx(80, abs=0.5)
    assert figures["width_1ma_ns"] == pytest.approx(1.0, abs=0.03)


def test_sweep_missing_pulse_fails(tmp_path):
    sweep_case(tmp_path, {}, skip="500u")
    code, figures, error = run_script("pulse_sweep.py", tmp_path)
    assert code != 0
    assert not figures
    assert "pulse_sweep_500u.txt" in error


def test_sweep_missing_file_fails(tmp_path):
    sweep_case(tmp_path, {})
    (tmp_path / "pulse_sweep_2m.txt").unlink()
    code, figures, error = run_script("pulse_sweep.py", tmp_path)
    assert code != 0
    assert not figures
    assert "missing" in error


def test_sweep_output_off_baseline_fails(tmp_path):
    sweep_case(tmp_path, {}, tail=0.5)
    code, figures, error = run_script("pulse_sweep.py", tmp_path)
    assert code != 0
    assert not figures
    assert "baseline" in error


def test_sweep_garbled_input_fails(tmp_path):
    sweep_case(tmp_path, {})
    with open(os.path.join(CASES, "garbled.txt")) as handle:
        (tmp_path / "pulse_sweep_100u.txt").write_text(handle.read())
    code, figures, _ = run_script("pulse_sweep.py", tmp_path)
    assert code != 0
    assert not figures

# recovery.py

def recovery_case(folder, tau, excess, end=4e-6):
    """10 uA, 2 mA from 500 ns to 2.5 us, 10 uA again, with a 5% tone at 50 MHz. After the fall the
    transimpedance starts at (1 + excess) times its final 1 kOhm and returns to it with time constant
    tau; vsh ends 3 mV above its level before the rise and vgs 7 mV above."""
    time = np.arange(int(round(end / 0.05e-9)) + 1) * 0.05e-9
    level = np.where((time >= 500e-9) & (time < 2.5e-6), 2e-3, 10e-6)
    tone = 0.05 * level * np.sin(2 * math.pi * 50e6 * time)
    after = np.clip(time - 2.5e-6, 0, None)
    gain = 1000 * (1 + np.where(time < 2.5e-6, 0, excess * np.exp(-after / tau)))
    bright = (time >= 500e-9) & (time < 2.5e-6)
    vsh = np.where(bright, 0.5, np.where(time < 500e-9, 0.010, 0.013))
    vgs = np.where(bright, 0.75, np.where(time < 500e-9, 0.350, 0.357))
    write_table(folder / "recovery.txt", ["time", "iin", "vout", "vsh", "vgs"],
                [time, level + tone, -gain * tone, vsh, vgs])


def test_recovery_known_time(tmp_path):
    # 1 dB band reached when exp(-t/tau) = 0.122, at 2.1 tau = 210 ns; judged by whole 20 ns cycles
    recovery_case(tmp_path, 100e-9, 1.0)
    code, figures, _ = run_script("recovery.py", tmp_path)
    assert code == 0
    assert figures["recovery_ns"] == pytest.approx(210, abs=20)
    assert figures["zt_final_dbohm"] == pytest.approx(60, abs=0.05)
    assert figures["vsh_residual_mv"] == pytest.approx(3, abs=0.1)
    assert figures["vgs_residual_mv"] == pytest.approx(7, abs=0.1)


def test_recovery_doubled_time_constant(tmp_path):
    recovery_case(tmp_path, 200e-9, 1.0)
    code, figures, _ = run_script("recovery.py", tmp_path)
    assert code == 0
    assert figures["recovery_ns"] == pytest.approx(420, abs=20)


def test_recovery_dip_counts(tmp_path):
    # A transimpedance that starts low: 1 dB below when 0.5 exp(-t/tau) = 0.109, at 1.52 tau = 152 ns
    recovery_case(tmp_path, 100e-9, -0.5)
    code, figures, _ = run_script("recovery.py", tmp_path)
    assert code == 0
    assert figures["recovery_ns"] == pytest.approx(150, abs=20)


def test_recovery_unsettled_fails(tmp_path):
    recovery_case(tmp_path, 3e-6, 1.0)
    code, figures, error = run_script("recovery.py", tmp_path)
    assert code != 0
    assert not figures
    assert "not recovered" in error


def test_recovery_late_fails(tmp_path):
    # Flat over the last cycles but outside the band until 120 ns before the end
    recovery_case(tmp_path, 1e-9, 0.0)
    data = np.loadtxt(tmp_path / "recovery.txt", skiprows=1)
    late = data[:, 0] < 3.88e-6
    data[late & (data[:, 0] >= 2.5e-6), 2] *= 2
    write_table(tmp_path / "recovery.txt", ["time", "iin", "vout", "vsh", "vgs"], data.T)
    code, figures, error = run_script("recovery.py", tmp_path)
    assert code != 0
    assert not figures


def test_recovery_missing_fall_fails(tmp_path):
    recovery_case(tmp_path, 100e-9, 1.0)
    code, figures, error = run_script("recovery.py", tmp_path, "--fall-ns", "1500")
    assert code != 0
    assert "falling step" in error
