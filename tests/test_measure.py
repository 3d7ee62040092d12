import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from fujel_measure import (  # noqa: E402
    MeasureError,
    Waves,
    deck_params,
    deck_stop_time,
    first_crossing,
    found,
    furthest_mean,
    mean_between,
    peak_to_peak,
    read_listing,
    read_raw,
    stress,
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
