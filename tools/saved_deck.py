#!/usr/bin/env python3
"""Copy a deck with its control block replaced by .save cards for every node on a classed device's terminals.

ngspice keeps every internal node of every model when nothing is saved, which makes a cycle run's raw file
several hundred megabytes. The bench's control block lists the expanded circuit, calls this, and then
sources and runs the copy.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fujel_measure import MeasureError, read_listing  # noqa: E402


def main():
    if len(sys.argv) < 4:
        print("usage: saved_deck.py DECK LISTING OUTPUT [NODE ...] [--current SOURCE ...]", file=sys.stderr)
        return 2
    deck, listing, output, *extra = sys.argv[1:]
    try:
        devices = read_listing(Path(listing).read_text())
        text = Path(deck).read_text()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # parentheses would upset the shell that ngspice runs this from, so currents come after a flag
    split = extra.index("--current") if "--current" in extra else len(extra)
    nodes = sorted({node.lower() for device in devices for node in device.nodes} - {"0", "gnd"} | set(extra[:split]))
    vectors = [f"v({node})" for node in nodes] + [f"i({source})" for source in extra[split + 1:]]
    saves = [f".save {' '.join(vectors[index:index + 16])}" for index in range(0, len(vectors), 16)]

    body, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", text)
    if count != 1:
        print(f"error: {deck} must hold one control block", file=sys.stderr)
        return 1
    body, count = re.subn(r"(?im)^\.end\s*$", "\n".join(saves) + "\n.end", body)
    if count != 1:
        print(f"error: {deck} must end with .end", file=sys.stderr)
        return 1
    Path(output).write_text(body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
