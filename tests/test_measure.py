import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    box_drift,
    crossing_time,
    lowest_node,
    overshoot,
    phase_margin,
    read_named_wrdata,
    read_wrdata,
    settle_time,
    trim_search,
)


def table(values):
    return lambda code: values[code]


# TRIM SEARCH

def test_trim_linear_table_picks_upper_neighbour():
    values = [1.13 + 0.009 * code for code in range(16)]
    code, order = trim_search(table(values), 1.2)
    assert code == 8
    assert order == [8, 4, 6, 7]


def test_trim_nearer_neighbour_both_orders():
    below_nearer = [1.0] * 5 + [1.197, 1.205] + [1.3] * 9
    above_nearer = [1.0] * 5 + [1.196, 1.203] + [1.3] * 9
    assert trim_search(table(below_nearer), 1.2)[0] == 5
    assert trim_search(table(above_nearer), 1.2)[0] == 6


def test_trim_tie_goes_to_lower_code():
    values = [0.125 * code for code in range(16)]
    assert trim_search(table(values), 0.5625)[0] == 4
    values = [1.12 + 0.01 * code for code in range(16)]
    assert trim_search(table(values), 1.195)[0] == 7


def test_trim_exact_hit_keeps_that_code():
    values = [1.12 + 0.01 * code for code in range(16)]
    assert trim_search(table(values), values[11])[0] == 11


def test_trim_ends_of_range():
    assert trim_search(table([1.25 + 0.001 * k for k in range(16)]), 1.2)[0] == 0
    assert trim_search(table([1.10 + 0.001 * k for k in range(16)]), 1.2)[0] == 15


def test_trim_each_code_reachable():
    values = [1.125 + 0.01 * code for code in range(16)]
    for expected in range(16):
        assert trim_search(table(values), values[expected] + 0.001)[0] == expected


def test_trim_reversed_table_fails():
    with pytest.raises(MeasureError):
        trim_search(table([1.30 - 0.01 * code for code in range(16)]), 1.2)


def test_trim_reads_each_code_once():
    reads = []
    values = [1.13 + 0.009 * code for code in range(16)]

    def measure(code):
        reads.append(code)
        return values[code]

    trim_search(measure, 1.2)
    assert sorted(reads) == sorted(set(reads))


@pytest.mark.parametrize("bad", [None, float("nan"), "1.2"])
def test_trim_missing_reading_fails(bad):
    values = [1.13 + 0.009 * code for code in range(16)]
    values[4] = bad
    with pytest.raises(MeasureError):
        trim_search(table(values), 1.2)


# BOX DRIFT

TEMPS = np.arange(-40.0, 86.0, 5.0)


def test_box_linear_slope():
    volts = 1.2 + 100e-6 * (TEMPS - 27.0)
    result = box_drift(TEMPS, volts)
    assert result["drift_ppm"] == pytest.approx(100e-6 / 1.2 * 1e6, rel=1e-9)
    assert result["linear_ppm"] == pytest.approx(83.333, rel=1e-4)
    assert result["curvature_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert result["slope_uv_per_c"] == pytest.approx(100.0, rel=1e-9)


def test_box_slope_sign_kept():
    volts = 1.2 - 50e-6 * (TEMPS - 27.0)
    result = box_drift(TEMPS, volts)
    assert result["slope_uv_per_c"] == pytest.approx(-50.0, rel=1e-9)
    assert result["drift_ppm"] == pytest.approx(50e-6 / 1.2 * 1e6, rel=1e-9)


def test_box_parabola_is_curvature():
    volts = 1.2 - 1e-6 * (TEMPS - 22.5) ** 2
    result = box_drift(TEMPS, volts)
    v_nom = 1.2 - 1e-6 * 4.5 ** 2
    spread = 1e-6 * (62.5 ** 2 - 2.5 ** 2)
    assert result["v_nom"] == pytest.approx(v_nom, rel=1e-5)
    assert result["drift_ppm"] == pytest.approx(spread / (v_nom * 125) * 1e6, rel=1e-4)
    assert result["linear_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert result["curvature_ppm"] > 0.9 * result["drift_ppm"]


def test_box_nominal_from_27c():
    volts = 2.4 + 100e-6 * (TEMPS - 27.0)
    assert box_drift(TEMPS, volts)["drift_ppm"] == pytest.approx(100e-6 / 2.4 * 1e6, rel=1e-9)


@pytest.mark.parametrize(
    "temps, volts",
    [
        (TEMPS, np.full(TEMPS.size - 1, 1.2)),
        (TEMPS[::-1], np.full(TEMPS.size, 1.2)),
        (TEMPS, np.where(TEMPS == 0, np.nan, 1.2)),
        (np.array([30.0, 40.0, 50.0]), np.full(3, 1.2)),
        (np.array([-40.0, 85.0]), np.full(2, 1.2)),
    ],
)
def test_box_garbled_input_fails(temps, volts):
    with pytest.raises(MeasureError):
        box_drift(temps, volts)


# SETTLING

def test_settle_exponential_from_below():
    times = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    start = 2e-6
    volts = np.where(times < start, 0.0, 1.2 * (1 - np.exp(-(times - start) / tau)))
    assert settle_time(times, volts, start) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_exponential_from_above():
    times = np.linspace(0, 20e-6, 20001)
    tau = 0.5e-6
    start = 1e-6
    volts = np.where(times < start, 2.4, 1.2 * (1 + np.exp(-(times - start) / tau)))
    assert settle_time(times, volts, start) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_counts_last_exit():
    times = np.array([0.0, 1.0, 2.0, 2.5, 3.0, 10.0])
    volts = np.array([0.0, 1.2, 1.2, 1.25, 1.2, 1.2])
    assert settle_time(times, volts, 0.5) == pytest.approx(2.88 - 0.5, rel=1e-9)


def test_settle_already_inside():
    times = np.linspace(0, 1, 11)
    assert settle_time(times, np.full(11, 1.2), 0.3) == 0.0


def test_settle_never_settles_fails():
    times = np.linspace(0, 10e-6, 1001)
    volts = 1.2 + 0.1 * np.sin(2 * np.pi * 1e6 * times)
    with pytest.raises(MeasureError):
        settle_time(times, volts, 1e-6)


def test_settle_still_moving_fails():
    times = np.linspace(0, 10e-6, 1001)
    volts = 1.2 * times / 10e-6
    with pytest.raises(MeasureError):
        settle_time(times, volts, 1e-6)


@pytest.mark.parametrize(
    "times, volts, start",
    [
        (np.array([0.0, 1.0, 1.0, 2.0]), np.full(4, 1.2), 0.5),
        (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.2]), 0.5),
        (np.array([0.0, 1.0, 2.0]), np.full(3, 1.2), 3.0),
        (np.array([0.0, 1.0, 2.0]), np.zeros(3), 0.5),
    ],
)
def test_settle_garbled_input_fails(times, volts, start):
    with pytest.raises(MeasureError):
        settle_time(times, volts, start)


def test_crossing_rising_and_falling():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing_time(times, volts, 0.25, rising=True) == pytest.approx(0.25)
    assert crossing_time(times, volts, 0.25, rising=False) == pytest.approx(1.75)
    assert crossing_time(times, volts, 0.25, rising=True, after=1.5) == pytest.approx(2.25)
    with pytest.raises(MeasureError):
        crossing_time(times, volts, 2.0)


# OVERSHOOT

def spike_record(peak, at_us, final=1.2):
    times = np.linspace(0, 20e-6, 2001)
    values = np.where(times < 2e-6, 0.0, final)
    values = np.where(np.abs(times - at_us * 1e-6) < 0.5e-6, peak, values)
    return times, values


def test_overshoot_known_peak():
    times, values = spike_record(1.5, 5.0)
    assert overshoot(times, values, 2e-6) == pytest.approx(0.25, rel=1e-9)


def test_overshoot_none_for_first_order_rise():
    times = np.linspace(0, 20e-6, 2001)
    values = 1.2 * (1 - np.exp(-times / 1e-6))
    assert overshoot(times, values, 0.0) == 0.0


def test_overshoot_ignores_before_start():
    times, values = spike_record(2.4, 1.0)
    assert overshoot(times, values, 2e-6) == 0.0
    assert overshoot(times, values, 0.0) == pytest.approx(1.0, rel=1e-9)


def test_overshoot_takes_the_higher_of_two_peaks():
    times, early = spike_record(1.5, 5.0)
    _, late = spike_record(1.32, 12.0)
    both = np.maximum(early, late)
    assert overshoot(times, both, 2e-6) == pytest.approx(0.25, rel=1e-9)
    _, early = spike_record(1.32, 5.0)
    _, late = spike_record(1.5, 12.0)
    both = np.maximum(early, late)
    assert overshoot(times, both, 2e-6) == pytest.approx(0.25, rel=1e-9)


def test_overshoot_against_given_final():
    times, values = spike_record(1.5, 5.0)
    assert overshoot(times, values, 2e-6, final=1.0) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize(
    "times, values, start",
    [([0, 1, 2], [0.0, 1.0, 0.0], 0.0),
     ([0, 1, 2], [0.0, 1.0, -1.0], 0.0),
     ([0, 1, 2], [0.0, float("nan"), 1.0], 0.0),
     ([0, 1, 2], [0.0, 1.0], 0.0),
     ([0, 2, 1], [0.0, 1.0, 1.0], 0.0),
     ([0, 1, 2], [0.0, 1.0, 1.0], 5.0),
     ([], [], 0.0)])
def test_overshoot_garbled_input_fails(times, values, start):
    with pytest.raises(MeasureError):
        overshoot(times, values, start)


# PHASE MARGIN

def two_pole(freqs, gain, pole1, pole2):
    s = 2j * np.pi * freqs
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_pm_two_pole_known_answer():
    freqs = np.logspace(0, 9, 2000)
    gain, pole1, pole2 = 1e4, 100.0, 2e6
    pm, crossing = phase_margin(freqs, two_pole(freqs, gain, pole1, pole2))
    dense = np.logspace(5, 7, 200001)
    magnitude = np.abs(two_pole(dense, gain, pole1, pole2))
    f_unity = dense[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(f_unity / pole1) + math.atan(f_unity / pole2))
    assert pm == pytest.approx(expected, abs=0.1)
    assert crossing == pytest.approx(f_unity, rel=0.01)
    assert 60 < pm < 70


def test_pm_single_pole_near_90():
    freqs = np.logspace(0, 8, 800)
    pm, _ = phase_margin(freqs, two_pole(freqs, 1e3, 1e3, 1e12))
    assert pm == pytest.approx(90.0, abs=0.5)


PHASE_KNOTS = [0, 2.5, 3.2, 3.8, 4.5, 6]
CROSSINGS = [2 + 1 / 1.3, 3.5, 4 + 0.3 / 1.3]


def piecewise_loop(freqs, phases):
    log_f = np.log10(freqs)
    log_m = np.interp(log_f, [0, 2, 3, 4, 5, 6], [1, 1, -0.3, 0.3, -1, -1])
    phase = np.interp(log_f, PHASE_KNOTS, phases)
    return 10 ** log_m * np.exp(1j * np.radians(phase))


def margins(phases):
    return [180 + float(np.interp(x, PHASE_KNOTS, phases)) for x in CROSSINGS]


@pytest.mark.parametrize(
    "phases, smallest",
    [([0, -60, -90, -110, -140, -140], 2), ([0, -150, -60, -60, -90, -90], 0)],
)
def test_pm_smallest_of_three_crossings(phases, smallest):
    freqs = np.logspace(0, 6, 601)
    expected = margins(phases)
    assert expected[smallest] == min(expected)
    pm, crossing = phase_margin(freqs, piecewise_loop(freqs, phases))
    assert pm == pytest.approx(expected[smallest], abs=1e-6)
    assert math.log10(crossing) == pytest.approx(CROSSINGS[smallest], abs=1e-6)


def test_pm_inverted_sign_fails():
    freqs = np.logspace(0, 9, 900)
    with pytest.raises(MeasureError):
        phase_margin(freqs, -two_pole(freqs, 1e4, 100.0, 2e6))


# A follower loop with a ripple loop's integrator: the integrator leaks at 0.1 Hz, the main
# loop's dominant pole is at 1 Hz, and the integrator's path gives way to the main loop at a
# zero at 3 kHz. Between 1 Hz and 3 kHz the phase lies near -180 deg.
TYPE_TWO = {"gain": 4.5e10, "leak": 0.1, "pole1": 1.0, "zero": 3e3, "pole2": 2e6}


def type_two(freqs, lag=None):
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    w = {name: 2 * np.pi * value for name, value in TYPE_TWO.items() if name != "gain"}
    loop = TYPE_TWO["gain"] * (1 + s / w["zero"]) / (
        (1 + s / w["leak"]) * (1 + s / w["pole1"]) * (1 + s / w["pole2"]))
    if lag is not None:
        pole, zero = lag
        loop = loop * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
    return loop


def type_two_margin(lag=None):
    dense = np.logspace(5, 7, 200001)
    magnitude = np.abs(type_two(dense, lag))
    f_unity = dense[np.argmin(np.abs(magnitude - 1))]
    return 180 + math.degrees(np.angle(type_two(f_unity, lag))), f_unity


@pytest.mark.parametrize("start", [1e-3, 10.0])
def test_pm_type_two_known_answer(start):
    # From below the leak, and from inside the band near -180 deg.
    freqs = np.logspace(math.log10(start), 9, 1200)
    expected, f_unity = type_two_margin()
    pm, crossing = phase_margin(freqs, type_two(freqs))
    assert pm == pytest.approx(expected, abs=0.1)
    assert crossing == pytest.approx(f_unity, rel=0.01)
    assert 45 < pm < 60
    if start > 1:
        assert abs(math.degrees(np.angle(type_two(start)))) > 170


def test_pm_type_two_band_past_180():
    # A lag doublet takes the band to -213 deg, where the sweep starts: angle() reads +147.
    lag = (100.0, 400.0)
    freqs = np.logspace(math.log10(200), 9, 1000)
    assert math.degrees(np.angle(type_two(200.0, lag))) > 90
    expected, f_unity = type_two_margin(lag)
    pm, crossing = phase_margin(freqs, type_two(freqs, lag))
    assert pm == pytest.approx(expected, abs=0.1)
    assert crossing == pytest.approx(f_unity, rel=0.01)


@pytest.mark.parametrize("start", [1e-3, 10.0])
def test_pm_type_two_inverted_fails(start):
    freqs = np.logspace(math.log10(start), 9, 1200)
    with pytest.raises(MeasureError, match="not a negative-feedback"):
        phase_margin(freqs, -type_two(freqs))


def test_pm_type_two_garbled_fails():
    freqs = np.logspace(-3, 9, 1200)
    loop = type_two(freqs)
    holed = loop.copy()
    holed[600] = np.nan
    zeroed = loop.copy()
    zeroed[300] = 0
    for bad_freqs, bad_loop in [(freqs, holed), (freqs, zeroed), (freqs[:-1], loop),
                                (freqs[::-1], loop), (freqs[:20], loop[:20])]:
        with pytest.raises(MeasureError):
            phase_margin(bad_freqs, bad_loop)


def test_pm_sweep_too_short_for_the_slope_fails():
    freqs = np.logspace(6, 6.2, 50)
    loop = 10 ** (6.1 - np.log10(freqs))
    with pytest.raises(MeasureError, match="too short"):
        phase_margin(freqs, loop.astype(complex))


def test_pm_no_crossing_fails():
    freqs = np.logspace(0, 3, 300)
    with pytest.raises(MeasureError):
        phase_margin(freqs, two_pole(freqs, 1e4, 1e6, 1e7))


def test_pm_garbled_fails():
    freqs = np.logspace(0, 9, 900)
    loop = two_pole(freqs, 1e4, 100.0, 2e6)
    loop[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(freqs, loop)
    with pytest.raises(MeasureError):
        phase_margin(freqs[:-1], two_pole(freqs, 1e4, 100.0, 2e6))


# LOWEST NODE

@pytest.mark.parametrize("order", [0, 1])
def test_lowest_node_both_orders(order):
    names = ["v(a)", "v(b)"]
    columns = [np.array([1.8, 0.2, 0.9]), np.array([0.5, -0.15, 0.6])]
    if order:
        names, columns = names[::-1], columns[::-1]
    assert lowest_node(names, columns) == (pytest.approx(-0.15), "v(b)")


def test_lowest_node_tie_goes_to_first():
    assert lowest_node(["v(a)", "v(b)"], [np.array([0.0, 1.0]), np.array([1.0, 0.0])])[1] == "v(a)"


@pytest.mark.parametrize("names, columns", [
    ([], []),
    (["v(a)"], []),
    (["v(a)"], [np.array([])]),
    (["v(a)"], [np.array([0.1, np.nan])]),
])
def test_lowest_node_garbled_fails(names, columns):
    with pytest.raises(MeasureError):
        lowest_node(names, columns)


# RECORDS

def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0 2.0 1.0 3.0 4.0\n 2.0 5.0 2.0 6.0 7.0\n")
    scale, (real, cplx) = read_wrdata(path, ["r", "c"])
    assert list(scale) == [1.0, 2.0]
    assert list(real) == [2.0, 5.0]
    assert list(cplx) == [3.0 + 4.0j, 6.0 + 7.0j]


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0 2.0 1.0\n 2.0 5.0 2.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["r", "r"])
    path.write_text("")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["r"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["r"])


def test_read_named_wrdata(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time v(x.a) v(x.b)\n 0.0 1.0 2.0\n 1e-9 -0.5 3.0\n")
    scale, names, (first, second) = read_named_wrdata(path)
    assert list(scale) == [0.0, 1e-9]
    assert names == ["v(x.a)", "v(x.b)"]
    assert list(first) == [1.0, -0.5]
    assert list(second) == [2.0, 3.0]


@pytest.mark.parametrize("text", [
    " 0.0 1.0 2.0\n 1e-9 -0.5 3.0\n",
    " time v(a) v(b)\n 0.0 1.0\n",
    " time v(a) v(a)\n 0.0 1.0 2.0\n",
    " time v(a)\n",
    " time v(a)\n 0.0 nan\n",
    "",
])
def test_read_named_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_named_wrdata(path)
    with pytest.raises(MeasureError):
        read_named_wrdata(tmp_path / "absent.txt")
