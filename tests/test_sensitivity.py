import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from prbs import prbs7  # noqa: E402

BIT_TIME = 1 / 155.52e6
LEAD = 40e-9
AMPLITUDE = 2e-6
NOISE = 0.2e-3


def run_script(path, *arguments):
    result = subprocess.run([sys.executable, os.path.join(ROOT, path), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key.strip()] = float(value)
    return result.returncode, figures, result.stderr


def nrz(time, bits, delay=0.0, edge=0.5e-9):
    """0/1 waveform of the bits from LEAD on, linear edges starting at each boundary."""
    position = (time - LEAD - delay) / BIT_TIME
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    level = np.asarray(bits, dtype=float)
    before = np.concatenate(([level[0]], level[:-1]))
    ramp = np.clip((position - np.floor(position)) * BIT_TIME / edge, 0, 1)
    return before[index] + (level[index] - before[index]) * ramp


def sensitivity_case(folder, gain, delay, *echoes):
    """Output -gain times the current, delayed, plus echoes of it one bit apart (inter-symbol
    interference): with one echo the eye opens by gain * AMPLITUDE * (1 - echo)."""
    bits = prbs7() * 2
    time = np.arange(0, LEAD + (len(bits) + 4) * BIT_TIME, 0.05e-9)
    current = 10e-9 + AMPLITUDE * nrz(time, bits)
    out = -gain * AMPLITUDE * nrz(time, bits, delay)
    for lag, echo in enumerate(echoes, 1):
        out -= gain * AMPLITUDE * echo * nrz(time, bits, delay + lag * BIT_TIME)
    with open(folder / "sensitivity.txt", "w") as handle:
        handle.write("time iin vout\n")
        for row in zip(time, current, out):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (folder / "sensitivity_setup.txt").write_text(
        f"bit_time = {BIT_TIME}\nlead = {LEAD}\npattern_bits = 127\nresponsivity = 0.44\n"
        f"amplitude = {AMPLITUDE}\nout_noise_rms = {NOISE}\n")


@pytest.mark.parametrize("delay", [2e-9, 8e-9])
def test_known_eye(tmp_path, delay):
    sensitivity_case(tmp_path, 2500, delay, 0.25)
    code, figures, error = run_script("benches/sensitivity.py", "--dir", tmp_path)
    assert code == 0, error
    opening = 2500 * AMPLITUDE * 0.75
    assert figures["eye_opening_mv"] == pytest.approx(opening * 1e3, rel=0.01)
    assert figures["eye_per_ua_mv"] == pytest.approx(2500 * 0.75 * 1e-3, rel=0.01)
    assert figures["out_noise_rms_mv"] == pytest.approx(0.2)

    # 2 * 7.03 * 0.2 mV / 1.875 mV/uA = 1.50 uA, or 1.70 uW of light on average
    assert figures["sensitivity_ua"] == pytest.approx(1.4997, rel=0.01)
    assert figures["sensitivity_dbm"] == pytest.approx(10 * math.log10(1.4997e-6 / 0.88 / 1e-3), abs=0.05)
    assert delay * 1e9 + 0.5 < figures["sample_delay_ns"] < delay * 1e9 + BIT_TIME * 1e9


def test_closed_eye_fails(tmp_path):
    sensitivity_case(tmp_path, 2500, 2e-9, 1, 1)
    code, figures, error = run_script("benches/sensitivity.py", "--dir", tmp_path)
    assert code != 0
    assert not figures
    assert "closed" in error


def test_missing_input_fails(tmp_path):
    code, figures, error = run_script("benches/sensitivity.py", "--dir", tmp_path)
    assert code != 0
    assert not figures
    assert "missing" in error


def test_garbled_input_fails(tmp_path):
    sensitivity_case(tmp_path, 2500, 2e-9, 0.25)
    with open(os.path.join(ROOT, "tests", "cases", "garbled.txt")) as handle:
        (tmp_path / "sensitivity.txt").write_text(handle.read())
    code, figures, _ = run_script("benches/sensitivity.py", "--dir", tmp_path)
    assert code != 0
    assert not figures


def test_short_data_fails(tmp_path):
    sensitivity_case(tmp_path, 2500, 2e-9, 0.25)
    lines = (tmp_path / "sensitivity.txt").read_text().splitlines()
    (tmp_path / "sensitivity.txt").write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    code, figures, error = run_script("benches/sensitivity.py", "--dir", tmp_path)
    assert code != 0
    assert "does not cover" in error


# plots

def test_eye_plot(tmp_path):
    sensitivity_case(tmp_path, 2500, 2e-9, 0.25)
    code, _, error = run_script("doc/plots/eye.py", tmp_path, tmp_path / "eye.png")
    assert code == 0, error
    assert (tmp_path / "eye.png").stat().st_size > 0


def test_pulse_plot(tmp_path):
    time = np.arange(0, 1000e-9, 0.05e-9)
    current = np.full_like(time, 10e-9)
    out = np.zeros_like(time)
    for start in 50e-9 + 100e-9 * np.arange(9):
        shape = np.clip((time - start) / 0.5e-9, 0, 1) - np.clip((time - start - 5e-9) / 0.5e-9, 0, 1)
        current += 2e-3 * shape
        out -= 0.37 * np.interp(time - 1e-9, time, shape)
    with open(tmp_path / "pulse.txt", "w") as handle:
        handle.write("time iin vbin vout\n")
        for row in zip(time, current, 0.8 * out, out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    code, _, error = run_script("doc/plots/pulse.py", tmp_path / "pulse.txt", tmp_path / "pulse.png")
    assert code == 0, error
    assert (tmp_path / "pulse.png").stat().st_size > 0


@pytest.mark.parametrize("script", ["doc/plots/pulse.py", "doc/plots/eye.py"])
def test_plot_missing_input_fails(tmp_path, script):
    source = tmp_path / "pulse.txt" if script.endswith("pulse.py") else tmp_path
    code, _, error = run_script(script, source, tmp_path / "out.png")
    assert code != 0
    assert "missing" in error
    assert not (tmp_path / "out.png").exists()


def test_pulse_plot_garbled_input_fails(tmp_path):
    with open(os.path.join(ROOT, "tests", "cases", "garbled.txt")) as handle:
        (tmp_path / "pulse.txt").write_text(handle.read())
    code, _, _ = run_script("doc/plots/pulse.py", tmp_path / "pulse.txt", tmp_path / "out.png")
    assert code != 0
    assert not (tmp_path / "out.png").exists()


# prbs.py

def test_prbs7_pattern():
    bits = prbs7()
    text = "".join(map(str, bits * 2))
    assert len(bits) == 127 and sum(bits) == 64
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_committed_pattern_is_current():
    from prbs import deck_text
    with open(os.path.join(ROOT, "benches", "prbs7.inc")) as handle:
        assert handle.read() == deck_text()
