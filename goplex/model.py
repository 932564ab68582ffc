"""Charge-gain and noise model of the channel, with parameters from a model-bench run."""

import argparse
import functools
import json
import math
import sys
from dataclasses import dataclass, fields

import numpy as np

ELECTRON = 1.602176634e-19
NOMINAL_GAIN_MV_FC = 10.0
LINEARITY_CHARGES_FC = (2, 5, 10, 20, 50, 80, 100)


class ModelError(ValueError):
    pass


def transfer(omega, differentiator, integrator, amplifier=0.0, feedback=0.0):
    """CR-RC^2 with two amplifier poles, s td / ((1 + s td)(1 + s ti)^2 (1 + s ta)^2),
    times s tf / (1 + s tf) for the CSA's own feedback when tf is given."""
    s = 1j * np.asarray(omega, dtype=float)
    shape = s * differentiator / ((1 + s * differentiator) * (1 + s * integrator) ** 2
                                  * (1 + s * amplifier) ** 2)
    if np.any(np.asarray(feedback) > 0):
        shape = shape * s * feedback / (1 + s * feedback)
    return shape


@functools.lru_cache(maxsize=64)
def shaper_peak(differentiator, integrator, amplifier=0.0, feedback=0.0):
    """Peak value and time of the response to a unit step, from the chain of
    first-order sections with exact updates for an input linear in each step."""
    shortest = min(t for t in (differentiator, integrator, amplifier) if t > 0)
    longest = max(differentiator, integrator, amplifier)
    step = shortest / 200
    count = int(12 * (differentiator + 2 * integrator + 2 * amplifier) / step) + 2
    signal = np.ones(count)
    signal = _high_pass(signal, differentiator, step)
    if feedback > 0:
        signal = _high_pass(signal, feedback, step)
    for tau in (integrator, integrator, amplifier, amplifier):
        if tau > 0:
            signal = _low_pass(signal, tau, step)
    index = int(np.argmax(signal))
    if index >= count - 1:
        raise ModelError(f"no peak within {count * step:.3g} s for time constants up to {longest:.3g} s")
    return float(signal[index]), float(index * step)


def _low_pass(signal, tau, step):
    decay = math.exp(-step / tau)
    weight_now = 1 - tau / step * (1 - decay)
    weight_before = tau / step * (1 - decay) - decay
    output = np.empty_like(signal)
    value = 0.0
    previous = signal[0]
    output[0] = value
    for n in range(1, signal.size):
        value = decay * value + weight_now * signal[n] + weight_before * previous
        previous = signal[n]
        output[n] = value
    return output


def _high_pass(signal, tau, step):
    return signal - _low_pass(signal, tau, step)


def shaping_integrals(differentiator, integrator, amplifier=0.0, feedback=0.0, points=20001):
    """Integrals over frequency of |h|^2, |h|^2 / f and |h|^2 / w^2, taken on a log grid."""
    times = [t for t in (differentiator, integrator, amplifier, feedback) if t > 0]
    frequency = np.geomspace(1e-6 / (2 * np.pi * max(times)), 1e5 / (2 * np.pi * min(times)), points)
    omega = 2 * np.pi * frequency
    power = np.abs(transfer(omega, differentiator, integrator, amplifier, feedback)) ** 2
    logarithm = np.log(frequency)
    series = np.trapezoid(power * frequency, logarithm)
    flicker = np.trapezoid(power, logarithm)
    parallel = np.trapezoid(power / omega ** 2 * frequency, logarithm)
    return series, flicker, parallel


def series_enc_closed_form(density, capacitance, tau):
    """ENC in coulombs of a white series density (V/sqrt(Hz)) on a capacitance,
    CR-RC^2 with equal time constants tau: e^4 e_n^2 C^2 / (128 tau)."""
    return math.sqrt(math.e ** 4 * density ** 2 * capacitance ** 2 / (128 * tau))


def series_enc(density, capacitance, *times):
    peak, _ = shaper_peak(*times)
    series, _, _ = shaping_integrals(*times)
    return density * capacitance * math.sqrt(series) / peak


def flicker_enc(coefficient, capacitance, *times):
    peak, _ = shaper_peak(*times)
    _, flicker, _ = shaping_integrals(*times)
    return capacitance * math.sqrt(coefficient * flicker) / peak


def parallel_enc(density, *times):
    peak, _ = shaper_peak(*times)
    _, _, parallel = shaping_integrals(*times)
    return density * math.sqrt(parallel) / peak


@dataclass(frozen=True)
class Channel:
    corner: str
    trim_code: int
    detector_pf: float
    dummy_pf: float
    amplifier_pf: float
    feedback_ff: float
    open_loop_gain: float
    vq_dip_mv_fc: float
    series_white_nv: float
    flicker_v2: float
    parallel_fa: float
    shaper_white_nv: float
    shaper_gain: float
    differentiator_ns: float
    integrator_ns: float
    amplifier_ns: float
    feedback_us: float
    pdet_slope: float
    pdet_curvature_per_mv: float
    pdet_offset_mv: float
    pdet_droop_mv_us: float
    threshold_mv: float

    @classmethod
    def from_dict(cls, data, source="parameters"):
        if not isinstance(data, dict):
            raise ModelError(f"{source}: expected an object of parameters")
        values = {}
        for field in fields(cls):
            if field.name not in data:
                raise ModelError(f"{source}: missing parameter {field.name!r}")
            value = data[field.name]
            if field.type is str:
                if not isinstance(value, str):
                    raise ModelError(f"{source}: {field.name} must be a string, got {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{source}: {field.name} must be a number, got {value!r}")
            elif not math.isfinite(value):
                raise ModelError(f"{source}: {field.name} is not finite")
            elif field.type is int and value != int(value):
                raise ModelError(f"{source}: {field.name} must be a whole number, got {value!r}")
            values[field.name] = int(value) if field.type is int else value
        for name in ("detector_pf", "dummy_pf", "amplifier_pf", "feedback_ff", "open_loop_gain",
                     "shaper_gain", "differentiator_ns", "integrator_ns", "pdet_slope"):
            if values[name] <= 0:
                raise ModelError(f"{source}: {name} must be positive, got {values[name]!r}")
        for name in ("amplifier_ns", "feedback_us", "series_white_nv", "flicker_v2", "parallel_fa", "shaper_white_nv"):
            if values[name] < 0:
                raise ModelError(f"{source}: {name} must not be negative, got {values[name]!r}")
        return cls(**values)

    @classmethod
    def from_file(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise ModelError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
        return cls.from_dict(data, path)

    # charge gain of the csa pair
    def csa_gain(self):
        """Differential output per coulomb: 1 / (Cf + (Cdet + Camp) / A), raised by
        the charge that the dip of vq puts into the main CSA beyond the replica."""
        feedback = self.feedback_ff * 1e-15
        total = (self.detector_pf + self.amplifier_pf) * 1e-12
        loop = 1 / (feedback + total / self.open_loop_gain)
        return loop * self.dummy_factor()

    def dummy_factor(self):
        vq_per_coulomb = self.vq_dip_mv_fc * 1e12
        return 1 + vq_per_coulomb * (self.detector_pf - self.dummy_pf) * 1e-12

    # shaper
    def times(self):
        return (self.differentiator_ns * 1e-9, self.integrator_ns * 1e-9,
                self.amplifier_ns * 1e-9, self.feedback_us * 1e-6)

    def peaking_time(self):
        return shaper_peak(*self.times())[1]

    def shaper_peak_mv(self, charge_fc):
        peak, _ = shaper_peak(*self.times())
        return self.csa_gain() * np.asarray(charge_fc) * 1e-15 * self.shaper_gain * peak * 1e3

    # peak detector
    def held_peak_mv(self, charge_fc):
        """Held difference less its baseline, read at the end of the hold."""
        peak = self.shaper_peak_mv(charge_fc)
        return self.pdet_offset_mv + self.pdet_slope * peak + self.pdet_curvature_per_mv * peak ** 2

    def held_gain_mv_fc(self):
        """Straight-line slope over the charges of the linearity bench."""
        charges = np.array(LINEARITY_CHARGES_FC)
        return float(np.polyfit(charges, self.held_peak_mv(charges), 1)[0])

    def gain_error(self):
        return self.held_gain_mv_fc() / NOMINAL_GAIN_MV_FC - 1

    def threshold_fc(self):
        return self.threshold_mv / float(self.shaper_peak_mv(1.0))

    # noise
    def enc_terms(self):
        """Contributions in electrons: both CSAs' white and 1/f series noise on their
        own input capacitance, the parallel noise and the shaper's input noise."""
        times = self.times()
        pair = math.hypot(self.detector_pf + self.amplifier_pf,
                          self.dummy_pf + self.amplifier_pf) * 1e-12
        shaper_capacitance = 1 / self.csa_gain()
        terms = {
            "series": series_enc(self.series_white_nv * 1e-9, pair, *times),
            "flicker": flicker_enc(self.flicker_v2, pair, *times),
            "parallel": parallel_enc(self.parallel_fa * 1e-15, *times),
            "shaper": series_enc(self.shaper_white_nv * 1e-9, shaper_capacitance, *times),
        }
        return {name: value / ELECTRON for name, value in terms.items()}

    def enc_electrons(self):
        return math.sqrt(sum(value ** 2 for value in self.enc_terms().values()))

    # spectra
    def held_spectrum(self, charges_fc, generator, edges_mv):
        """Histogram of held peaks for charges in fC: ENC as Gaussian smearing at the
        input, events under the threshold at the shaper output dropped."""
        charges = np.asarray(charges_fc, dtype=float)
        noise_fc = self.enc_electrons() * ELECTRON / 1e-15
        seen = charges + generator.normal(0.0, noise_fc, charges.size)
        kept = seen[self.shaper_peak_mv(seen) >= self.threshold_mv]
        counts, _ = np.histogram(self.held_peak_mv(kept), bins=edges_mv)
        return counts, charges.size - kept.size


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the channel model")
    parser.add_argument("parameters", help="model_parameters.json of a model-bench run")
    arguments = parser.parse_args(argv)
    try:
        channel = Channel.from_file(arguments.parameters)
        terms = channel.enc_terms()
        total = channel.enc_electrons()
    except ModelError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    print(f"model enc_e = {total:.1f}")
    for name, value in terms.items():
        print(f"model enc_{name}_e = {value:.1f}")
    print(f"model gain_mv_fc = {channel.held_gain_mv_fc():.4f}")
    print(f"model tpeak_ns = {channel.peaking_time() * 1e9:.2f}")
    print(f"model threshold_fc = {channel.threshold_fc():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
