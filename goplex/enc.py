"""Equivalent noise charge from an output noise spectrum and a per-electron peak."""

import argparse
import sys

import numpy as np

from . import raw

ELECTRON = 1.602176634e-19


def integrated_noise(frequency, density):
    """rms output noise from a density in V/sqrt(Hz), trapezoidal over frequency."""
    frequency = np.asarray(frequency, dtype=float).real
    density = np.abs(np.asarray(density))
    if frequency.size < 2 or frequency.size != density.size:
        raise ValueError("noise spectrum needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies must rise")
    if not np.all(np.isfinite(density)):
        raise ValueError("noise density holds a non-finite value")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def enc_electrons(noise_rms, peak_per_electron):
    if peak_per_electron <= 0 or not np.isfinite(peak_per_electron):
        raise ValueError(f"peak response per electron must be positive, got {peak_per_electron}")
    return noise_rms / peak_per_electron


def from_raw(path, vector="onoise_spectrum"):
    names, values = raw.read(path)
    frequency = raw.column(names, values, "frequency")
    density = raw.column(names, values, vector)
    return integrated_noise(frequency, density)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC from a .noise raw file")
    parser.add_argument("raw_file")
    parser.add_argument("--peak-mv-fc", type=float, required=True,
                        help="peak of the differential output per fC, in mV")
    arguments = parser.parse_args(argv)
    try:
        rms = from_raw(arguments.raw_file)
        per_electron = arguments.peak_mv_fc * 1e-3 * ELECTRON / 1e-15
        value = enc_electrons(rms, per_electron)
    except (raw.RawError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    print(f"noise_uv = {rms * 1e6:.4f}")
    print(f"enc_e = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
