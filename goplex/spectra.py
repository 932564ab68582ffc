"""Long records from the channel model alone: held-peak spectra of GEM events and
the held peak over a fine charge sweep."""

import argparse
import glob
import os
import sys

import numpy as np

from . import corners, model

# GEM source, from "Front-end electronics for GEM detectors" (Ciciriello):
# primary pairs in Ar-CO2 70/30, section 1.2.1 (eq. 1.3), per cm
PRIMARY_PAIRS_PER_CM = 93
# drift gap of the triple-GEM geometry 3/1/2/1 mm, section 1.3.7, in cm
DRIFT_GAP_CM = 0.3
# triple-GEM gain taken for the channel's range, section 2.1
GEM_GAIN = 5000
# Polya parameter from b = 1/(1 + theta), about 0.5, section 1.2.4 (eq. 1.13)
POLYA_THETA = 1.0

SEED = 20260
EVENTS = 1_000_000
BIN_MV = 5.0


class SpectrumError(ValueError):
    pass


def gem_charges(count, generator, theta=POLYA_THETA, gain=GEM_GAIN,
                primaries=PRIMARY_PAIRS_PER_CM * DRIFT_GAP_CM):
    """Event charges in fC: a Poisson number of primary electrons, each with a
    Polya avalanche of mean gain, so the sum is Gamma with shape n (1 + theta)."""
    if count <= 0 or theta < 0 or gain <= 0 or primaries <= 0:
        raise SpectrumError("event count, theta, gain and primaries must be positive")
    electrons = generator.poisson(primaries, count)
    shape = np.maximum(electrons, 0) * (1 + theta)
    avalanche = np.zeros(count)
    some = shape > 0
    avalanche[some] = generator.gamma(shape[some], gain / (1 + theta))
    return avalanche * model.ELECTRON / 1e-15


def worst_corner(values):
    """Corner with the largest value of a figure (an ENC, a gain error's size), from
    a mapping of corner to value."""
    return corners.worst(values, "max")


def find_parameters(folder):
    """The model_parameters.json under a signoff output folder."""
    if os.path.isfile(folder):
        return folder
    found = sorted(glob.glob(os.path.join(folder, "**", "model_parameters.json"), recursive=True))
    if len(found) != 1:
        raise SpectrumError(f"{folder}: expected one model_parameters.json, found {len(found)}")
    return found[0]


def spectrum_record(channel, events=EVENTS, seed=SEED):
    generator = np.random.default_rng(seed)
    charges = gem_charges(events, generator)
    top = float(channel.held_peak_mv(np.percentile(charges, 99.9))) + 100
    edges = np.arange(0.0, top + BIN_MV, BIN_MV)
    counts, cut = channel.held_spectrum(charges, generator, edges)
    held = (edges[:-1] + edges[1:]) / 2
    mean_held = float(np.sum(counts * held) / max(counts.sum(), 1))
    return {
        "charges": charges,
        "edges": edges,
        "counts": counts,
        "cut": cut,
        "mean_charge_fc": float(charges.mean()),
        "mean_held_mv": mean_held,
        "mode_held_mv": float(held[int(np.argmax(counts))]),
        "over_range": int(np.sum(charges > 100)),
    }


def linearity_record(channel, start=1.0, stop=120.0, step=0.5):
    charges = np.arange(start, stop + step / 2, step)
    held = np.asarray(channel.held_peak_mv(charges), dtype=float)
    slope, offset = np.polyfit(charges, held, 1)
    residual = held - (slope * charges + offset)
    in_range = charges <= 100
    slope_100, offset_100 = np.polyfit(charges[in_range], held[in_range], 1)
    residual_100 = held[in_range] - (slope_100 * charges[in_range] + offset_100)
    return {
        "charges": charges,
        "held": held,
        "gain_mv_fc": float(slope),
        "inl_pct": float(np.max(np.abs(residual)) / (slope * stop + offset) * 100),
        "inl_100_pct": float(np.max(np.abs(residual_100)) / (slope_100 * 100 + offset_100) * 100),
    }


def plot(records, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("matplotlib is not installed, no plot written")
        return
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, record in records.items():
        centres = (record["edges"][:-1] + record["edges"][1:]) / 2
        axes.step(centres, record["counts"], where="mid", label=corner, linewidth=0.8)
    axes.set_xlabel("held peak (mV)")
    axes.set_ylabel(f"events per {BIN_MV:g} mV")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot written to {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records from the channel model")
    parser.add_argument("record", choices=("spectra", "linearity"))
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="a corner's model-bench output folder or its model_parameters.json")
    parser.add_argument("--plot", help="PNG of the spectra")
    arguments = parser.parse_args(argv)
    try:
        channels = {}
        for run in arguments.runs:
            corner, separator, folder = run.partition("=")
            if not separator or not corner or not folder:
                raise SpectrumError(f"{run!r} is not CORNER=FOLDER")
            path = find_parameters(folder)
            channels[corner] = model.Channel.from_file(path)
            print(f"{corner}: parameters from {path}")
    except (SpectrumError, model.ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2

    print("every figure below is from the model")
    if arguments.record == "spectra":
        print(f"{EVENTS} events, seed {SEED}, Polya theta {POLYA_THETA:g}, gain {GEM_GAIN}, "
              f"{PRIMARY_PAIRS_PER_CM * DRIFT_GAP_CM:g} primary electrons on average")
        records = {}
        for corner, channel in channels.items():
            record = spectrum_record(channel)
            records[corner] = record
            print(f"{corner}: enc_e = {channel.enc_electrons():.1f}, "
                  f"gain_error_pct = {channel.gain_error() * 100:.2f}, "
                  f"threshold_fc = {channel.threshold_fc():.3f}, "
                  f"mean_charge_fc = {record['mean_charge_fc']:.2f}, "
                  f"mean_held_mv = {record['mean_held_mv']:.1f}, "
                  f"mode_held_mv = {record['mode_held_mv']:.1f}, "
                  f"below_threshold = {record['cut']}, over_100_fc = {record['over_range']}")
        enc_values = {corner: channel.enc_electrons() for corner, channel in channels.items()}
        error_values = {corner: abs(channel.gain_error()) for corner, channel in channels.items()}
        corner, value = worst_corner(enc_values)
        print(f"worst enc_e: {value:.1f} at {corner}")
        corner, value = worst_corner(error_values)
        print(f"worst gain error: {value * 100:.2f} % at {corner}")
        if arguments.plot:
            plot(records, arguments.plot)
    else:
        for corner, channel in channels.items():
            record = linearity_record(channel)
            print(f"{corner}: gain_mv_fc = {record['gain_mv_fc']:.4f}, "
                  f"inl_1_120_pct = {record['inl_pct']:.4f}, "
                  f"inl_1_100_pct = {record['inl_100_pct']:.4f}, "
                  f"held_mv_1 = {record['held'][0]:.2f}, held_mv_120 = {record['held'][-1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
