"""Writes the datasheet plots from the run folders of a whole `signoff run`.

    python3 -m docgen.plots [build/signoff/durmast_tia] --run-name TEXT [--out doc]

Each figure carries a footer naming this script, the run it was drawn from and
whether its curves come from the extracted core or the model.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from docgen import config, datasheet
from meas import eye as eye_measure
from meas import wake, wrdata
from meas.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent

CONFIG = "signoff/durmast_tia.toml"


def figure(width=6.4, height=3.6):
    return plt.subplots(figsize=(width, height), dpi=100)


def finish(figure_, footer, out):
    figure_.text(0.01, 0.01, f"docgen/plots.py, {footer}", fontsize=6, color="grey")
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    figure_.savefig(out)
    plt.close(figure_)


def response(paths, footer, out):
    figure_, axes = figure()
    for corner, path in paths.items():
        columns = wrdata.read(path, ["frequency", "zt"])
        axes.semilogx(columns["frequency"] / 1e9, columns["zt"], label=corner)
    axes.axhline(60, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0.01, 20)
    axes.set_ylim(40, 70)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    finish(figure_, footer, out)


def noise_density(paths, footer, out):
    figure_, axes = figure()
    for corner, path in paths.items():
        columns = wrdata.read(path, ["frequency", "in_density"])
        axes.semilogx(columns["frequency"] / 1e9, columns["in_density"] * 1e12, label=corner)
    axes.set_xlim(0.01, 4)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    finish(figure_, footer, out)


def supply_ripple(paths, footer, out):
    figure_, axes = figure()
    for corner, path in paths.items():
        columns = wrdata.read(path, ["frequency", "referred_ua"])
        axes.loglog(columns["frequency"] / 1e6, columns["referred_ua"], label=corner)
    axes.axhline(0.5, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(1, 1000)
    axes.set_xlabel("ripple frequency (MHz)")
    axes.set_ylabel("referred to the input (uA peak)")
    axes.set_title("10 mV on vdd", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    finish(figure_, footer, out)


def wake_up(paths, footer, out, settled_ns=None):
    columns = wrdata.read(paths["tt"], ["time", "v(outp)", "v(outn)", "v(en)"])
    time = columns["time"]
    edge = wake.rising_edge(time, columns["v(en)"])
    shown = time < edge + 150e-9
    figure_, axes = figure()
    axes.plot(time[shown] * 1e9, columns["v(outp)"][shown], label="outp", linewidth=0.8)
    axes.plot(time[shown] * 1e9, columns["v(outn)"][shown], label="outn", linewidth=0.8)
    axes.plot(time[shown] * 1e9, columns["v(en)"][shown], label="en", color="grey", linewidth=0.8)
    if settled_ns is not None:
        axes.axvline((edge * 1e9) + settled_ns, color="black", linewidth=0.8, linestyle="--",
                     label=f"settled, {settled_ns:.0f} ns")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("en rising at tt, 10 uA with a 2 uA tone at 100 MHz", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    finish(figure_, footer, out)


def eye(paths, footer, out, period=200e-12):
    record = Path(paths["tt"])
    columns = wrdata.read(record, ["time", "v(outp)", "v(outn)"])
    timing = eye_measure.read_timing(record.with_suffix(".timing"))
    indices = eye_measure.judged(timing["first_bit"], timing["enable"], timing["light"], period,
                                 timing["judged_bits"])
    time = columns["time"]
    signal = (columns["v(outp)"] - columns["v(outn)"]) * 1e3
    pattern = prbs7(int(indices[-1]) + 8)
    figure_, axes = figure(4.8, 3.6)
    grid = np.linspace(0, 2 * period, 200)
    for index in indices[:-3]:
        begin = timing["first_bit"] + index * period
        axes.plot(grid * 1e12, np.interp(begin + grid, time, signal), color="tab:blue",
                  linewidth=0.4, alpha=0.5 if pattern[index] else 0.3)
    axes.axhline(0.0, color="tab:red", linewidth=0.8, label="decision at 0 V")
    axes.set_xlabel("time in two bit periods (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("PRBS7, 20 uA peak to peak, 5 Gb/s, tt\nlight at en + 1 ns, bits from 100 ns after it",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    finish(figure_, footer, out)


def model_response(paths, footer, out):
    figure_, axes = figure()
    for corner, path in paths.items():
        columns = wrdata.read(path, ["frequency", "zt_model", "zt_transistor"])
        line, = axes.semilogx(columns["frequency"] / 1e9, columns["zt_transistor"], label=f"{corner}, transistors")
        axes.semilogx(columns["frequency"] / 1e9, columns["zt_model"], color=line.get_color(), linestyle="--",
                      label=f"{corner}, model")
    axes.set_xlim(0.01, 20)
    axes.set_ylim(40, 70)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    finish(figure_, footer, out)


DRAW = {"ac_response.png": response, "noise_density.png": noise_density, "supply_ripple.png": supply_ripple,
        "wake_tt.png": wake_up, "eye_tt.png": eye, "model_ac.png": model_response}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/durmast_tia"))
    parser.add_argument("--run-name", help="what made the run and its commit, such as 'CI run at commit 3aeff0f'")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    try:
        corners = [corner["name"] for corner in config.load(args.config)["corner"]]
        run = datasheet.footer_label(args.run, args.run_name)
        for picture, bench, name, which, _ in datasheet.PLOTS:
            paths, reason = datasheet.curves(spec, bench, name, datasheet.plot_corners(spec, bench, which, corners))
            if paths is None:
                print(f"plots: {reason}, {picture} not drawn", file=sys.stderr)
                continue
            footer = f"{run}, {datasheet.bench_source(spec, bench)}"
            out = Path(args.out) / picture
            if bench == "wake":
                settled = datasheet.printed(spec / bench / "tt" / "post.log", ["t_ns"])["t_ns"]
                wake_up(paths, footer, out, settled)
            else:
                DRAW[picture](paths, footer, out)
    except (wrdata.MeasureError, config.ConfigError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
