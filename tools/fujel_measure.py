"""Stress, ripple and windowed means from an ngspice transient and its expanded listing."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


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


def deck_stop_time(deck_text):
    stops = []
    for line in deck_cards(deck_text):
        words = line.split()
        if words[0].lower() in (".tran", "tran") and len(words) >= 3:
            stops.append(spice_number(words[2]))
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
                found[name.lower()] = spice_number(value)
            except MeasureError:
                pass
    return found


# raw files

@dataclasses.dataclass
class Waves:
    time: np.ndarray
    traces: dict

    def voltage(self, node):
        if node == "0" or node.lower() == "gnd":
            return np.zeros_like(self.time)
        try:
            return self.traces[f"v({node.lower()})"]
        except KeyError:
            raise MeasureError(f"node {node} is not in the raw file; save it") from None


def _header_points(path):
    with open(path, "rb") as stream:
        head = stream.read(1 << 20)
    match = re.search(rb"No\. Points:\s*(\d+)", head)
    if not match or b"Binary:" not in head and b"Values:" not in head:
        raise MeasureError(f"{path}: no raw-file header")
    return int(match[1])


def read_raw(path, stop_time):
    """All traces of a transient raw file, which must reach the deck's stop time."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: missing or empty")
    points = _header_points(path)
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        # spicelib's get_axis() refuses ngspice's axis of type 'time', so read it as a trace
        time = np.asarray(raw.get_trace("time").get_wave(), dtype=float)
        traces = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names if name.lower() != "time"}
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from None
    if len(time) != points or any(len(trace) != points for trace in traces.values()):
        raise MeasureError(f"{path}: {len(time)} points read where the header gives {points}")
    if points < 2 or not np.all(np.diff(time) > 0) or not np.all(np.isfinite(time)):
        raise MeasureError(f"{path}: time does not increase")
    if time[-1] < stop_time * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1]:.6g} s, short of the deck's stop time {stop_time:.6g} s")
    for name, trace in traces.items():
        if not np.all(np.isfinite(trace)):
            raise MeasureError(f"{path}: {name} is not finite")
    return Waves(time, traces)


# expanded listing

@dataclasses.dataclass
class Device:
    name: str
    kind: str  # "hv_nmos", "hv_pmos", "lv_mos", "dnw_diode"
    nodes: list


MOS_CLASSES = [
    (re.compile(r"sky130_fd_pr__nfet_g5v0d10v5$"), "hv_nmos"),
    (re.compile(r"sky130_fd_pr__pfet_g5v0d10v5$"), "hv_pmos"),
    (re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?$"), "lv_mos"),
]
DIODE_CLASSES = [
    (re.compile(r"sky130_fd_pr__model__parasitic__diode_(pw2dn|ps2dn)$"), "dnw_diode"),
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
        kind = next((kind for pattern, kind in classes if pattern.search(leaf)), None)
        if kind is None:
            raise MeasureError(f"device {name} ({leaf}) is of no known class")
        if len(rest) < count + 1:
            raise MeasureError(f"device {name} has too few nodes")
        devices.append(Device(name, kind, rest[:count]))
    if not devices:
        raise MeasureError("the listing holds no device")
    return devices


# figures

STRESS_FIGURES = ("vgs_5v_max_v", "vgb_5v_max_v", "vds_5v_max_v", "v_lv_max_v", "dnw_fwd_max_v")


@dataclasses.dataclass
class Worst:
    value: float = -math.inf
    device: str = ""
    time: float = math.nan

    def take(self, values, device, time):
        index = int(np.argmax(values))
        if values[index] > self.value:
            self.value, self.device, self.time = float(values[index]), device, float(time[index])


def stress(devices, waves):
    """Peak stresses over the whole run. The source of a MOS is its lower diffusion (NMOS) or higher (PMOS) at each instant."""
    worst = {name: Worst() for name in STRESS_FIGURES}
    for device in devices:
        volts = [waves.voltage(node) for node in device.nodes]
        if device.kind in ("hv_nmos", "hv_pmos"):
            drain, gate, source, bulk = volts
            lower, upper = np.minimum(drain, source), np.maximum(drain, source)
            source_now = lower if device.kind == "hv_nmos" else upper
            worst["vgs_5v_max_v"].take(np.abs(gate - source_now), device.name, waves.time)
            worst["vgb_5v_max_v"].take(np.abs(gate - bulk), device.name, waves.time)
            worst["vds_5v_max_v"].take(upper - lower, device.name, waves.time)
        elif device.kind == "lv_mos":
            stack = np.vstack(volts)
            worst["v_lv_max_v"].take(stack.max(axis=0) - stack.min(axis=0), device.name, waves.time)
        elif device.kind == "dnw_diode":
            anode, cathode = volts
            worst["dnw_fwd_max_v"].take(anode - cathode, device.name, waves.time)
    return worst


def window_means(time, values, start, end, width, step):
    """Means over windows of the given width sliding from start to end, each by trapezoidal integration."""
    if start < time[0] or end > time[-1] or end - start < width:
        raise MeasureError(f"windows from {start:g} to {end:g} s lie outside the run")
    means = []
    count = int(round((end - start - width) / step))
    for index in range(count + 1):
        low = start + index * step
        means.append((low, mean_between(time, values, low, low + width)))
    return means


def mean_between(time, values, low, high):
    if low < time[0] or high > time[-1] or high <= low:
        raise MeasureError(f"window {low:g} to {high:g} s lies outside the run")
    inside = (time > low) & (time < high)
    grid = np.concatenate([[low], time[inside], [high]])
    wave = np.interp(grid, time, values)
    return float(np.trapezoid(wave, grid) / (high - low))


def furthest_mean(means, target):
    """The window mean furthest from the target, whichever side it lies on."""
    if not means:
        raise MeasureError("no window")
    return max(means, key=lambda item: abs(item[1] - target))


def peak_to_peak(time, values, low, high):
    if low < time[0] or high > time[-1] or high <= low:
        raise MeasureError(f"window {low:g} to {high:g} s lies outside the run")
    inside = (time >= low) & (time <= high)
    grid = np.concatenate([[low], time[inside], [high]])
    wave = np.interp(grid, time, values)
    return float(wave.max() - wave.min())
