import argparse
import csv
import json
import math
import os
import re
import statistics
import struct
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS_SHOWN = ("tt", "ss", "ff")

VREF_V = 0.8
WINDOW_V = 0.12
RECOVERY_WINDOW_V = 0.15
GAIN = 100
EN_HOLD_MS = 1
RESTORE_PULSE_US = 100

# longer about texts are cut back to their leading clauses
DESCRIPTION_CHARS = 80

COUNT_UNITS = ("restores", "samples")

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

CURVES = (
    ("gain.png", "Gain and phase from the electrode pair to out against frequency at tt, from the model "
     "with the parameters of the model bench (make plots)."),
    ("noise.png", "Input-referred noise density at tt: the transistors' ({transistors}) and the "
     "model's fit (make plots)."),
    ("supply.png", "Supply current against the trim code at tt: the transistors at codes 0, 7 and 15 and "
     "the model's line (make plots)."),
    ("record_noise.png", "The model's 10 s record of the input-referred noise at tt, with the model's "
     "density over it (make record)."),
    ("record_tone.png", "The model's 10 s record of a 2 mVpp 40 Hz tone at out at tt (make record)."),
)
LAYOUT_CAPTION = "The drawn cell {cell}, plotted from its GDS ({area} um2)."

PINS = (
    ("vdd", "power", "in", "see Operating conditions", "Supply."),
    ("vss", "ground", "in", "0 V", "Ground."),
    ("elp, eln", "analog", "in", "see Electrode offset",
     "Electrode pair, coupled to the OTA inputs through Cin."),
    ("vref", "analog", "in", "see Operating conditions",
     "Reference for the OTA inputs and output, with no DC load. While en is low it recharges "
     "the coupling network through the reset switches."),
    ("ibias", "analog", "out", "see Operating conditions",
     "Bias reference, drawn out of the pin to vss by the system. With en low the macro ties "
     "ibias to vdd, so the system must turn its sink off (see Standby and ibias)."),
    ("en", "digital", "in", "vss or vdd",
     "High enables. Low turns every bias branch off and resets inp, inn and ota_out to vref. "
     "The reset is held for about {reset_us} us after en rises. Hold en low until "
     "{hold_ms} ms after vdd and vref are valid, because with en tied to vdd the power-on "
     "reset centres the channel only for a fast supply ramp (see Power-up and restore on en)."),
    ("fast", "digital", "in", "vss or vdd",
     "High enables fast restore after an overload. Low leaves the recovery to the "
     "pseudo-resistors (see Fast restore)."),
    ("trim3 to trim0", "digital", "in", "vss or vdd",
     "Tail trim code. Code 7 gives 1.0 uA of tail."),
    ("out", "analog", "out", "see Output", "Follower output to the ADC sampling switch."),
    ("ovl", "digital", "out", "vss or vdd",
     "High while ota_out is beyond a window edge or rst is high, and held until ota_out is "
     "back near vref (see Fast restore). At ss the OTA compresses before ota_out reaches the "
     "high edge, so an overload that leaves ota_out between the largest in-range output and "
     "that edge spoils samples with ovl low, and fast restore does not start. As ota_out comes "
     "back slowly through a release, ovl can toggle several times within tens of "
     "microseconds before it stays low, at tt, ss and ff alike."),
)


class DatasheetError(Exception):
    pass


# inputs

def read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def load_config(path):
    config = read_toml(path)
    corners, specs = [], []
    if "include" in config:
        included = read_toml(config["include"])
        corners += included.get("corner", [])
        specs += included.get("spec", [])
    corners += config.get("corner", [])
    specs += config.get("spec", [])
    if not corners:
        raise DatasheetError(f"{path} and its include name no [[corner]]")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"a [[corner]] of {path} has no {key}: {corner.get('name', corner)}")

    names = [spec.get("name") for spec in specs]
    for spec in specs:
        for key in ("name", "figure", "unit", "about"):
            if key not in spec:
                raise DatasheetError(f"a [[spec]] row of {path} has no {key}: {spec.get('name', spec)}")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise DatasheetError(f"{path} defines the rows {', '.join(duplicates)} more than once")

    return {
        "path": Path(path),
        "corners": corners,
        "corner_names": [corner["name"] for corner in corners],
        "specs": specs,
        **cell_lists(config),
    }


def cell_lists(config):
    library = config.get("library", {})
    cells = list(library.get("cells", []))
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    if library.get("layout"):
        drawn = list(cells)
    return {"cells": cells, "drawn": drawn}


def block_configs(config):
    # every configuration beside the macro's but the locked limits is a drawn cell's own
    if not config["drawn"]:
        raise DatasheetError(f"{config['path']} draws no cell, and the datasheet reports the drawn cells")
    folder = config["path"].parent
    paths = sorted(path for path in folder.glob("*.toml")
                   if path.resolve() != config["path"].resolve() and not path.name.endswith(".limits.toml"))
    owners = {}
    for path in paths:
        block = load_config(path)
        if len(block["drawn"]) != 1:
            raise DatasheetError(f"{path} draws {listing(block['drawn']) if block['drawn'] else 'no cell'}, "
                                 f"and the datasheet reports one drawn cell for each configuration")
        cell = block["drawn"][0]
        if cell in owners:
            raise DatasheetError(f"{owners[cell]['path']} and {path} both judge the drawn {cell}")
        owners[cell] = block

    unjudged = [cell for cell in config["drawn"] if cell not in owners]
    if unjudged:
        raise DatasheetError(f"{folder} holds no configuration of the drawn {listing(unjudged)}")
    stray = sorted(cell for cell in owners if cell not in config["drawn"])
    if stray:
        raise DatasheetError(f"{', '.join(str(owners[cell]['path']) for cell in stray)} judge "
                             f"{listing(stray)}, which {config['path']} does not draw")
    return [(cell, owners[cell]) for cell in config["drawn"]]


def read_pending(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    pending = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path} line {number} gives no reason for {parts[0]}")
        pending[parts[0]] = parts[1].strip()
    return pending


def first_sentence(text):
    sentence = re.split(r"(?<=\.)\s", text.strip(), maxsplit=1)[0].rstrip(".")
    return sentence[0].upper() + sentence[1:] + "."


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            missing = [name for name in COLUMNS if name not in header]
            if missing:
                raise DatasheetError(f"{path} has no column {', '.join(missing)}")
            lines = list(reader)
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None

    values = []
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path} line {number} has a value that is not a number: "
                                 f"{line['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number} has a value that is not finite: {line['value']}")
        values.append(dict(line, value=value, line=number, path=path))
    return values


def read_report(run):
    path = Path(run) / "report.json"
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None


def read_log(log):
    try:
        return Path(log).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"can't read {log}: {error.strerror}") from None


def printed(log, name, pattern=None, required=True):
    text = read_log(log)
    found = re.findall(rf"^{pattern or re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if not found and required:
        raise DatasheetError(f"{log} prints no {name}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise DatasheetError(f"{log} prints a {name} that is not a number: {found}") from None


def corner_log(run, bench, corner):
    return Path(run) / "spec" / bench / corner / "run.log"


def row_logs(run, row, corners):
    # a run's folder is its values.csv place, with _ for spaces and =, as in tt_step_0.3_sample_1
    folder = Path(run) / "spec" / row["spec"]["figure"].split(".")[0]
    logs = {}
    for corner in corners:
        wheres = row["wheres"].get(corner)
        if not wheres:
            raise DatasheetError(f"row {row['name']} has no figure at {corner}, which the datasheet "
                                 f"reports")
        logs[corner] = [folder / re.sub(r"[ =]", "_", where.split(",")[0].strip()) / "run.log"
                        for where in wheres]
    return logs


def corner_figures(run, row, corners, name):
    return {corner: [value for log in logs for value in printed(log, name)]
            for corner, logs in row_logs(run, row, corners).items()}


def check_reset(log, case):
    dead = re.search(rf"\bcase {case} rst never (rose|fell)", read_log(log))
    if dead:
        raise DatasheetError(f"{log} says that rst never {dead.group(1)} in case {case}, so it gives "
                             f"no release time")


def release_times(run, rows, cases=(1, 2)):
    times = {}
    for name in ("wake", "restore"):
        row = row_named(rows, name)
        for corner, logs in row_logs(run, row, [corner for corner in row["corners"]
                                                if corner in row["wheres"]]).items():
            for log in logs:
                for case in cases:
                    check_reset(log, case)
                    times.setdefault(corner, []).extend(printed(log, f"release_case{case}_us"))
    return times


def cell_run(folder, cell, block, pending):
    run = Path(folder) / cell
    if not run.is_dir():
        raise DatasheetError(f"no run folder {run} of the drawn {cell}")
    report = read_report(run)
    values = read_values(run)
    rows = collect(block, values, pending, report.get("name", cell))
    statuses = run_statuses(report, [row["name"] for row in rows if not row["pending"]])
    not_drawn = sorted({entry["row"] for entry in values if entry["netlist"] != "layout"})
    if not_drawn:
        raise DatasheetError(f"run {run} measured {', '.join(not_drawn)} on no layout")

    figures = report.get("figures", {})
    for key in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
        if key not in figures:
            raise DatasheetError(f"{run / 'report.json'} has no figure {key}")
    checks = report.get("checks", {})
    for key in ("drc", "lvs"):
        if key not in checks:
            raise DatasheetError(f"{run / 'report.json'} has no {key} check")
    return {
        "cell": cell,
        "run": run,
        "config": block["path"],
        "verdict": report.get("verdict", "not given"),
        "rows": rows,
        "statuses": statuses,
        "area": figures[f"{cell}.area_um2"],
        "wiring": figures[f"{cell}.wiring_fF"],
        "checks": checks,
    }


def layout_plot(folder, cell):
    # the ota's plot keeps the name that the README and the layout document give it
    return Path(folder) / ("layout.png" if cell == "ota" else f"layout_{cell}.png")


def checkout():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"can't read the commit of the checkout: {error}") from None
    return commit, bool(changes)


def png_description(path):
    data = Path(path).read_bytes()
    position = len(PNG_SIGNATURE)
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            if key == b"Description":
                return text.decode("latin-1").strip()
        if kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            if key == b"Description":
                compressed = rest[0]
                text = rest[2:].split(b"\0", 2)[-1]
                return (zlib.decompress(text) if compressed else text).decode("utf-8").strip()
        if kind == b"IEND":
            break
        position += 12 + length
    return ""


def check_images(images):
    missing = [str(path) for path in images if not Path(path).is_file()]
    if missing:
        plural = "s" if len(missing) > 1 else ""
        raise DatasheetError(f"missing plot{plural} {', '.join(missing)}, so the datasheet is not built")
    for path in images:
        with open(path, "rb") as handle:
            if handle.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
                raise DatasheetError(f"{path} is not a PNG file")


# figures

def parse_where(where, corners, path, line):
    corner = re.match(r"[^\s,]+", where)
    if not corner or corner.group() not in corners:
        raise DatasheetError(f"{path} line {line} has an unknown corner in {where!r}")
    point = tuple(re.findall(r"\b(\w+)=([^\s,]+)", where))
    sample = re.search(r"\bsample (\d+)\b", where)
    sigma = re.search(r"\bsigma of (\d+) samples\b", where)
    return (corner.group(), point, int(sample.group(1)) if sample else None,
            int(sigma.group(1)) if sigma else None)


def point_text(point):
    return " ".join(f"{key}={value}" for key, value in point)


def worst_sample(spec, values):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    raise DatasheetError(f"row {spec['name']} has samples but no limit to pick the worst by")


def collect(config, values, pending_keys, prefix):
    specs = {spec["name"]: spec for spec in config["specs"]}
    lines = {}
    for entry in values:
        if entry["row"] not in specs:
            raise DatasheetError(f"{entry['path']} line {entry['line']} has the unknown row {entry['row']}")
        spec = specs[entry["row"]]
        if entry["unit"] != spec["unit"]:
            raise DatasheetError(f"{entry['path']} line {entry['line']} gives {entry['row']} in "
                                 f"{entry['unit']!r}, not {spec['unit']!r}")
        corner, point, sample, sigma = parse_where(entry["where"], config["corner_names"],
                                                   entry["path"], entry["line"])
        lines.setdefault(entry["row"], {}).setdefault(corner, {}).setdefault(point, []).append(
            (sample, sigma, entry))

    rows = []
    for spec in config["specs"]:
        name = spec["name"]
        corners = spec.get("corners", config["corner_names"])
        found = lines.get(name, {})
        is_pending = f"{prefix}:spec:{name}" in pending_keys
        stray = sorted(set(found) - set(corners))
        if stray:
            raise DatasheetError(f"row {name} has figures at {', '.join(stray)}, outside its corners")
        absent = [corner for corner in corners if corner not in found]
        if absent and not is_pending:
            raise DatasheetError(f"row {name} has no figure at {', '.join(absent)} and is not "
                                 f"listed in the pending list")

        by_corner, by_point, wheres, counts = {}, {}, {}, set()
        for corner, points in found.items():
            for point, entries in points.items():
                place = " ".join([corner, point_text(point)]).strip()
                if spec.get("statistic") == "sigma":
                    if len(entries) != 1 or entries[0][1] is None:
                        raise DatasheetError(f"row {name} needs one sigma line at {place}, "
                                             f"and values.csv has {len(entries)}")
                    counts.add(entries[0][1])
                    figure = entries[0][2]["value"]
                elif spec.get("samples"):
                    if any(sample is None for sample, _, _ in entries):
                        raise DatasheetError(f"row {name} has samples, and a line at {place} names none")
                    counts.add(len(entries))
                    figure = worst_sample(spec, [entry["value"] for _, _, entry in entries])
                else:
                    if len(entries) != 1:
                        raise DatasheetError(f"row {name} has {len(entries)} figures at {place}, not one")
                    figure = entries[0][2]["value"]
                by_point.setdefault(corner, {})[point] = figure
                wheres.setdefault(corner, []).extend(entry["where"] for _, _, entry in entries)

            # a row swept with no limit has no single figure, and its table cell lists every point
            if len(points) == 1:
                by_corner[corner] = figure
            elif spec.get("min") is not None or spec.get("max") is not None:
                by_corner[corner] = worst_sample(spec, list(by_point[corner].values()))

        rows.append({
            "spec": spec,
            "name": name,
            "corners": corners,
            "figures": by_corner,
            "points": by_point,
            "wheres": wheres,
            "samples": max(counts) if counts else spec.get("samples"),
            "pending": is_pending,
        })
    return rows


def run_statuses(report, names):
    checks = report.get("checks", {})
    if "spec" not in checks:
        raise DatasheetError(f"the report of run {report.get('name')} has no spec check")
    statuses = {}
    for item in checks["spec"].get("items", []):
        if item.get("status") == "pass":
            statuses[item["name"]] = "met"
        elif item.get("status") == "fail":
            statuses[item["name"]] = "missed"
    for note in checks["spec"].get("notes", []):
        # signoff names the netlist only while some cell of the run is from its schematic
        stretch = re.match(r"stretch row (\S+), (\w+)(?: on the \w+)?:", note)
        if stretch:
            word = {"met": "met", "missed": "missed", "measured": "reported"}.get(stretch.group(2))
            if word is None:
                raise DatasheetError(f"unknown status in the report's note: {note}")
            statuses[stretch.group(1)] = f"{word} (stretch)"
    unknown = [name for name in names if name not in statuses]
    if unknown:
        raise DatasheetError(f"the report of run {report.get('name')} gives no status for "
                             f"{', '.join(unknown)}")
    return statuses


# text

def number(value, digits=4):
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def row_number(row, value):
    if row["spec"]["unit"] in COUNT_UNITS and float(value).is_integer():
        return f"{value:.0f}"
    return number(value)


def span(values, unit, digits=4):
    low, high = number(min(values), digits), number(max(values), digits)
    if low == high:
        return f"{low} {unit}"
    return f"{low} {unit} to {high} {unit}"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    return f"{text} (stretch)" if spec.get("stretch") else text


def describe(row):
    clauses = row["spec"]["about"].split(", ")
    text = clauses[0]
    for clause in clauses[1:]:
        if len(text) + 2 + len(clause) > DESCRIPTION_CHARS:
            break
        text += ", " + clause
    if re.match(r"[a-z]+\b", text) and "_" not in text.split()[0]:
        text = text[0].upper() + text[1:]
    points = swept_points(row)
    if len(points) > 1:
        keys = {key for point in points for key, _ in point}
        if len(keys) == 1:
            text += f" ({keys.pop()} {' / '.join(point[0][1] for point in points)})"
        else:
            text += f" ({' / '.join(point_text(point) for point in points)})"
    if row["spec"].get("statistic") == "sigma":
        text += f" (sigma of {row['samples']} samples)"
    elif row["spec"].get("samples"):
        text += f" (worst of {row['samples']} samples)"
    return text


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(item) for item in line) + " |" for line in lines]
    return "\n".join(out)


def swept_points(row):
    points = []
    for figures in row["points"].values():
        points += [point for point in figures if point not in points]
    return points


def figure_cells(row, corners):
    cells = []
    for corner in corners:
        if corner not in row["corners"]:
            cells.append("")
        elif corner in row["figures"]:
            cells.append(row_number(row, row["figures"][corner]))
        elif corner in row["points"]:
            figures = row["points"][corner]
            cells.append(" / ".join(row_number(row, figures[point]) if point in figures
                                    else "not measured" for point in swept_points(row)))
        else:
            cells.append("not measured")
    return cells


def row_named(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise DatasheetError(f"the configuration has no row named {name}, which the datasheet reports")


def all_figures(row):
    if not row["figures"]:
        raise DatasheetError(f"row {row['name']} has no figure, which the datasheet reports")
    return list(row["figures"].values())


def transistor_source(config):
    drawn = [cell for cell in config["cells"] if cell in config["drawn"]]
    schematic = [cell for cell in config["cells"] if cell not in config["drawn"]]
    if not schematic:
        return "every cell extracted from its layout"
    if not drawn:
        return "every cell from its schematic"
    return f"extracted {listing(drawn)}, schematic {listing(schematic)}"


def block_diagram(readme):
    try:
        text = Path(readme).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {readme}: {error.strerror}") from None
    found = re.search(r"^```[^\n]*\n(.*?)^```", text, flags=re.MULTILINE | re.DOTALL)
    if not found:
        raise DatasheetError(f"{readme} holds no block diagram")
    return found.group(1).rstrip("\n")


def largest_amplitude(points, limit):
    amplitudes = sorted(points)
    if points[amplitudes[0]] > limit:
        return None
    for low, high in zip(amplitudes, amplitudes[1:]):
        if points[high] > limit:
            start, end = math.log(points[low]), math.log(points[high])
            return low + (math.log(limit) - start) / (end - start) * (high - low)
    return math.inf


def span_cell(values, digits=3):
    low, high = number(min(values), digits), number(max(values), digits)
    return low if low == high else f"{low} to {high}"


def at_corners(row, corners, unit=""):
    missing = [corner for corner in corners if corner in row["corners"] and corner not in row["figures"]]
    if missing:
        raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}, which the "
                             f"datasheet reports")
    return listing(" ".join(filter(None, [row_number(row, row["figures"][corner]), unit, "at", corner]))
                   for corner in corners if corner in row["corners"])


def unmet_text(rows, statuses):
    groups = {}
    for row in rows:
        status = "open" if row["pending"] else statuses[row["name"]]
        if status != "met":
            groups.setdefault(status, []).append(row["name"])
    if not groups:
        return ""
    parts = [f"the row {names[0]} is {status}" if len(names) == 1
             else f"the rows {listing(names)} are {status}" for status, names in groups.items()]
    return f" In this run {listing(parts)}."


def input_range_section(rows, statuses, corners):
    base, sweep = row_named(rows, "range"), row_named(rows, "range_sweep")
    limit = base["spec"]["max"]
    sweeps = {}
    for corner in corners:
        points = {}
        for row in (base, sweep):
            if corner not in row["points"]:
                raise DatasheetError(f"row {row['name']} has no figure at {corner}, which the "
                                     f"input range reports")
            for point, thd in row["points"][corner].items():
                place = f"{corner} {point_text(point)}".strip()
                try:
                    amplitude = float(dict(point)["amplitude"])
                except (KeyError, ValueError):
                    raise DatasheetError(f"row {row['name']} has a figure at {place} with no "
                                         f"amplitude in mVpp") from None
                if thd <= 0:
                    raise DatasheetError(f"row {row['name']} gives a THD of {thd:g} % at {place}, "
                                         f"which can't be interpolated in log THD")
                points[amplitude] = thd
        sweeps[corner] = points

    amplitudes = sorted({amplitude for points in sweeps.values() for amplitude in points})
    lines = []
    for corner, points in sweeps.items():
        absent = [f"{amplitude:g}" for amplitude in amplitudes if amplitude not in points]
        if absent:
            raise DatasheetError(f"the range rows have no figure at {corner} for "
                                 f"{', '.join(absent)} mVpp")
        largest = largest_amplitude(points, limit)
        if largest is None:
            reach = f"none, THD exceeds {limit:g} % at {amplitudes[0]:g} mVpp"
        elif math.isinf(largest):
            reach = f"{amplitudes[-1]:g} mVpp or more"
        else:
            reach = f"{number(largest, 3)} mVpp"
        lines.append([corner, *(number(points[amplitude], 3) for amplitude in amplitudes), reach])

    tone = [float(dict(point)["amplitude"]) for point in swept_points(base)]
    stretch = [float(dict(point)["amplitude"]) for point in swept_points(sweep)]
    return [
        "## Input range",
        "",
        f"The range row gives the THD at out for a {listing(f'{value:g}' for value in tone)} mVpp "
        f"40 Hz differential tone, which swings ota_out {max(tone) * GAIN / 2000:g} V either side "
        f"of vref ({limit_text(base['spec'])} %). The stretch row range_sweep repeats it at "
        f"{listing(f'{value:g}' for value in stretch)} mVpp. The last column gives the largest "
        f"amplitude at which THD stays at most {limit:g} %, interpolated linearly in log THD between "
        f"the two measured amplitudes on either side of {limit:g} %."
        + unmet_text([base], statuses),
        "",
        table(["corner", *(f"THD at {amplitude:g} mVpp (%)" for amplitude in amplitudes),
               "largest amplitude"], lines),
        "",
    ]


def power_up_section(run, rows, corners, restore_worst):
    startup = row_named(rows, "startup")
    wake = row_named(rows, "wake")
    restore = row_named(rows, "restore")
    releases = release_times(run, rows)
    released = listing(f"{span(releases[corner], 'us', 3)} at {corner}"
                       for corner in corners if corner in releases)
    wake_worst = max(all_figures(wake))

    tied = {}
    for corner, logs in row_logs(run, wake, corners).items():
        for log in logs:
            check_reset(log, 3)
        tied[corner] = [value for log in logs for value in printed(log, "release_case3_us")]
    tied_text = listing(f"{span(values, 'us', 3)} at {corner}" for corner, values in tied.items())

    shift_lines = []
    for corner, logs in row_logs(run, restore, corners).items():
        pairs = []
        for log in logs:
            check_reset(log, 3)
            shifts, expected = printed(log, "shift_signal_mv"), printed(log, "expected_shift_mv")
            if len(shifts) != len(expected):
                raise DatasheetError(f"{log} prints {len(shifts)} shift_signal_mv and "
                                     f"{len(expected)} expected_shift_mv")
            pairs += zip(shifts, expected)
        worst = max(pairs, key=lambda pair: abs(pair[0] - pair[1]))
        shift_lines.append([corner, span_cell([shift for shift, _ in pairs]),
                            span_cell([expected for _, expected in pairs]),
                            number(worst[0] - worst[1], 3)])

    return [
        "## Power-up and restore on en",
        "",
        f"Hold en low for {EN_HOLD_MS} ms after vdd and vref are valid. When en rises the bias "
        f"starts within {number(max(all_figures(startup)))} us (row startup, worst corner), and rst "
        f"keeps the OTA in unity gain with inp and inn at vref while it stores its own offset. Over "
        f"the samples of the wake and restore benches, rst is released {released} after en rises.",
        "",
        f"With en tied to vdd, a power-on reset couples the rise of en into rst in proportion to "
        f"its slope, and the timer releases rst as it does after en rises. This centres the channel "
        f"only for a supply ramp as fast as the wake bench's 10 us. In the wake bench's third case, "
        f"with en tied to vdd through that ramp, rst is released {tied_text} after the end of the "
        f"ramp. On ramps of 300 us and 1 ms rst rises too little for the reset switches to centre "
        f"inp and inn, so the channel starts off centre and returns through the "
        f"pseudo-resistors, in seconds at tt and minutes at ss (design note Wake with en tied to "
        f"the supply).",
        "",
        f"The wake row reads {number(wake_worst)} us over its three cases and the restore row "
        f"{number(restore_worst)} us at worst (at most {wake['spec']['max']:g} us each)"
        + (f", so ota_out never leaves the {WINDOW_V} V window after en rises."
           if wake_worst == 0 and restore_worst == 0 else ".")
        + f" After an electrode step, a low pulse of {RESTORE_PULSE_US} us or more on en restores "
        f"the channel, as fast restore does by itself (see Fast restore).",
        "",
        f"Every reset, whether from en, the power-on reset or fast restore, stores the electrodes' "
        f"differential input at the instant rst falls. With a signal present, the baseline of "
        f"ota_out (and so of out) therefore moves by minus {GAIN} times that input, and the shift "
        f"drains only through the pseudo-resistors. The restore bench's third case, reported only, "
        f"drives en low for 20 us under the 2 mVpp 40 Hz tone and compares the mean shift of "
        f"ota_out over the next tone period with that prediction. The table spans the "
        f"{restore['samples']} samples at each corner, and the difference is the measured shift "
        f"minus the expected one in the sample where the two differ most.",
        "",
        table(["corner", "shift (mV)", "expected (mV)", "largest difference (mV)"], shift_lines),
        "",
    ]


def fast_restore_section(run, rows, statuses, corners):
    window = row_named(rows, "window")
    recovery = row_named(rows, "recovery")
    recovery_300 = row_named(rows, "recovery_300")
    dwell = row_named(rows, "dwell")
    false_restore = row_named(rows, "no_false_restore")
    mark = row_named(rows, "ovl_mark")
    response = row_named(rows, "ovl_response")

    sides = ("edge_low", "release_low", "clip_low", "edge_high", "release_high", "clip_high")
    levels = [corner_figures(run, window, corners, f"{side}_mv") for side in sides]
    detector = corner_figures(run, window, corners, "detector_na")

    # a case that returns before its dwell ends restores nothing and prints no dwell
    dwells, bounded = {corner: [] for corner in corners}, []
    for row in (recovery, recovery_300):
        for corner, logs in row_logs(run, row, corners).items():
            for log in logs:
                dwells[corner] += printed(log, "dwell_caseN_ms", r"dwell_case\d+_ms", required=False)
                for case, bound in re.findall(r"\bcase (\d+) still out at the ([\d.]+) s bound",
                                              read_log(log)):
                    bounded.append(f"case {case} at {corner} (row {row['name']}, {bound} s bound)")
    idle = [corner for corner, values in dwells.items() if not values]
    if idle:
        raise DatasheetError(f"the recovery bench restored in no case at {', '.join(idle)}, so no "
                             f"dwell can be reported there")

    lines = [[corner, *(span_cell(level[corner]) for level in levels), span_cell(dwells[corner], 4)]
             for corner in corners]

    recovery_text = (f"After a 50 mV step on either electrode, in either polarity, ota_out is back "
                     f"within {RECOVERY_WINDOW_V} V of vref {at_corners(recovery, corners, 'ms')} "
                     f"after the step (row recovery, {limit_text(recovery['spec'])} ms). After a "
                     f"300 mV step it takes {at_corners(recovery_300, corners, 'ms')} at worst over "
                     f"{recovery_300['samples']} samples (row recovery_300, "
                     f"{limit_text(recovery_300['spec'])} ms). The shortest dwell after a 50 mV step "
                     f"is {at_corners(dwell, corners, 'ms')} (row dwell, {limit_text(dwell['spec'])} "
                     f"ms, which is longer than the widest QRS complex).")
    if bounded:
        recovery_text += (f" In {listing(bounded)} ota_out was still outside the window at the "
                          f"bench's bound, so the bench printed the bound.")

    return [
        "## Fast restore",
        "",
        "With fast high, a detector on ota_out restores the channel without the system's help "
        "once an overload takes ota_out out of the window. Two window comparators trip when "
        "ota_out leaves the window, whose edges are replicas of the follower's own limits, so "
        "that they track its clip over the corners. "
        "A comparator that has tripped holds until ota_out is back near vref. A dwell timer "
        "restarts whenever the comparators let go, and when it ends the detector raises rst and "
        "restarts the reset timer, so the OTA stores its offset again as after en rises. The ovl "
        "output is high while a comparator holds and while rst is high. With fast low the "
        "detector still drives ovl but starts no restore.",
        "",
        f"The window bench ramps ota_out through both edges and back with fast low. It reads the "
        f"edge where ovl rises, the release where ovl falls and the clip where the follower's gain "
        f"falls to 0.5, in mV from vref over the {window['samples']} samples at each corner. The "
        f"dwell runs from an electrode step until rst rises, over the cases and samples of the "
        f"recovery bench.",
        "",
        table(["corner", "low edge (mV)", "low release (mV)", "low clip (mV)", "high edge (mV)",
               "high release (mV)", "high clip (mV)", "dwell (ms)"], lines),
        "",
        f"The window row, the least distance of an edge or a release inside its band, reads "
        f"{at_corners(window, corners, 'mV')} ({limit_text(window['spec'])} mV). The detector draws "
        f"{span([value for values in detector.values() for value in values], 'nA', 3)} from vdd "
        f"with ota_out at vref.",
        "",
        recovery_text,
        "",
        f"The no_false_restore row, the restores during a beat train and two tones, reads "
        f"{at_corners(false_restore, corners)} at worst over {false_restore['samples']} samples "
        f"({limit_text(false_restore['spec'])}). The ovl_response row, from a positive 300 mV step "
        f"on elp until ovl rises, reads {at_corners(response, corners, 'us')} "
        f"({limit_text(response['spec'])} us). A negative or a smaller step can take longer. "
        f"The ovl_mark row, the samples spoiled by an overload or a restore that ovl left unmarked, "
        f"reads {at_corners(mark, corners)} ({limit_text(mark['spec'])})."
        + unmet_text([window, recovery, recovery_300, dwell, false_restore, response, mark], statuses),
        "",
        "With fast low the pseudo-resistors alone return the channel, in seconds at tt and minutes "
        "at ss (design note Recovery after an electrode step).",
        "",
    ]


def sections(settings, config, rows, statuses):
    run = Path(settings.run)
    corners = [corner for corner in CORNERS_SHOWN if corner in config["corner_names"]]
    out = []

    # output
    shifts = {corner: printed(corner_log(run, "pm_fvf", corner), "level_shift_v")[-1] for corner in corners}
    lines = [(corner, f"{number(shift, 3)} V",
              f"{VREF_V + shift - WINDOW_V:.3f} V to {VREF_V + shift + WINDOW_V:.3f} V")
             for corner, shift in shifts.items()]
    gain = row_named(rows, "ota_dc_gain")
    out += [
        "## Output",
        "",
        f"The feedback network holds ota_out at vref ({VREF_V} V), and out sits one follower level "
        f"shift below it. The OTA's open-loop gain is judged over vref plus or minus {WINDOW_V} V "
        f"(row ota_dc_gain, at least {gain['spec']['min']:g} dB), so out spans the level-shifted "
        f"window below. The pm_fvf bench prints the shift at the operating point.",
        "",
        table(["corner", "level shift", "out"], lines),
        "",
    ]
    out += input_range_section(rows, statuses, corners)

    # electrode offset
    restore = row_named(rows, "restore")
    restore_worst = max(all_figures(restore))
    out += [
        "## Electrode offset",
        "",
        "The electrodes are coupled through Cin, so their DC offset is blocked and does not reach "
        "the OTA. Every bench drives elp and eln through the electrode model of the specification, "
        "a 50 mV half-cell offset (of opposite sign on the two electrodes) behind 51 kOhm in "
        "parallel with 47 nF.",
        "",
        f"The restore bench steps elp by 300 mV in either polarity, which rails ota_out, and then "
        f"drives en low for {RESTORE_PULSE_US} us. The restore row's worst figure over the corners and samples is {number(restore_worst)} us from en rising "
        f"until ota_out stays within {WINDOW_V} V of vref"
        + (", because ota_out never leaves the window after en rises." if restore_worst == 0 else ".")
        + " No bench applies a larger offset or a larger single step, and no range beyond these "
        "is claimed.",
        "",
    ]

    # standby
    standby = row_named(rows, "standby")
    with_sink = [printed(corner_log(run, "standby", corner), "standby_with_sink_na")[-1]
                 for corner in standby["corners"]]
    out += [
        "## Standby and ibias",
        "",
        f"With en low every bias branch is off. The standby row gives "
        f"{span(all_figures(standby), 'nA')} from vdd over the corners, with the bench's ibias sink "
        f"off and its 1 Gohm at ibias included (at most {standby['spec']['max']:g} nA).",
        "",
        f"While en is low the macro ties ibias to vdd, so the system must turn its 100 nA sink off "
        f"whenever en is low. With the sink left on, the standby bench reads "
        f"{span(with_sink, 'nA')} from vdd.",
        "",
    ]

    out += power_up_section(run, rows, corners, restore_worst)
    out += fast_restore_section(run, rows, statuses, corners)

    # noise
    noise = row_named(rows, "noise")
    model_rows = [row for row in rows if row["spec"]["figure"].startswith("model.")]
    text = (f"The noise row ({span(all_figures(noise), noise['spec']['unit'])} over the corners) is "
            f"the continuous .noise figure. It leaves out the shot noise of the junctions on inp and "
            f"inn (the pseudo-resistor elements and the reset switches), because ngspice does not "
            f"simulate it. The model estimates that share.")
    estimates = [row for row in model_rows if row["figures"]
                 and row["name"] in ("model_junction_noise", "model_aliased_noise")]
    if estimates:
        text += (" The model's rows above give two estimates beside the transistors' figure: "
                 + " and ".join(f"{describe(row)[0].lower()}{describe(row)[1:]} "
                                f"({span(list(row['figures'].values()), row['spec']['unit'])})"
                                for row in estimates)
                 + ". The second applies to the sampled output, which the continuous .noise does not "
                 "show.")
        adc, adc_transistors = row_named(rows, "model_adc_noise"), row_named(rows, "adc_noise")
        if adc["figures"] and adc_transistors["figures"]:
            text += (f" The ADC sees the in-band noise and the folded noise added in power, which the model "
                     f"estimates at {span(all_figures(adc), adc['spec']['unit'])} over the corners "
                     f"(model_adc_noise), beside "
                     f"{span(all_figures(adc_transistors), adc_transistors['spec']['unit'])} from the "
                     f"macro's .noise integrated over the same folded bands (adc_noise).")
    else:
        open_rows = [row["name"] for row in model_rows if row["pending"]]
        if open_rows:
            text += f" The model has no figure in this run ({listing(open_rows)} open)."
    out += ["## Noise", "", text, ""]
    return out


def cell_section(cell_runs, corners):
    lines, notes = [], {}
    for run in cell_runs:
        group = []
        for row in run["rows"]:
            figures_text = " / ".join(figure_cells(row, corners))
            group.append([row["name"], describe(row), limit_text(row["spec"]),
                          f"{figures_text} {row['spec']['unit']} at {' / '.join(corners)}",
                          "open" if row["pending"] else run["statuses"][row["name"]]])
        group.append(["area", "Area of the drawn cell", "", f"{run['area']:.0f} um2", ""])
        group.append(["wiring", "Wiring capacitance found by extraction", "", f"{number(run['wiring'])} fF", ""])
        for key, title in (("drc", "DRC"), ("lvs", "LVS against the schematic")):
            check = run["checks"][key]
            texts = "; ".join(item.get("text", "") for item in check.get("items", []))
            group.append([key, title, "", texts, check["status"]])
        for note in run["checks"]["drc"].get("notes", []):
            notes.setdefault(note.rstrip("."), []).append(run["cell"])

        lines += [[run["cell"] if index == 0 else "", *line] for index, line in enumerate(group)]

    folder = cell_runs[0]["config"].parent.as_posix()
    out = [
        f"Each drawn cell is also judged alone, in a run of its own configuration in {folder} "
        f"({listing(run['config'].name for run in cell_runs)}).",
        "",
        table(["cell", "row", "description", "limit", "figure", "status"], lines),
        "",
    ]
    if notes:
        everyone = [note for note, cells in notes.items() if len(cells) == len(cell_runs)]
        some = [f"{note} ({listing(cells)})" for note, cells in notes.items()
                if len(cells) < len(cell_runs)]
        out += [f"The DRC runs note that {listing(everyone + some)}.", ""]
    return out


def build(settings):
    config = load_config(settings.config)
    blocks = block_configs(config)
    pending = read_pending(settings.pending)

    plots = Path(settings.plots)
    layouts = [(cell, layout_plot(settings.layouts, cell)) for cell, _ in blocks]
    check_images([plots / name for name, _ in CURVES] + [plot for _, plot in layouts])

    report = read_report(settings.run)
    prefix = report.get("name", "bioamp")
    rows = collect(config, read_values(settings.run), pending, prefix)
    statuses = run_statuses(report, [row["name"] for row in rows if not row["pending"]])
    cell_runs = [cell_run(settings.cells, cell, block, pending) for cell, block in blocks]

    releases = release_times(settings.run, rows)
    if "tt" not in releases:
        raise DatasheetError(f"the wake and restore benches of {settings.run} have no tt sample")
    reset_us = number(round(statistics.median(releases["tt"]), -1), 2)

    commit, dirty = checkout()
    corners = [corner for corner in CORNERS_SHOWN if corner in config["corner_names"]]
    source = transistor_source(config)
    out_path = Path(settings.out)

    out = [
        "# subhertzbioamp",
        "",
        "subhertzbioamp is a one-channel biopotential front end for ECG and EEG electrodes, built as "
        "a hard macro on SKY130. It gives 40 dB of capacitively coupled gain on a differential "
        "electrode pair with a recycling folded-cascode OTA, and a flipped voltage follower drives "
        "the 2 pF sampling capacitor of the ADC. A 4-bit code trims the bias of the OTA tail.",
        "",
        "```",
        block_diagram(settings.readme),
        "```",
        "",
        "## Pins",
        "",
        table(["pin", "type", "direction", "range", "function"],
              [(*pin[:4], pin[4].format(reset_us=reset_us, hold_ms=EN_HOLD_MS)) for pin in PINS]),
        "",
    ]

    # operating conditions
    supplies = [corner["vdd"] for corner in config["corners"]]
    temperatures = [corner["temp"] for corner in config["corners"]]
    corner_lines = []
    for corner in config["corners"]:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        passives = f"{res} R and C" if res == cap else f"{res} R, {cap} C"
        corner_lines.append((corner["name"], corner["process"], f"{corner['vdd']:g} V",
                             f"{corner['temp']:g} C", passives))
    out += [
        "## Operating conditions",
        "",
        table(["condition", "value"], [
            ("supply vdd", f"{min(supplies):g} V to {max(supplies):g} V"),
            ("temperature", f"{min(temperatures):g} C to {max(temperatures):g} C"),
            ("vref", f"{VREF_V} V"),
            ("ibias", "100 nA sunk by the system while en is high, off while en is low"),
            ("load on out", "ADC sampling at 2 kS/s onto 2 pF, emptied between samples, with "
             "250 us of acquisition (half the period) in every bench that clocks it. A 5 us "
             "acquisition fails the tone gain row at every corner and the THD row at ss and ff, "
             "and 10 us meets both (design note ADC acquisition time)"),
        ]),
        "",
        "The benches run at these corners.",
        "",
        table(["corner", "process", "vdd", "temperature", "passives"], corner_lines),
        "",
    ]

    # electrical characteristics
    dirty_note = ", with uncommitted changes in the work tree" if dirty else ""
    verdicts = {}
    for run in cell_runs:
        verdicts.setdefault(run["verdict"], []).append(run["cell"])
    if len(verdicts) == 1:
        cell_verdicts = f"{next(iter(verdicts))} for each drawn cell"
    else:
        cell_verdicts = listing(f"{verdict} for {listing(cells)}" for verdict, cells in verdicts.items())
    open_notes, lines = [], []
    for row in rows:
        status = "open" if row["pending"] else statuses[row["name"]]
        if row["pending"]:
            reason = pending[f"{prefix}:spec:{row['name']}"]
            open_notes.append(f"- {row['name']}: {first_sentence(reason)}")
        lines.append([row["name"], describe(row), limit_text(row["spec"]), row["spec"]["unit"],
                      *figure_cells(row, corners), status,
                      "model" if row["spec"]["figure"].startswith("model.") else f"transistors: {source}"])
    out += [
        "## Electrical characteristics",
        "",
        f"Every figure in this datasheet was printed by the sign-off run in {settings.run} (the "
        f"macro) and by the runs of the drawn cells alone in {settings.cells}, on a checkout of "
        f"commit {commit}{dirty_note}. signoff's verdict was {report.get('verdict', 'not given')} "
        f"for the macro and {cell_verdicts}. Rows with mismatch give the "
        f"worst fixed-seed sample at each corner: the lowest for a lower limit, the highest for "
        f"an upper limit and the nearest a limit for a two-sided row. A row swept over several "
        f"points gives its worst point in the same way, or each point's figure in the order of "
        f"its description where it has no limit. A blank cell is a corner the row does not cover. "
        f"The status is signoff's, and a row in the pending list is open.",
        "",
        table(["row", "description", "limit", "unit", *corners, "status", "source"], lines),
        "",
    ]
    if open_notes:
        out += ["Open rows:", "", *open_notes, ""]

    out += cell_section(cell_runs, corners)

    out += sections(settings, config, rows, statuses)

    # curves
    areas = {run["cell"]: run["area"] for run in cell_runs}
    figures = [(plots / name, caption.format(transistors=source)) for name, caption in CURVES]
    figures += [(plot, LAYOUT_CAPTION.format(cell=cell, area=f"{areas[cell]:.0f}")) for cell, plot in layouts]
    out += ["## Typical curves", ""]
    for number_, (path, caption) in enumerate(figures, 1):
        link = Path(os.path.relpath(path, out_path.parent)).as_posix()
        detail = png_description(path)
        text = f"Figure {number_}. {caption}" + (f" {detail}" if detail else "")
        out += [f"![{caption.rstrip('.')}]({link})", "", f"*{text}*", ""]

    return "\n".join(out).rstrip("\n") + "\n"


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bioamp.datasheet")
    parser.add_argument("--run", required=True, help="sign-off run of the macro")
    parser.add_argument("--cells", default="build/signoff",
                        help="folder that holds the sign-off run of each drawn cell, named after the cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="signoff/bioamp.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--layouts", default="doc", help="folder of the layout plots")
    return parser.parse_args(argv)


def main(argv=None):
    settings = parse_arguments(argv)
    try:
        text = build(settings)
        out = Path(settings.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".partial")
        partial.write_text(text)
        partial.replace(out)
    except DatasheetError as error:
        print(f"bioamp.datasheet: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"bioamp.datasheet: can't write {settings.out}: {error.strerror}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError) as error:
        print(f"bioamp.datasheet: an input lacks an entry or has one of the wrong kind "
              f"({type(error).__name__}: {error})", file=sys.stderr)
        return 1
    print(f"wrote {settings.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
