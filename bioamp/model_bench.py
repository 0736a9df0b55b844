import json
import math
import re
import sys

import numpy as np

from bioamp import model
from bioamp.trim import TrimError, parse_reading
from bioamp.trim_bench import BenchError, Settings, check_log, condition_header, run_ngspice, simulate

SUPPLY_CODES = (0, 7, 15)
VREF = 0.8


def preamble(settings, title):
    return "\n".join([
        f"{title}, corner {settings.corner}",
        condition_header(settings.header, settings.vdd, settings.temp),
        f'.include "{settings.netlist}"',
        f'.include "{settings.root / "spice" / "bioamp.spice"}"',
        f'.include "{settings.root / "benches" / "fixture.inc"}"',
        ".option gmin=1e-15",
        "",
    ])


def bench_circuit(settings, name):
    # the circuit lines of a committed bench, without its title, includes and control block
    text = (settings.root / "benches" / f"{name}.sp").read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    return "\n".join(line for line in body.splitlines() if not re.match(r"(?i)^\s*\.include\b", line))


def ota_deck(settings):
    return preamble(settings, "model: ota open loop and input noise") + bench_circuit(settings, "ota_ol") + """
.control
set num_threads=1
op
let a_dc = -1
let a_1k = -1
ac dec 20 1m 100k
meas ac a_dc find vdb(ota_out) at=1m
meas ac a_1k find vdb(ota_out) at=1k
echo "ota_gain_db = $&a_dc"
echo "ota_gain_1k_db = $&a_1k"
noise v(ota_out) vinp dec 20 1 100k
setplot noise1
wrdata ota_noise.txt inoise_spectrum
alter rshort resistance = 1m
ac lin 1 10 10
let gm = mag(i(vshort))
echo "ota_gm = $&gm"
quit 0
.endc
.end
"""


def coupling_deck(settings):
    # the network at its operating point, each terminal held by a source; inn is driven and
    # the current into each other terminal names the branch it crossed. The ota's output is
    # held apart, so that its transconductance does not add to the feedback branch.
    return preamble(settings, "model: coupling network at the operating point") + f"""
vdd vdd 0 {{vdd}}
xbias vdd 0 ibias en trim3 trim2 trim1 trim0 tail vcn vcp ifvf en_b rst restore restore_b bias
xpins ibias en trim3 trim2 trim1 trim0 fast ovl pins code=7
xdetector vdd 0 ibias en en_b fast ota_out vref rst ovl restore restore_b detector
xota vdd 0 inp inn ota_held tail vcn vcp ota
xcoupling vdd 0 elp eln vref inp inn rst en_b ota_out cp cn coupling
xwells 0 cp cn coupling_wells
vref vref 0 {VREF}
velp elp 0 {VREF}
veln eln 0 {VREF}
vinp inp 0 {VREF}
vinn inn 0 dc {VREF} ac 1
vout ota_out 0 {VREF}
vheld ota_held 0 {VREF}

.control
set num_threads=1
op
ac lin 1 1 1
let w = 2*pi
let c_total = -imag(i(vinn))/w
let g_total = -real(i(vinn))
let c_in = imag(i(veln))/w
let c_f = imag(i(vout))/w
let g_branch = real(i(vout))
echo "c_total = $&c_total"
echo "g_total = $&g_total"
echo "c_in = $&c_in"
echo "c_f = $&c_f"
echo "g_branch = $&g_branch"
quit 0
.endc
.end
"""


def follower_deck(settings):
    return preamble(settings, "model: follower with the sampling capacitor") + f"""
vdd vdd 0 {{vdd}}
xbias vdd 0 ibias en trim3 trim2 trim1 trim0 tail vcn vcp ifvf en_b rst restore restore_b bias
xpins ibias en trim3 trim2 trim1 trim0 fast ovl pins code=7
xdetector vdd 0 ibias en en_b fast ota_out vref rst ovl restore restore_b detector
xfvf vdd 0 ota_out out ifvf ifvf fvf
vref vref 0 {VREF}
vin ota_out 0 dc {VREF} ac 1
vsample sample 0 {{vdd}}
vsample_b sample_b 0 0
vreset reset 0 0
xadc out hold vdd 0 sample sample_b reset adc

.control
set num_threads=1
op
let shift = v(out) - {VREF}
echo "follower_shift = $&shift"
ac dec 20 1 1g
let response = mag(v(out))
let g100 = -1
let bandwidth = -1
meas ac g100 find response at=100
let level = g100/sqrt(2)
meas ac bandwidth when response=level fall=1
echo "follower_gain = $&g100"
echo "follower_bandwidth = $&bandwidth"
quit 0
.endc
.end
"""


def noise_deck(settings):
    return preamble(settings, "model: macro input noise") + bench_circuit(settings, "noise") + """
.control
set num_threads=1
* 485 points a decade end the sweep at 499.999 Hz, as in the noise bench
noise v(out) vsp dec 485 1 500 1
setplot noise1
wrdata macro_noise.txt inoise_spectrum
setplot noise2
let vin_uvrms = inoise_total*1e6
echo "transistor_noise_uvrms = $&vin_uvrms"
* the output density past the sampler's 50th image, for the noise that 2 kS/s sampling folds in
noise v(out) vsp dec 100 1 110k
setplot noise3
wrdata wide_noise.txt onoise_spectrum inoise_spectrum
quit 0
.endc
.end
"""


def run_deck(settings, name, text):
    output, log = run_ngspice(settings.folder, name, text)
    try:
        check_log(output)
    except BenchError as error:
        raise BenchError(f"{error}, see {log}") from None
    return output


def values(output, names, source):
    result = {}
    for name in names:
        found = re.findall(rf"(?m)^[ \t]*{name}[ \t]*=[ \t]*(\S+)[ \t]*$", output)
        if len(found) != 1:
            raise BenchError(f"{source}: {len(found)} lines '{name} = ...'")
        try:
            number = float(found[0])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} = {found[0]!r} is not finite")
        result[name] = number
    return result


def spectrum(path):
    # wrdata writes frequency and value pairs, one line each
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the spectrum {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 4:
        raise BenchError(f"{path} holds no spectrum")
    return data[:, 0], data[:, 1] ** 2


def folded_uvrms(path, rate=model.SAMPLE_RATE, orders=50):
    # output noise in every band that 2 kS/s sampling folds into the band, referred to the
    # input by the gain at 100 Hz
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the spectrum {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 4:
        raise BenchError(f"{path} holds no output and input spectra")
    f, output, referred = data[:, 0], data[:, 1], data[:, 3]
    low, high = model.BAND
    if f[-1] < orders * rate + high:
        raise BenchError(f"{path} ends at {f[-1]:.4g} Hz, short of the {orders}th image")
    gain = np.interp(100.0, f, output / referred)
    folded = 0.0
    for order in range(1, orders + 1):
        for sign in (-1, 1):
            edges = sorted((order * rate + sign * low, order * rate + sign * high))
            grid = np.linspace(*edges, 400)
            density = np.interp(grid, f, output ** 2)
            folded += float(np.sum((density[1:] + density[:-1]) * np.diff(grid)) / 2)
    return 1e6 * math.sqrt(folded) / gain


def measure(settings):
    ota = values(run_deck(settings, "ota", ota_deck(settings)), ["ota_gain_db", "ota_gain_1k_db", "ota_gm"], "ota")
    network = values(run_deck(settings, "coupling", coupling_deck(settings)),
                     ["c_total", "g_total", "c_in", "c_f", "g_branch"], "coupling")
    follower = values(run_deck(settings, "follower", follower_deck(settings)),
                      ["follower_shift", "follower_gain", "follower_bandwidth"], "follower")
    macro = values(run_deck(settings, "noise", noise_deck(settings)), ["transistor_noise_uvrms"], "noise")

    supply = []
    for code in SUPPLY_CODES:
        try:
            supply.append(parse_reading(simulate(settings, code, settings.vdd, settings.temp)))
        except TrimError as error:
            raise BenchError(f"supply at code {code}: {error}") from None

    return ota, network, follower, macro, supply


def parameters(settings, ota, network, follower, supply):
    f, density = spectrum(settings.folder / "ota_noise.txt")
    floor, flicker = model.fit_noise(f, density)
    slope, offset = model.fit_supply(SUPPLY_CODES, supply)

    # the output capacitance that gives the measured gain at 1 kHz, where the closed loop
    # crosses over; above a few kHz the recycling mirrors' poles take the sinks' share of gm
    gm = ota["ota_gm"]
    cout = gm / (2 * math.pi * 1e3 * 10 ** (ota["ota_gain_1k_db"] / 20))
    return model.Parameters(
        cin=network["c_in"], cf=network["c_f"],
        cp=network["c_total"] - network["c_in"] - network["c_f"],
        g_pr=network["g_branch"], g_junction=network["g_total"] - network["g_branch"],
        ota_gain=10 ** (ota["ota_gain_db"] / 20), ota_gm=gm, ota_cout=cout,
        noise_floor=floor, noise_flicker=flicker,
        follower_gain=follower["follower_gain"], follower_shift=follower["follower_shift"],
        follower_bandwidth=follower["follower_bandwidth"],
        supply_slope=slope, supply_offset=offset, temp=settings.temp)


def main():
    try:
        settings = Settings.from_environment()
        ota, network, follower, macro, supply = measure(settings)
        p = parameters(settings, ota, network, follower, supply)
        figures = model.figures(p)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"bioamp.model_bench: {error}", file=sys.stderr)
        return 1

    (settings.folder / "model_parameters.json").write_text(json.dumps(p.to_dict(), indent=1) + "\n")
    transistor = macro["transistor_noise_uvrms"]
    try:
        transistor_aliased = folded_uvrms(settings.folder / "wide_noise.txt")
    except BenchError as error:
        print(f"bioamp.model_bench: {error}", file=sys.stderr)
        return 1
    adc = math.hypot(figures["noise_uvrms"], figures["aliased_uvrms"])
    for name, value in [
        ("cin_pf", p.cin * 1e12), ("cf_pf", p.cf * 1e12), ("cp_pf", p.cp * 1e12),
        ("g_pr_fs", p.g_pr * 1e15), ("g_junction_fs", p.g_junction * 1e15),
        ("ota_gain_db", ota["ota_gain_db"]), ("ota_gm_us", p.ota_gm * 1e6), ("ota_cout_pf", p.ota_cout * 1e12),
        ("noise_floor_nv", math.sqrt(p.noise_floor) * 1e9), ("noise_flicker_nv", math.sqrt(p.noise_flicker) * 1e9),
        ("follower_gain", p.follower_gain), ("follower_shift_v", p.follower_shift),
        ("follower_bandwidth_hz", p.follower_bandwidth),
        *[(f"supply_code{code:02d}_ua", current) for code, current in zip(SUPPLY_CODES, supply)],
        ("gain_db", figures["gain_db"]), ("f_low_hz", figures["f_low_hz"]), ("f_high_hz", figures["f_high_hz"]),
        ("noise_uvrms", figures["noise_uvrms"]), ("junction_uvrms", figures["junction_uvrms"]),
        ("aliased_uvrms", figures["aliased_uvrms"]), ("adc_noise_uvrms", adc), ("supply_ua", figures["supply_ua"]),
        ("transistor_noise_uvrms", transistor), ("transistor_aliased_uvrms", transistor_aliased),
        ("transistor_adc_noise_uvrms", math.hypot(transistor, transistor_aliased)),
        ("noise_error_pct", 100 * abs(figures["noise_uvrms"] - transistor) / transistor),
    ]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
