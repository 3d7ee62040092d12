#!/usr/bin/env python3
"""Figures of one clkphase run read from its raw file: phase overlap, boost margin, rest state and pulses after a trip."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fujel_measure import MeasureError, boost_margins, first_crossing, full_edges, peak_between, post_parser, read_raw, run_deck, swap_overlaps  # noqa: E402

LOW_SHARE = 0.1
HIGH_SHARE = 0.9
SWAP_WINDOW_S = 10e-9
BOOST_WINDOW_S = 20e-9
LEAST_SWAPS = 20
LEAST_PULSES = 20
# a main phase in the wrong state when its boost rises reads as this margin, whatever the others are
WRONG_STATE_S = -1e-9
PHASES = ("p1", "p2", "b1", "b2")


def overlap(edges):
    found = [swap_overlaps(edges["p1"], edges["p2"], SWAP_WINDOW_S), swap_overlaps(edges["p2"], edges["p1"], SWAP_WINDOW_S)]
    times = np.concatenate([item[0] for item in found])
    values = np.concatenate([item[1] for item in found])
    if len(values) < LEAST_SWAPS:
        raise MeasureError(f"{len(values)} swaps of p1 and p2, fewer than {LEAST_SWAPS}")
    worst = int(np.argmin(values))
    return values[worst], f"{len(values)} swaps, the least overlap at {times[worst] * 1e9:.2f} ns"


def boost_margin(edges):
    found = [boost_margins(edges["b1"], edges["p1"], edges["p2"], BOOST_WINDOW_S), boost_margins(edges["b2"], edges["p2"], edges["p1"], BOOST_WINDOW_S)]
    rises = np.concatenate([item[0] for item in found])
    margins = np.concatenate([item[1] for item in found])
    wrong = np.concatenate([item[2] for item in found])
    if len(rises) < LEAST_PULSES:
        raise MeasureError(f"{len(rises)} full boost pulses, fewer than {LEAST_PULSES}")
    if wrong.any():
        return WRONG_STATE_S, f"{len(rises)} boost pulses, {int(wrong.sum())} rising with a main phase in the wrong state, the first at {rises[wrong][0] * 1e9:.2f} ns"
    worst = int(np.argmin(margins))
    if not np.isfinite(margins[worst]):
        raise MeasureError("no boost pulse has a main phase edge to be measured against")
    return margins[worst], f"{len(rises)} boost pulses, the least margin at the rise at {rises[worst] * 1e9:.2f} ns"


def rest_windows(params):
    numbers = sorted(int(match[1]) for name in params if (match := re.fullmatch(r"rest(\d+)_from", name)))
    if not numbers:
        raise MeasureError("the deck sets no .param rest1_from")
    windows = []
    for number in numbers:
        if f"rest{number}_to" not in params:
            raise MeasureError(f"the deck sets rest{number}_from without rest{number}_to")
        windows.append((params[f"rest{number}_from"], params[f"rest{number}_to"]))
    return windows


def rest_max(waves, windows):
    peaks = [(peak_between(waves.time, waves.voltage(node), low, high), node, low) for node in PHASES for low, high in windows]
    value, node, low = max(peaks)
    return value, f"{len(peaks)} rest windows, the highest on {node} in the one from {low * 1e9:.0f} ns"


def pulses_after_trip(waves, edges, middle):
    above = waves.voltage("above")
    trip = first_crossing(waves.time, above, middle)
    release = first_crossing(waves.time, above, middle, after=trip, rising=False) if trip is not None else None
    if release is None:
        raise MeasureError("above does not rise and fall")
    starts = edges["p1"].rise_middle
    count = int(np.count_nonzero((starts > trip) & (starts < release)))
    return count, f"above high from {trip * 1e9:.2f} to {release * 1e9:.2f} ns"


def main():
    parser = post_parser()
    parser.add_argument("--raw", default="clkphase.raw")
    arguments = parser.parse_args()
    folder = Path(arguments.dir)

    try:
        stop, params = run_deck(folder / arguments.deck, ("vdd",))
        vdd = params["vdd"]
        windows = rest_windows(params)
        waves = read_raw(folder / arguments.raw, stop)
        edges = {node: full_edges(waves.time, waves.voltage(node), LOW_SHARE * vdd, HIGH_SHARE * vdd) for node in PHASES}
    except (MeasureError, OSError) as error:
        print(f"error: {error}")
        return 1

    figures = [
        ("overlap_ns", 1e9, lambda: overlap(edges)),
        ("boost_margin_ns", 1e9, lambda: boost_margin(edges)),
        ("rest_max_v", 1, lambda: rest_max(waves, windows)),
        ("pulses_after_trip", None, lambda: pulses_after_trip(waves, edges, 0.5 * vdd)),
    ]
    failed = False
    for name, scale, measure in figures:
        try:
            value, where = measure()
        except MeasureError as error:
            print(f"error: {name}: {error}")
            failed = True
            continue
        print(f"{name} = {value}" if scale is None else f"{name} = {value * scale:.5g}")
        print(f"{name}: {where}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
