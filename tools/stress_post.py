#!/usr/bin/env python3
"""Stress and well-junction figures of a block bench, from its raw file and expanded listing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fujel_measure import MeasureError, deck_stop_time, found, post_parser, print_stress, read_listing, read_raw, stress  # noqa: E402


def main():
    parser = post_parser()
    parser.add_argument("name", help="the bench's raw file and listing are NAME.raw and NAME.lst")
    arguments = parser.parse_args()
    folder = Path(arguments.dir)

    try:
        waves = read_raw(folder / f"{arguments.name}.raw", deck_stop_time((folder / arguments.deck).read_text()))
        devices = read_listing((folder / f"{arguments.name}.lst").read_text())
        worst = found(stress(devices, waves))
    except (MeasureError, OSError) as error:
        print(f"error: {error}")
        return 1

    print_stress(worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
