import pytest

import math

import numpy as np

from bioamp.model_bench import BenchError, folded_uvrms, spectrum, values


def test_values_reads_each_name_once():
    log = "ota_gain_db = 93.8062\nnoise\nota_gm = 1.95879E-05\n"
    assert values(log, ["ota_gain_db", "ota_gm"], "ota") == {"ota_gain_db": 93.8062, "ota_gm": 1.95879e-05}


@pytest.mark.parametrize("log", [
    "ota_gm = 1e-5\n",
    "ota_gain_db = 93.8\nota_gain_db = 93.9\nota_gm = 1e-5\n",
    "ota_gain_db = nan\nota_gm = 1e-5\n",
    "ota_gain_db = 93,8\nota_gm = 1e-5\n",
])
def test_missing_repeated_or_garbled_value_fails(log):
    with pytest.raises(BenchError, match="ota_gain_db"):
        values(log, ["ota_gain_db", "ota_gm"], "ota")


def test_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1 2e-7\n10 1e-7\n100 5e-8\n1000 4e-8\n")
    f, density = spectrum(path)
    assert list(f) == [1, 10, 100, 1000]
    assert density[0] == pytest.approx(4e-14)


def test_missing_or_short_spectrum_fails(tmp_path):
    with pytest.raises(BenchError):
        spectrum(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text("1 2e-7\n")
    with pytest.raises(BenchError):
        spectrum(path)


def write_wide(path, f, output, gain):
    rows = np.column_stack([f, output, f, output / gain])
    np.savetxt(path, rows)


def test_folded_noise_of_a_flat_density(tmp_path):
    # 100 bands of 499 Hz each fold a flat output density in, referred back through the gain
    f = np.logspace(0, np.log10(110e3), 700)
    path = tmp_path / "wide_noise.txt"
    write_wide(path, f, np.full_like(f, 5e-6), 100.0)
    assert folded_uvrms(path) == pytest.approx(1e6 * 5e-6 * math.sqrt(100 * 499) / 100, rel=1e-6)


def test_folded_noise_needs_the_last_image(tmp_path):
    f = np.logspace(0, 5, 500)
    path = tmp_path / "wide_noise.txt"
    write_wide(path, f, np.full_like(f, 5e-6), 100.0)
    with pytest.raises(BenchError, match="50th image"):
        folded_uvrms(path)
