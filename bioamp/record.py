import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bioamp import model
from bioamp.plots import TRANSISTORS, PlotError, figure, load_parameters, save

SECONDS = 10.0
TONE_HZ = 40.0
TONE_VPP = 2e-3
NOISE_SEED = 7121
TONE_SEED = 7122


class RecordError(Exception):
    pass


def frequencies(samples, rate):
    return np.fft.rfftfreq(samples, 1 / rate)


def spectrum(record, rate):
    # one-sided power of each bin in V2 (a bin's share of the record's variance)
    samples = len(record)
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / samples ** 2
    power[0] /= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return frequencies(samples, rate), power


def in_band(f, low=model.BAND[0], high=model.BAND[1]):
    # the band edges fall on bins, so a little slack keeps both
    return (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))


def tone_bin(samples, rate, frequency):
    position = frequency * samples / rate
    if abs(position - round(position)) > 1e-9 or not 0 < round(position) < samples // 2:
        raise RecordError(f"{frequency} Hz does not fall on a bin of {samples} samples at {rate} S/s")
    return round(position)


def evaluate(function, f, what):
    # the zero-frequency bin is left out, where the model divides by zero
    values = np.zeros_like(f, dtype=complex)
    with np.errstate(all="ignore"):
        values[1:] = function(f[1:])
    bad = ~np.isfinite(values)
    if np.any(bad):
        raise RecordError(f"the model's {what} is not finite at {f[np.argmax(bad)]:g} Hz")
    return values


def input_density(p, f):
    # the junction term is the model's estimate, because ngspice gives the switch junctions no noise
    density = evaluate(lambda f: model.input_noise(p, f) + model.junction_noise(p, f), f, "input noise density").real
    if np.any(density < 0):
        raise RecordError(f"the model's input noise density is negative at {f[np.argmax(density < 0)]:g} Hz")
    return density


def shaped_noise(density, seed, samples, rate):
    # white samples of unit variance hold 2 / rate of one-sided density in every bin
    white = np.fft.rfft(np.random.default_rng(seed).standard_normal(samples))
    return white * np.sqrt(density * rate / 2)


def noise_record(p, seconds=SECONDS, rate=model.SAMPLE_RATE, seed=NOISE_SEED):
    samples = round(seconds * rate)
    density = input_density(p, frequencies(samples, rate))
    return np.fft.irfft(shaped_noise(density, seed, samples, rate), samples)


def tone_record(p, seconds=SECONDS, rate=model.SAMPLE_RATE, seed=TONE_SEED):
    samples = round(seconds * rate)
    f = frequencies(samples, rate)
    tone_bin(samples, rate, TONE_HZ)

    # noise at the input, carried to the output by the magnitude of the transfer
    response = np.abs(evaluate(lambda f: model.transfer(p, f), f, "transfer"))
    noise = np.fft.irfft(shaped_noise(input_density(p, f), seed, samples, rate) * response, samples)

    # tone through the transfer at its own frequency
    with np.errstate(all="ignore"):
        tone_response = complex(model.transfer(p, TONE_HZ))
    if not np.isfinite(tone_response):
        raise RecordError(f"the model's transfer is not finite at {TONE_HZ:g} Hz")
    time = np.arange(samples) / rate
    tone = abs(tone_response) * TONE_VPP / 2 * np.cos(2 * np.pi * TONE_HZ * time + np.angle(tone_response))
    return tone + noise


def measure(p, seconds=SECONDS, rate=model.SAMPLE_RATE, noise_seed=NOISE_SEED, tone_seed=TONE_SEED):
    at_tone = tone_bin(round(seconds * rate), rate, TONE_HZ)
    noise_f, noise_power = spectrum(noise_record(p, seconds, rate, noise_seed), rate)
    tone_f, tone_power = spectrum(tone_record(p, seconds, rate, tone_seed), rate)

    band = in_band(tone_f)
    band[at_tone] = False
    amplitude = np.sqrt(2 * tone_power[at_tone])

    def density(f):
        return model.input_noise(p, f) + model.junction_noise(p, f)

    def output_density(f):
        return density(f) * np.abs(model.transfer(p, f)) ** 2

    # numpy scalars, so a zero or negative figure turns into a non-finite one, caught below
    with np.errstate(all="ignore"):
        tone_out = np.abs(model.transfer(p, TONE_HZ)) * TONE_VPP / 2
        figures = {
            "noise_uvrms": 1e6 * np.sqrt(np.sum(noise_power[in_band(noise_f)])),
            "model_noise_uvrms": 1e6 * np.float64(model.integrate(density)),
            "gain_db": 20 * np.log10(amplitude / (TONE_VPP / 2)),
            "model_gain_db": 20 * np.log10(np.abs(model.transfer(p, TONE_HZ))),
            "snr_db": 10 * np.log10(tone_power[at_tone] / np.sum(tone_power[band])),
            "model_snr_db": 20 * np.log10(tone_out / np.sqrt(2) / np.float64(model.integrate(output_density))),
        }
    figures = {name: float(value) for name, value in figures.items()}
    if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
        raise RecordError(f"{', '.join(bad)} not finite")
    return figures, (noise_f, noise_power), (tone_f, tone_power)


# plots

def log_bands(f, density, per_decade=20):
    # mean density in log-spaced bands, which keeps the plot readable and its file small. The
    # zero-frequency and Nyquist bins are left out, because each holds half a bin's share.
    f, density = f[1:-1], density[1:-1]
    steps = np.arange(math.floor(math.log10(f[0]) * per_decade), math.ceil(math.log10(f[-1]) * per_decade) + 1)
    index = np.digitize(f, 10.0 ** (steps / per_decade))
    centres, means = [], []
    for band in np.unique(index):
        inside = index == band
        centres.append(math.sqrt(f[inside][0] * f[inside][-1]))
        means.append(np.mean(density[inside]))
    return np.array(centres), np.array(means)


def plot_noise(p, f, power, corner, path):
    step = f[1] - f[0]
    centres, means = log_bands(f, power / step)
    model_f = model.grid(f[1], f[-1], 1000)
    model_density = model.input_noise(p, model_f) + model.junction_noise(p, model_f)

    fig, (axes,) = figure()
    axes.loglog(centres, np.sqrt(means) * 1e9, "o", color="C0", markersize=2.5,
                label=f"record, {step:g} Hz bins averaged over 1/20 decade")
    axes.loglog(model_f, np.sqrt(model_density) * 1e9, color="C1",
                label="model, input_noise + junction_noise (estimate)")
    axes.axvspan(*model.BAND, color="0.9", zorder=0, label=f"{model.BAND[0]:g} Hz to {model.BAND[1]:g} Hz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise density (nV/$\\sqrt{\\mathrm{Hz}}$)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title(f"Input-referred noise record, {SECONDS:g} s at {model.SAMPLE_RATE:g} S/s, model at {corner}\n"
                   f"parameters from the model bench ({TRANSISTORS})")
    fig.tight_layout()
    return save(fig, path)


def plot_tone(p, f, power, corner, path):
    step = f[1] - f[0]
    level = 10 * np.log10(power[1:])
    expected = input_density(p, f) * np.abs(evaluate(lambda f: model.transfer(p, f), f, "transfer")) ** 2 * step
    peak = level[np.argmin(np.abs(f[1:] - TONE_HZ))]

    fig, (axes,) = figure()
    axes.semilogx(f[1:], level, color="C0", linewidth=0.5, label=f"record at out, {step:g} Hz bins")
    axes.semilogx(f[1:], 10 * np.log10(expected[1:]), color="C1", label="model noise at out in each bin")
    axes.annotate(f"{TONE_HZ:g} Hz, {peak:.1f} dBV", (TONE_HZ, peak), xytext=(8, -4), textcoords="offset points")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power in each bin (dBV rms)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    axes.set_title(f"{TONE_VPP * 1e3:g} mVpp {TONE_HZ:g} Hz differential tone with noise at out, model at {corner}\n"
                   f"parameters from the model bench ({TRANSISTORS})")
    fig.tight_layout()
    return save(fig, path)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bioamp.record",
                                     description="noise and tone records of the model, with their figures")
    parser.add_argument("parameters", type=Path, help="model_parameters.json from a model bench run")
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"), help="folder for the PNG files")
    parser.add_argument("--corner", help="corner named in the titles (default: the parameter file's folder)")
    settings = parser.parse_args(argv)
    settings.corner = settings.corner or settings.parameters.resolve().parent.name
    return settings


def main(argv=None):
    settings = parse_arguments(argv)
    try:
        p = load_parameters(settings.parameters)
        figures, noise, tone = measure(p)
        plot_noise(p, *noise, settings.corner, settings.plots / "record_noise.png")
        plot_tone(p, *tone, settings.corner, settings.plots / "record_tone.png")
    except (RecordError, PlotError, model.ModelError, OSError) as error:
        print(f"bioamp.record: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
