#!/usr/bin/env python3
"""Figures of one cycle run read from its raw file and listing: stress, p-well forward bias, regulation mean and ripple."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fujel_measure import MeasureError, first_crossing, found, furthest_mean, peak_to_peak, read_listing, read_raw, run_deck, stress, window_means  # noqa: E402

TARGET_V = 5.0
WAKE_V = 4.80
WINDOW_S = 1e-6
STEP_S = 0.05e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--raw", default="cycle.raw")
    parser.add_argument("--listing", default="cycle.lst")
    arguments = parser.parse_args()
    folder = Path(arguments.dir)

    try:
        stop, params = run_deck(folder / arguments.deck, ("vdd", "t_reg", "t_off"))
        waves = read_raw(folder / arguments.raw, stop)
        devices = read_listing((folder / arguments.listing).read_text())
        worst = found(stress(devices, waves))

        # wake-up: EN at half supply to VOUT first at 4.80 V
        vout = waves.voltage("vout")
        enable = first_crossing(waves.time, waves.voltage("en"), 0.5 * params["vdd"])
        if enable is None:
            raise MeasureError("EN never rises")
        reach = first_crossing(waves.time, vout, WAKE_V, after=enable)

        # regulation: windows slide over the skip periods that end where EN falls
        means = window_means(waves.time, vout, params["t_reg"], params["t_off"], WINDOW_S, STEP_S)
        start, mean = furthest_mean(means, TARGET_V)
        ripple = peak_to_peak(waves.time, vout, params["t_reg"], params["t_off"])
    except (MeasureError, OSError) as error:
        print(f"error: {error}")
        return 1

    counts = {}
    for device in devices:
        counts[device.kind] = counts.get(device.kind, 0) + 1
    print("devices checked: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())))
    for name, figure in worst.items():
        well = f" in well {figure.node}" if figure.node else ""
        print(f"{name} = {figure.value:.4f}")
        print(f"worst {name}: {figure.device}{well} at {figure.time * 1e6:.4f} us")
    if reach is None:
        print(f"wake-up: VOUT never reached {WAKE_V} V, so t_wake_us is not printed")
    else:
        print(f"t_wake_us = {(reach - enable) * 1e6:.4f}")
    print(f"vout_mean_v = {mean:.4f}")
    print(f"worst mean window starts at {start * 1e6:.3f} us of {len(means)} windows")
    print(f"ripple_mv = {ripple * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
