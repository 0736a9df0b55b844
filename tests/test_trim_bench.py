import os
import subprocess
import sys
from pathlib import Path

import pytest

from bioamp import trim_bench
from bioamp.trim import TrimError
from bioamp.trim_bench import BenchError, Settings, condition_header, read_log_value, run, supply_reading

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# log reading

def test_reading_from_a_log():
    assert supply_reading((CASES / "supply_code07.log").read_text()) == pytest.approx(2.39915)


def test_failed_measure_in_a_log():
    with pytest.raises(BenchError, match="failed"):
        supply_reading((CASES / "supply_failed.log").read_text())


def test_gmin_stepping_that_a_later_one_completes():
    log = (CASES / "supply_code07.log").read_text()
    steps = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert supply_reading(steps + log) == pytest.approx(2.39915)


@pytest.mark.parametrize("steps", [
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
    "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
    "Warning: source stepping failed\nNote: Transient op finished successfully\n",
    "Warning: True gmin stepping failed\nNote: Dynamic gmin stepping completed\n"
    "Warning: source stepping failed\n",
])
def test_operating_point_that_no_gmin_stepping_completes(steps):
    log = (CASES / "supply_code07.log").read_text()
    with pytest.raises(BenchError, match="failed"):
        supply_reading(steps + log)


def test_meas_line_is_not_the_reading():
    text = "supply_a            =  -2.399150e-06 from=  5.000000e-04 to=  1.000000e-03\n"
    with pytest.raises(TrimError, match="no line"):
        read_log_value(text)


@pytest.mark.parametrize("text", [
    "",
    "supply_ua = \n",
    "supply_ua = 2.4O\n",
    "supply_ua = 2.4 uA\n",
    "supply_ua = nan\n",
    "supply_ua = -2.4\n",
    "supply_ua = -0.0000000000e+00\n",
    "supply_ua = 2.4e-06\n",
    "supply_ua = 2400\n",
    "supply_ua = 2.4\nsupply_ua = 2.5\n",
])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(TrimError):
        read_log_value("No. of Data Rows : 1126\n" + text + "ngspice-45 done\n")


# header conditions

def test_header_takes_the_trim_conditions():
    header = condition_header((CASES / "header_tt.spice").read_text(), 1.62, 0.0)
    assert ".temp 0\n" in header
    assert ".param vdd=1.62\n" in header
    assert ".temp 27" not in header and "vdd=1.8" not in header
    assert ".option seed=3 gmin=1e-15" in header


@pytest.mark.parametrize("drop", [".temp 27", ".param vdd=1.8"])
def test_header_without_a_condition_fails(drop):
    header = (CASES / "header_tt.spice").read_text().replace(drop, "")
    with pytest.raises(BenchError):
        condition_header(header, 1.8, 27.0)


# bench flow on a part with exact steps

def part(gain):
    calls = []

    def read_supply(code, vdd, temp):
        calls.append((code, vdd, temp))
        supply = 0.1 + gain * (2.05 + 0.05 * code)
        return f"{supply * (1 + 0.02 * (vdd - 1.8)):.7f}"

    return read_supply, calls


def test_trimmed_at_the_trim_conditions():
    read_supply, calls = part(1.06)
    figures = run(read_supply, 1.8, 27.0)
    assert figures["code"] == 4
    assert figures["i7_ua"] == pytest.approx(0.1 + 1.06 * 2.40)
    assert figures["untrimmed_error_pct"] == pytest.approx(100 * (0.1 + 1.06 * 2.40 - 2.5) / 2.5)
    assert figures["error_pct"] == pytest.approx(100 * abs(0.1 + 1.06 * 2.25 - 2.5) / 2.5, abs=1e-5)
    assert figures["held_error_pct"] == figures["error_pct"]
    assert calls == [(7, 1.8, 27.0), (4, 1.8, 27.0)]


def test_held_at_the_corner_conditions():
    read_supply, calls = part(0.94)
    figures = run(read_supply, 1.62, 0.0)
    assert figures["code"] == 10
    assert figures["untrimmed_error_pct"] < 0
    held = (0.1 + 0.94 * 2.55) * (1 - 0.02 * 0.18)
    assert figures["held_error_pct"] == pytest.approx(100 * abs(held - 2.5) / 2.5, abs=1e-5)
    assert calls == [(7, 1.8, 27.0), (10, 1.8, 27.0), (10, 1.62, 0.0)]


def test_bad_held_reading_fails():
    def read_supply(code, vdd, temp):
        return "2.5e-06" if vdd != 1.8 else "2.5"

    with pytest.raises(TrimError):
        run(read_supply, 1.98, 70.0)


# environment

def environment(tmp_path, cells=trim_bench.CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return {
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(CASES / "header_tt.spice"),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "ss",
        "SIGNOFF_PROCESS": "ss",
        "SIGNOFF_VDD": "1.62",
        "SIGNOFF_TEMP": "0",
        "SIGNOFF_SEED": "7",
    }


def test_settings_from_the_environment(tmp_path):
    settings = Settings.from_environment(environment(tmp_path), root=ROOT)
    assert (settings.vdd, settings.temp, settings.corner, settings.seed) == (1.62, 0.0, "ss", "7")
    deck = trim_bench.deck_text(settings, 9, 1.8, 27.0)
    assert "xfixture vdd vdda sp sn vref out hold fixture code=9" in deck
    assert ".temp 27\n" in deck and ".param vdd=1.8\n" in deck
    assert "set num_threads=1" in deck and ".option gmin=1e-15" in deck


def test_netlist_without_every_leaf_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ota, coupling, fvf"):
        Settings.from_environment(environment(tmp_path, cells=["bias"]), root=ROOT)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", ""), ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_HEADER", "/nonexistent")])
def test_bad_environment_fails(tmp_path, name, value):
    with pytest.raises(BenchError):
        Settings.from_environment(environment(tmp_path) | {name: value}, root=ROOT)


def test_script_without_environment_exits_non_zero():
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "bioamp.trim_bench"], cwd=ROOT, env=clean,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "SIGNOFF_DIR" in done.stderr
