"""Datasheet plots from the runs that `make plots` leaves under build/plots."""

import argparse
import os
import re
import sys

import numpy as np

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
CHARGES = (2, 5, 10, 20, 35, 50, 65, 80, 100)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class PlotError(RuntimeError):
    pass


def run_folder(base, bench, corner):
    folder = os.path.join(base, corner, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no run of {bench} at {corner}; run make plots")
    return folder


def figures(folder):
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            text = open(path, errors="replace").read()
            return {key: float(value) for key, value in FIGURE.findall(text)}
    raise PlotError(f"{folder}: no run.log or command.log")


def figure(values, name, folder):
    if name not in values:
        raise PlotError(f"{folder}: no figure {name}")
    return values[name]


def columns(path, count):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 * count:
        raise PlotError(f"{path}: expected {count} wrdata columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110})
    return plt


def pulses(root, out):
    plt = pyplot()
    folder = run_folder(os.path.join(root, "pulses"), "pulses", "tt")
    values = figures(folder)
    figure_, axis = plt.subplots(figsize=(5, 3))
    for charge in CHARGES:
        time, (diff, _) = columns(os.path.join(folder, f"pulse_{charge}"), 2)
        axis.plot(time * 1e9, (diff - diff[0]) * 1e3, linewidth=0.8, label=f"{charge} fC")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_xlim(0, 250)
    axis.legend(ncol=3, fontsize=6)
    axis.grid(alpha=0.3)
    axis.set_title(f"shaper output at tt, trim code {int(figure(values, 'trim_code', folder))}")
    save(plt, figure_, out, "plot_pulses.png")

    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    charges = np.array(CHARGES, dtype=float)
    held = np.array([figure(values, f"held_mv_{charge}", folder) for charge in CHARGES])
    slope, offset = np.polyfit(charges, held, 1)
    residual = (held - (slope * charges + offset)) / (slope * charges[-1] + offset) * 100
    top.plot(charges, held, "o-", markersize=3)
    top.set_ylabel("held peak (mV)")
    top.set_title(f"held peak at tt, {slope:.2f} mV/fC")
    top.grid(alpha=0.3)
    bottom.plot(charges, residual, "o-", markersize=3)
    bottom.axhline(1.5, color="red", linewidth=0.8)
    bottom.axhline(-1.5, color="red", linewidth=0.8)
    bottom.set_xlabel("charge (fC)")
    bottom.set_ylabel("INL (%FS)")
    bottom.grid(alpha=0.3)
    save(plt, figure_, out, "plot_linearity.png")


def peaking(root, out):
    plt = pyplot()
    figure_, axis = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        folder = run_folder(os.path.join(root, "trim_codes"), "trim_codes", corner)
        values = figures(folder)
        times = [figure(values, f"tpeak_ns_code{code}", folder) for code in range(4)]
        axis.plot(range(4), times, "o-", markersize=3, label=corner)
    axis.axhspan(42.5, 57.5, color="green", alpha=0.1, label="42.5 to 57.5 ns")
    axis.set_xticks(range(4))
    finish(plt, figure_, axis, "trim code (2 trim1 + trim0)", "peaking time (ns)", out, "plot_peaking.png")


def supply(root, out):
    plt = pyplot()
    figure_, axis = plt.subplots(figsize=(5, 3))
    for bench, label in (("supply_pair", "channel, main against replica"),
                         ("supply_single", "main csa against a fixed reference")):
        folder = run_folder(os.path.join(root, bench), bench, "tt")
        time, (response,) = columns(os.path.join(folder, "supply_step.txt"), 1)
        axis.plot(time * 1e9 - 400, response, linewidth=0.8, label=label)
    axis.set_xlim(-20, 500)
    axis.set_title("vdda 1.71 V to 1.81 V in 1 ns, tt")
    finish(plt, figure_, axis, "time after the step (ns)", "output referred to input (fC)", out,
           "plot_supply_step.png")


def enc(models, out):
    plt = pyplot()
    transistors, model = [], []
    for corner in CORNERS:
        folder = run_folder(models, "model", corner)
        values = figures(folder)
        transistors.append(figure(values, "transistor_enc_e", folder))
        model.append(figure(values, "enc_e", folder))
    figure_, axis = plt.subplots(figsize=(5, 3))
    position = np.arange(len(CORNERS))
    axis.bar(position - 0.18, transistors, 0.36, label="transistors, .noise")
    axis.bar(position + 0.18, model, 0.36, label="model")
    axis.axhline(1500, color="red", linewidth=0.8, label="1500 e")
    axis.set_xticks(position, CORNERS)
    axis.set_ylabel("ENC (e rms)")
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3, axis="y")
    save(plt, figure_, out, "plot_enc.png")


def finish(plt, figure_, axis, xlabel, ylabel, out, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    save(plt, figure_, out, name)


def save(plt, figure_, out, name):
    figure_.tight_layout()
    path = os.path.join(out, name)
    figure_.savefig(path)
    plt.close(figure_)
    print(f"wrote {path}")


PLOTS = {"pulses": pulses, "peaking": peaking, "supply": supply, "enc": enc}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from make plots runs")
    # choices are checked here: with nargs="*" and no plot named, Python 3.11's argparse tests the empty list
    # itself against the choices and refuses it
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(sorted(PLOTS))}; all when none is named")
    parser.add_argument("--runs", default="build/plots")
    parser.add_argument("--model-runs", default="build/model")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(sorted(PLOTS))}")
    try:
        for name in arguments.plots or sorted(PLOTS):
            source = arguments.model_runs if name == "enc" else arguments.runs
            PLOTS[name](source, arguments.out)
    except PlotError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
