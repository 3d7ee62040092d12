import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import clkphase_post  # noqa: E402
from fujel_measure import (  # noqa: E402
    HIGH,
    LOW,
    MeasureError,
    Waves,
    deck_params,
    deck_stop_time,
    first_crossing,
    found,
    full_edges,
    furthest_mean,
    mean_between,
    peak_to_peak,
    read_listing,
    read_raw,
    stress,
    swap_overlaps,
    window_means,
)

CASES = Path(__file__).resolve().parent / "cases"


def simulate(case, folder, stop=None, models=True):
    """Run a case deck, with the kit's models where it uses them; return the deck text that the measurement is told of."""
    text = (CASES / case).read_text()
    lines = text.rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise AssertionError(f"{case} must end with .end")
    run_text = text if stop is None else text.replace(".tran 10n 5u", f".tran 10n {stop}")
    body = run_text.rstrip().split("\n")[:-1]
    library = []
    if models:
        path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
        assert path.is_file(), f"no kit models at {path}"
        library = [f".lib {path} tt"]
    deck = [body[0], *library, *body[1:],
            ".control", "set num_threads=1", "run", "write case.raw", "listing e > case.lst", ".endc", ".end"]
    (folder / "case.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / "case.raw").is_file(), done.stdout
    return text


@pytest.fixture(scope="module")
def swing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing")
    deck = simulate("stress_swing.cir", folder)
    return folder, deck


def test_stop_time_and_params_from_deck():
    deck = "title\n.param t_reg=7u t_off = 11u\n.tran 0.2n 16.5u\n.control\nrun\n.endc\n.end\n"
    assert deck_stop_time(deck) == pytest.approx(16.5e-6)
    assert deck_params(deck) == pytest.approx({"t_reg": 7e-6, "t_off": 11e-6})
    with pytest.raises(MeasureError):
        deck_stop_time("title\n.op\n.end\n")
    braced = "title\n.param t_off=11u t_stop={t_off+5.5u}\n.tran 0.1n {t_stop}\n.end\n"
    assert deck_stop_time(braced) == pytest.approx(16.5e-6)
    with pytest.raises(MeasureError):
        deck_stop_time("title\n.tran 0.1n {t_nowhere}\n.end\n")


def test_stress_of_known_swing(swing):
    folder, deck = swing
    waves = read_raw(folder / "case.raw", deck_stop_time(deck))
    devices = read_listing((folder / "case.lst").read_text())
    kinds = sorted(device.kind for device in devices)
    assert kinds == ["dnw_diode", "hv_nmos", "hv_nmos", "hv_pmos", "lv_mos"]

    for order in (devices, devices[::-1]):
        worst = stress(order, waves)
        # the NMOS whose diffusions swap: 5.2 V to its lower diffusion, not 0.7 V to its source pin
        assert worst["vgs_5v_max_v"].value == pytest.approx(5.2, abs=1e-3)
        assert worst["vgs_5v_max_v"].device.startswith("m.xhva")
        assert worst["vgb_5v_max_v"].value == pytest.approx(5.2, abs=1e-3)
        # the second NMOS holds the drain-source peak, after the first one's 5.0 V
        assert worst["vds_5v_max_v"].value == pytest.approx(5.8, abs=1e-3)
        assert worst["vds_5v_max_v"].device.startswith("m.xhvb")
        assert worst["v_lv_max_v"].value == pytest.approx(2.2, abs=1e-3)
        assert worst["dnw_fwd_max_v"].value == pytest.approx(0.35, abs=1e-3)
        assert 4.1e-6 <= worst["dnw_fwd_max_v"].time <= 4.4e-6


def test_pmos_source_is_higher_diffusion(swing):
    folder, deck = swing
    waves = read_raw(folder / "case.raw", deck_stop_time(deck))
    pmos = [device for device in read_listing((folder / "case.lst").read_text()) if device.kind == "hv_pmos"]
    worst = stress(pmos, waves)
    assert worst["vgs_5v_max_v"].value == pytest.approx(4.9, abs=1e-3)
    assert worst["vds_5v_max_v"].value == pytest.approx(4.4, abs=1e-3)
    assert worst["vgb_5v_max_v"].value == pytest.approx(0.5, abs=1e-3)


def test_ripple_inside_window_only(swing):
    folder, deck = swing
    waves = read_raw(folder / "case.raw", deck_stop_time(deck))
    vout = waves.voltage("vout")
    assert peak_to_peak(waves.time, vout, 1e-6, 4e-6) == pytest.approx(0.30, abs=1e-3)
    assert peak_to_peak(waves.time, vout, 0.0, 4e-6) == pytest.approx(1.05, abs=1e-3)
    with pytest.raises(MeasureError):
        peak_to_peak(waves.time, vout, 4e-6, 6e-6)


def test_truncated_raw_fails(swing, tmp_path):
    folder, deck = swing
    data = (folder / "case.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * 0.6)])
    with pytest.raises(MeasureError):
        read_raw(cut, deck_stop_time(deck))


def test_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Points: 12\n" + bytes(range(256)))
    with pytest.raises(MeasureError):
        read_raw(garbled, 1e-6)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw", 1e-6)


def test_raw_ending_before_stop_time_fails(tmp_path):
    # a well-formed file that stops early, as ngspice leaves one after an aborted analysis
    deck = simulate("stress_swing.cir", tmp_path, stop="3u")
    waves = read_raw(tmp_path / "case.raw", 3e-6)
    assert waves.time[-1] == pytest.approx(3e-6)
    with pytest.raises(MeasureError, match="short of the deck's stop time"):
        read_raw(tmp_path / "case.raw", deck_stop_time(deck))


def test_unknown_device_fails(tmp_path):
    simulate("listing_unknown.cir", tmp_path)
    with pytest.raises(MeasureError, match="no known class"):
        read_listing((tmp_path / "case.lst").read_text())


def test_missing_node_fails(swing):
    folder, deck = swing
    waves = read_raw(folder / "case.raw", deck_stop_time(deck))
    with pytest.raises(MeasureError):
        waves.voltage("nowhere")


@pytest.fixture(scope="module")
def wells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wells")
    deck = simulate("pwell_forward.cir", folder)
    return read_raw(folder / "case.raw", deck_stop_time(deck)), read_listing((folder / "case.lst").read_text())


def instances(devices, *names):
    return [device for device in devices if device.name.split(".")[1] in names]


def test_pwell_forward_over_lower_diffusion(wells):
    waves, devices = wells
    # the lower diffusion is the drain pin in pw_a and the source pin in pw_b, the other one higher
    for name, well, expected, low, high in (("xpa", "pw_a", 0.45, 1.05e-6, 2.05e-6), ("xpb", "pw_b", 0.30, 2.55e-6, 3.55e-6)):
        worst = stress(instances(devices, name), waves)["pw_fwd_max_v"]
        assert worst.value == pytest.approx(expected, abs=1e-3)
        assert worst.node == well and worst.device.startswith(f"m.{name}.")
        assert low <= worst.time <= high


def test_pwell_forward_in_both_orders(wells):
    waves, devices = wells
    assert sorted(device.kind for device in devices) == ["hv_nmos", "hv_nmos", "hv_nmos", "hv_pmos", "lv_mos"]
    for order in (devices, devices[::-1]):
        worst = found(stress(order, waves))
        # the ground-bulk NMOS (0.7 V) and the PMOS's n-well (3 V) are no p-wells
        assert worst["pw_fwd_max_v"].value == pytest.approx(0.45, abs=1e-3)
        assert worst["pw_fwd_max_v"].node == "pw_a"
        assert worst["pw_fwd_max_v"].device.startswith("m.xpa.")
        # the other well holds the larger drain-source voltage
        assert worst["vds_5v_max_v"].value == pytest.approx(4.5, abs=1e-3)
        assert worst["vds_5v_max_v"].device.startswith("m.xpb.")


def test_pwell_forward_without_a_well_fails(wells):
    waves, devices = wells
    worst = stress(instances(devices, "xpg", "xpp", "xlv"), waves)
    assert worst["pw_fwd_max_v"].device == ""
    with pytest.raises(MeasureError, match="no device for pw_fwd_max_v$"):
        found(worst)



@pytest.fixture(scope="module")
def substrate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("substrate")
    deck = simulate("substrate_forward.cir", folder)
    return read_raw(folder / "case.raw", deck_stop_time(deck)), read_listing((folder / "case.lst").read_text())


def test_substrate_forward_of_negative_diffusions(substrate):
    waves, devices = substrate
    assert {device.name.split(".")[1]: device.channel for device in devices} == {"xsub": "n", "xwell": "n", "xlvn": "n", "xlvp": "p"}
    for order in (devices, devices[::-1]):
        worst = stress(order, waves)["sub_fwd_max_v"]
        assert worst.value == pytest.approx(0.4, abs=1e-3)
        assert worst.device.startswith("m.xsub.")
        assert 1.1e-6 <= worst.time <= 2.0e-6

    # the 1.8 V NMOS counts, the PMOS and the NMOS in its own p-well do not
    worst = stress(instances(devices, "xlvn", "xlvp", "xwell"), waves)["sub_fwd_max_v"]
    assert worst.value == pytest.approx(0.25, abs=1e-3)
    assert worst.device.startswith("m.xlvn.")
    assert stress(instances(devices, "xwell"), waves)["sub_fwd_max_v"].device == ""

def test_pwell_forward_missing_well_fails(wells):
    waves, devices = wells
    unsaved = Waves(waves.time, {key: index for key, index in waves.columns.items() if key != "v(pw_a)"}, waves.data)
    with pytest.raises(MeasureError, match="pw_a"):
        stress(devices, unsaved)


def skip_wave(first, second):
    """Two skip periods of 2 us, each a 0.25 V decay sawtooth: the first about `first`, the second about `second`."""
    time = np.linspace(0, 4e-6, 4001)
    centre = np.where(time < 2e-6, first, second)
    phase = (time % 2e-6) / 2e-6
    return time, centre + 0.125 - 0.25 * phase


@pytest.mark.parametrize("first, second, expected", [(5.23, 5.10, 5.23), (5.10, 5.23, 5.23), (4.75, 5.10, 4.75), (5.10, 4.75, 4.75)])
def test_furthest_window_mean_in_both_orders(first, second, expected):
    time, vout = skip_wave(first, second)
    means = window_means(time, vout, 0, 4e-6, 1e-6, 0.05e-6)
    assert len(means) == 61
    start, mean = furthest_mean(means, 5.0)
    # the worst window sits where one skip period's high half lies, not at a fixed phase
    assert abs(mean - expected) < 0.07
    assert abs(mean - 5.0) > abs(expected - 5.0) - 0.07


def test_mean_of_known_ramp():
    time = np.linspace(0, 2e-6, 201)
    ramp = 4.0 + time * 1e6
    assert mean_between(time, ramp, 0.5e-6, 1.5e-6) == pytest.approx(5.0, abs=1e-9)
    assert mean_between(time, ramp, 0.0, 1.0e-6) == pytest.approx(4.5, abs=1e-9)
    with pytest.raises(MeasureError):
        window_means(time, ramp, 1e-6, 3e-6, 1e-6, 0.1e-6)
    # a span of one width whose difference rounds short of it still gives its one window
    low, high = 0.7e-6, 17 * 0.1e-6
    assert high - low < 1e-6
    assert window_means(time, ramp, low, high, 1e-6, 0.05e-6) == [(low, pytest.approx(5.2, abs=1e-9))]
    with pytest.raises(MeasureError):
        window_means(time, ramp, low, 1.6e-6, 1e-6, 0.05e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: spicelib 1.6.4 get_axis() refuses ngspice's axis of type 'time'")
def test_spicelib_reads_ngspice_axis(swing):
    from spicelib import RawRead

    folder, _ = swing
    RawRead(str(folder / "case.raw"), dialect="ngspice", verbose=False).get_axis()


@pytest.fixture(scope="module")
def bridge(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bridge")
    deck = simulate("bridge_currents.cir", folder, models=False)
    return folder, deck


def test_numpy_reader_takes_repeated_bridge_currents(bridge):
    folder, deck = bridge
    waves = read_raw(folder / "case.raw", deck_stop_time(deck))
    assert waves.voltage("yb").max() == pytest.approx(1.8, abs=1e-3)
    assert waves.voltage("ya").min() == pytest.approx(0.0, abs=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: spicelib 1.6.4 cannot read a raw file in which an XSPICE bridge repeats a current's name")
def test_spicelib_reads_bridge_currents(bridge):
    from spicelib import RawRead

    folder, _ = bridge
    raw = RawRead(str(folder / "case.raw"), dialect="ngspice", verbose=False)
    raw.get_trace("v(ya)").get_wave()


def test_tools_present():
    for tool in ("ngspice",):
        assert shutil.which(tool), f"{tool} is not installed"


def test_first_crossing_direction_and_absence():
    time = np.linspace(0, 10, 1001)
    wave = np.where(time < 5, time, 10 - time)
    assert first_crossing(time, wave, 2.5) == pytest.approx(2.5, abs=1e-9)
    assert first_crossing(time, wave, 2.5, after=3) is None
    assert first_crossing(time, wave, 2.5, after=3, rising=False) == pytest.approx(7.5, abs=1e-9)
    assert first_crossing(time, wave, 6.0) is None


# clock phases, built as piecewise-linear waveforms in integer picoseconds

VDD = 1.8
RAMP_PS = 1000
BOOST_WIDTH_PS = 10600


def phase_case(bursts, tweaks=None, kicks=True, overlap=2000, before=2000, after=3000):
    """p1, p2, b1, b2 of bursts given as (start ps, half-periods), p1 and b1 first, every edge a
    1 ns ramp (10, 50 and 90% points 0.1, 0.5 and 0.9 ns in). At each swap the falling phase passes
    90% `overlap` after the rising one, a boost rises through 10% `before` after the other main
    phase has fallen through 10% (or after its own main phase has reached VDD, in a burst's first
    half-period), and the next main phase rises through 10% `after` the boost has fallen through
    10%. Tweaks set one of these for one half-period, counted over the whole run.

    With kicks, each boost's rise pulls its main phase down to 87% and lifts the other, low main
    phase to 11% right at the boost's 10% point, as the pump does."""
    tweaks = tweaks or {}
    defaults = {"overlap": overlap, "before": before, "after": after}
    ramps = {name: [] for name in clkphase_post.PHASES}
    bumps = {name: [] for name in clkphase_post.PHASES}
    half = 0
    for start, count in bursts:
        rise = start
        for position in range(count):
            main, other, boost = ("p1", "p2", "b1") if position % 2 == 0 else ("p2", "p1", "b2")
            value = {name: tweaks.get((name, half), default) for name, default in defaults.items()}
            ramps[main].append((rise, True))
            if position == 0:
                settled = rise + RAMP_PS
            else:
                ramps[other].append((rise + 800 + value["overlap"], False))
                settled = rise + 1700 + value["overlap"]
            boost_start = settled + value["before"] - 100
            ramps[boost] += [(boost_start, True), (boost_start + BOOST_WIDTH_PS, False)]
            if kicks:
                bumps[main].append((boost_start + 200, boost_start + 700, boost_start + 1700, -0.13 * VDD))
                bumps[other].append((boost_start - 300, boost_start + 100, boost_start + 900, 0.11 * VDD))
            rise = boost_start + BOOST_WIDTH_PS + 900 + value["after"] - 100
            half += 1
        ramps[main].append((rise + 800 + overlap, False))
    return ramps, bumps


def phase_waves(ramps, bumps, stop_ps):
    corners = [0, stop_ps]
    for name in ramps:
        corners += [start + offset for start, _ in ramps[name] for offset in (0, RAMP_PS)]
        corners += [point for bump in bumps[name] for point in bump[:3]]
    grid = np.union1d(np.arange(0, stop_ps + 1, 50), corners)
    traces = {}
    for name in ramps:
        times = [0] + [start + offset for start, _ in ramps[name] for offset in (0, RAMP_PS)]
        levels = [0.0] + [level for _, rising in ramps[name] for level in ((0.0, VDD) if rising else (VDD, 0.0))]
        trace = np.interp(grid, times, levels)
        for start, peak, end, depth in bumps[name]:
            trace += np.interp(grid, [start, peak, end], [0.0, depth, 0.0], left=0.0, right=0.0)
        traces[name] = trace
    return grid * 1e-12, traces


def edges_of(traces, time):
    return {name: full_edges(time, trace, 0.1 * VDD, 0.9 * VDD) for name, trace in traces.items()}


def write_raw(path, time, traces):
    """An ngspice binary raw file of one transient plot."""
    names = ["time", *(f"v({name})" for name in traces)]
    lines = ["Title: clock phase case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([time, *traces.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def test_kicks_are_no_edges():
    ramps, bumps = phase_case([(60_000, 24)])
    time, traces = phase_waves(ramps, bumps, 600_000)
    edges = edges_of(traces, time)
    p1, p2 = edges["p1"], edges["p2"]
    assert len(p1.rise_high) == 12 and len(p1.fall_low) == 12
    assert len(p2.rise_high) == 12 and len(p2.fall_low) == 12

    # every kick crosses one level, so a fixed level reads twice as many edges
    assert len(np.nonzero((traces["p1"][:-1] > 0.9 * VDD) & (traces["p1"][1:] <= 0.9 * VDD))[0]) == 24
    assert len(np.nonzero((traces["p2"][:-1] < 0.1 * VDD) & (traces["p2"][1:] >= 0.1 * VDD))[0]) == 24

    starts = np.array([start for start, rising in ramps["p1"] if rising]) * 1e-12
    assert p1.rise_low == pytest.approx(starts + 0.1e-9, abs=1e-15)
    assert p1.rise_middle == pytest.approx(starts + 0.5e-9, abs=1e-15)
    assert p1.rise_high == pytest.approx(starts + 0.9e-9, abs=1e-15)
    ends = np.array([start for start, rising in ramps["p1"] if not rising]) * 1e-12
    assert p1.fall_high == pytest.approx(ends + 0.1e-9, abs=1e-15)
    assert p1.fall_low == pytest.approx(ends + 0.9e-9, abs=1e-15)

    # p2 lifted past 10% when b1 rises is still low, p1 pulled under 90% is still high
    b1_rises = edges["b1"].rise_low
    assert np.interp(b1_rises, time, traces["p2"]) == pytest.approx(0.11 * VDD, abs=1e-9)
    assert np.all(p2.state(b1_rises) == LOW)
    assert np.all(p1.state(b1_rises + 0.6e-9) == HIGH)


@pytest.mark.parametrize("timing, overlap_ns, margin_ns", [
    ({}, 2.0, 2.0),
    ({"overlap": 1700, "before": 2300, "after": 2900}, 1.7, 2.3),
    ({"before": 3500, "after": 2600}, 2.0, 2.6),
    # main phases that do not overlap, so the own one falls through half 0.8 ns before the other rises
    ({"overlap": -2000, "before": 2300, "after": 2900}, -2.0, 2.1),
])
def test_overlap_and_boost_margin_known(timing, overlap_ns, margin_ns):
    ramps, bumps = phase_case([(60_000, 24)], **timing)
    time, traces = phase_waves(ramps, bumps, 600_000)
    edges = edges_of(traces, time)
    overlap, _ = clkphase_post.overlap(edges)
    margin, _ = clkphase_post.boost_margin(edges)
    assert overlap * 1e9 == pytest.approx(overlap_ns, abs=1e-6)
    assert margin * 1e9 == pytest.approx(margin_ns, abs=1e-6)
    _, overlaps = swap_overlaps(edges["p1"], edges["p2"], clkphase_post.SWAP_WINDOW_S)
    assert len(overlaps) == 11


@pytest.mark.parametrize("name, first, last, expected_ns", [
    ("overlap", 1200, 1500, 1.2), ("overlap", 1500, 1200, 1.2),
    ("before", 1300, 1600, 1.3), ("before", 1600, 1300, 1.3),
    ("after", 1400, 1800, 1.4), ("after", 1800, 1400, 1.4),
])
def test_least_of_two_in_both_orders(name, first, last, expected_ns):
    # half-periods 3 and 20: one swap or pulse with p2 rising, one with p1 rising
    ramps, bumps = phase_case([(60_000, 24)], {(name, 3): first, (name, 20): last})
    time, traces = phase_waves(ramps, bumps, 600_000)
    edges = edges_of(traces, time)
    figure = clkphase_post.overlap if name == "overlap" else clkphase_post.boost_margin
    value, _ = figure(edges)
    assert value * 1e9 == pytest.approx(expected_ns, abs=1e-6)


@pytest.mark.parametrize("tweaks", [{("before", 5): -400}, {("before", 0): -950}])
def test_boost_in_wrong_state_reads_minus_one(tweaks):
    # a b2 rising before p1 has fallen, and the first b1 rising before p1 is high
    ramps, bumps = phase_case([(60_000, 24)], tweaks)
    time, traces = phase_waves(ramps, bumps, 600_000)
    margin, where = clkphase_post.boost_margin(edges_of(traces, time))
    assert margin == pytest.approx(-1e-9, abs=1e-15)
    assert "1 rising with a main phase in the wrong state" in where


def test_too_few_swaps_and_pulses_fail():
    ramps, bumps = phase_case([(60_000, 20)])
    time, traces = phase_waves(ramps, bumps, 600_000)
    edges = edges_of(traces, time)
    with pytest.raises(MeasureError, match="19 swaps"):
        clkphase_post.overlap(edges)
    assert clkphase_post.boost_margin(edges)[0] * 1e9 == pytest.approx(2.0, abs=1e-6)
    ramps, bumps = phase_case([(60_000, 19)])
    time, traces = phase_waves(ramps, bumps, 600_000)
    with pytest.raises(MeasureError, match="19 full boost pulses"):
        clkphase_post.boost_margin(edges_of(traces, time))


# bench-like run: bursts between the stops of the clkphase stimulus
BENCH_BURSTS = [(60_000, 10), (500_000, 22), (1_140_000, 14), (1_640_000, 8)]
BENCH_DECK = """clock phase case
.param vdd=1.8
.param rest1_from=307n rest1_to=470n rest2_from=980n rest2_to=1120n rest3_from=1480n rest3_to=1620n
.control
tran 20p 1900n
.endc
.end
"""


def bench_case(folder, above_ps=(267_000, 473_000), extra=None, drop=None, stop_ps=1_900_000):
    ramps, bumps = phase_case(BENCH_BURSTS)
    time, traces = phase_waves(ramps, bumps, stop_ps)
    grid = time * 1e12
    traces["above"] = np.interp(grid, [0, above_ps[0], above_ps[0] + 200, above_ps[1], above_ps[1] + 200], [0, 0, VDD, VDD, 0])
    for name, corners, levels in extra or []:
        traces[name] = traces[name] + np.interp(grid, corners, levels, left=0.0, right=0.0)
    if drop:
        del traces[drop]
    write_raw(folder / "clkphase.raw", time, traces)
    (folder / "run.sp").write_text(BENCH_DECK)
    return folder


def run_post(folder):
    done = subprocess.run([sys.executable, str(Path(clkphase_post.__file__)), "--dir", str(folder)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def test_post_on_bench_like_run(tmp_path):
    done, figures = run_post(bench_case(tmp_path))
    assert done.returncode == 0, done.stdout
    assert figures["overlap_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["boost_margin_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["rest_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pulses_after_trip"] == 0
    assert "50 swaps" in done.stdout and "54 boost pulses" in done.stdout


@pytest.mark.parametrize("above_ps, expected", [((190_000, 473_000), 1), ((150_000, 473_000), 2), ((90_000, 473_000), 4), ((177_800, 473_000), 1)])
def test_post_counts_pulses_after_trip(tmp_path, above_ps, expected):
    # a pulse counts by its half-swing point, which at 177.8 ns lies just before the trip, and a
    # runt through half swing inside the window is no pulse
    runt = ("p1", [400_000, 401_000, 402_000, 403_000], [0.0, 0.6 * VDD, 0.6 * VDD, 0.0])
    done, figures = run_post(bench_case(tmp_path, above_ps, extra=[runt]))
    assert done.returncode == 0, done.stdout
    assert figures["pulses_after_trip"] == expected
    assert figures["rest_max_v"] == pytest.approx(0.6 * VDD, abs=1e-9)


@pytest.mark.parametrize("first, last", [((1, 0.15), (3, 0.05)), ((1, 0.05), (3, 0.15))])
def test_post_rest_highest_in_both_orders(tmp_path, first, last):
    starts = {1: 400_000, 3: 1_500_000}
    extra = [(node, [starts[window], starts[window] + 5000, starts[window] + 10_000], [0.0, level, 0.0])
             for node, (window, level) in (("b2", first), ("p1", last))]
    done, figures = run_post(bench_case(tmp_path, extra=extra))
    assert done.returncode == 0, done.stdout
    assert figures["rest_max_v"] == pytest.approx(0.15, abs=1e-9)


def test_post_fails_on_missing_node(tmp_path):
    done, figures = run_post(bench_case(tmp_path, drop="b2"))
    assert done.returncode != 0
    assert "b2 is not in the raw file" in done.stdout
    assert not figures

    # without above, the figures that do not need it are still printed
    done, figures = run_post(bench_case(tmp_path, drop="above"))
    assert done.returncode != 0
    assert "above is not in the raw file" in done.stdout
    assert sorted(figures) == ["boost_margin_ns", "overlap_ns", "rest_max_v"]


def test_post_fails_on_cut_or_short_raw(tmp_path):
    folder = bench_case(tmp_path)
    raw = folder / "clkphase.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: int(len(data) * 0.6)])
    done, figures = run_post(folder)
    assert done.returncode != 0 and not figures

    # a well-formed file that ends at 1.85 us of the deck's 1.9 us
    bench_case(folder, stop_ps=1_850_000)
    done, figures = run_post(folder)
    assert done.returncode != 0 and not figures
    assert "short of the deck's stop time" in done.stdout


def test_trips_counted_in_the_pumping_direction():
    import cycle_post

    time = np.linspace(0, 10e-6, 10001)
    # a negative output that passes -3.0 V falling at 2 us and 6 us, and wobbles by 2 mV at 4 us
    output = np.interp(time, [0, 2e-6, 3e-6, 4e-6, 4.1e-6, 5e-6, 6e-6, 7e-6, 10e-6],
                       [0.0, -3.0, -3.05, -2.999, -3.001, -2.9, -3.0, -3.1, -2.95])
    trips = cycle_post.trip_times(time, output, -3.0, True, 0.005)
    assert trips == pytest.approx([2e-6, 6e-6], abs=2e-9)
    # the same waveform mirrored above ground trips rising at the same times
    assert cycle_post.trip_times(time, -output, 3.0, False, 0.005) == pytest.approx(trips, abs=2e-9)


def test_transfers_after_trip_stop_at_a_pause():
    import cycle_post

    rises = np.array([10, 50, 90, 130, 300, 340]) * 1e-9
    # the train after a trip at 45 ns holds 50, 90 and 130 ns, then pauses for longer than 60 ns
    assert cycle_post.transfers_after([45e-9], rises, 40e-9) == [3]
    # a trip long before the next rise counts none, and one after the last rise counts none
    assert cycle_post.transfers_after([200e-9, 400e-9], rises, 40e-9) == [0, 0]
