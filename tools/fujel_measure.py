"""Stress, ripple, windowed means and full-swing edges from an ngspice transient and its expanded listing."""

import argparse
import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(word):
    match = NUMBER.match(word.strip().strip("{}'\""))
    if not match:
        raise MeasureError(f"not a number: {word!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def deck_cards(deck_text):
    """Lines of a deck with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", deck_text)
    return [line.strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?)|(?P<name>[a-z_]\w*)|(?P<other>[-+*/() ])", re.I)


def evaluate(word, params):
    """A number, or a brace expression of numbers, parameters and + - * / ( )."""
    text = word.strip().strip("'\"")
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    parts, position, body = [], 0, text[1:-1]
    while position < len(body):
        match = TOKEN.match(body, position)
        if not match:
            raise MeasureError(f"cannot evaluate {word!r}")
        if match["number"]:
            parts.append(repr(spice_number(match["number"])))
        elif match["name"]:
            if match["name"].lower() not in params:
                raise MeasureError(f"{word!r}: no .param {match['name']}")
            parts.append(repr(params[match["name"].lower()]))
        else:
            parts.append(match["other"])
        position = match.end()
    try:
        return float(eval("".join(parts), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError) as error:
        raise MeasureError(f"cannot evaluate {word!r}: {error}") from None


def deck_stop_time(deck_text):
    stops = []
    params = deck_params(deck_text)
    for line in deck_cards(deck_text):
        words = line.split()
        if words[0].lower() in (".tran", "tran") and len(words) >= 3:
            stops.append(evaluate(words[2], params))
    if not stops:
        raise MeasureError("the deck has no transient analysis")
    return max(stops)


def deck_params(deck_text):
    """Numeric .param values; the last definition wins, as in ngspice."""
    found = {}
    for line in deck_cards(deck_text):
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            try:
                found[name.lower()] = evaluate(value, found)
            except MeasureError:
                pass
    return found


def run_deck(path, required):
    """A run's deck, its stop time and its numeric .params, which must set every required name."""
    deck = Path(path).read_text()
    params = deck_params(deck)
    for name in required:
        if name not in params:
            raise MeasureError(f"the deck sets no .param {name}")
    return deck_stop_time(deck), params


# raw files

@dataclasses.dataclass
class Waves:
    time: np.ndarray
    columns: dict
    data: np.ndarray
    cache: dict = dataclasses.field(default_factory=dict)

    def voltage(self, node):
        key = node.lower()
        if key in ("0", "gnd"):
            return np.zeros_like(self.time)
        if key not in self.cache:
            try:
                trace = np.ascontiguousarray(self.data[:, self.columns[f"v({key})"]])
            except KeyError:
                raise MeasureError(f"node {node} is not in the raw file; save it") from None
            if not np.all(np.isfinite(trace)):
                raise MeasureError(f"node {node} is not finite")
            self.cache[key] = trace
        return self.cache[key]

    def current(self, source):
        """A voltage source's branch current, positive into its plus terminal as ngspice gives it."""
        column = self.columns.get(f"i({source.lower()})")
        if column is None:
            raise MeasureError(f"current of {source} is not in the raw file; save it")
        trace = np.ascontiguousarray(self.data[:, column])
        if not np.all(np.isfinite(trace)):
            raise MeasureError(f"current of {source} is not finite")
        return trace


def _header(path):
    """Variable names, point count and data offset of an ngspice binary raw file with one real plot."""
    with open(path, "rb") as stream:
        head = stream.read(1 << 22)
    marker = head.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary raw-file header")
    text = head[:marker].decode("latin-1")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", text)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", text)[1])
        flags = re.search(r"Flags:\s*(.*)", text)[1].split()
        listed = text.split("Variables:\n", 1)[1].strip("\n").split("\n")
    except (TypeError, IndexError):
        raise MeasureError(f"{path}: garbled raw-file header") from None
    if "complex" in flags:
        raise MeasureError(f"{path}: a complex plot is no transient")
    names = [line.split("\t")[2] if len(line.split("\t")) > 2 else "" for line in listed]
    if len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path}: the header lists {len(names)} variables where it counts {count}")
    return names, points, marker + len(b"Binary:\n")


def read_raw(path, stop_time):
    """Node voltages of a transient raw file, which must reach the deck's stop time.

    spicelib 1.6.4 refuses ngspice's axis of type 'time', cannot read a file where an XSPICE
    bridge repeats a current's name, and runs out of memory on a cycle run's 280 MB; numpy reads
    the file instead."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: missing or empty")
    names, points, offset = _header(path)
    size = path.stat().st_size - offset
    if size != points * len(names) * 8:
        raise MeasureError(f"{path}: {size} data bytes where {points} points of {len(names)} variables need {points * len(names) * 8}")
    data = np.fromfile(path, dtype="<f8", offset=offset).reshape(points, len(names))
    time = np.array(data[:, 0])
    if points < 2 or not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time does not increase")
    if time[-1] < stop_time * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1]:.6g} s, short of the deck's stop time {stop_time:.6g} s")
    return Waves(time, {name.lower(): index for index, name in enumerate(names) if name.lower().startswith(("v(", "i("))}, data)


# expanded listing

@dataclasses.dataclass
class Device:
    name: str
    kind: str  # "hv_nmos", "hv_pmos", "lv_mos", "dnw_diode"
    nodes: list
    channel: str = ""  # "n" or "p" for a MOS


MOS_CLASSES = [
    (re.compile(r"sky130_fd_pr__nfet_g5v0d10v5$"), "hv_nmos"),
    (re.compile(r"sky130_fd_pr__pfet_g5v0d10v5$"), "hv_pmos"),
    (re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?$"), "lv_mos"),
]
DIODE_CLASSES = [
    (re.compile(r"sky130_fd_pr__model__parasitic__diode_(pw2dn|ps2dn)(_noresistor|_ngspice)?$"), "dnw_diode"),
]
ELEMENT = re.compile(r"^\s*\d+\s*:\s*([md]\.\S+|[md]\S*)\s+(.*)$", re.I)


def read_listing(text):
    """MOS and diode instances of ngspice's expanded listing, each classed; any other MOS or diode is an error."""
    devices = []
    for line in text.split("\n"):
        match = ELEMENT.match(line)
        if not match:
            continue
        name, rest = match[1].lower(), match[2].split()
        leaf = name.rsplit(".", 1)[-1][1:]
        if name[0] == "m":
            classes, count = MOS_CLASSES, 4
        else:
            classes, count = DIODE_CLASSES, 2
        # a kit subcircuit names its device in the leaf, a plain element in its model after the nodes
        model = rest[count].lower() if len(rest) > count else ""
        kind = next((kind for pattern, kind in classes if pattern.search(leaf) or pattern.search(model)), None)
        if kind is None:
            raise MeasureError(f"device {name} ({leaf}) is of no known class")
        if len(rest) < count + 1:
            raise MeasureError(f"device {name} has too few nodes")
        channel = ""
        if name[0] == "m":
            channel = "n" if "nfet" in leaf or "nfet" in model else "p" if "pfet" in leaf or "pfet" in model else ""
            if not channel:
                raise MeasureError(f"device {name} ({leaf}) is neither an nfet nor a pfet")
        devices.append(Device(name, kind, rest[:count], channel))
    if not devices:
        raise MeasureError("the listing holds no device")
    return devices


# figures

STRESS_FIGURES = ("vgs_5v_max_v", "vgb_5v_max_v", "vds_5v_max_v", "v_lv_max_v", "dnw_fwd_max_v", "pw_fwd_max_v", "sub_fwd_max_v")
# a circuit without deep n-wells has no diode for its figure
OPTIONAL_FIGURES = ("dnw_fwd_max_v",)
GROUND = ("0", "gnd")


@dataclasses.dataclass
class Worst:
    value: float = -math.inf
    device: str = ""
    time: float = math.nan
    node: str = ""  # the well of a well figure

    def take(self, values, device, time, node=""):
        index = int(np.argmax(values))
        if values[index] > self.value:
            self.value, self.device, self.time, self.node = float(values[index]), device, float(time[index]), node


def stress(devices, waves):
    """Peak stresses over the whole run. The source of a MOS is its lower diffusion (NMOS) or higher (PMOS) at each instant.

    pw_fwd_max_v is the forward voltage of a 5 V NMOS's bulk over its lower diffusion, taken for every
    such NMOS whose bulk is not ground and so is an isolated p-well. sub_fwd_max_v is the substrate's forward
    voltage over the lower diffusion of every NMOS whose bulk is ground, which matters once a node goes below
    ground. A junction that never conducts reads 0 V."""
    worst = {name: Worst() for name in STRESS_FIGURES}
    for device in devices:
        volts = [waves.voltage(node) for node in device.nodes]
        if device.channel == "n" and device.nodes[3].lower() in GROUND:
            worst["sub_fwd_max_v"].take(np.maximum(-np.minimum(volts[0], volts[2]), 0.0), device.name, waves.time)
        if device.kind in ("hv_nmos", "hv_pmos"):
            drain, gate, source, bulk = volts
            lower, upper = np.minimum(drain, source), np.maximum(drain, source)
            source_now = lower if device.kind == "hv_nmos" else upper
            worst["vgs_5v_max_v"].take(np.abs(gate - source_now), device.name, waves.time)
            worst["vgb_5v_max_v"].take(np.abs(gate - bulk), device.name, waves.time)
            worst["vds_5v_max_v"].take(upper - lower, device.name, waves.time)
            if device.kind == "hv_nmos" and device.nodes[3].lower() not in GROUND:
                worst["pw_fwd_max_v"].take(np.maximum(bulk - lower, 0.0), device.name, waves.time, device.nodes[3])
        elif device.kind == "lv_mos":
            stack = np.vstack(volts)
            worst["v_lv_max_v"].take(stack.max(axis=0) - stack.min(axis=0), device.name, waves.time)
        elif device.kind == "dnw_diode":
            # a junction that never conducts forward reads 0 V, not its reverse bias
            anode, cathode = volts
            worst["dnw_fwd_max_v"].take(np.maximum(anode - cathode, 0.0), device.name, waves.time)
    return worst


def found(worst):
    """The figures of stress() that found a device. A required figure without one fails, because its check could not run."""
    missing = [name for name, figure in worst.items() if not figure.device and name not in OPTIONAL_FIGURES]
    if missing:
        raise MeasureError(f"no device for {', '.join(missing)}")
    return {name: figure for name, figure in worst.items() if figure.device}


def post_parser():
    """A post script's argument parser with the run folder and deck that signoff gives every post."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default="run.sp")
    return parser


def print_stress(worst):
    """Each figure of found() as a name = value line, with the device, well and time of its peak."""
    for name, figure in worst.items():
        well = f" in well {figure.node}" if figure.node else ""
        print(f"{name} = {figure.value:.4f}")
        print(f"worst {name}: {figure.device}{well} at {figure.time * 1e6:.4f} us")


def window_means(time, values, start, end, width, step):
    """Means over windows of the given width sliding from start to end, each by trapezoidal integration."""
    # a span of exactly one width may come out a rounding error short of it
    if start < time[0] or end > time[-1] or end - start < width * (1 - 1e-9):
        raise MeasureError(f"windows from {start:g} to {end:g} s lie outside the run")
    means = []
    count = int(round((end - start - width) / step))
    for index in range(count + 1):
        low = start + index * step
        means.append((low, mean_between(time, values, low, min(low + width, end))))
    return means


def _window(time, values, low, high):
    """The samples strictly inside a window with both ends interpolated onto it."""
    if low < time[0] or high > time[-1] or high <= low:
        raise MeasureError(f"window {low:g} to {high:g} s lies outside the run")
    inside = (time > low) & (time < high)
    grid = np.concatenate([[low], time[inside], [high]])
    return grid, np.interp(grid, time, values)


def mean_between(time, values, low, high):
    grid, wave = _window(time, values, low, high)
    return float(np.trapezoid(wave, grid) / (high - low))


def furthest_mean(means, target):
    """The window mean furthest from the target, whichever side it lies on."""
    if not means:
        raise MeasureError("no window")
    return max(means, key=lambda item: abs(item[1] - target))


def peak_to_peak(time, values, low, high):
    _, wave = _window(time, values, low, high)
    return float(wave.max() - wave.min())


def _crossing_indices(values, level, rising):
    """Samples after which values cross level in the given direction, reaching or passing it at the next."""
    wave = values - level if rising else level - values
    return np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]


def _crossing_times(time, values, indices, level):
    t0, t1, v0, v1 = time[indices], time[indices + 1], values[indices], values[indices + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def first_crossing(time, values, level, after=None, rising=True):
    """Time at which values first cross level in the given direction, after a given time; None if never."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    indices = _crossing_indices(values[start:], level, rising)
    if len(indices) == 0:
        return None
    return float(_crossing_times(time[start:], values[start:], indices[:1], level)[0])


def peak_between(time, values, low, high):
    _, wave = _window(time, values, low, high)
    return float(wave.max())


# full-swing edges

LOW, HIGH, NEITHER = 0, 1, -1


def _last_before(times, when):
    padded = np.concatenate([[-np.inf], times])
    return padded[np.searchsorted(times, when, side="right")]


@dataclasses.dataclass
class Edges:
    """Full-swing edges of one signal, each at its crossings of the low, middle and high levels.

    A rise ends where the signal passes the high level after it was last below the low level, and
    starts at its last upward crossing of the low level before that; a fall likewise. Excursions
    that cross one level only are no edges."""
    rise_low: np.ndarray
    rise_middle: np.ndarray
    rise_high: np.ndarray
    fall_high: np.ndarray
    fall_middle: np.ndarray
    fall_low: np.ndarray
    initial: int

    def state(self, when):
        """HIGH or LOW by the last edge completed at or before each time; before any, the level the signal starts at."""
        last_rise = _last_before(self.rise_high, when)
        last_fall = _last_before(self.fall_low, when)
        return np.where(np.isneginf(last_rise) & np.isneginf(last_fall), self.initial, np.where(last_rise > last_fall, HIGH, LOW))


def full_edges(time, values, low, high):
    middle = 0.5 * (low + high)
    zone = np.where(values < low, LOW, np.where(values > high, HIGH, NEITHER))
    outside = np.nonzero(zone != NEITHER)[0]
    initial = int(zone[outside[0]]) if len(outside) else NEITHER

    # last sample outside the band before each edge and the first one after it
    change = np.nonzero(zone[outside[1:]] != zone[outside[:-1]])[0]
    before, after = outside[change], outside[change + 1]
    rising = zone[after] == HIGH
    up, down = before[rising], before[~rising]
    up_end, down_end = after[rising], after[~rising]

    # every edge crosses the middle between its ends, and the first crossing is taken
    up_middle = _crossing_indices(values, middle, True)
    down_middle = _crossing_indices(values, middle, False)
    return Edges(
        rise_low=_crossing_times(time, values, up, low),
        rise_middle=_crossing_times(time, values, up_middle[np.searchsorted(up_middle, up)], middle),
        rise_high=_crossing_times(time, values, up_end - 1, high),
        fall_high=_crossing_times(time, values, down, high),
        fall_middle=_crossing_times(time, values, down_middle[np.searchsorted(down_middle, down)], middle),
        fall_low=_crossing_times(time, values, down_end - 1, low),
        initial=initial,
    )


def swap_overlaps(rising, falling, window):
    """At each full rise of one main phase with a full fall of the other within the window, both at
    the high level: the rise's time and the fall less the rise."""
    times = rising.rise_high
    found = np.searchsorted(falling.fall_high, times - window)
    valid = found < len(falling.fall_high)
    times, found = times[valid], found[valid]
    overlap = falling.fall_high[found] - times
    inside = overlap <= window
    return times[inside], overlap[inside]


def boost_margins(boost, own, other, window):
    """Each full boost pulse's rise (low level), its margin, and whether a main phase was in the wrong state at the rise.

    Boost edges are taken at the low level. The margin is the least of the rise less the other main
    phase's last full fall (low level), the other's next full rise (low level) less the boost's fall,
    each counted only within the window, and the own main phase's next full fall through the middle
    less the boost's fall. The rises and falls after the boost's rise are taken, so that one which
    starts before the boost has fallen reads negative."""
    paired = np.searchsorted(boost.fall_low, boost.rise_high)
    whole = paired < len(boost.fall_low)
    rise, fall = boost.rise_low[whole], boost.fall_low[paired[whole]]

    before = rise - _last_before(other.fall_low, rise)
    next_rise = np.searchsorted(other.rise_high, rise, side="right")
    after = np.concatenate([other.rise_low, [np.inf]])[next_rise] - fall
    next_fall = np.searchsorted(own.fall_middle, rise, side="right")
    inside = np.concatenate([own.fall_middle, [np.inf]])[next_fall] - fall

    terms = np.vstack([np.where(before < window, before, np.inf), np.where(after < window, after, np.inf), inside])
    wrong = (own.state(rise) != HIGH) | (other.state(rise) != LOW)
    return rise, terms.min(axis=0), wrong
