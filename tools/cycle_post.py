#!/usr/bin/env python3
"""Figures of one cycle run read from its raw file and listing: stress, well junctions, wake-up, regulation mean and ripple.

fujel's output is VOUT (the defaults); fujel_neg's is VNEG, which regulates below ground, so its wake-up
crossing falls and a trip is counted as it falls."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fujel_measure import MeasureError, first_crossing, found, full_edges, furthest_mean, mean_between, peak_to_peak, post_parser, print_stress, read_listing, read_raw, run_deck, stress, window_means  # noqa: E402

WINDOW_S = 1e-6
STEP_S = 0.05e-6


def trip_times(time, output, level, falling, rearm):
    """Each time the output passes the trip level in the pumping direction, after it was last beyond it by rearm the other way."""
    sign = -1.0 if falling else 1.0
    beyond = sign * (output - level)
    times, armed = [], beyond[0] < -rearm
    for index in range(1, len(time)):
        if armed and beyond[index - 1] < 0 <= beyond[index]:
            fraction = -beyond[index - 1] / (beyond[index] - beyond[index - 1])
            times.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
        elif beyond[index] < -rearm:
            armed = True
    return times


def transfers_after(trips, rises, period):
    """At each trip, the phase's rises that follow it without a pause of more than one and a half periods."""
    counts = []
    for trip in trips:
        count, last = 0, trip
        for rise in rises[np.searchsorted(rises, trip, side="right"):]:
            if rise - last > 1.5 * period:
                break
            count, last = count + 1, rise
        counts.append(count)
    return counts


def main():
    parser = post_parser()
    parser.add_argument("--raw", default="cycle.raw")
    parser.add_argument("--listing", default="cycle.lst")
    parser.add_argument("--output", default="vout", help="the regulated node")
    parser.add_argument("--target", type=float, default=5.0, help="regulation target, V")
    parser.add_argument("--wake", type=float, default=4.80, help="level that ends the wake-up, V")
    parser.add_argument("--trip", type=float, help="output level at which the divider's tap crosses its reference, V")
    parser.add_argument("--phase", default="xdut.p1", help="main phase whose rises are the transfers counted after a trip")
    parser.add_argument("--reference", help="voltage source whose current is the reference current, saved in the raw file")
    arguments = parser.parse_args()
    folder = Path(arguments.dir)
    falling = arguments.target < 0

    try:
        stop, params = run_deck(folder / arguments.deck, ("vdd", "t_reg", "t_off"))
        waves = read_raw(folder / arguments.raw, stop)
        devices = read_listing((folder / arguments.listing).read_text())
        worst = found(stress(devices, waves))

        # wake-up: EN at half supply to the output first at the wake level
        output = waves.voltage(arguments.output)
        enable = first_crossing(waves.time, waves.voltage("en"), 0.5 * params["vdd"])
        if enable is None:
            raise MeasureError("EN never rises")
        reach = first_crossing(waves.time, output, arguments.wake, after=enable, rising=not falling)

        # regulation: windows slide over the skip periods that end where EN falls
        means = window_means(waves.time, output, params["t_reg"], params["t_off"], WINDOW_S, STEP_S)
        start, mean = furthest_mean(means, arguments.target)
        ripple = peak_to_peak(waves.time, output, params["t_reg"], params["t_off"])

        transfers = None
        if arguments.trip is not None:
            trips = trip_times(waves.time, output, arguments.trip, falling, 0.005)
            if not trips:
                raise MeasureError(f"{arguments.output} never passes the trip level {arguments.trip} V")
            edges = full_edges(waves.time, waves.voltage(arguments.phase), 0.1 * params["vdd"], 0.9 * params["vdd"])
            transfers = transfers_after(trips, edges.rise_middle, 40e-9)

        reference = None
        if arguments.reference:
            # current out of the source in regulation, and its largest mean over any 1 us of the run,
            # which holds the charge that the divider's capacitors take at each wake-up
            drawn = -waves.current(arguments.reference)
            reference = (mean_between(waves.time, drawn, params["t_reg"], params["t_off"]),
                         max(window_means(waves.time, drawn, waves.time[0], waves.time[-1], WINDOW_S, STEP_S), key=lambda item: item[1]))
    except (MeasureError, OSError) as error:
        print(f"error: {error}")
        return 1

    counts = {}
    for device in devices:
        counts[device.kind] = counts.get(device.kind, 0) + 1
    print("devices checked: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())))
    print_stress(worst)
    if reach is None:
        print(f"wake-up: {arguments.output} never reached {arguments.wake} V, so t_wake_us is not printed")
    else:
        print(f"t_wake_us = {(reach - enable) * 1e6:.4f}")
    print(f"{arguments.output}_mean_v = {mean:.4f}")
    print(f"worst mean window starts at {start * 1e6:.3f} us of {len(means)} windows")
    print(f"ripple_mv = {ripple * 1e3:.2f}")
    if transfers is not None:
        print(f"transfers after each of {len(transfers)} trips: {' '.join(str(count) for count in transfers)}")
        print(f"transfers_after_trip = {max(transfers)}")
    if reference is not None:
        print(f"iref_ua = {reference[0] * 1e6:.4f}")
        print(f"iref_peak_ua = {reference[1][1] * 1e6:.4f}")
        print(f"largest reference window starts at {reference[1][0] * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
