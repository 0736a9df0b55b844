import json
import shutil
import struct
import zlib
from pathlib import Path

import pytest

from bioamp import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASE = Path("tests/cases/datasheet")
PLOTS = ("gain.png", "noise.png", "supply.png", "record_noise.png", "record_tone.png")
CELLS = ("ota", "fvf", "coupling", "bias", "detector")
LAYOUTS = ("layout.png", "layout_fvf.png", "layout_coupling.png", "layout_bias.png", "layout_detector.png")


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def placeholder(path):
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    path.write_bytes(datasheet.PNG_SIGNATURE + chunk(b"IHDR", header)
                     + chunk(b"IDAT", zlib.compress(b"\0\xff")) + chunk(b"IEND", b""))


@pytest.fixture
def case(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for name in ("bioamp", *CELLS):
        shutil.copytree(CASE / name, tmp_path / "runs" / name)
    (tmp_path / "plots").mkdir()
    for name in PLOTS:
        placeholder(tmp_path / "plots" / name)
    (tmp_path / "layouts").mkdir()
    for name in LAYOUTS:
        placeholder(tmp_path / "layouts" / name)
    return tmp_path


def run(folder, *extra, config=CASE / "config.toml"):
    return datasheet.main([
        "--run", str(folder / "runs" / "bioamp"), "--cells", str(folder / "runs"),
        "--out", str(folder / "datasheet.md"), "--config", str(config),
        "--pending", str(CASE / "pending"), "--readme", str(CASE / "diagram.md"),
        "--plots", str(folder / "plots"), "--layouts", str(folder / "layouts"), *extra])


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| row "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows.setdefault(cells[0], cells)
    return rows


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def cell_groups(text):
    groups, cell = {}, None
    for line in text.split("| cell | row |", 1)[1].split("\n\n", 1)[0].splitlines()[2:]:
        cells = [item.strip() for item in line.strip("|").split("|")]
        cell = cells[0] or cell
        groups.setdefault(cell, {})[cells[1]] = cells[2:]
    return groups


def edit_report(path, change):
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def failure(folder, capsys, **options):
    assert run(folder, **options) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message
    assert not (folder / "datasheet.md").exists()
    return message


# known answers

@pytest.mark.parametrize("row, worst", [
    ("ota_offset", (4.2, 4.1, 4.4)),
    ("cmrr", (80.0, 83.1, 64.7)),
    ("gain_mismatch", (40.40, 39.62, 39.60)),
    ("recovery_300", (203.9, 212.6, 135.6)),
    ("window", (28.4, 19.6, 4.3)),
    ("no_false_restore", (0, 1, 1)),
])
def test_worst_sample_per_corner(case, row, worst):
    assert run(case) == 0
    cells = table_rows((case / "datasheet.md").read_text())[row]
    assert tuple(float(cell) for cell in cells[4:7]) == pytest.approx(worst)


def test_sigma_row_as_listed(case):
    assert run(case) == 0
    cells = table_rows((case / "datasheet.md").read_text())["trim_spread"]
    assert cells[4:8] == ["2.215", "2.204", "2.221", "reported (stretch)"]


def test_stretch_status_without_netlist(case):
    report = case / "runs" / "bioamp" / "report.json"
    report.write_text(report.read_text().replace(" on the schematic:", ":"))
    assert run(case) == 0
    rows = table_rows((case / "datasheet.md").read_text())
    assert rows["trim_spread"][7] == "reported (stretch)"
    assert rows["cmrr"][7] == "met (stretch)"


def test_pending_row_is_open(case):
    assert run(case) == 0
    text = (case / "datasheet.md").read_text()
    cells = table_rows(text)["model_noise"]
    assert cells[4:9] == ["not measured"] * 3 + ["open", "model"]
    assert "- model_noise: The model bench is not built yet, so the row has no figure.\n" in text
    assert table_rows(text)["recovery"][7] == "open"


def test_swept_row_lists_its_points(case):
    assert run(case) == 0
    cells = table_rows((case / "datasheet.md").read_text())["range_sweep"]
    assert cells[1].endswith("(amplitude 7 / 8)")
    assert cells[4:8] == ["0.8000 / 2.000", "0.5500 / 0.9000", "2.400 / 3.100", "reported (stretch)"]


def test_fast_restore_levels_and_dwell(case):
    assert run(case) == 0
    text = section((case / "datasheet.md").read_text(), "Fast restore")
    rows = table_rows(text)
    assert rows["tt"][1:] == ["-389 to -382", "-66.8 to -61.3", "-420 to -418", "532 to 548",
                              "98.7 to 104", "602 to 612", "187.1 to 203.8"]
    assert rows["ss"][7] == "189.6 to 212.5"
    assert rows["ff"][1] == "-461 to -453"
    assert "37.1 nA to 53.8 nA from vdd" in text
    assert "In case 2 at ss (row recovery, 1.2 s bound) ota_out was still outside" in text
    assert "203.9 ms at tt, 212.6 ms at ss and 135.6 ms at ff" in text
    assert "the row recovery is open and the row no_false_restore is missed" in text


@pytest.mark.parametrize("points, largest", [
    ({8: 2.0, 7: 0.8, 6: 0.5}, 7.2435),
    ({6: 0.5, 7: 2.0, 8: 4.0}, 6.5),
    ({6: 0.3, 7: 1.0, 8: 1.5}, 7.0),
])
def test_largest_amplitude_interpolates_log_thd(points, largest):
    assert datasheet.largest_amplitude(points, 1) == pytest.approx(largest, abs=1e-4)


def test_largest_amplitude_ends():
    assert datasheet.largest_amplitude({6: 0.3, 7: 0.5, 8: 0.9}, 1) == float("inf")
    assert datasheet.largest_amplitude({6: 1.2, 7: 0.5, 8: 0.9}, 1) is None


def test_input_range_per_corner(case):
    assert run(case) == 0
    rows = table_rows(section((case / "datasheet.md").read_text(), "Input range"))
    assert rows["tt"][1:] == ["0.500", "0.800", "2.00", "7.24 mVpp"]
    assert rows["ss"][4] == "8 mVpp or more"
    assert rows["ff"][4] == "none, THD exceeds 1 % at 6 mVpp"


def test_shift_after_reset_with_signal(case):
    assert run(case) == 0
    rows = table_rows(section((case / "datasheet.md").read_text(), "Power-up and restore on en"))
    assert rows["tt"][1:] == ["-62.4 to -58.8", "-60.9 to -58.3", "-1.50"]
    assert rows["ss"][3] == "-2.20"
    assert rows["ff"][3] == "2.60"


def test_wake_with_en_tied_high(case):
    assert run(case) == 0
    text = section((case / "datasheet.md").read_text(), "Power-up and restore on en")
    assert "155 us to 156 us at tt, 158 us to 161 us at ss and 118 us at ff after the end" in text
    assert "130 us to 131 us at tt" in text


def test_every_drawn_cell_alone(case):
    assert run(case) == 0
    groups = cell_groups((case / "datasheet.md").read_text())
    assert list(groups) == list(CELLS)
    assert groups["ota"]["ota_dc_gain"][2:] == ["92.94 / 92.28 / 91.48 dB at tt / ss / ff", "met"]
    assert groups["coupling"]["gain"][1:] == ["39.5 to 40.5", "39.90 / 39.90 / 39.91 dB at tt / ss / ff", "met"]
    assert groups["bias"]["startup"][3] == "met"
    assert groups["fvf"]["pm_fvf"][2] == "81.03 / 81.85 / 80.21 deg at tt / ss / ff"
    assert groups["detector"]["window"][2] == "33.01 / 42.39 / 29.70 mV at tt / ss / ff"
    assert groups["bias"]["area"][2] == "6865 um2"
    assert groups["fvf"]["wiring"][2] == "300.7 fF"
    assert groups["coupling"]["lvs"][2:] == ["209 devices and 12 ports match", "pass"]
    assert groups["detector"]["drc"][2:] == ["no violation", "pass"]


def test_cell_notes_and_verdicts(case):
    assert run(case) == 0
    text = (case / "datasheet.md").read_text()
    assert ("The DRC runs note that antenna rules are not run and density rules run only on cells "
            "with density = true (fvf, coupling, bias and detector).") in text
    assert "FAIL for the macro and PASS for each drawn cell." in text
    assert "configuration in tests/cases/datasheet (ota.toml, fvf.toml, coupling.toml, bias.toml and" in text


def test_layout_figure_of_every_cell(case):
    assert run(case) == 0
    text = section((case / "datasheet.md").read_text(), "Typical curves")
    assert "(layouts/layout.png)" in text and "(layouts/layout_fvf.png)" in text
    assert "*Figure 6. The drawn cell ota, plotted from its GDS (11569 um2).*" in text
    assert "*Figure 10. The drawn cell detector, plotted from its GDS (14382 um2).*" in text
    assert "transistors' (every cell extracted from its layout)" in text


def test_transistor_source():
    config = {"cells": ["bias", "ota", "coupling"], "drawn": ["ota"]}
    assert datasheet.transistor_source(config) == "extracted ota, schematic bias and coupling"
    config["drawn"] = ["ota", "bias", "coupling"]
    assert datasheet.transistor_source(config) == "every cell extracted from its layout"


# failures

def test_missing_values(case, capsys):
    (case / "runs" / "bioamp" / "spec" / "values.csv").unlink()
    assert "values.csv" in failure(case, capsys)


def test_garbled_value(case, capsys):
    values = case / "runs" / "bioamp" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("noise,ss,2.953,", "noise,ss,2.9S3,"))
    assert "line 3" in failure(case, capsys)


def test_missing_plot(case, capsys):
    (case / "plots" / "noise.png").unlink()
    (case / "layouts" / "layout.png").unlink()
    message = failure(case, capsys)
    assert "noise.png" in message and "layout.png" in message and "gain.png" not in message


def test_missing_layout_plot_of_a_cell(case, capsys):
    (case / "layouts" / "layout_bias.png").unlink()
    message = failure(case, capsys)
    assert "layout_bias.png" in message and "layout.png" not in message


def test_unknown_row(case, capsys):
    values = case / "runs" / "bioamp" / "spec" / "values.csv"
    values.write_text(values.read_text() + "f_low,tt,0.0106,Hz,schematic\n")
    assert "unknown row f_low" in failure(case, capsys)


def test_row_without_figure(case, capsys):
    values = case / "runs" / "bioamp" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("standby,")))
    assert "row standby has no figure" in failure(case, capsys)


def test_missing_window_log(case, capsys):
    (case / "runs" / "bioamp" / "spec" / "window" / "ss_sample_2" / "run.log").unlink()
    assert "window/ss_sample_2/run.log" in failure(case, capsys)


def test_garbled_window_level(case, capsys):
    edit(case / "runs" / "bioamp" / "spec" / "window" / "tt_sample_1" / "run.log",
         "edge_high_mv = 532.4", "edge_high_mv = 532.4mV")
    assert "edge_high_mv that is not a number" in failure(case, capsys)


def test_missing_range_figure(case, capsys):
    edit(case / "runs" / "bioamp" / "spec" / "values.csv", "range_sweep,ss amplitude=8,0.90,%,schematic\n", "")
    assert "no figure at ss for 8 mVpp" in failure(case, capsys)


def test_missing_range_row_at_a_corner(case, capsys):
    edit(case / "runs" / "bioamp" / "spec" / "values.csv", "range,ff amplitude=6,1.60,%,schematic\n", "")
    assert "row range has no figure at ff" in failure(case, capsys)


def test_missing_dwell_log(case, capsys):
    (case / "runs" / "bioamp" / "spec" / "recovery" / "ff_bound_0.4_step_0.3_sample_2" / "run.log").unlink()
    assert "ff_bound_0.4_step_0.3_sample_2/run.log" in failure(case, capsys)


def test_missing_shift(case, capsys):
    edit(case / "runs" / "bioamp" / "spec" / "restore" / "ff_sample_2" / "run.log", "shift_signal_mv = -87.0\n", "")
    assert "prints no shift_signal_mv" in failure(case, capsys)


def test_dead_reset(case, capsys):
    edit(case / "runs" / "bioamp" / "spec" / "wake" / "ss_sample_1" / "run.log", "t_wake_case3 = 0\n",
         "wake: case 3 rst never rose above half supply\nt_wake_case3 = 0\n")
    assert "rst never rose in case 3" in failure(case, capsys)


def test_no_restore_at_a_corner(case, capsys):
    for log in (case / "runs" / "bioamp" / "spec" / "recovery").glob("ff*/run.log"):
        log.write_text("".join(line for line in log.read_text().splitlines(True)
                               if not line.startswith("dwell_")))
    assert "restored in no case at ff" in failure(case, capsys)


def test_missing_cell_run(case, capsys):
    shutil.rmtree(case / "runs" / "fvf")
    message = failure(case, capsys)
    assert "no run folder" in message and "runs/fvf" in message


@pytest.mark.parametrize("change, named", [
    (lambda report: report["figures"].pop("detector.area_um2"), "no figure detector.area_um2"),
    (lambda report: report["figures"].pop("detector.wiring_fF"), "no figure detector.wiring_fF"),
    (lambda report: report["checks"].pop("lvs"), "no lvs check"),
    (lambda report: report["checks"].pop("spec"), "has no spec check"),
])
def test_missing_cell_figure(case, capsys, change, named):
    edit_report(case / "runs" / "detector" / "report.json", change)
    message = failure(case, capsys)
    assert named in message and "detector" in message


def test_missing_cell_values(case, capsys):
    (case / "runs" / "bias" / "spec" / "values.csv").unlink()
    assert "runs/bias/spec/values.csv" in failure(case, capsys)


def test_cell_measured_on_schematic(case, capsys):
    edit(case / "runs" / "coupling" / "spec" / "values.csv", "gain,ss,39.8979,dB,layout", "gain,ss,39.8979,dB,schematic")
    assert "measured gain on no layout" in failure(case, capsys)


def test_missing_cell_configuration(case, capsys):
    configs = case / "configs"
    configs.mkdir()
    for name in ("config.toml", *(f"{cell}.toml" for cell in CELLS if cell != "bias")):
        shutil.copy(CASE / name, configs / name)
    assert "no configuration of the drawn bias" in failure(case, capsys, config=configs / "config.toml")
