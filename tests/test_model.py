import json
import math
import os

import numpy as np
import pytest

from goplex import model, model_bench, spectra

HERE = os.path.dirname(__file__)
PARAMETERS = os.path.join(HERE, "cases", "model_parameters.json")


def load_case():
    with open(PARAMETERS) as handle:
        return json.load(handle)


def test_series_enc_matches_closed_form():
    tau = 25e-9
    density = 1.5e-9
    capacitance = 12e-12
    closed = model.series_enc_closed_form(density, capacitance, tau)
    numeric = model.series_enc(density, capacitance, tau, tau)
    assert numeric == pytest.approx(closed, rel=0.02)


def test_closed_form_by_hand():
    # e^4 (1 nV)^2 (10 pF)^2 / (128 x 25 ns), in electrons
    value = model.series_enc_closed_form(1e-9, 10e-12, 25e-9) / model.ELECTRON
    assert value == pytest.approx(257.8, rel=1e-3)


def test_doubling_capacitance_doubles_series_enc():
    single = model.series_enc(2e-9, 10e-12, 20e-9, 30e-9, 4e-9)
    double = model.series_enc(2e-9, 20e-12, 20e-9, 30e-9, 4e-9)
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_channel_series_term_doubles_with_every_capacitance():
    data = load_case()
    base = model.Channel.from_dict(data).enc_terms()["series"]
    for name in ("detector_pf", "dummy_pf", "amplifier_pf"):
        data[name] *= 2
    assert model.Channel.from_dict(data).enc_terms()["series"] == pytest.approx(2 * base, rel=1e-9)


def test_parallel_and_series_move_apart_with_peaking_time():
    short = (model.series_enc(1e-9, 10e-12, 20e-9, 20e-9),
             model.parallel_enc(1e-13, 20e-9, 20e-9))
    long = (model.series_enc(1e-9, 10e-12, 40e-9, 40e-9),
            model.parallel_enc(1e-13, 40e-9, 40e-9))
    assert long[0] == pytest.approx(short[0] / math.sqrt(2), rel=1e-3)
    assert long[1] == pytest.approx(short[1] * math.sqrt(2), rel=1e-3)


def test_equal_time_constants_peak_at_two_tau():
    value, time = model.shaper_peak(25e-9, 25e-9)
    assert value == pytest.approx(2 * math.exp(-2), rel=1e-5)
    assert time == pytest.approx(50e-9, rel=1e-3)


def test_held_peak_of_a_known_channel():
    data = load_case()
    data.update(detector_pf=10.0, dummy_pf=10.0, amplifier_pf=2.0, feedback_ff=250.0,
                open_loop_gain=1e12, vq_dip_mv_fc=0.05, shaper_gain=10.0,
                differentiator_ns=25.0, integrator_ns=25.0, amplifier_ns=0.0, feedback_us=0.0,
                pdet_slope=1.0, pdet_curvature_per_mv=0.0, pdet_offset_mv=-1.5)
    channel = model.Channel.from_dict(data)
    # 1/250 fF = 4 mV/fC, times 10, times 2/e^2, at 10 fC, less 1.5 mV
    expected = 4 * 10 * 2 * math.exp(-2) * 10 - 1.5
    assert float(channel.held_peak_mv(10.0)) == pytest.approx(expected, rel=1e-4)
    assert channel.peaking_time() == pytest.approx(50e-9, rel=1e-3)


def test_dummy_error_sign():
    data = load_case()
    data.update(detector_pf=10.0, dummy_pf=11.0, vq_dip_mv_fc=0.05)
    low = model.Channel.from_dict(data).dummy_factor()
    data.update(dummy_pf=9.0)
    high = model.Channel.from_dict(data).dummy_factor()
    # 0.05 mV/fC is 5e10 V/C, times 1 pF
    assert low == pytest.approx(0.95, rel=1e-9)
    assert high == pytest.approx(1.05, rel=1e-9)


@pytest.mark.parametrize("values, corner", [
    ({"tt": 1180.0, "ss_hot": 1790.0}, "ss_hot"),
    ({"ss_hot": 1790.0, "tt": 1180.0}, "ss_hot"),
    ({"ff_cold": 1470.0, "tt": 1480.0}, "tt"),
    ({"tt": 1480.0, "ff_cold": 1470.0}, "tt"),
])
def test_worst_corner_in_both_orders(values, corner):
    assert spectra.worst_corner(values) == (corner, values[corner])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="No such file"):
        model.Channel.from_file(tmp_path / "absent.json")


def test_truncated_parameter_file_fails(tmp_path):
    text = open(PARAMETERS).read()
    path = tmp_path / "cut.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(model.ModelError, match="not JSON"):
        model.Channel.from_file(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("series_white_nv"), "missing parameter 'series_white_nv'"),
    (lambda data: data.update(shaper_gain="ten"), "shaper_gain must be a number"),
    (lambda data: data.update(trim_code=1.5), "trim_code must be a whole number"),
    (lambda data: data.update(corner=3), "corner must be a string"),
    (lambda data: data.update(feedback_ff=-250.0), "feedback_ff must be positive"),
    (lambda data: data.update(parallel_fa=True), "parallel_fa must be a number"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    data = load_case()
    change(data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=message):
        model.Channel.from_file(path)


def test_parameter_list_instead_of_object_fails(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(model.ModelError, match="expected an object"):
        model.Channel.from_file(path)


def test_command_line_turns_a_bad_file_into_an_error(tmp_path, capsys):
    path = tmp_path / "bad.json"
    path.write_text("{}")
    assert model.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("Error: ")


def test_spectra_command_refuses_a_bad_file(tmp_path, capsys):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt"}')
    assert spectra.main(["spectra", f"tt={path}"]) == 2
    assert "Error: " in capsys.readouterr().err


def test_noise_fit_recovers_known_densities():
    frequency = np.geomspace(1e3, 1e9, 121)
    parallel, flicker, series = 4e-26, 3e-32, 5e-38
    density = np.sqrt(parallel + flicker * frequency + series * frequency ** 2)
    fitted = model_bench.fit_densities(frequency, density, (1e4, 3e7))
    assert fitted == pytest.approx([parallel, flicker, series], rel=1e-6)


def test_shaper_fit_recovers_known_pulse():
    frequency = np.geomspace(1e3, 1e9, 121)
    omega = 2 * np.pi * frequency
    known = 3e13 * model.transfer(omega, 20e-9, 24e-9, 4e-9, 1.5e-6)
    gain, differentiator, integrator, amplifier, _ = model_bench.fit_shaper(
        frequency, known, (1e5, 1e8), 1.5e-6)
    peak, time = model.shaper_peak(20e-9, 24e-9, 4e-9, 1.5e-6)
    fitted_peak, fitted_time = model.shaper_peak(differentiator, integrator, amplifier, 1.5e-6)
    assert gain * fitted_peak == pytest.approx(3e13 * peak, rel=0.005)
    assert fitted_time == pytest.approx(time, rel=0.01)


def test_gem_charges_follow_the_polya_sum():
    generator = np.random.default_rng(1)
    charges = spectra.gem_charges(200_000, generator, theta=1.0, gain=5000, primaries=27.9)
    mean = 27.9 * 5000 * model.ELECTRON / 1e-15
    assert charges.mean() == pytest.approx(mean, rel=0.01)
    # Poisson primaries and Polya avalanches: relative variance (1 + 1/(1 + theta)) / n
    relative = charges.var() / charges.mean() ** 2
    assert relative == pytest.approx(1.5 / 27.9, rel=0.03)
