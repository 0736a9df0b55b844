import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bioamp import tone

ROOT = Path(__file__).resolve().parents[1]
HEADER = "time v(hold) v(xfixture.xdut.ota_out) v(vref)"
TONE_HZ = 40.0
PERIOD = 500e-6

# points of one clock period, with ngspice's breakpoints around the hold phase
OFFSETS = np.array([0, 10e-9, 100e-6, 200e-6, 250e-6, 250.01e-6, 250.1e-6, 250.11e-6, 300e-6, 400e-6])


def follower(times, harmonics, offset=0.8, drift=0.0):
    values = offset + drift * times
    for harmonic, (amplitude, phase) in harmonics.items():
        values = values + amplitude * np.cos(2 * np.pi * harmonic * TONE_HZ * times + phase)
    return values


def write_tran(path, harmonics, drift=0.0, centre_mv=0.0, stop=0.13, step=OFFSETS, header=HEADER):
    periods = np.arange(round(stop / PERIOD))
    time = (periods[:, None] * PERIOD + step[None, :]).ravel()
    phase = np.tile(step, len(periods))
    ends = np.repeat(periods * PERIOD + 250e-6, len(step))

    hold = np.where(phase <= 250e-6, follower(time, harmonics, drift=drift), 0.0)
    held = (phase >= 250e-6) & (phase <= 250.1e-6)
    hold[held] = follower(ends[held], harmonics, drift=drift)

    vref = np.full_like(time, 0.8)
    ota_out = vref + centre_mv * 1e-3 + 0.1 * np.cos(2 * np.pi * TONE_HZ * time)
    table = np.column_stack([time, hold, ota_out, vref])
    np.savetxt(path, table, fmt="% .8e", header=header, comments=" ")
    return path


def figures(path, *options):
    settings = tone.parse_arguments(["--data", str(path), *options])
    return tone.measure(tone.read_table(path), settings)


def run_script(folder, **variables):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **variables)
    return subprocess.run([sys.executable, "-m", "bioamp.tone"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known answers

def test_third_harmonic(tmp_path):
    path = write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0), 3: (1e-3, 0.7)})
    result = figures(path)
    assert result["thd_pct"] == pytest.approx(1.0, abs=2e-3)
    assert result["gain_db"] == pytest.approx(40.0, abs=1e-3)


def test_harmonic_mix(tmp_path):
    harmonics = {1: (0.1, 0.3), 2: (5e-4, 1.0), 3: (3e-4, -2.0), 5: (2e-4, 0.5), 24: (1e-4, 2.5)}
    path = write_tran(tmp_path / "tran.txt", harmonics)
    assert figures(path)["thd_pct"] == pytest.approx(math.sqrt(0.5**2 + 0.3**2 + 0.2**2 + 0.1**2), abs=2e-3)


def test_each_harmonic_in_its_place():
    times = 250.05e-6 + PERIOD * np.arange(50, 250)
    values = follower(times, {1: (0.1, 0.0), 2: (3e-3, 0.4), 3: (1e-3, 1.1)})
    mean, drift, amplitudes = tone.fit_tone(times, values, TONE_HZ, 24)
    assert mean == pytest.approx(0.8, abs=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-9)
    assert amplitudes[:3] == pytest.approx([0.1, 3e-3, 1e-3], abs=1e-9)
    assert np.all(amplitudes[3:] < 1e-9)


def test_fundamental_is_the_first_harmonic_not_the_largest(tmp_path):
    path = write_tran(tmp_path / "tran.txt", {1: (0.01, 0.0), 2: (0.02, 0.0)})
    result = figures(path)
    assert result["thd_pct"] == pytest.approx(200.0, rel=1e-4)
    assert result["gain_db"] == pytest.approx(20.0, abs=1e-3)


def test_drift_stays_out_of_the_harmonics(tmp_path):
    # 15 mV of drift across the window, as a leaking pseudo-resistor would give
    path = write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0), 2: (5e-4, 0.9)}, drift=0.15)
    assert figures(path)["thd_pct"] == pytest.approx(0.5, abs=2e-3)

    path = write_tran(tmp_path / "pure.txt", {1: (0.1, 0.0)}, drift=0.15)
    assert figures(path)["thd_pct"] < 1e-3


def test_gain(tmp_path):
    path = write_tran(tmp_path / "tran.txt", {1: (0.095, 1.2)})
    assert figures(path)["gain_db"] == pytest.approx(20 * math.log10(95), abs=1e-3)
    assert figures(path, "--amplitude-mv", "2")["gain_db"] == pytest.approx(20 * math.log10(47.5), abs=1e-3)


@pytest.mark.parametrize("centre_mv", [3.0, -3.0])
def test_output_centre(tmp_path, centre_mv):
    path = write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0)}, centre_mv=centre_mv)
    assert figures(path)["out_centre_mv"] == pytest.approx(3.0, abs=1e-3)


def test_column_names_in_any_case(tmp_path):
    path = write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0), 3: (1e-3, 0.0)}, header="TIME V(HOLD) V(OTA_OUT) V(VREF)")
    assert figures(path)["thd_pct"] == pytest.approx(1.0, abs=2e-3)


# the script

def test_script_prints_figures(tmp_path):
    write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0), 3: (1e-3, 0.0)})
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"gain_db", "thd_pct", "out_centre_mv"}
    assert float(printed["thd_pct"]) == pytest.approx(1.0, abs=2e-3)


def test_amplitude_from_signoff(tmp_path):
    # 6 mVpp at the electrodes is a 3 mV amplitude
    write_tran(tmp_path / "tran.txt", {1: (0.3, 0.0), 3: (3e-3, 0.4)})
    done = run_script(tmp_path, SIGNOFF_AMPLITUDE="6")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(40.0, abs=1e-3)
    assert float(printed["thd_pct"]) == pytest.approx(1.0, abs=2e-3)


def test_amplitude_option_overrides_signoff(tmp_path, monkeypatch):
    path = write_tran(tmp_path / "tran.txt", {1: (0.3, 0.0)})
    monkeypatch.setenv("SIGNOFF_AMPLITUDE", "6")
    assert figures(path)["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures(path, "--amplitude-mv", "1.5")["gain_db"] == pytest.approx(20 * math.log10(200), abs=1e-3)


def assert_fails(folder, **variables):
    done = run_script(folder, **variables)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stderr.strip()
    return done


def test_missing_file(tmp_path):
    assert_fails(tmp_path)


def test_missing_column(tmp_path):
    write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0)}, header="time v(hold) v(ota_out) v(vcm)")
    assert_fails(tmp_path)


def test_garbled_row(tmp_path):
    path = write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0)})
    lines = path.read_text().splitlines()
    lines[1500] = lines[1500].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


def test_short_row(tmp_path):
    path = write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0)})
    lines = path.read_text().splitlines()
    lines[1500] = " ".join(lines[1500].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_not_finite(tmp_path, value):
    path = write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0)})
    lines = path.read_text().splitlines()
    fields = lines[1500].split()
    fields[1] = value
    lines[1500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


@pytest.mark.parametrize("value", ["6mVpp", "", "0", "-6", "nan", "inf"])
def test_amplitude_from_signoff_not_a_positive_number(tmp_path, value):
    write_tran(tmp_path / "tran.txt", {1: (0.3, 0.0)})
    assert "SIGNOFF_AMPLITUDE" in assert_fails(tmp_path, SIGNOFF_AMPLITUDE=value).stderr


def test_run_ends_before_the_window(tmp_path):
    write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0)}, stop=0.1)
    assert_fails(tmp_path)


def test_no_point_inside_the_hold_phase(tmp_path):
    write_tran(tmp_path / "tran.txt", {1: (0.1, 0.0)}, step=np.array([0, 100e-6, 200e-6, 300e-6, 400e-6]))
    assert_fails(tmp_path)


def test_zero_fundamental(tmp_path):
    write_tran(tmp_path / "tran.txt", {})
    assert_fails(tmp_path)
