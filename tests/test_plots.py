import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bioamp import model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PLOTS = ("gain.png", "noise.png", "supply.png")


def model_run(folder):
    # a run folder as the model bench leaves it, its spectra and currents taken from the model
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model_parameters_tt.json", folder / "model_parameters.json")
    p = model.Parameters.load(folder / "model_parameters.json")

    f = np.logspace(0, 3, 61)
    np.savetxt(folder / "ota_noise.txt", np.column_stack([f, np.sqrt(model.ota_noise(p, f))]), fmt=" %.10e")
    f = np.logspace(0, np.log10(500), 135)
    np.savetxt(folder / "macro_noise.txt", np.column_stack([f, np.sqrt(model.input_noise(p, f))]), fmt=" %.10e")

    for code in (0, 7, 15):
        current = model.supply_ua(p, code)
        (folder / f"code{code:02d}_27c_1p8v.log").write_text(
            f"No. of Data Rows : 1126\nsupply_ua = {current:.10e}\nngspice-45 done\n")
    return folder


def run_script(folder, plots):
    return subprocess.run([sys.executable, "-m", "bioamp.plots", str(folder), "--plots", str(plots)], cwd=ROOT,
                          capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_plots_are_written(tmp_path):
    done = run_script(model_run(tmp_path / "tt"), tmp_path / "plots")
    assert done.returncode == 0, done.stderr
    for name in PLOTS:
        path = tmp_path / "plots" / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 60_000


def assert_fails(folder, tmp_path, reason):
    done = run_script(folder, tmp_path / "plots")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert reason in done.stderr
    assert not (tmp_path / "plots").exists()


def test_missing_folder(tmp_path):
    assert_fails(tmp_path / "tt", tmp_path, "no run folder")


@pytest.mark.parametrize("name, reason", [
    ("model_parameters.json", "can't read"),
    ("ota_noise.txt", "can't read"),
    ("code07_27c_1p8v.log", "0 supply logs for code 7"),
])
def test_missing_file(tmp_path, name, reason):
    folder = model_run(tmp_path / "tt")
    (folder / name).unlink()
    assert_fails(folder, tmp_path, reason)


@pytest.mark.parametrize("name, text, reason", [
    ("macro_noise.txt", " 1.0e+00 8.4e-07\n 2.0e+00 8.O2e-07\n", "not two columns of numbers"),
    ("macro_noise.txt", "".join(f" {f:g} {v}\n" for f, v in zip((1, 2, 3, 4), ("1e-7", "nan", "1e-7", "1e-7"))),
     "not finite and positive"),
    ("code15_27c_1p8v.log", "ngspice-45 done\n", "no line 'supply_ua"),
    ("code00_27c_1p8v.log", "supply_ua = 2.4e-06\n", "unit is suspect"),
])
def test_garbled_file(tmp_path, name, text, reason):
    folder = model_run(tmp_path / "tt")
    (folder / name).write_text(text)
    assert_fails(folder, tmp_path, reason)
