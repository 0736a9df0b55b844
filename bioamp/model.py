import json
import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BAND = (1.0, 500.0)
SAMPLE_RATE = 2000.0


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    cin: float            # F, electrode to each input
    cf: float             # F, feedback, and inp to vref on the other side
    cp: float             # F, everything else on each input, OTA gate included
    g_pr: float           # S, pseudo-resistor branch and its switch at each input
    g_junction: float     # S, switch junctions from each input to their well, noiseless in ngspice
    ota_gain: float       # OTA DC gain, V/V
    ota_gm: float         # S
    ota_cout: float       # F, on ota_out in the open-loop bench
    noise_floor: float    # V2/Hz at the OTA input
    noise_flicker: float  # V2, the OTA input density is noise_floor + noise_flicker / f
    follower_gain: float  # V/V
    follower_shift: float  # V
    follower_bandwidth: float  # Hz
    supply_slope: float   # uA per code
    supply_offset: float  # uA at code 0
    temp: float           # C

    @classmethod
    def from_dict(cls, values):
        missing = [field.name for field in fields(cls) if field.name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        numbers = {}
        for field in fields(cls):
            try:
                number = float(values[field.name])
            except (TypeError, ValueError):
                raise ModelError(f"{field.name} = {values[field.name]!r} is not a number") from None
            if math.isnan(number) or number == -math.inf:
                raise ModelError(f"{field.name} = {values[field.name]!r} is not finite")
            numbers[field.name] = number
        infinite = [name for name, number in numbers.items()
                    if math.isinf(number) and name not in ("ota_gain", "ota_gm", "follower_bandwidth")]
        if infinite:
            raise ModelError(f"{', '.join(infinite)} must be finite")
        positive = ("cin", "cf", "ota_gain", "ota_gm", "follower_gain", "follower_bandwidth")
        at_least_zero = ("cp", "g_pr", "g_junction", "ota_cout", "noise_floor", "noise_flicker")
        wrong = [name for name in positive if numbers[name] <= 0]
        wrong += [name for name in at_least_zero if numbers[name] < 0]
        if numbers["temp"] <= -273.15:
            wrong.append("temp")
        if wrong:
            raise ModelError(f"{', '.join(wrong)} out of range")
        return cls(**numbers)

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(open(path).read())
        except OSError as error:
            raise ModelError(f"can't read {path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path} holds no table of parameters")
        return cls.from_dict(values)

    def to_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def grid(low, high, points=4000):
    return np.logspace(math.log10(low), math.log10(high), points)


def _s(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def loop(p, f):
    # admittances of the input nodes and of the feedback branch, and 1/A(s)
    s = _s(f)
    total = p.cin + p.cf + p.cp
    node = s * total + p.g_pr + p.g_junction
    feedback = s * p.cf + p.g_pr
    inverse_gain = 1.0 / p.ota_gain + s * p.ota_cout / p.ota_gm
    return s, node, feedback, inverse_gain + feedback / node


def follower(p, f):
    return p.follower_gain / (1.0 + 1j * np.asarray(f, dtype=float) / p.follower_bandwidth)


def transfer(p, f):
    # elp driven, eln held, out taken after the follower
    s, node, feedback, denominator = loop(p, f)
    return (s * p.cin / node) / denominator * follower(p, f)


def gain_db(p, f=100.0):
    return float(20 * np.log10(abs(transfer(p, f))))


def ideal_gain_db(p):
    return 20 * math.log10(p.cin / p.cf)


def band_edges(p, reference=100.0):
    f = grid(1e-5, 1e7, 20000)
    magnitude = np.abs(transfer(p, f)) / abs(transfer(p, reference))
    inside = np.flatnonzero(magnitude >= 1 / math.sqrt(2))
    if inside.size == 0 or inside[0] == 0 or inside[-1] == f.size - 1:
        raise ModelError("the response has no band edge inside 10 uHz to 10 MHz")
    return _cross(f, magnitude, inside[0] - 1, inside[0]), _cross(f, magnitude, inside[-1], inside[-1] + 1)


def _cross(f, magnitude, below, above):
    level = 1 / math.sqrt(2)
    x0, x1 = math.log10(f[below]), math.log10(f[above])
    y0, y1 = magnitude[below], magnitude[above]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def ota_noise(p, f):
    return p.noise_floor + p.noise_flicker / np.asarray(f, dtype=float)


def input_noise(p, f):
    # each source carried to the output and referred back through the elp transfer
    s, node, feedback, denominator = loop(p, f)
    kt4 = 4 * BOLTZMANN * (p.temp + 273.15)
    amplifier = ota_noise(p, f) * np.abs(node / (s * p.cin)) ** 2
    resistors = 2 * kt4 * p.g_pr / np.abs(s * p.cin) ** 2
    return amplifier + resistors


def junction_noise(p, f):
    # estimate: a junction at zero bias carries 4kTG of current noise, which ngspice leaves out
    s = _s(f)
    return 2 * 4 * BOLTZMANN * (p.temp + 273.15) * p.g_junction / np.abs(s * p.cin) ** 2


def integrate(density, low=BAND[0], high=BAND[1], points=20000):
    # trapezoids in log f, exact for a flicker term
    f = grid(low, high, points)
    values = density(f) * f
    u = np.log(f)
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) * np.diff(u)) / 2))


def noise_uvrms(p):
    return 1e6 * integrate(lambda f: input_noise(p, f))


def junction_uvrms(p):
    return 1e6 * integrate(lambda f: junction_noise(p, f))


def aliased_uvrms(p, rate=SAMPLE_RATE, orders=50):
    # estimate: output noise above rate/2 that the sampler folds into the band, referred to the input
    reference = abs(transfer(p, 100.0)) ** 2
    folded = 0.0
    for order in range(1, orders + 1):
        for sign in (-1, 1):
            low, high = order * rate + sign * BAND[1], order * rate + sign * BAND[0]
            low, high = min(low, high), max(low, high)
            band = integrate(lambda f: input_noise(p, f) * np.abs(transfer(p, f)) ** 2 / reference, low, high, 2000)
            folded += band ** 2
    return 1e6 * math.sqrt(folded)


def supply_ua(p, code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ModelError(f"trim code {code} is outside 0 to 15")
    return p.supply_offset + p.supply_slope * code


def fit_supply(codes, currents):
    codes, currents = np.asarray(codes, dtype=float), np.asarray(currents, dtype=float)
    if codes.size < 2 or np.unique(codes).size < 2:
        raise ModelError("the supply fit needs currents at two or more codes")
    slope, offset = np.polyfit(codes, currents, 1)
    return float(slope), float(offset)


def fit_noise(f, density, low=BAND[0], high=BAND[1]):
    # density = floor + flicker / f. The floor is the level where the density is flat above the
    # band, which sets the noise that sampling folds in; the flicker term then gives the band's
    # own integral, weighted by the same trapezoids as the data so that the fit is exact for
    # that form.
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    usable = np.isfinite(f) & np.isfinite(density) & (density > 0) & (f > 0)
    f, density = f[usable], density[usable]
    order = np.argsort(f)
    f, density = f[order], density[order]

    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < 4:
        raise ModelError("the noise fit needs four or more points inside the band")
    above = f > high
    if np.count_nonzero(above) < 3:
        raise ModelError("the noise fit needs three or more points above the band")
    flat = above & (density <= 1.1 * density[above].min())
    if np.count_nonzero(flat) < 3:
        raise ModelError("the density above the band has no flat part of three or more points")

    band_f = f[inside]
    weights = np.zeros_like(band_f)
    steps = np.diff(band_f) / 2
    weights[:-1] += steps
    weights[1:] += steps
    system = np.array([[weights.sum(), np.sum(weights / band_f)],
                       [1.0, np.mean(1 / f[flat])]])
    target = np.array([np.sum(weights * density[inside]), np.mean(density[flat])])
    floor, flicker = np.linalg.solve(system, target)
    if floor < 0 or flicker < 0:
        raise ModelError(f"the noise fit gave a negative term (floor {floor:.3g}, flicker {flicker:.3g})")
    return float(floor), float(flicker)


def figures(p):
    f_low, f_high = band_edges(p)
    return {
        "gain_db": gain_db(p),
        "f_low_hz": f_low,
        "f_high_hz": f_high,
        "noise_uvrms": noise_uvrms(p),
        "junction_uvrms": junction_uvrms(p),
        "aliased_uvrms": aliased_uvrms(p),
        "supply_ua": supply_ua(p, 7),
    }
