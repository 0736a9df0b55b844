import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bioamp import model, record

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BAND_HZ = model.BAND[1] - model.BAND[0]


def ideal(density=1e-13, follower_gain=1.0, cf=0.2e-12):
    # no pseudo-resistor and an ideal ota and follower, so the gain is cin / cf at every
    # frequency and the input-referred density is white
    cin, cp = 20e-12, 0.5e-12
    return model.Parameters(
        cin=cin, cf=cf, cp=cp, g_pr=0.0, g_junction=0.0,
        ota_gain=math.inf, ota_gm=math.inf, ota_cout=0.0,
        noise_floor=density * (cin / (cin + cf + cp)) ** 2, noise_flicker=0.0,
        follower_gain=follower_gain, follower_shift=0.0, follower_bandwidth=math.inf,
        supply_slope=0.05, supply_offset=2.0, temp=27.0)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "bioamp.record", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# known answers

def test_white_record_band_rms():
    figures, _, _ = record.measure(ideal(density=1e-14))
    expected = 1e6 * math.sqrt(1e-14 * BAND_HZ)
    assert figures["noise_uvrms"] == pytest.approx(expected, rel=0.03)
    assert figures["model_noise_uvrms"] == pytest.approx(expected, rel=1e-3)


def test_white_record_density_in_every_decade():
    f, power = record.spectrum(record.noise_record(ideal(density=1e-14)), model.SAMPLE_RATE)
    density = power / (f[1] - f[0])
    for low in (1.0, 10.0, 100.0):
        inside = record.in_band(f, low, 10 * low)
        assert np.mean(density[inside]) == pytest.approx(1e-14, rel=0.15 if low == 1.0 else 0.05)


@pytest.mark.parametrize("follower_gain, cf, gain_db", [
    (1.0, 0.2e-12, 40.0),
    (0.5, 0.2e-12, 40.0 - 20 * math.log10(2)),
    (1.0, 2e-12, 20.0),
])
def test_flat_gain(follower_gain, cf, gain_db):
    figures, _, _ = record.measure(ideal(density=1e-16, follower_gain=follower_gain, cf=cf))
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["model_gain_db"] == pytest.approx(gain_db, abs=1e-9)


@pytest.mark.parametrize("snr_db", [30.0, 45.0, 60.0])
def test_snr_of_a_tone_over_white_noise(snr_db):
    # 1 mV peak holds 0.5 uV2, against 4990 bins of 0.1 Hz (the band less the tone's own bin)
    figures, _, _ = record.measure(ideal(density=0.5e-6 / 10 ** (snr_db / 10) / BAND_HZ))
    assert figures["snr_db"] == pytest.approx(snr_db, abs=0.5)
    assert figures["model_snr_db"] == pytest.approx(snr_db, abs=1e-3)


def test_tone_stays_on_its_bin():
    f, power = record.spectrum(record.tone_record(ideal(density=1e-16)), model.SAMPLE_RATE)
    assert f[np.argmax(power)] == pytest.approx(record.TONE_HZ)
    assert math.sqrt(2 * power.max()) == pytest.approx(0.1, rel=1e-3)


def test_same_seed_same_record():
    p = ideal()
    assert np.array_equal(record.noise_record(p), record.noise_record(p))
    assert not np.array_equal(record.noise_record(p, seed=1), record.noise_record(p, seed=2))


def test_tone_off_a_bin():
    with pytest.raises(record.RecordError, match="bin"):
        record.tone_bin(20000, 2000.0, 40.05)


# the script

def test_script_prints_figures_and_writes_plots(tmp_path):
    plots = tmp_path / "plots"
    done = run_script(CASES / "model_parameters_tt.json", "--plots", plots)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert set(printed) == {"noise_uvrms", "model_noise_uvrms", "gain_db", "model_gain_db", "snr_db", "model_snr_db"}
    assert printed["noise_uvrms"] == pytest.approx(printed["model_noise_uvrms"], rel=0.05)
    assert printed["gain_db"] == pytest.approx(printed["model_gain_db"], abs=0.01)
    assert printed["snr_db"] == pytest.approx(printed["model_snr_db"], abs=0.5)
    for name in ("record_noise.png", "record_tone.png"):
        assert png_size(plots / name) == (640, 400)
        assert (plots / name).stat().st_size < 60_000


def assert_fails(parameters, tmp_path, reason):
    done = run_script(parameters, "--plots", tmp_path / "plots")
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert reason in done.stderr
    assert not (tmp_path / "plots").exists()


def test_missing_parameter_file(tmp_path):
    assert_fails(tmp_path / "model_parameters.json", tmp_path, "can't read")


def test_cut_parameter_file(tmp_path):
    assert_fails(CASES / "model_parameters_cut.json", tmp_path, "not JSON")


def test_parameter_not_finite(tmp_path):
    assert_fails(CASES / "model_parameters_nan.json", tmp_path, "g_pr")


@pytest.mark.parametrize("text, reason", [
    ("2.5\n", "no table"),
    ('{"cin": 1e-11}\n', "missing parameters"),
])
def test_not_a_parameter_table(tmp_path, text, reason):
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    assert_fails(path, tmp_path, reason)


@pytest.mark.parametrize("name, value, reason", [
    ("cin", 0.0, "cin out of range"),
    ("noise_floor", -1e-12, "noise_floor out of range"),
])
def test_impossible_parameter_fails_the_record(tmp_path, name, value, reason):
    values = json.loads((CASES / "model_parameters_tt.json").read_text())
    values[name] = value
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    assert_fails(path, tmp_path, reason)
