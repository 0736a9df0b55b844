import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from bioamp.trim import TrimError, parse_reading, trim

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
TARGET_UA = 2.5
CELLS = ("bias", "ota", "coupling", "fvf")
READING = "supply_ua"


class BenchError(Exception):
    pass


class Settings(NamedTuple):
    root: Path
    folder: Path
    header: str
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: str

    @classmethod
    def from_environment(cls, environment=os.environ, root=None):
        def value(name):
            text = environment.get(name, "").strip()
            if not text:
                raise BenchError(f"{name} is not set")
            return text

        def number(name):
            try:
                result = float(value(name))
            except ValueError:
                raise BenchError(f"{name} = {environment[name]!r} is not a number") from None
            if not math.isfinite(result):
                raise BenchError(f"{name} = {environment[name]!r} is not finite")
            return result

        folder = Path(value("SIGNOFF_DIR"))
        netlist = Path(value("SIGNOFF_NETLIST"))
        try:
            header = Path(value("SIGNOFF_HEADER")).read_text()
            cells = netlist.read_text()
        except OSError as error:
            raise BenchError(f"can't read {error.filename}: {error.strerror}") from None
        defined = {name.lower() for name in re.findall(r"(?im)^[ \t]*\.subckt[ \t]+(\S+)", cells)}
        if missing := [cell for cell in CELLS if cell not in defined]:
            raise BenchError(f"{netlist} defines no subcircuit {', '.join(missing)}, "
                             "so the bench's cell list must name every leaf cell of the macro")

        return cls(root=Path(root or Path.cwd()), folder=folder, header=header, netlist=netlist,
                   corner=value("SIGNOFF_CORNER"), vdd=number("SIGNOFF_VDD"), temp=number("SIGNOFF_TEMP"),
                   seed=environment.get("SIGNOFF_SEED", "").strip())


def read_log_value(text, name=READING):
    found = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text)
    if not found:
        raise TrimError(f"no line '{name} = ...' in the simulation log")
    if len(found) > 1:
        raise TrimError(f"{len(found)} lines '{name} = ...' in the simulation log")
    return parse_reading(found[0])


GMIN_STEP_FAILED = re.compile(r"(?i)^warning: (dynamic|true) gmin stepping failed$")
GMIN_STEP_DONE = re.compile(r"(?im)^note: (dynamic|true) gmin stepping completed\s*$")


def check_log(log):
    # ngspice exits with 0 after a failed measure, so its log is searched for the failure.
    # a gmin stepping that fails is no failure when a later gmin stepping completes the
    # operating point, because that is the point the run then uses
    recovered = GMIN_STEP_DONE.search(log) is not None
    for line in log.splitlines():
        line = line.strip()
        if not re.search(r"(?i)\b(error|aborted|failed)\b", line):
            continue
        if recovered and GMIN_STEP_FAILED.match(line):
            continue
        raise BenchError(f"ngspice reported '{line}'")


def supply_reading(log):
    check_log(log)
    return read_log_value(log)


def condition_header(text, vdd, temp):
    text, temps = re.subn(r"(?im)^[ \t]*\.temp\b.*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?im)^([ \t]*\.param\b.*?\bvdd[ \t]*=[ \t]*)[^\s{}]+", rf"\g<1>{vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise BenchError(f"the header has {temps} .temp lines and {supplies} vdd parameters, not one of each")
    return text


def deck_text(settings, code, vdd, temp):
    seed = f", seed {settings.seed}" if settings.seed else ""
    return "\n".join([
        f"supply current at trim code {code}, {temp:g} C, {vdd:g} V, corner {settings.corner}{seed}",
        condition_header(settings.header, vdd, temp),
        f'.include "{settings.netlist}"',
        f'.include "{settings.root / "spice" / "bioamp.spice"}"',
        f'.include "{settings.root / "benches" / "fixture.inc"}"',
        ".option gmin=1e-15",
        "",
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "vref vref 0 0.8",
        "vsp sp vref 0",
        "vsn sn vref 0",
        f"xfixture vdd vdda sp sn vref out hold fixture code={code}",
        "",
        "* the last 500 us is one whole ADC clock period",
        ".control",
        "set num_threads=1",
        "tran 1u 1m",
        "meas tran supply_a avg i(vdd) from=500u to=1m",
        f"let {READING} = -1e6 * supply_a",
        "set numdgt=10",
        f"print {READING}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, name, text):
    # writes NAME.sp, runs it in the folder and keeps its output in NAME.log
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    return output, log


def simulate(settings, code, vdd, temp):
    name = f"code{code:02d}_{temp:g}c_{vdd:g}v".replace(".", "p").replace("-", "m")
    output, log = run_ngspice(settings.folder, name, deck_text(settings, code, vdd, temp))
    try:
        return supply_reading(output)
    except (BenchError, TrimError) as error:
        raise type(error)(f"{error}, see {log}") from None


def run(read_supply, vdd, temp):
    result = trim(lambda code: read_supply(code, TRIM_VDD, TRIM_TEMP), target_ua=TARGET_UA)

    if math.isclose(vdd, TRIM_VDD) and math.isclose(temp, TRIM_TEMP):
        held = result.confirm_ua
    else:
        held = parse_reading(read_supply(result.code, vdd, temp))

    return {
        "error_pct": abs(result.error_pct),
        "untrimmed_error_pct": 100 * (result.i7_ua - TARGET_UA) / TARGET_UA,
        "held_error_pct": 100 * abs(held - TARGET_UA) / TARGET_UA,
        "code": result.code,
        "i7_ua": result.i7_ua,
    }


def main():
    try:
        settings = Settings.from_environment()
        figures = run(lambda code, vdd, temp: simulate(settings, code, vdd, temp), settings.vdd, settings.temp)
    except (BenchError, TrimError, OSError) as error:
        print(f"bioamp.trim_bench: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {figures['error_pct']:.4f}")
    print(f"untrimmed_error_pct = {figures['untrimmed_error_pct']:.4f}")
    print(f"held_error_pct = {figures['held_error_pct']:.4f}")
    print(f"code = {figures['code']}")
    print(f"i7_ua = {figures['i7_ua']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
