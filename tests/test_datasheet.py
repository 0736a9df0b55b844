import shutil
import struct
import zlib
from pathlib import Path

import pytest

from bioamp import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASE = Path("tests/cases/datasheet")
PLOTS = ("gain.png", "noise.png", "supply.png", "record_noise.png", "record_tone.png")


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def placeholder(path):
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    path.write_bytes(datasheet.PNG_SIGNATURE + chunk(b"IHDR", header)
                     + chunk(b"IDAT", zlib.compress(b"\0\xff")) + chunk(b"IEND", b""))


@pytest.fixture
def case(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    shutil.copytree(CASE / "bioamp", tmp_path / "bioamp")
    (tmp_path / "plots").mkdir()
    for name in PLOTS:
        placeholder(tmp_path / "plots" / name)
    placeholder(tmp_path / "layout.png")
    return tmp_path


def run(folder, *extra):
    return datasheet.main([
        "--run", str(folder / "bioamp"), "--ota", str(CASE / "ota"), "--out", str(folder / "datasheet.md"),
        "--config", str(CASE / "config.toml"), "--ota-config", str(CASE / "ota.toml"),
        "--pending", str(CASE / "pending"), "--readme", str(CASE / "diagram.md"),
        "--plots", str(folder / "plots"), "--layout", str(folder / "layout.png"), *extra])


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| row "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows.setdefault(cells[0], cells)
    return rows


def failure(folder, capsys):
    assert run(folder) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message
    assert not (folder / "datasheet.md").exists()
    return message


# known answers

@pytest.mark.parametrize("row, worst", [
    ("ota_offset", (4.2, 4.1, 4.4)),
    ("cmrr", (80.0, 83.1, 64.7)),
    ("gain_mismatch", (40.40, 39.62, 39.60)),
])
def test_worst_sample_per_corner(case, row, worst):
    assert run(case) == 0
    cells = table_rows((case / "datasheet.md").read_text())[row]
    assert tuple(float(cell) for cell in cells[4:7]) == pytest.approx(worst)


def test_sigma_row_as_listed(case):
    assert run(case) == 0
    cells = table_rows((case / "datasheet.md").read_text())["trim_spread"]
    assert cells[4:8] == ["2.215", "2.204", "2.221", "reported (stretch)"]


def test_pending_row_is_open(case):
    assert run(case) == 0
    text = (case / "datasheet.md").read_text()
    cells = table_rows(text)["model_noise"]
    assert cells[4:9] == ["not measured"] * 3 + ["open", "model"]
    assert "- model_noise: The model bench is not built yet, so the row has no figure.\n" in text
    assert table_rows(text)["recovery"][7] == "open"


def test_recovery_best_attempt(case):
    assert run(case) == 0
    assert "no better than 17.3 s at ss" in (case / "datasheet.md").read_text()


# failures

def test_missing_values(case, capsys):
    (case / "bioamp" / "spec" / "values.csv").unlink()
    assert "values.csv" in failure(case, capsys)


def test_garbled_value(case, capsys):
    values = case / "bioamp" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("noise,ss,2.953,", "noise,ss,2.9S3,"))
    assert "line 3" in failure(case, capsys)


def test_missing_plot(case, capsys):
    (case / "plots" / "noise.png").unlink()
    (case / "layout.png").unlink()
    message = failure(case, capsys)
    assert "noise.png" in message and "layout.png" in message and "gain.png" not in message


def test_unknown_row(case, capsys):
    values = case / "bioamp" / "spec" / "values.csv"
    values.write_text(values.read_text() + "f_low,tt,0.0106,Hz,schematic\n")
    assert "unknown row f_low" in failure(case, capsys)


def test_row_without_figure(case, capsys):
    values = case / "bioamp" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("standby,")))
    assert "row standby has no figure" in failure(case, capsys)
