"""Datasheet curves from signoff run folders: wake-up, open-loop line, ripple and supply current.

Every PNG states the run folder it was drawn from, so the figure can be traced to its run.
"""

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fujel_measure import deck_params, deck_stop_time, read_raw  # noqa: E402

FIGURE = dict(figsize=(6.4, 3.6), dpi=100)


def cycle_waves(folder):
    deck = (Path(folder) / "run.sp").read_text()
    return read_raw(Path(folder) / "cycle.raw", deck_stop_time(deck)), deck_params(deck)


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(), re.M)
    if not match:
        raise SystemExit(f"{log}: no {name}")
    return float(match[1])


def swept(items, name):
    """X=run.log pairs as the X values and the figure each log printed."""
    pairs = [item.split("=", 1) for item in items]
    return [float(x) for x, _ in pairs], [printed(log, name) for _, log in pairs]


def column(waves, name):
    return waves.data[:, waves.columns[name]]


def finish(figure, axes, args, path, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(args.title)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"drawn by tools/datasheet_plots.py from {args.source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def wake(args):
    waves, params = cycle_waves(args.run)
    time = waves.time
    start = params["t_en"]
    keep = (time >= start - 0.2e-6) & (time <= start + args.span * 1e-6)
    figure, axes = plt.subplots(**FIGURE)
    axes.plot((time[keep] - start) * 1e6, column(waves, "v(vout)")[keep], label="transistors, pump core extracted")
    if args.model:
        rows = list(csv.reader(open(args.model)))
        model_time = [float(row[0]) * 1e6 for row in rows[1:]]
        model_vout = [float(row[1]) for row in rows[1:]]
        axes.plot(model_time, model_vout, "--", label="real-number model")
    axes.axhline(4.8, color="0.5", lw=0.8)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, axes, args, args.png, "time after EN rises (us)", "VOUT (V)")


def ripple(args):
    waves, params = cycle_waves(args.run)
    time = waves.time
    end = params["t_off"]
    keep = (time >= end - args.span * 1e-6) & (time <= end)
    figure, axes = plt.subplots(**FIGURE)
    axes.plot((time[keep] - end) * 1e6, column(waves, "v(vout)")[keep])
    finish(figure, axes, args, args.png, "time before EN falls (us)", "VOUT (V)")


def supply(args):
    loads, currents = swept(args.runs, "idd_reg_ua")
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(loads, currents, "o-")
    finish(figure, axes, args, args.png, "load current (uA)", "supply current in regulation (uA)")


def openloop(args):
    volts, currents = swept(args.runs, "iout_ua")
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(currents, volts, "o", label="transistors, pump core extracted")
    if args.model_log:
        open_volts = printed(args.model_log, "pump_open_v")
        resistance_kohm = printed(args.model_log, "pump_rout_kohm")
        divider_mohm = printed(args.model_log, "div_mohm")
        volts_line = [min(volts) - 0.5, max(volts) + 0.5]
        net = [((open_volts - v) / resistance_kohm * 1e3 - v / divider_mohm) for v in volts_line]
        axes.plot(net, volts_line, "--", label="model: open-loop line less the divider")
    axes.legend(fontsize=8)
    finish(figure, axes, args, args.png, "output current (uA)", "VOUT (V)")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    for name in ("wake", "ripple"):
        command = commands.add_parser(name)
        command.add_argument("run", help="cycle run folder with run.sp and cycle.raw")
        command.add_argument("--span", type=float, default=4.0, help="us shown")
        command.add_argument("--model", help="csv of time (s) and VOUT (V) from the model")
        command.add_argument("--title", default="")
        command.add_argument("--source", required=True)
        command.add_argument("png")

    command = commands.add_parser("supply")
    command.add_argument("runs", nargs="+", help="LOAD_UA=run.log")
    command.add_argument("--title", default="")
    command.add_argument("--source", required=True)
    command.add_argument("--png", required=True)

    command = commands.add_parser("openloop")
    command.add_argument("runs", nargs="+", help="VOUT=run.log")
    command.add_argument("--model-log", help="the model bench's log, whose pump line and divider are drawn")
    command.add_argument("--title", default="")
    command.add_argument("--source", required=True)
    command.add_argument("--png", required=True)

    args = parser.parse_args()
    {"wake": wake, "ripple": ripple, "supply": supply, "openloop": openloop}[args.command](args)


if __name__ == "__main__":
    main()
