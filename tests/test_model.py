import json
import math

import numpy as np
import pytest

from bioamp import model
from bioamp.model import ModelError, Parameters

BASE = dict(cin=20e-12, cf=0.2e-12, cp=0.6e-12, g_pr=1.3e-14, g_junction=2.4e-14, ota_gain=4.9e4,
            ota_gm=19.6e-6, ota_cout=8.8e-12, noise_floor=(82e-9) ** 2, noise_flicker=(870e-9) ** 2,
            follower_gain=0.994, follower_shift=-0.4, follower_bandwidth=5.7e5, supply_slope=0.047,
            supply_offset=2.05, temp=27.0)


def parameters(**changes):
    return Parameters(**{**BASE, **changes})


def test_ideal_network_gives_the_capacitor_ratio():
    ideal = parameters(cp=0.0, g_pr=0.0, g_junction=0.0, ota_gain=math.inf, ota_gm=math.inf,
                       follower_gain=1.0, follower_bandwidth=math.inf)
    for f in (1.0, 100.0, 1e5):
        assert abs(model.transfer(ideal, f)) == pytest.approx(100.0, rel=1e-12)
    assert model.gain_db(ideal) == pytest.approx(model.ideal_gain_db(ideal), abs=1e-9)


def test_finite_loop_gain_lowers_the_gain_by_one_over_a_beta():
    p = parameters(g_pr=0.0, g_junction=0.0, ota_gm=math.inf, follower_gain=1.0, follower_bandwidth=math.inf)
    beta = p.cf / (p.cin + p.cf + p.cp)
    expected = (p.cin / p.cf) / (1 + 1 / (p.ota_gain * beta))
    assert abs(model.transfer(p, 100.0)) == pytest.approx(expected, rel=1e-9)


def test_parasitic_capacitance_raises_the_amplifier_noise():
    p = parameters(g_pr=0.0, g_junction=0.0, noise_flicker=0.0)
    gain = (p.cin + p.cf + p.cp) / p.cin
    assert model.input_noise(p, 100.0) == pytest.approx(p.noise_floor * gain ** 2, rel=1e-6)


def test_white_density_integrates_to_density_times_root_band():
    density = 4e-16
    rms = model.integrate(lambda f: np.full_like(f, density), 1.0, 500.0)
    assert rms == pytest.approx(math.sqrt(density * 499.0), rel=1e-6)


def test_flicker_term_integrates_to_its_logarithm():
    coefficient = 1e-12
    rms = model.integrate(lambda f: coefficient / f, 1.0, 500.0)
    assert rms == pytest.approx(math.sqrt(coefficient * math.log(500.0)), rel=1e-9)


def test_band_edges_follow_the_pseudo_resistor_and_the_loop():
    p = parameters()
    f_low, f_high = model.band_edges(p)
    assert f_low == pytest.approx(p.g_pr / (2 * math.pi * p.cf), rel=0.1)
    beta = p.cf / (p.cin + p.cf + p.cp)
    assert f_high == pytest.approx(beta * p.ota_gm / (2 * math.pi * p.ota_cout), rel=0.1)
    doubled = parameters(g_pr=2 * p.g_pr)
    assert model.band_edges(doubled)[0] == pytest.approx(2 * f_low, rel=0.05)


def test_known_code_gives_known_current():
    p = parameters(supply_offset=2.0, supply_slope=0.05)
    assert model.supply_ua(p, 7) == pytest.approx(2.35)
    assert model.supply_ua(p, 0) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        model.supply_ua(p, 16)


def test_supply_fit_in_either_order():
    assert model.fit_supply([0, 7, 15], [2.0, 2.35, 2.75]) == pytest.approx((0.05, 2.0))
    assert model.fit_supply([15, 7, 0], [2.75, 2.35, 2.0]) == pytest.approx((0.05, 2.0))
    with pytest.raises(ModelError):
        model.fit_supply([7, 7], [2.3, 2.4])


def test_noise_fit_recovers_floor_and_flicker():
    f = np.logspace(0, 3, 61)
    floor, flicker = model.fit_noise(f, 6.8e-15 + 7.5e-13 / f)
    assert floor == pytest.approx(6.8e-15, rel=1e-6)
    assert flicker == pytest.approx(7.5e-13, rel=1e-6)


def test_noise_fit_takes_the_floor_where_the_density_is_flat():
    # a flicker slope steeper than 1/f, as the ota's mirrors give, must not lift the floor
    f = np.logspace(0, 5, 101)
    density = 4.2e-15 + 2.0e-12 / f ** 1.3
    floor, flicker = model.fit_noise(f, density)
    assert floor == pytest.approx(4.2e-15, rel=0.02)
    inside = (f >= 1) & (f <= 500)
    band = np.sum((density[inside][1:] + density[inside][:-1]) * np.diff(f[inside])) / 2
    fitted = floor + flicker / f[inside]
    assert np.sum((fitted[1:] + fitted[:-1]) * np.diff(f[inside])) / 2 == pytest.approx(band, rel=1e-9)


def test_noise_fit_needs_the_density_above_the_band():
    f = np.logspace(0, np.log10(500), 40)
    with pytest.raises(ModelError, match="above the band"):
        model.fit_noise(f, 6.8e-15 + 7.5e-13 / f)


def test_missing_parameter_fails():
    values = dict(BASE)
    del values["cf"]
    with pytest.raises(ModelError, match="cf"):
        Parameters.from_dict(values)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "2 pF", None])
def test_non_finite_or_garbled_parameter_fails(bad):
    with pytest.raises(ModelError, match="cin"):
        Parameters.from_dict({**BASE, "cin": bad})


def test_parameter_file_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters().to_dict()))
    assert Parameters.load(path) == parameters()
    path.write_text("{cin: 2")
    with pytest.raises(ModelError):
        Parameters.load(path)
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("name, bad", [("cin", -20e-12), ("g_pr", -1e-15), ("noise_floor", -1e-15),
                                       ("ota_gm", 0.0), ("temp", -300.0)])
def test_impossible_parameter_fails(name, bad):
    with pytest.raises(ModelError, match=name):
        Parameters.from_dict({**BASE, name: bad})


def test_parameter_file_without_a_table_fails(tmp_path):
    path = tmp_path / "parameters.json"
    for text in ("2.0", "null", "[1, 2]"):
        path.write_text(text)
        with pytest.raises(ModelError):
            Parameters.load(path)
