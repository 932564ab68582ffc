"""Model bench: fits the channel model to block runs at one corner and compares
its ENC with the transistors' own .noise."""

import argparse
import json
import os
import re
import sys

import numpy as np

from . import chain, enc, model, raw

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*Error\b.*$", re.MULTILINE)
DETECTOR_PF = 10.0
NOISE_BAND = (1e4, 3e7)
SHAPER_BAND = (1e5, 1e8)
GAIN_FREQUENCY = 1e6


class BenchError(RuntimeError):
    pass


def figures(output):
    """Every 'name = number' line of an ngspice log, the last one of each name kept."""
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            found[name] = float(text)
        except ValueError:
            continue
    return found


def need(found, *names):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise BenchError(f"the block run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def columns(path, *names):
    names_found, values = raw.read(path)
    return [raw.column(names_found, values, name) for name in names]


def at_frequency(frequency, vector, target):
    index = int(np.argmin(np.abs(frequency.real - target)))
    return vector[index]


def fit_densities(frequency, current_density, band):
    """Least squares of i^2 = a + b f + c f^2 over a band, weighted to equal
    relative errors."""
    frequency = frequency.real
    power = np.abs(current_density) ** 2
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 6:
        raise BenchError("too few noise points in the fitting band")
    f = frequency[inside]
    p = power[inside]
    design = np.stack([np.ones_like(f), f, f * f], axis=1) / p[:, None]
    coefficients, *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    return coefficients


def fit_shaper(frequency, transfer, band, feedback):
    """Gain and time constants of K h(s), h = s td / ((1 + s td)(1 + s ti)^2 (1 + s ta)^2),
    fitted to a transfer by grid searches with K solved in closed form."""
    frequency = frequency.real
    inside = (frequency >= band[0]) & (frequency <= band[1])
    omega = 2 * np.pi * frequency[inside]
    measured = transfer[inside]
    # equal weights, so the band around the peak, which sets both the pulse and the noise, leads
    weight = np.full(measured.size, 1 / np.max(np.abs(measured)) ** 2)

    def search(differentiators, integrators, amplifiers):
        shape = model.transfer(omega, differentiators[:, None, None, None],
                               integrators[None, :, None, None], amplifiers[None, None, :, None],
                               feedback)
        gain = (np.sum(weight * np.real(np.conj(shape) * measured), axis=-1)
                / np.sum(weight * np.abs(shape) ** 2, axis=-1))
        error = np.sum(weight * np.abs(measured - gain[..., None] * shape) ** 2, axis=-1)
        i, j, k = np.unravel_index(np.argmin(error), error.shape)
        return (differentiators[i], integrators[j], amplifiers[k], gain[i, j, k],
                error[i, j, k] / inside.sum())

    td, ti, ta, _, _ = search(np.geomspace(5e-9, 100e-9, 40), np.geomspace(5e-9, 100e-9, 40),
                              np.geomspace(0.2e-9, 20e-9, 40))
    for width in (0.1, 0.02, 0.004):
        td, ti, ta, gain, residual = search(np.linspace((1 - width) * td, (1 + width) * td, 25),
                                            np.linspace((1 - width) * ti, (1 + width) * ti, 25),
                                            np.linspace((1 - width) * ta, (1 + width) * ta, 25))
    # both pole pairs enter alike, so the slower pair is named the integrator
    return gain, td, max(ti, ta), min(ti, ta), residual


def fit(folder, found, corner):
    trim_code, = need(found, "trim_code")
    peaks = need(found, "peak_mv_10", "peak_mv_50", "peak_mv_100")
    helds = need(found, "held_late_mv_10", "held_late_mv_50", "held_late_mv_100")
    held_early_10, held_late_10, vq_dip_100, input_device_pf = need(
        found, "held_early_mv_10", "held_late_mv_10", "vq_dip_mv_100", "input_device_pf")
    # the trimmed dummy as the code rule reckons it at this corner
    dummy_pf, = need(found, "dummy_expected_pf")

    frequency, sig, ref, outp, outn, det_in, vq = columns(
        os.path.join(folder, "model_ac.raw"), "frequency", "v(xchannel.sig)", "v(xchannel.ref)",
        "v(xchannel.outp)", "v(xchannel.outn)", "v(det_in)", "v(xchannel.vq)")
    omega = 2 * np.pi * GAIN_FREQUENCY
    csa = sig - ref
    shaper_transfer = (outp - outn) / csa
    transimpedance = abs(at_frequency(frequency, csa, GAIN_FREQUENCY))
    # the input device sees its gate against vq, which moves with the signal
    open_loop_ac = -at_frequency(frequency, sig / (det_in - vq), GAIN_FREQUENCY)
    open_loop = abs(sig[0] / (det_in[0] - vq[0]))
    feedback_time = abs(csa[0]) / (transimpedance * omega)
    amplifier_pf = input_device_pf + 1e12 / (transimpedance * omega)

    noise_frequency, csa_output, csa_input = columns(
        os.path.join(folder, "model_csa_noise.raw"), "frequency", "onoise_spectrum",
        "inoise_spectrum")
    chain_frequency, chain_output = columns(
        os.path.join(folder, "model_chain_noise.raw"), "frequency", "onoise_spectrum")
    if not (np.allclose(noise_frequency.real, frequency.real)
            and np.allclose(chain_frequency.real, frequency.real)):
        raise BenchError("the ac and noise runs do not share one frequency grid")

    parallel, flicker, series = fit_densities(noise_frequency, csa_input, NOISE_BAND)
    if series <= 0 or flicker < 0:
        raise BenchError(f"the noise fit gives a series coefficient {series:.3g} "
                         f"and a 1/f coefficient {flicker:.3g}")
    capacitance_sum = ((DETECTOR_PF + amplifier_pf) ** 2 + (dummy_pf + amplifier_pf) ** 2) * 1e-24
    per_csa = (2 * np.pi) ** 2 * capacitance_sum

    # whole chain from the strip, so the csa's own bandwidth lands in the amplifier poles
    chain_gain, differentiator, integrator, amplifier, residual = fit_shaper(
        frequency, (outp - outn) * 2j * np.pi * frequency.real, SHAPER_BAND, feedback_time)

    # shaper noise at its input, what the chain adds to the csa pair
    shaper_input = (np.abs(chain_output) ** 2 / np.abs(shaper_transfer) ** 2
                    - np.abs(csa_output) ** 2)
    inside = (frequency.real >= SHAPER_BAND[0]) & (frequency.real <= SHAPER_BAND[1])
    shaper_white = float(np.sqrt(max(np.median(shaper_input[inside]), 0.0)))

    # csa charge gain, less what vq returns through the dummy's error
    vq_per_charge = vq_dip_100 * 1e-3 / 100e-15
    dummy_factor = 1 + vq_per_charge * (DETECTOR_PF - dummy_pf) * 1e-12
    total = (DETECTOR_PF + amplifier_pf) * 1e-12
    effective = dummy_factor / (1j * omega * at_frequency(frequency, csa, GAIN_FREQUENCY))
    feedback = abs(effective - total / open_loop_ac)
    csa_gain = dummy_factor / (feedback + total / open_loop)
    shaper_gain = chain_gain / csa_gain

    curvature, slope, offset = np.polyfit(peaks, helds, 2)
    droop = (held_late_10 - held_early_10) / 0.18

    return {
        "generated_by": "python3 -m goplex.model_bench (signoff bench model)",
        "corner": corner,
        "trim_code": int(trim_code),
        "detector_pf": DETECTOR_PF,
        "dummy_pf": dummy_pf,
        "amplifier_pf": amplifier_pf,
        "feedback_ff": float(feedback * 1e15),
        "open_loop_gain": float(open_loop),
        "vq_dip_mv_fc": vq_per_charge * 1e-12,
        "series_white_nv": float(np.sqrt(series / per_csa)) * 1e9,
        "flicker_v2": float(flicker / per_csa),
        "parallel_fa": float(np.sqrt(max(parallel, 0.0))) * 1e15,
        "shaper_white_nv": shaper_white * 1e9,
        "shaper_gain": float(shaper_gain),
        "differentiator_ns": differentiator * 1e9,
        "integrator_ns": integrator * 1e9,
        "amplifier_ns": amplifier * 1e9,
        "feedback_us": feedback_time * 1e6,
        "shaper_fit_residual": float(residual),
        "pdet_slope": float(slope),
        "pdet_curvature_per_mv": float(curvature),
        "pdet_offset_mv": float(offset),
        "pdet_droop_mv_us": droop,
        "threshold_mv": 20.0,
    }


def transistor_enc(folder, found):
    peak_mv_10, = need(found, "peak_mv_10")
    rms = enc.from_raw(os.path.join(folder, "model_chain_noise.raw"))
    per_electron = peak_mv_10 / 10 * 1e-3 * enc.ELECTRON / 1e-15
    return enc.enc_electrons(rms, per_electron)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default="benches/model_blocks.sp")
    parser.add_argument("--configuration", default="signoff/channel.toml")
    arguments = parser.parse_args(argv)
    root = os.getcwd()
    try:
        setting = chain.environment()
        folder = setting["SIGNOFF_DIR"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        init = chain.init_lines(arguments.configuration)
        body = open(arguments.deck).read()
        output = chain.simulate(chain.compose(body, setting, init, root), "model_blocks", folder)
        errors = ERROR_LINE.findall(output)
        if errors:
            raise BenchError(f"the block run refused its operating window: {errors[0].strip()}")
        found = figures(output)

        parameters = fit(folder, found, corner)
        path = os.path.join(folder, "model_parameters.json")
        with open(path, "w") as handle:
            json.dump(parameters, handle, indent=2)
            handle.write("\n")

        channel = model.Channel.from_file(path)
        transistors = transistor_enc(folder, found)
        model_enc = channel.enc_electrons()
        agreement = abs(model_enc - transistors) / transistors * 100
    except (BenchError, chain.ChainError, model.ModelError, raw.RawError, ValueError,
            OSError) as error:
        print(f"Error: {error}")
        return 2

    print("model figures (from model_parameters.json): enc_e, gain_mv_fc, tpeak_ns")
    print("transistor figures (from the block run): transistor_*")
    for name, value in parameters.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"parameter_{name} = {value:.6g}")
    print(f"enc_e = {model_enc:.1f}")
    for name, value in channel.enc_terms().items():
        print(f"enc_{name}_e = {value:.1f}")
    print(f"gain_mv_fc = {channel.held_gain_mv_fc():.4f}")
    print(f"tpeak_ns = {channel.peaking_time() * 1e9:.2f}")
    print(f"transistor_enc_e = {transistors:.1f}")
    print(f"transistor_peak_mv_fc = {found['peak_mv_10'] / 10:.4f}")
    print(f"transistor_held_mv_fc = {found['held_late_mv_10'] / 10:.4f}")
    print(f"transistor_tpeak_ns = {found['tpeak_ns_10']:.2f}")
    print(f"enc_agree_pct = {agreement:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
