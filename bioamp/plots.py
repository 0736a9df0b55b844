import argparse
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bioamp import datasheet, model
from bioamp.model_bench import SUPPLY_CODES
from bioamp.trim import TrimError
from bioamp.trim_bench import read_log_value

# the model bench simulates the macro's netlist, drawn or schematic cell by cell as its configuration says
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "bioamp.toml"
TRANSISTORS = datasheet.transistor_source(datasheet.cell_lists(datasheet.read_toml(CONFIG)))

# 640 x 400 pixels
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def figure(rows=1):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.0})
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, list(axes[:, 0])


def save(fig, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    return path


def load_parameters(path):
    try:
        return model.Parameters.load(path)
    except TypeError:
        # Parameters.load stumbles on a bare number or null in place of the table
        raise PlotError(f"{path} holds no table of parameters") from None


def read_density(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is not two columns of numbers: {error}") from None
    if data.shape[0] < 4 or data.shape[1] < 2:
        raise PlotError(f"{path} holds no spectrum")
    f, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data[:, :2])) and np.all(f > 0) and np.all(density > 0)):
        raise PlotError(f"{path} has a frequency or density that is not finite and positive")
    return f, density


def read_supply(folder, code):
    logs = sorted(Path(folder).glob(f"code{code:02d}_*.log"))
    if len(logs) != 1:
        raise PlotError(f"{len(logs)} supply logs for code {code} in {folder}, not one")
    try:
        return read_log_value(logs[0].read_text())
    except TrimError as error:
        raise PlotError(f"{logs[0]}: {error}") from None


def finite(*arrays):
    return all(np.all(np.isfinite(array)) for array in arrays)


# gain and phase

def plot_gain(p, corner, path):
    f = model.grid(1e-3, 1e6, 2000)
    with np.errstate(all="ignore"):
        response = model.transfer(p, f)
    gain = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    low, high = model.band_edges(p)
    if not finite(gain, phase):
        raise PlotError("the model's transfer is not finite between 1 mHz and 1 MHz")

    fig, (top, bottom) = figure(2)
    top.semilogx(f, gain, color="C0", label="model")
    bottom.semilogx(f, phase, color="C0", label="model")
    for axes in (top, bottom):
        axes.axvline(low, color="C3", linestyle="--", label=f"band edges, {low * 1e3:.3g} mHz and {high / 1e3:.3g} kHz")
        axes.axvline(high, color="C3", linestyle="--")
        axes.grid(True, which="both", alpha=0.3)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(f[0], f[-1])
    top.legend(loc="lower center")
    top.set_title(f"Gain from the electrodes to out at {corner}, model\n"
                  f"parameters from the model bench ({TRANSISTORS})")
    fig.tight_layout()
    return save(fig, path)


# ota and macro noise

def plot_noise(p, ota_f, ota, macro_f, macro, corner, path):
    with np.errstate(all="ignore"):
        ota_fit = np.sqrt(model.ota_noise(p, ota_f))
        macro_model = np.sqrt(model.input_noise(p, macro_f))
    if not finite(ota_fit, macro_model):
        raise PlotError("the model's noise density is not finite")

    fig, (axes,) = figure()
    low, high = model.BAND
    axes.loglog(ota_f, ota * 1e9, "o", color="C0", markersize=2.5, label="ota input, transistors")
    axes.loglog(ota_f, ota_fit * 1e9, color="C0",
                label=f"ota input, model: floor as the mean where flat above {high:g} Hz,\n"
                      f"flicker / f to match the integral over {low:g} Hz to {high:g} Hz")
    axes.loglog(macro_f, macro * 1e9, "o", color="C1", markersize=2.5, markevery=2,
                label="macro, input-referred, transistors")
    axes.loglog(macro_f, macro_model * 1e9, color="C1", label="macro, input-referred, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/$\\sqrt{\\mathrm{Hz}}$)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title(f"Input noise density at {corner}, transistors and model\n"
                   f"transistors: {TRANSISTORS}")
    fig.tight_layout()
    return save(fig, path)


# supply current against the trim code

def plot_supply(p, currents, corner, path):
    codes = np.arange(16)
    line = [model.supply_ua(p, int(code)) for code in codes]
    if not finite(line):
        raise PlotError("the model's supply current is not finite")

    fig, (axes,) = figure()
    axes.plot(codes, line, color="C0", label="model")
    axes.plot(SUPPLY_CODES, currents, "o", color="C1", label="transistors")
    axes.set_xlabel("trim code")
    axes.set_ylabel("supply current (uA)")
    axes.set_xticks(codes)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"Supply current at {corner}, {p.temp:g} C, transistors and model\n"
                   f"transistors: {TRANSISTORS}")
    fig.tight_layout()
    return save(fig, path)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bioamp.plots",
                                     description="gain, noise and supply plots from a model bench run")
    parser.add_argument("folder", type=Path, help="model bench run folder, such as build/model/spec/model/tt")
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"), help="folder for the PNG files")
    parser.add_argument("--corner", help="corner named in the titles (default: the run folder's name)")
    settings = parser.parse_args(argv)
    settings.corner = settings.corner or settings.folder.resolve().name
    return settings


def main(argv=None):
    settings = parse_arguments(argv)
    folder = settings.folder
    try:
        if not folder.is_dir():
            raise PlotError(f"no run folder {folder}")
        p = load_parameters(folder / "model_parameters.json")
        ota = read_density(folder / "ota_noise.txt")
        macro = read_density(folder / "macro_noise.txt")
        currents = [read_supply(folder, code) for code in SUPPLY_CODES]

        written = [
            plot_gain(p, settings.corner, settings.plots / "gain.png"),
            plot_noise(p, *ota, *macro, settings.corner, settings.plots / "noise.png"),
            plot_supply(p, currents, settings.corner, settings.plots / "supply.png"),
        ]
    except (PlotError, model.ModelError, OSError) as error:
        print(f"bioamp.plots: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path} ({math.ceil(path.stat().st_size / 1024)} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
