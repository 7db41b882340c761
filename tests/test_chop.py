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


def read_case(name):
    data = np.loadtxt(CASES / name)
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


def chop_folder(path, clocked="chop_clocked.txt", static="chop_static.txt"):
    shutil.copy(CASES / clocked, path / "chop.txt")
    shutil.copy(CASES / static, path / "static.txt")
    return path


def write_record(path, times, vectors):
    rows = [" ".join(f"{t:.12g} {vector[index]:.12g}" for vector in vectors) for index, t in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")


# CLOCK EDGES AND WINDOWS

def test_clock_edges_rising_and_falling():
    times, (_, _, clock, *_) = read_case("chop_clocked.txt")
    rising = clock_edges(times, clock, rising=True)
    falling = clock_edges(times, clock, rising=False)
    assert rising == pytest.approx(np.arange(16) * US + 1e-9, abs=1e-13)
    assert falling == pytest.approx(np.arange(15) * US + 0.5 * US + 1e-9, abs=1e-13)


def test_clock_edges_of_a_still_record_fail():
    with pytest.raises(MeasureError):
        clock_edges([0, 1, 2], [0.3, 0.3, 0.3])


def test_whole_periods_of_a_1mhz_clock():
    edges = np.arange(16) * US + 1e-9
    assert whole_periods(edges, 4 * US, 2) == pytest.approx((11 * US + 1e-9, 15 * US + 1e-9, 4))


def test_whole_periods_of_a_100khz_clock():
    edges = np.arange(17) * 10 * US + 1e-9
    assert whole_periods(edges, 4 * US, 2) == pytest.approx((140 * US + 1e-9, 160 * US + 1e-9, 2))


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

def test_chop_known_answers(tmp_path):
    figures = post.chop(chop_folder(tmp_path), 27.0)
    assert figures["chop_period_us"] == pytest.approx(1.0, rel=1e-9)
    assert figures["chop_ripple_mv"] == pytest.approx(0.6, rel=1e-6)
    assert figures["chop_mean_mv"] == pytest.approx(0.05, rel=1e-6)
    assert figures["chop_idd_ua"] == pytest.approx(27.6, rel=1e-6)
    assert figures["chop_wake_us"] == pytest.approx(4.9511479, abs=1e-5)
    assert figures["static_offset_mv"] == pytest.approx(-0.305, rel=1e-6)
    assert figures["static_idd_ua"] == pytest.approx(25.0, rel=1e-6)


def test_chop_window_is_whole_periods(tmp_path):
    # Cutting the record short by a quarter period moves the last rising edge, never the
    # figures: a window of whole periods holds the same wave.
    times, vectors = read_case("chop_clocked.txt")
    keep = times <= 14.75 * US
    write_record(tmp_path / "chop.txt", times[keep], [vector[keep] for vector in vectors])
    shutil.copy(CASES / "chop_static.txt", tmp_path / "static.txt")
    figures = post.chop(tmp_path, 27.0)
    assert figures["chop_ripple_mv"] == pytest.approx(0.6, rel=1e-6)
    assert figures["chop_mean_mv"] == pytest.approx(0.05, rel=1e-6)
    assert figures["chop_idd_ua"] == pytest.approx(27.6, rel=1e-6)


def test_chop_mean_takes_the_size_of_a_negative_error(tmp_path):
    times, (vref, vsel, *rest) = read_case("chop_clocked.txt")
    write_record(tmp_path / "chop.txt", times, [vref, vsel + 0.15e-3, *rest])
    shutil.copy(CASES / "chop_static.txt", tmp_path / "static.txt")
    figures = post.chop(tmp_path, 27.0)
    assert figures["chop_mean_mv"] == pytest.approx(0.1, rel=1e-6)


def test_chop_inverted_clock_gives_the_same_wave(tmp_path):
    # CHOP upside down: its rising edges are the falling ones, half a period on; whole periods
    # of the same wave still give the same ripple, mean and current.
    times, (vref, vsel, clock, *rest) = read_case("chop_clocked.txt")
    write_record(tmp_path / "chop.txt", times, [vref, vsel, 1.8 - clock, *rest])
    shutil.copy(CASES / "chop_static.txt", tmp_path / "static.txt")
    figures = post.chop(tmp_path, 27.0)
    assert figures["chop_ripple_mv"] == pytest.approx(0.6, rel=1e-6)
    assert figures["chop_mean_mv"] == pytest.approx(0.05, rel=1e-6)


def test_chop_ripple_large_drops_only_the_wake(tmp_path, capsys):
    # 4.8 mV of ripple, over a tenth of the 1% band: the record is still moving at its end, so
    # the wake time goes missing and the other figures stay
    times, (vref, vsel, *rest) = read_case("chop_clocked.txt")
    settled = times >= 7 * US
    vref = np.where(settled, 1.2 + 0.05e-3 + 8 * (vref - 1.2 - 0.05e-3), vref)
    write_record(tmp_path / "chop.txt", times, [vref, vsel, *rest])
    shutil.copy(CASES / "chop_static.txt", tmp_path / "static.txt")
    figures = post.chop(tmp_path, 27.0)
    assert figures["chop_ripple_mv"] == pytest.approx(4.8, rel=1e-6)
    assert figures["chop_mean_mv"] == pytest.approx(0.05, rel=1e-6)
    assert "chop_wake_us" not in figures
    assert "no wake time" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["chop.txt", "static.txt"])
def test_chop_missing_record_fails(tmp_path, name):
    chop_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        post.chop(tmp_path, 27.0)


@pytest.mark.parametrize("name", ["chop.txt", "static.txt"])
@pytest.mark.parametrize("garble", ["column", "text", "nan", "empty"])
def test_chop_garbled_record_fails(tmp_path, name, garble):
    chop_folder(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if garble == "column":
        lines = [" ".join(line.split()[:-2]) for line in lines]
    elif garble == "text":
        lines[len(lines) // 2] = "Error: no such vector idd"
    elif garble == "nan":
        parts = lines[-3].split()
        parts[1] = "nan"
        lines[-3] = " ".join(parts)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.chop(tmp_path, 27.0)


def test_chop_static_clock_in_the_chopped_run_fails(tmp_path):
    times, (vref, vsel, clock, *rest) = read_case("chop_clocked.txt")
    write_record(tmp_path / "chop.txt", times, [vref, vsel, np.zeros(times.size), *rest])
    shutil.copy(CASES / "chop_static.txt", tmp_path / "static.txt")
    with pytest.raises(MeasureError):
        post.chop(tmp_path, 27.0)


def test_chop_clock_in_the_static_run_fails(tmp_path):
    chop_folder(tmp_path, static="chop_clocked.txt")
    with pytest.raises(MeasureError):
        post.chop(tmp_path, 27.0)


def test_chop_core_off_fails(tmp_path):
    times, vectors = read_case("chop_clocked.txt")
    vectors[-1] = vectors[-1] * 0.3
    write_record(tmp_path / "chop.txt", times, vectors)
    shutil.copy(CASES / "chop_static.txt", tmp_path / "static.txt")
    with pytest.raises(MeasureError):
        post.chop(tmp_path, 27.0)


def test_chop_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(chop_folder(tmp_path)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["post.py", "chop"]) == 0
    (tmp_path / "post.log").write_text(capsys.readouterr().out)
    printed = post.read_figures(tmp_path / "post.log")
    assert printed["chop_ripple_mv"] == pytest.approx(0.6, rel=1e-5)
    assert printed["chop_mean_mv"] == pytest.approx(0.05, rel=1e-5)
    assert printed["chop_wake_us"] == pytest.approx(4.95115, rel=1e-5)
    assert printed["chop_idd_ua"] == pytest.approx(27.6, rel=1e-5)
    assert printed["static_offset_mv"] == pytest.approx(-0.305, rel=1e-5)
    assert printed["static_idd_ua"] == pytest.approx(25.0, rel=1e-5)


def test_chop_main_fails_on_a_missing_record(tmp_path, monkeypatch):
    chop_folder(tmp_path)
    (tmp_path / "chop.txt").unlink()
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
