import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError, clock_edges, whole_periods, window_mean, window_span  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
US = 1e-6

sys.path.insert(0, str(CASES))

import chop_records  # noqa: E402


def read_case(name):
    data = np.loadtxt(CASES / name)
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


# CLOCK EDGES AND WINDOWS

def test_clock_edges_rising_and_falling():
    times, (_, _, clock, *_) = read_case("chop_clocked.txt")
    rising = clock_edges(times, clock, rising=True)
    falling = clock_edges(times, clock, rising=False)
    assert rising == pytest.approx(np.arange(57) * US + 1e-9, abs=1e-13)
    assert falling == pytest.approx(np.arange(56) * US + 0.5 * US + 1e-9, abs=1e-13)


def test_clock_edges_of_a_still_record_fail():
    with pytest.raises(MeasureError):
        clock_edges([0, 1, 2], [0.3, 0.3, 0.3])


def test_whole_periods_of_a_1mhz_clock():
    edges = np.arange(16) * US + 1e-9
    assert whole_periods(edges, 4 * US, 2) == pytest.approx((11 * US + 1e-9, 15 * US + 1e-9, 4))


def test_whole_periods_of_a_100khz_clock():
    edges = np.arange(17) * 10 * US + 1e-9
    assert whole_periods(edges, 4 * US, 2) == pytest.approx((140 * US + 1e-9, 160 * US + 1e-9, 2))


@pytest.mark.parametrize("shift, count", [(-2.6e-12, 4), (2.6e-12, 4), (-10e-9, 5)])
def test_whole_periods_count_ignores_an_edge_a_few_ppm_early(shift, count):
    # The last edge interpolated 2.6 ps early (2.6 ppm of a period) still gives four periods for
    # 4 us; 10 ns early (1%) is a shorter period, and five are needed.
    edges = np.arange(16) * US + 1e-9
    edges[-1] += shift
    assert whole_periods(edges, 4 * US, 2, spread=0.02)[2] == count


def test_whole_periods_need_enough_edges():
    with pytest.raises(MeasureError):
        whole_periods(np.arange(4) * US, 4 * US, 2)
    with pytest.raises(MeasureError):
        whole_periods([1 * US, 2 * US], 4 * US, 2)
    with pytest.raises(MeasureError):
        whole_periods([], 4 * US, 2)


def test_whole_periods_of_an_unsteady_clock_fail():
    edges = np.sort(np.concatenate([np.arange(8) * US, [7.7 * US, 8.7 * US, 9.7 * US]]))
    with pytest.raises(MeasureError):
        whole_periods(edges, 4 * US, 2)


def test_window_mean_weighs_by_time():
    # five samples crowd the first microsecond, one covers the next three
    times = [0, 0.25, 0.5, 0.75, 1, 4]
    values = [1, 1, 1, 1, 1, 1]
    assert window_mean(times, values, 0, 4) == pytest.approx(1)
    values = [0, 0, 0, 0, 0, 3]
    # 0 up to 1, then a ramp to 3 at 4: (0 + 4.5) / 4
    assert window_mean(times, values, 0, 4) == pytest.approx(4.5 / 4)
    # the ends interpolated: 1.5 at 2.5, 3 at 4, so (1.5 + 3) / 2
    assert window_mean(times, values, 2.5, 4) == pytest.approx(2.25)


def test_window_span_interpolates_its_ends():
    times = [0, 1, 2, 3]
    values = [0, 10, 0, -10]
    assert window_span(times, values, 0.5, 1.5) == pytest.approx(5)
    assert window_span(times, values, 0.5, 2.5) == pytest.approx(15)


@pytest.mark.parametrize("start, end", [(-1, 2), (1, 4), (2, 2), (2, 1)])
def test_window_outside_the_record_fails(start, end):
    with pytest.raises(MeasureError):
        window_mean([0, 1, 2, 3], [0, 1, 2, 3], start, end)
    with pytest.raises(MeasureError):
        window_span([0, 1, 2, 3], [0, 1, 2, 3], start, end)


# CHOP BENCH

# Hand answers of the two records, worked in their generator's docstring: figure, value. The
# clocked record's settled figure is the start record's gain times its INT - VI change.
CLOCKED = {"chop_ripple_mv": 0.5396, "chop_mean_mv": 0.055, "chop_idd_ua": 27.6, "chop_period_us": 1.0,
           "chop_wake_us": 4.950126875, "chop_int_change_mv": 0.03, "chop_settled_mv": 0.012}
START = {"chop_gain": 0.4, "chop_start_ripple_mv": 0.83006, "chop_start_mean_mv": 0.0675,
         "chop_start_int_change_mv": -0.01, "chop_start_settled_mv": 0.004, "static_offset_mv": -0.09,
         "static_drift_mv": 0.03, "static_idd_ua": 25.0}
# The start record's fit: 43 means of 2 us from 14.0001 us, c 20 uV apart from one to the next
FIT_FROM = 14.0001 * US
FIT_MEANS = 43
FIT_STEP_V = 20e-6
FIT_SXX = FIT_STEP_V ** 2 * FIT_MEANS * (FIT_MEANS ** 2 - 1) / 12


def chop_folder(path, clocked=None, start=None):
    """chop.txt and start.txt: the committed records, or (times, vectors) in their place."""
    for name, case, record in (("chop.txt", "chop_clocked.txt", clocked), ("start.txt", "chop_start.txt", start)):
        if record is None:
            shutil.copy(CASES / case, path / name)
        else:
            chop_records.write(path / name, record[0], *record[1])
    return path


def assert_figures(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def with_column(record, index, values):
    times, vectors = record
    vectors = list(vectors)
    vectors[index] = values
    return times, vectors


def cut(record, end):
    times, vectors = record
    keep = times <= end
    return times[keep], [vector[keep] for vector in vectors]


def resampled(record, extra):
    """The same piecewise-linear record with samples added at `extra`."""
    times, vectors = record
    new = np.union1d(times, chop_records.snap(extra))
    return new, [np.interp(new, times, vector) for vector in vectors]


def triangle(record, index, start, end, area):
    """A triangle of that area added to one vector from start to end, on samples of its own."""
    times, vectors = resampled(record, [start, (start + end) / 2, end])
    bump = np.interp(times, chop_records.snap([start, (start + end) / 2, end]), [0, 2 * area / (end - start), 0])
    return with_column((times, vectors), index, vectors[index] + bump)


def moved_enable(record, rise):
    """EN rising over 2 ns from `rise`, through 0.9 V 1 ns after it."""
    times, _ = record = resampled(record, [rise, rise + 2e-9])
    return with_column(record, 3, np.interp(times, chop_records.snap([0, rise, rise + 2e-9, times[-1]]),
                                            [0, 0, 1.8, 1.8]))


def test_chop_records_match_their_generator(tmp_path):
    for name, record in (("chop_clocked.txt", chop_records.clocked), ("chop_start.txt", chop_records.started)):
        times, vectors = record()
        chop_records.write(tmp_path / name, times, *vectors)
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_chop_known_answers(tmp_path):
    figures = post.chop(chop_folder(tmp_path), 27.0)
    assert set(figures) == set(CLOCKED) | set(START)
    assert_figures(figures, CLOCKED)
    assert_figures(figures, START)


@pytest.mark.parametrize("end", [56.05, 56.2, 56.45])
def test_chop_window_is_whole_periods(tmp_path, end):
    # Where the record ends after the last rising edge moves nothing: the window is the same
    # whole periods, 52.001 to 56.001 us.
    figures = post.chop(chop_folder(tmp_path, clocked=cut(chop_records.clocked(end=56.5 * US), end * US)), 27.0)
    assert_figures(figures, CLOCKED)


# LOOP GAIN FROM THE STATIC PART

@pytest.mark.parametrize("rate, slope, offset_mv", [
    (-10.0, -0.4, -0.09),   # c falling, VREF - VSEL rising
    (10.0, 0.4, -0.09),     # both rising
    (10.0, -0.4, -0.07),    # c rising, VREF - VSEL falling
    (-10.0, 0.4, -0.07),    # both falling
])
def test_chop_gain_either_direction_and_sign(tmp_path, rate, slope, offset_mv):
    # The static VREF - VSEL moves at slope * rate = +-4 V/s to -0.08 mV at 100.001 us: -0.08 -+ 0.01
    # mV over the static window, a drift of 4 V/s * 7.5 us either way
    record = chop_records.started(static_rate=rate, static_gain=slope)
    figures = post.chop(chop_folder(tmp_path, start=record), 27.0)
    assert_figures(figures, {**START, **CLOCKED, "static_offset_mv": offset_mv})


@pytest.mark.parametrize("slope, offset_mv, drift_mv", [
    (-0.25, -0.08625, 0.01875),   # 2.5 V/s of drift: -0.08 - 0.00625, 2.5 V/s * 7.5 us
    (-0.8, -0.1, 0.06),           # 8 V/s: -0.08 - 0.02, 8 V/s * 7.5 us
])
def test_chop_gain_scales_both_settled_figures(tmp_path, slope, offset_mv, drift_mv):
    gain = abs(slope)
    record = chop_records.started(static_gain=slope)
    figures = post.chop(chop_folder(tmp_path, start=record), 27.0)
    assert_figures(figures, {"chop_gain": gain, "chop_start_settled_mv": gain * 0.01,
                             "chop_settled_mv": gain * 0.03, "chop_start_int_change_mv": -0.01,
                             "chop_int_change_mv": 0.03, "static_offset_mv": offset_mv,
                             "static_drift_mv": drift_mv, "chop_start_ripple_mv": 0.83006})


def test_loop_gain_on_the_start_record():
    # From 12 us after EN to CHOP's start, and over any later stretch of the static part
    times, (vref, vsel, _, _, _, _, integ, vi) = read_case("chop_start.txt")
    assert post.loop_gain(times, vref, vsel, integ - vi, FIT_FROM, 100.001 * US) == pytest.approx(0.4, rel=1e-9)
    assert post.loop_gain(times, vref, vsel, integ - vi, 60 * US, 80 * US) == pytest.approx(0.4, rel=1e-9)


def test_chop_gain_fit_starts_12_us_after_enable(tmp_path):
    # D = 132.44 uV on the 2 us mean from 14.0001 us, the first fitted, where c lies 21 steps of
    # 20 uV above the means' middle: the slope moves by D * 420 uV / (43 * 1848 / 12 * (20 uV)^2)
    # = +0.021, from -0.4 to -0.379. The same triangle 1 us earlier, ending where the fit starts,
    # moves nothing.
    area = 132.44e-6 * 2 * US
    record = chop_records.started()
    early = post.chop(chop_folder(tmp_path, start=triangle(record, 0, 13.0001 * US, FIT_FROM, area)), 27.0)
    assert_figures(early, {**START, **CLOCKED})
    first = post.chop(chop_folder(tmp_path, start=triangle(record, 0, FIT_FROM, 15.0001 * US, area)), 27.0)
    assert 132.44e-6 * 420e-6 / FIT_SXX == pytest.approx(0.021, rel=1e-12)
    assert_figures(first, {**START, **CLOCKED, "chop_gain": 0.379, "chop_start_settled_mv": 0.00379,
                           "chop_settled_mv": 0.01137})


def test_chop_gain_fit_takes_the_last_mean_before_chop(tmp_path):
    # On the 2 us mean from 98.0001 us, the last, 21 steps below the middle: -0.4 - 0.021. The
    # triangle lies in the static window too, raising its offset by 264.88 pV s / 5 us.
    area = 132.44e-6 * 2 * US
    record = triangle(chop_records.started(), 0, 98.0001 * US, 99.0001 * US, area)
    figures = post.chop(chop_folder(tmp_path, start=record), 27.0)
    assert_figures(figures, {**CLOCKED, "chop_gain": 0.421, "chop_start_settled_mv": 0.00421,
                             "chop_settled_mv": 0.01263, "static_offset_mv": -0.037024,
                             "static_drift_mv": 0.082976, "chop_start_int_change_mv": -0.01})


def test_chop_ripple_large_drops_only_the_wake(tmp_path, capsys):
    # A, the chopped offset's own slope against c, eight times larger in the clocked record:
    # 4.3168 mV of ripple, over a tenth of the 1% band, so the record still moves at its end and
    # the wake goes missing; mean 0.05 + 0.04 mV. The gain and settled figures stay.
    record = chop_records.clocked(offset=0.8e-3, gain=16.0)
    figures = post.chop(chop_folder(tmp_path, clocked=record), 27.0)
    assert set(figures) == (set(CLOCKED) | set(START)) - {"chop_wake_us"}
    assert_figures(figures, {**START, "chop_ripple_mv": 4.3168, "chop_mean_mv": 0.09,
                             "chop_settled_mv": 0.012, "chop_int_change_mv": 0.03, "chop_idd_ua": 27.6})
    assert "no wake time" in capsys.readouterr().err


# SETTLED FIGURES

@pytest.mark.parametrize("slope, error, expected", [
    # c falling: INT - VI changes by -0.03 mV; a rises, so the ripple's glitches are the window's
    # last (0.12 + 0.1202 at 55.001 us, 0.13 + 0.1302 at 55.501 us) and the mean 0.05 - 0.005; the
    # band 1% of 1.200045 V
    (-10.0, 0.05e-3, {"chop_ripple_mv": 0.5004, "chop_mean_mv": 0.045, "chop_int_change_mv": -0.03,
                      "chop_settled_mv": 0.012, "chop_wake_us": 4.950085625}),
    # the mean error negative: |-0.05 + 0.005|; the band 1% of 1.199955 V
    (10.0, -0.05e-3, {"chop_ripple_mv": 0.5396, "chop_mean_mv": 0.045, "chop_int_change_mv": 0.03,
                      "chop_settled_mv": 0.012, "chop_wake_us": 4.949714375}),
    # both
    (-10.0, -0.05e-3, {"chop_ripple_mv": 0.5004, "chop_mean_mv": 0.055, "chop_int_change_mv": -0.03,
                       "chop_settled_mv": 0.012}),
    # c twice as fast: 0.06 mV of change
    (20.0, 0.05e-3, {"chop_int_change_mv": 0.06, "chop_settled_mv": 0.024}),
])
def test_chop_clocked_either_direction_and_sign(tmp_path, slope, error, expected):
    figures = post.chop(chop_folder(tmp_path, clocked=chop_records.clocked(slope=slope, error=error)), 27.0)
    assert_figures(figures, expected)
    assert_figures(figures, START)


@pytest.mark.parametrize("slope, error, rate, expected", [
    # c rising: INT - VI changes by +0.01 mV; a falls, the glitches at 150.001 us (0.23 + 0.22997)
    # and 155.001 us (0.215 + 0.21497); the static offset meets e - a = -0.06 - 0.38 mV at 100.001 us
    (1.0, -0.06e-3, -10.0, {"chop_start_ripple_mv": 0.88994, "chop_start_mean_mv": 0.0525,
                            "chop_start_int_change_mv": 0.01, "chop_start_settled_mv": 0.004,
                            "chop_gain": 0.4, "static_offset_mv": -0.45, "static_drift_mv": 0.03}),
    # the mean error positive: |0.06 - 0.0075|; static 0.06 - 0.02 mV at 100.001 us
    (-1.0, 0.06e-3, -10.0, {"chop_start_ripple_mv": 0.83006, "chop_start_mean_mv": 0.0525,
                            "chop_start_int_change_mv": -0.01, "chop_start_settled_mv": 0.004,
                            "chop_gain": 0.4, "static_offset_mv": 0.03, "static_drift_mv": 0.03}),
    # c three times as fast: -0.03 mV of change
    (-3.0, -0.06e-3, -10.0, {"chop_start_int_change_mv": -0.03, "chop_start_settled_mv": 0.012,
                             "chop_gain": 0.4}),
    # 8 V/s of drift: -0.08 - 0.02 mV, against -0.08 - 0.08 mV before
    (-1.0, -0.06e-3, -20.0, {"chop_start_ripple_mv": 0.83006, "chop_start_mean_mv": 0.0675,
                             "chop_gain": 0.4, "static_offset_mv": -0.1, "static_drift_mv": 0.06}),
])
def test_chop_start_either_direction_and_sign(tmp_path, slope, error, rate, expected):
    record = chop_records.started(slope=slope, error=error, static_rate=rate)
    figures = post.chop(chop_folder(tmp_path, start=record), 27.0)
    assert_figures(figures, expected)
    assert_figures(figures, CLOCKED)


def test_chop_inverted_clock_keeps_the_settling(tmp_path):
    # CHOP upside down, the record run half a period longer so that its window, 52.501 to 56.501 us,
    # starts 50 us after EN: c's means over its first and last periods -10 and +20 uV. The ripple's
    # glitches: 0.12 + 0.1198 at 53.001 us and 0.13 + 0.1298 at 52.501 us; the mean 0.05 - 0.005.
    times, vectors = chop_records.clocked(end=56.75 * US)
    record = with_column((times, vectors), 2, 1.8 - vectors[2])
    figures = post.chop(chop_folder(tmp_path, clocked=record), 27.0)
    assert_figures(figures, {"chop_int_change_mv": 0.03, "chop_settled_mv": 0.012, "chop_ripple_mv": 0.4996,
                             "chop_mean_mv": 0.045, "chop_idd_ua": 27.6, "chop_period_us": 1.0,
                             "chop_wake_us": 4.950085625})


def test_chop_inverted_clock_on_the_deck_s_record_is_refused(tmp_path):
    # The record ends a quarter period after a falling edge: the window, 51.501 to 55.501 us,
    # starts 49.5 us after EN.
    times, vectors = chop_records.clocked()
    with pytest.raises(MeasureError, match="window starts"):
        post.chop(chop_folder(tmp_path, clocked=with_column((times, vectors), 2, 1.8 - vectors[2])), 27.0)


def test_chop_clocked_int_minus_vi_still_settles_at_zero(tmp_path):
    # INT = VI in the clocked record: no change and nothing to settle; the gain is the start's
    times, vectors = chop_records.clocked()
    figures = post.chop(chop_folder(tmp_path, clocked=with_column((times, vectors), 6, vectors[7])), 27.0)
    assert figures["chop_int_change_mv"] == 0
    assert figures["chop_settled_mv"] == 0
    assert_figures(figures, {**START, "chop_ripple_mv": 0.5396, "chop_mean_mv": 0.055})


# WINDOWS REFUSED

def test_chop_window_less_than_50_us_after_enable_fails(tmp_path):
    # cut a period short: the window 51.001 to 55.001 us
    with pytest.raises(MeasureError, match="window starts"):
        post.chop(chop_folder(tmp_path, clocked=cut(chop_records.clocked(), 55.25 * US)), 27.0)
    # EN 1 us later, through 0.9 V at 3.001 us
    with pytest.raises(MeasureError, match="window starts"):
        post.chop(chop_folder(tmp_path, clocked=moved_enable(chop_records.clocked(), 3 * US)), 27.0)


def test_chop_window_more_than_50_us_after_enable_passes(tmp_path):
    # EN 1 us earlier, through 0.9 V at 1.001 us: the wake is counted from 1.001 us
    record = moved_enable(chop_records.clocked(), 1 * US)
    figures = post.chop(chop_folder(tmp_path, clocked=record), 27.0)
    assert_figures(figures, {**CLOCKED, "chop_wake_us": 5.949226875})


def test_chop_start_window_less_than_50_us_after_chop_starts_fails(tmp_path):
    # The record's window starts just 50 us after CHOP's first crossing (passes above); a period
    # short, 40 us
    with pytest.raises(MeasureError, match="window starts"):
        post.chop(chop_folder(tmp_path, start=cut(chop_records.started(), 162.5 * US)), 27.0)


def test_chop_start_clocked_from_the_start_fails(tmp_path):
    # CHOP running from t = 0 in the start run leaves no static part after EN
    with pytest.raises(MeasureError, match="within 27 us"):
        post.chop(chop_folder(tmp_path, start=chop_records.clocked()), 27.0)


@pytest.mark.parametrize("rise, passes", [
    (1 * US, True),          # fit from 13.001 us: the first mean partly held, still on the line
    (72.999 * US, True),     # EN through 0.9 V at 73.000 us, 27.001 us before CHOP: fit from 85 us
    (73.001 * US, False),    # 73.002 us, 26.999 us before CHOP's first crossing at 100.001 us
    (80 * US, False),
])
def test_chop_start_more_than_27_us_after_enable(tmp_path, rise, passes):
    record = moved_enable(chop_records.started(), rise)
    if passes:
        assert_figures(post.chop(chop_folder(tmp_path, start=record), 27.0), {**START, **CLOCKED})
    else:
        with pytest.raises(MeasureError, match="within 27 us"):
            post.chop(chop_folder(tmp_path, start=record), 27.0)


def test_chop_static_current_over_the_5_us_before_chop(tmp_path):
    # 5 uA for 1 us (a triangle on 1 us samples) just before the window is not read; inside it adds
    # 5 uA * 1 us / 5 us
    times, vectors = chop_records.started()
    for peak, expected in ((94 * US, 25.0), (97 * US, 26.0)):
        idd = vectors[4] + np.interp(times, [peak - 1 * US, peak, peak + 1 * US], [0, 5e-6, 0])
        figures = post.chop(chop_folder(tmp_path, start=with_column((times, vectors), 4, idd)), 27.0)
        assert figures["static_idd_ua"] == pytest.approx(expected, rel=1e-9)


# GAIN FIT REFUSED

def fit_line(rate=10.0, slope=-0.4):
    """40 us of VREF - VSEL on a line against INT - VI, INT - VI moving at rate."""
    times = np.arange(0, 40.05 * US, 0.1 * US)
    integ = rate * times
    return times, 1.2 + 0.1e-3 + slope * integ, np.full(times.size, 1.2), integ


@pytest.mark.parametrize("start", [0.0, FIT_FROM, 27.0001 * US])
@pytest.mark.parametrize("span, means", [(4 * US, 2), (5.999 * US, 2), (6 * US, 3), (7.999 * US, 3), (8 * US, 4)])
def test_loop_gain_needs_three_means(start, span, means):
    # Whole 2 us means only: a span of 6 us holds three wherever it starts
    times, vref, vsel, integ = fit_line()
    if means < 3:
        with pytest.raises(MeasureError, match="means to fit"):
            post.loop_gain(times, vref, vsel, integ, start, start + span)
    else:
        assert post.loop_gain(times, vref, vsel, integ, start, start + span) == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("rate", [10.0, -10.0])
@pytest.mark.parametrize("slope", [0.4, -0.4])
def test_loop_gain_either_sign(rate, slope):
    times, vref, vsel, integ = fit_line(rate, slope)
    assert post.loop_gain(times, vref, vsel, integ, 1 * US, 31 * US) == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("moved_uv, passes", [(10.1, True), (9.9, False)])
def test_loop_gain_needs_int_minus_vi_to_move_10_uv(moved_uv, passes):
    # three means, their middles 4 us apart end to end
    times, vref, vsel, integ = fit_line(rate=moved_uv * 1e-6 / (4 * US))
    if passes:
        assert post.loop_gain(times, vref, vsel, integ, 0, 6 * US) == pytest.approx(0.4, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="no gain"):
            post.loop_gain(times, vref, vsel, integ, 0, 6 * US)


@pytest.mark.parametrize("moved_uv, passes", [(10.1, True), (-10.1, True), (9.9, False), (-9.9, False)])
def test_chop_start_int_minus_vi_moving_about_10_uv(tmp_path, moved_uv, passes):
    # c moves rate * 84 us between the first and last means' middles
    folder = chop_folder(tmp_path, start=chop_records.started(static_rate=moved_uv * 1e-6 / (84 * US)))
    if passes:
        figures = post.chop(folder, 27.0)
        assert_figures(figures, {"chop_gain": 0.4, "chop_start_settled_mv": 0.004, "chop_settled_mv": 0.012})
    else:
        with pytest.raises(MeasureError, match="no gain"):
            post.chop(folder, 27.0)


@pytest.mark.parametrize("still", ["rate", "int"])
def test_chop_start_int_minus_vi_still_fails(tmp_path, still):
    # INT - VI held through the static part, or INT = VI throughout
    if still == "rate":
        record = chop_records.started(static_rate=0.0)
    else:
        times, vectors = chop_records.started()
        record = with_column((times, vectors), 6, vectors[7])
    with pytest.raises(MeasureError, match="no gain"):
        post.chop(chop_folder(tmp_path, start=record), 27.0)


# BROKEN RECORDS

@pytest.mark.parametrize("name", ["chop.txt", "start.txt"])
def test_chop_missing_record_fails(tmp_path, name):
    chop_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        post.chop(tmp_path, 27.0)


@pytest.mark.parametrize("name", ["chop.txt", "start.txt"])
@pytest.mark.parametrize("garble", ["column", "text", "number", "nan", "empty"])
def test_chop_garbled_record_fails(tmp_path, name, garble):
    chop_folder(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if garble == "column":
        lines = [" ".join(line.split()[:-2]) for line in lines]
    elif garble == "text":
        lines[len(lines) // 2] = "Error: no such vector xana.xbuf.vi"
    elif garble == "number":
        parts = lines[-3].split()
        parts[13] = parts[13] + "x"
        lines[-3] = " ".join(parts)
    elif garble == "nan":
        parts = lines[-3].split()
        parts[1] = "nan"
        lines[-3] = " ".join(parts)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.chop(tmp_path, 27.0)


@pytest.mark.parametrize("record", ["clocked", "start"])
@pytest.mark.parametrize("scale", [0.0, 0.5])
def test_chop_still_or_small_clock_fails(tmp_path, record, scale):
    # CHOP still, or swinging 0.9 V against EN's 1.8 V
    times, vectors = chop_records.clocked() if record == "clocked" else chop_records.started()
    folder = chop_folder(tmp_path, **{record: with_column((times, vectors), 2, scale * vectors[2])})
    with pytest.raises(MeasureError, match="CHOP swings"):
        post.chop(folder, 27.0)


@pytest.mark.parametrize("record", ["clocked", "start"])
@pytest.mark.parametrize("ratio, running", [(0.3, False), (1.6, False), (0.6, True), (1.4, True)])
def test_chop_core_off_fails(tmp_path, record, ratio, running):
    # the core's I*R at the record's end against 84.4 mV at 27 C
    times, vectors = chop_records.clocked() if record == "clocked" else chop_records.started()
    ir = vectors[5].copy()
    ir[-1] *= ratio
    folder = chop_folder(tmp_path, **{record: with_column((times, vectors), 5, ir)})
    if running:
        assert_figures(post.chop(folder, 27.0), {**CLOCKED, **START})
    else:
        with pytest.raises(MeasureError, match="core not running"):
            post.chop(folder, 27.0)


def test_chop_core_checked_against_its_temperature(tmp_path):
    # 84.4 mV is 0.45 of the core's I*R at 400 C and 1.56 of it at -80 C
    chop_folder(tmp_path)
    for temp_c in (400.0, -80.0):
        with pytest.raises(MeasureError, match="core not running"):
            post.chop(tmp_path, temp_c)


# PRINTED FIGURES

def test_chop_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(chop_folder(tmp_path)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["post.py", "chop"]) == 0
    (tmp_path / "post.log").write_text(capsys.readouterr().out)
    printed = post.read_figures(tmp_path / "post.log")
    assert set(printed) == set(CLOCKED) | set(START)
    for name, value in {**CLOCKED, **START}.items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("name", ["chop.txt", "start.txt"])
def test_chop_main_fails_on_a_missing_record(tmp_path, monkeypatch, name):
    chop_folder(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["post.py", "chop"]) == 1


# CHOPPED NOISE ESTIMATE

# tests/cases/noise_chop_summary.txt: the twelve chopped devices with 3 uV of flicker and 1 uV of
# channel noise each, a bias device (20 and 4 uV), an unchopped buffer device (2 and 1 uV) and a
# 5 uV resistor: 566e-12 V^2 in all, 108e-12 of it the chopped devices' flicker.
NOISE_SUMMARY = (CASES / "noise_chop_summary.txt").read_text()
FLICKER_LINE = "onoise_total.m.xana.xbuf.xmrs3b.msky130_fd_pr__nfet_01v8.1overf"


def summary_entries(text=NOISE_SUMMARY, tmp_path=None):
    path = tmp_path / "summary.txt"
    path.write_text(text)
    return post.read_noise_summary(path)


def noise_folder(path, low=NOISE_SUMMARY, high=NOISE_SUMMARY):
    (path / "summary_low.txt").write_text(low)
    (path / "summary_high.txt").write_text(high)
    return path


@pytest.mark.parametrize("f_chop, ef, share", [(10, 1.0, 0.21497576854), (10, 0.5, 0.55), (3, 0.0, 1.0),
                                               (1e6, 0.84, 1.91692e-5)])
def test_moved_flicker_known_shares(f_chop, ef, share):
    # ef 1: 9.9 Hz / (10 Hz ln 100); ef 0.5: 0.5 / (10 - 1) * 9.9; white: all of it stays
    assert post.moved_flicker(2e-12, f_chop, (0.1, 10.0), ef) == pytest.approx(2e-12 * share, rel=1e-5)


@pytest.mark.parametrize("f_chop, band, power", [(0, (0.1, 10), 1e-12), (1e6, (10, 0.1), 1e-12),
                                                 (1e6, (0, 10), 1e-12), (1e6, (0.1, 10), -1e-12)])
def test_moved_flicker_out_of_range_fails(f_chop, band, power):
    with pytest.raises(MeasureError):
        post.moved_flicker(power, f_chop, band, 1.0)


def every(ef):
    return {model: ef for model in post.FLICKER_EF}


def test_chopped_noise_known_answers(tmp_path):
    total, entries = summary_entries(tmp_path=tmp_path)
    assert total == pytest.approx(math.sqrt(566e-12), rel=1e-9)
    # 458e-12 stays; the 108e-12 of flicker leaves 0.215 or 0.55 of itself at 10 Hz
    assert post.chopped_noise(total, entries, 10, exponents=every(1.0)) == pytest.approx(21.9366675e-6, rel=1e-7)
    assert post.chopped_noise(total, entries, 10, exponents=every(0.5)) == pytest.approx(22.7464283e-6, rel=1e-7)
    assert post.chopped_noise(total, entries, 1e6, exponents=every(1.0)) == pytest.approx(21.4009400e-6, rel=1e-7)


def test_chopped_noise_takes_each_models_exponent(tmp_path):
    # six nfet_01v8 devices at ef 0.5 leave 0.55 of 54e-12 at 10 Hz; the rest are white here
    total, entries = summary_entries(tmp_path=tmp_path)
    exponents = every(0.0)
    exponents["sky130_fd_pr__nfet_01v8"] = 0.5
    expected = math.sqrt(458e-12 + 0.55 * 54e-12 + 54e-12)
    assert post.chopped_noise(total, entries, 10, exponents=exponents) == pytest.approx(expected, rel=1e-7)


def test_chopped_noise_model_without_exponent_fails(tmp_path):
    text = NOISE_SUMMARY.replace("xmtop1a.msky130_fd_pr__pfet_01v8", "xmtop1a.msky130_fd_pr__pfet_01v8_hvt")
    assert text != NOISE_SUMMARY
    total, entries = summary_entries(text, tmp_path)
    with pytest.raises(MeasureError):
        post.chopped_noise(total, entries, 1e6)


@pytest.mark.parametrize("old, new", [
    (FLICKER_LINE + " = 3.0000000000e-06\n", ""),
    ("xbuf.xmpair1.", "xbuf.xmpairx."),
    (FLICKER_LINE, FLICKER_LINE.replace("1overf", "flicker")),
])
def test_chopped_noise_missing_device_fails(tmp_path, old, new):
    text = NOISE_SUMMARY.replace(old, new)
    assert text != NOISE_SUMMARY
    total, entries = summary_entries(text, tmp_path)
    with pytest.raises(MeasureError):
        post.chopped_noise(total, entries, 1e6)


def test_chopped_noise_summary_that_does_not_add_up_fails(tmp_path):
    text = NOISE_SUMMARY.replace("onoise_total = 2.3790754507e-05", "onoise_total = 2.5000000000e-05")
    total, entries = summary_entries(text, tmp_path)
    with pytest.raises(MeasureError):
        post.chopped_noise(total, entries, 1e6)


def test_noise_chop_figures(tmp_path):
    figures = post.noise_chop(noise_folder(tmp_path), 27.0)
    assert figures["noise_lf_static_low_uv"] == pytest.approx(23.7907545, rel=1e-7)
    assert figures["noise_lf_static_high_uv"] == pytest.approx(23.7907545, rel=1e-7)
    # the kit's ef: of the flicker, 1.917e-5 (nfet_01v8), 1.114e-5 (pfet_01v8_lvt) and 2.150e-6
    # (pfet_01v8) left at 1 MHz; 1.326e-4, 8.450e-5 and 2.150e-5 at 100 kHz
    assert figures["noise_lf_chop_low_1mhz_uv"] == pytest.approx(21.4009652, rel=1e-8)
    assert figures["noise_lf_chop_low_100khz_uv"] == pytest.approx(21.4011555, rel=1e-8)
    assert figures["noise_lf_chop_uv"] == pytest.approx(21.4011555, rel=1e-8)
    assert figures["noise_lf_static_uv"] == pytest.approx(23.7907545, rel=1e-7)


def louder(text, factor):
    """A summary with the bias device's noise and the total raised to keep it whole."""
    old_total = 566e-12
    extra = 416e-12 * (factor ** 2 - 1)
    text = text.replace("onoise_total = 2.3790754507e-05", f"onoise_total = {math.sqrt(old_total + extra):.10e}")
    for source, value in (("", math.sqrt(416e-12)), (".1overf", 20e-6), (".id", 4e-6)):
        name = f"onoise_total.m.xana.xbias.xmn1.msky130_fd_pr__nfet_01v8{source} = "
        text = text.replace(f"{name}{value:.10e}", f"{name}{value * factor:.10e}")
    return text


@pytest.mark.parametrize("worse", ["low", "high"])
def test_noise_chop_takes_the_worse_phase(tmp_path, worse):
    loud = louder(NOISE_SUMMARY, 1.5)
    summaries = {"low": loud if worse == "low" else NOISE_SUMMARY,
                 "high": loud if worse == "high" else NOISE_SUMMARY}
    figures = post.noise_chop(noise_folder(tmp_path, summaries["low"], summaries["high"]), 27.0)
    better = "high" if worse == "low" else "low"
    # 416e-12 * 2.25 for the bias device
    assert figures["noise_lf_static_uv"] == pytest.approx(math.sqrt(566e-12 + 520e-12) * 1e6, rel=1e-7)
    assert figures["noise_lf_static_uv"] == figures[f"noise_lf_static_{worse}_uv"]
    assert figures[f"noise_lf_static_{better}_uv"] == pytest.approx(23.7907545, rel=1e-7)
    assert figures["noise_lf_chop_uv"] == figures[f"noise_lf_chop_{worse}_100khz_uv"]
    assert figures["noise_lf_chop_uv"] > figures[f"noise_lf_chop_{better}_100khz_uv"]


@pytest.mark.parametrize("name", ["summary_low.txt", "summary_high.txt"])
def test_noise_chop_missing_summary_fails(tmp_path, name):
    noise_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises((MeasureError, OSError)):
        post.noise_chop(tmp_path, 27.0)


@pytest.mark.parametrize("old, new", [
    ("onoise_total = 2.3790754507e-05\n", ""),
    (FLICKER_LINE + " = 3.0000000000e-06", FLICKER_LINE + " = 3.0e-06x"),
    (FLICKER_LINE + " = 3.0000000000e-06", FLICKER_LINE + " = nan"),
    (FLICKER_LINE + " = 3.0000000000e-06", FLICKER_LINE + " ="),
    ("onoise_total_rtest = 0.0000000000e+00", FLICKER_LINE + " = 3.0000000000e-06"),
])
@pytest.mark.parametrize("phase", ["low", "high"])
def test_noise_chop_garbled_summary_fails(tmp_path, old, new, phase):
    text = NOISE_SUMMARY.replace(old, new)
    assert text != NOISE_SUMMARY
    folder = noise_folder(tmp_path, text if phase == "low" else NOISE_SUMMARY,
                          text if phase == "high" else NOISE_SUMMARY)
    with pytest.raises(MeasureError):
        post.noise_chop(folder, 27.0)


# REPEATED SAMPLES

def repeat_row(path, index, change=0.0):
    rows = path.read_text().splitlines()
    values = rows[index].split()
    if change:
        values[1] = f"{float(values[1]) + change:.10g}"
    rows.insert(index + 1, " ".join(values))
    path.write_text("\n".join(rows) + "\n")


def test_chop_record_drops_a_repeated_sample(tmp_path):
    shutil.copy(CASES / "chop_start.txt", tmp_path / "start.txt")
    before = post.chop_record(tmp_path / "start.txt", 27.0)
    repeat_row(tmp_path / "start.txt", 200)
    after = post.chop_record(tmp_path / "start.txt", 27.0)
    assert all(np.array_equal(a, b) for a, b in zip(before, after))


def test_chop_record_refuses_a_time_repeated_with_other_values(tmp_path):
    shutil.copy(CASES / "chop_start.txt", tmp_path / "start.txt")
    repeat_row(tmp_path / "start.txt", 200, change=1e-4)
    with pytest.raises(MeasureError, match="repeats with other values"):
        post.chop_record(tmp_path / "start.txt", 27.0)
