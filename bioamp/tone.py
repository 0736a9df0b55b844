import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "hold", "ota_out", "vref")

# a held value below this carries no tone at all
SMALLEST_FUNDAMENTAL_V = 1e-9


class ToneError(Exception):
    pass


def column_name(token):
    name = token.strip().lower()
    if name.startswith(("v(", "i(")) and name.endswith(")"):
        name = name[2:-1]
    return name.replace(":", ".").split(".")[-1]


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ToneError(f"can't read {path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ToneError(f"{path} is empty")
    header = [column_name(token) for token in rows[0][1]]

    index = {}
    for name in COLUMNS:
        found = [position for position, token in enumerate(header) if token == name]
        if len(found) != 1:
            raise ToneError(f"{path} has {len(found)} columns named {name} in its header {' '.join(rows[0][1])}")
        index[name] = found[0]

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise ToneError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ToneError(f"{path} line {number} is not numbers: {' '.join(fields)}") from None
        if not all(map(math.isfinite, row)):
            raise ToneError(f"{path} line {number} has a value that is not finite")
        values.append(row)

    if len(values) < 2:
        raise ToneError(f"{path} holds {len(values)} rows of data")
    table = np.array(values)
    columns = {name: table[:, index[name]] for name in COLUMNS}
    if np.any(np.diff(columns["time"]) < 0):
        raise ToneError(f"time runs backwards in {path}")
    return columns


def sample_times(settings):
    period = 1 / settings.sample_rate_hz
    offset = 0.5 * (settings.sample_end_us + settings.reset_us) * 1e-6
    start, stop = settings.start_ms * 1e-3, settings.stop_ms * 1e-3
    first = math.ceil((start - offset) / period - 1e-9)
    last = math.floor((stop - offset) / period - 1e-9)
    return offset + period * np.arange(first, last + 1)


def held_samples(columns, settings):
    time, hold = columns["time"], columns["hold"]
    times = sample_times(settings)
    if len(times) == 0 or times[0] < time[0] or times[-1] > time[-1]:
        raise ToneError(f"the data spans {time[0] * 1e3:.3f} ms to {time[-1] * 1e3:.3f} ms and "
                        f"does not cover the window {settings.start_ms} ms to {settings.stop_ms} ms")

    # the hold phase is only 100 ns long, so each sample needs data points inside it
    # (10 % slack for the time column's printed digits)
    reach = 0.55 * (settings.reset_us - settings.sample_end_us) * 1e-6
    after = np.searchsorted(time, times, side="left")
    before = np.maximum(after - 1, 0)
    after = np.minimum(after, len(time) - 1)
    exact = time[after] == times
    spread = np.where(exact, 0, np.maximum(times - time[before], time[after] - times))
    if np.any(spread > reach):
        worst = times[np.argmax(spread)]
        raise ToneError(f"no data point within the hold phase around {worst * 1e3:.5f} ms")

    return times, np.interp(times, time, hold)


def fit_tone(times, values, frequency, harmonics):
    if len(times) < 2 * harmonics + 3:
        raise ToneError(f"{len(times)} samples can't fit a mean, a drift and {harmonics} harmonics")

    centre = 0.5 * (times[0] + times[-1])
    basis = [np.ones_like(times), times - centre]
    for harmonic in range(1, harmonics + 1):
        phase = 2 * np.pi * harmonic * frequency * times
        basis += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(basis)

    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ToneError("the samples can't separate the harmonics (rank-deficient fit)")
    amplitudes = np.hypot(solution[2::2], solution[3::2])
    return solution[0], solution[1], amplitudes


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def measure(columns, settings):
    times, held = held_samples(columns, settings)

    harmonics = settings.harmonics
    if harmonics is None:
        harmonics = math.ceil(settings.sample_rate_hz / 2 / settings.frequency_hz) - 1
    if harmonics < 1 or harmonics * settings.frequency_hz >= settings.sample_rate_hz / 2:
        raise ToneError(f"{harmonics} harmonics of {settings.frequency_hz} Hz don't fit below the Nyquist frequency")

    _, _, amplitudes = fit_tone(times, held, settings.frequency_hz, harmonics)
    fundamental = amplitudes[0]
    if not fundamental > SMALLEST_FUNDAMENTAL_V:
        raise ToneError(f"the held samples carry no {settings.frequency_hz} Hz tone ({fundamental:.3g} V)")

    start, stop = settings.start_ms * 1e-3, settings.stop_ms * 1e-3
    centre = window_mean(columns["time"], columns["ota_out"] - columns["vref"], start, stop)

    return {
        "gain_db": 20 * math.log10(fundamental / (settings.amplitude_mv * 1e-3)),
        "thd_pct": 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental,
        "out_centre_mv": abs(centre) * 1e3,
    }


def signoff_amplitude_mv(parser):
    text = os.environ.get("SIGNOFF_AMPLITUDE")
    if text is None:
        return 1.0
    try:
        peak_to_peak = float(text)
    except ValueError:
        peak_to_peak = math.nan
    if not (math.isfinite(peak_to_peak) and peak_to_peak > 0):
        parser.error(f"SIGNOFF_AMPLITUDE is {text!r}, not a positive number of mVpp")
    return peak_to_peak / 2


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bioamp.tone",
                                     description="gain, THD and output centre of the sampled 40 Hz tone")
    parser.add_argument("--data", type=Path, help="wrdata table (default: $SIGNOFF_DIR/tran.txt)")
    parser.add_argument("--amplitude-mv", type=float,
                        help="differential input amplitude (default: half of $SIGNOFF_AMPLITUDE in mVpp, or 1)")
    parser.add_argument("--frequency-hz", type=float, default=40.0)
    parser.add_argument("--start-ms", type=float, default=25.0)
    parser.add_argument("--stop-ms", type=float, default=125.0)
    parser.add_argument("--sample-rate-hz", type=float, default=2000.0)
    parser.add_argument("--sample-end-us", type=float, default=250.0, help="end of the first sampling phase")
    parser.add_argument("--reset-us", type=float, default=250.1, help="first reset of the sampling capacitor")
    parser.add_argument("--harmonics", type=int, help="highest harmonic fitted (default: the last below Nyquist)")
    settings = parser.parse_args(argv)

    if settings.data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give --data or set SIGNOFF_DIR")
        settings.data = Path(folder) / "tran.txt"
    if settings.amplitude_mv is None:
        settings.amplitude_mv = signoff_amplitude_mv(parser)
    if not (settings.amplitude_mv > 0 and settings.frequency_hz > 0 and settings.sample_rate_hz > 0):
        parser.error("amplitude, frequency and sample rate must be positive")
    if not (settings.stop_ms > settings.start_ms and settings.reset_us > settings.sample_end_us):
        parser.error("the window and the hold phase must have positive length")
    return settings


def main(argv=None):
    settings = parse_arguments(argv)
    try:
        figures = measure(read_table(settings.data), settings)
    except ToneError as error:
        print(f"bioamp.tone: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"thd_pct = {figures['thd_pct']:.5f}")
    print(f"out_centre_mv = {figures['out_centre_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
