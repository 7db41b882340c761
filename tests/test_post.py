import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_real(path, scale, *vectors):
    rows = []
    for index, x in enumerate(scale):
        cells = []
        for vector in vectors:
            cells += [x, vector[index]]
        rows.append(" ".join(f"{value:.12e}" for value in cells))
    path.write_text("\n".join(rows) + "\n")


def write_complex(path, freqs, loop):
    path.write_text("\n".join(f"{f:.12e} {z.real:.12e} {z.imag:.12e}" for f, z in zip(freqs, loop)) + "\n")


def two_pole(freqs, pole2):
    s = 2j * np.pi * freqs
    return 1e4 / ((1 + s / (2 * np.pi * 100.0)) * (1 + s / (2 * np.pi * pole2)))


# BUFFER PHASE MARGIN

# Second poles of every case: well-placed (4 MHz, 2 MHz with the tester) unless changed.
GOOD = {"c0": 4e6, "c15": 4e6, "test_c0": 2e6, "test_c15": 2e6,
        "ph2_c0": 4e6, "ph2_c15": 4e6, "test_ph2_c0": 2e6, "test_ph2_c15": 2e6}


def buf_pm_record(path, poles, errors=(-0.4, -0.6), errors_ph2=(-0.5, -0.3), drop=()):
    freqs = np.logspace(0, 9, 1800)
    for name, pole2 in {**GOOD, **poles}.items():
        if name not in drop:
            write_complex(path / f"loop_{name}.txt", freqs, two_pole(freqs, pole2))
    lines = ["Circuit: tavref buf_pm",
             f"vtest_err_c0_mv = {errors[0]}", "ibuf_ua = 13.3", f"vtest_err_c15_mv = {errors[1]}",
             f"vtest_err_ph2_c0_mv = {errors_ph2[0]}", f"vtest_err_ph2_c15_mv = {errors_ph2[1]}"]
    (path / "run.log").write_text("\n".join(line for line in lines if line.split()[0] not in drop)
                                  + "\n")


@pytest.mark.parametrize("phase", ["", "ph2_"])
@pytest.mark.parametrize("worse", [0, 15])
def test_buf_pm_takes_the_worse_code(tmp_path, phase, worse):
    buf_pm_record(tmp_path, {
        f"{phase}c0": 1e6 if worse == 0 else 4e6, f"{phase}c15": 1e6 if worse == 15 else 4e6,
        f"test_{phase}c0": 0.5e6 if worse == 0 else 2e6,
        f"test_{phase}c15": 0.5e6 if worse == 15 else 2e6})
    figures = post.buf_pm(tmp_path, 27.0)
    assert figures[f"pm_{phase}deg"] == figures[f"pm_{phase}c{worse}_deg"]
    assert figures[f"pm_{phase}deg"] < figures[f"pm_{phase}c{15 - worse}_deg"]
    assert 45 < figures[f"pm_{phase}deg"] < 60
    assert figures[f"pm_test_{phase}deg"] == figures[f"pm_test_{phase}c{worse}_deg"]
    assert figures[f"pm_test_{phase}deg"] < figures[f"pm_test_{phase}c{15 - worse}_deg"]
    assert 30 < figures[f"pm_test_{phase}deg"] < 45
    other = "ph2_" if phase == "" else ""
    assert figures[f"pm_{other}deg"] > 60
    assert figures[f"pm_test_{other}deg"] > 45


def test_buf_pm_keeps_the_cases_apart(tmp_path):
    buf_pm_record(tmp_path, {"test_c0": 0.5e6, "test_c15": 0.5e6, "ph2_c0": 1e6, "ph2_c15": 1e6})
    figures = post.buf_pm(tmp_path, 27.0)
    assert figures["pm_deg"] > 60
    assert figures["pm_test_deg"] < 45
    assert 45 < figures["pm_ph2_deg"] < 60
    assert 60 < figures["pm_test_ph2_deg"] < 70


def test_buf_pm_missing_code_fails(tmp_path):
    freqs = np.logspace(0, 9, 900)
    write_complex(tmp_path / "loop_c0.txt", freqs, two_pole(freqs, 4e6))
    with pytest.raises((MeasureError, OSError)):
        post.buf_pm(tmp_path, 27.0)


@pytest.mark.parametrize("case", ["test_c15", "ph2_c0", "test_ph2_c15"])
def test_buf_pm_missing_case_fails(tmp_path, case):
    buf_pm_record(tmp_path, {}, drop=(case,))
    with pytest.raises((MeasureError, OSError)):
        post.buf_pm(tmp_path, 27.0)


def test_buf_pm_inverted_phase_two_fails(tmp_path):
    buf_pm_record(tmp_path, {})
    freqs = np.logspace(0, 9, 1800)
    write_complex(tmp_path / "loop_ph2_c15.txt", freqs, -two_pole(freqs, 4e6))
    with pytest.raises(MeasureError):
        post.buf_pm(tmp_path, 27.0)


@pytest.mark.parametrize("errors, worst", [((-0.4, -0.7), 0.7), ((-0.7, -0.4), 0.7), ((0.2, -0.1), 0.2)])
def test_buf_pm_test_pin_error_takes_the_larger(tmp_path, errors, worst):
    buf_pm_record(tmp_path, {}, errors, errors_ph2=errors[::-1])
    figures = post.buf_pm(tmp_path, 27.0)
    assert figures["vtest_err_mv"] == pytest.approx(worst)
    assert figures["vtest_err_ph2_mv"] == pytest.approx(worst)


def test_buf_pm_test_pin_error_keeps_the_phases_apart(tmp_path):
    buf_pm_record(tmp_path, {}, (-0.4, -0.6), (-0.9, 0.1))
    figures = post.buf_pm(tmp_path, 27.0)
    assert figures["vtest_err_mv"] == pytest.approx(0.6)
    assert figures["vtest_err_ph2_mv"] == pytest.approx(0.9)


def test_buf_pm_garbled_test_pin_error_fails(tmp_path):
    buf_pm_record(tmp_path, {}, ("-0.4", "nan"))
    with pytest.raises(MeasureError):
        post.buf_pm(tmp_path, 27.0)


@pytest.mark.parametrize("name", ["vtest_err_ph2_c0_mv", "vtest_err_c15_mv"])
def test_buf_pm_missing_test_pin_error_fails(tmp_path, name):
    buf_pm_record(tmp_path, {}, drop=(name,))
    with pytest.raises(MeasureError):
        post.buf_pm(tmp_path, 27.0)


# POWER-DOWN CURRENT

def supply_log(path, vdda, vddd, drop=None):
    lines = ["Circuit: tavref supply", "idd_off1            =  -1.1e-08 from=  6.0e-05 to=  8.5e-05"]
    for index, case in enumerate(("fs0", "fs1")):
        for rail, value in (("vdda", vdda[index]), ("vddd", vddd[index])):
            if drop != (rail, case):
                lines.append(f"idd_off_{rail}_{case}_na = {value}")
    (path / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("vdda, vddd, worst", [
    ((3.0, 11.0), (0.5, 0.5), 11.5), ((11.0, 3.0), (0.5, 0.5), 11.5),
    ((3.0, 3.2), (0.9, 0.2), 3.9), ((3.2, 3.0), (0.2, 0.9), 3.9)])
def test_supply_takes_the_larger_total(tmp_path, vdda, vddd, worst):
    supply_log(tmp_path, vdda, vddd)
    figures = post.supply(tmp_path, 85.0)
    assert figures["idd_off_na"] == pytest.approx(worst)
    assert figures["idd_off_vddd_na"] == pytest.approx(max(vddd))


@pytest.mark.parametrize("drop", [("vdda", "fs0"), ("vdda", "fs1"), ("vddd", "fs0"), ("vddd", "fs1")])
def test_supply_missing_rail_fails(tmp_path, drop):
    supply_log(tmp_path, (3.0, 3.0), (1.0, 1.0), drop=drop)
    with pytest.raises(MeasureError):
        post.supply(tmp_path, 85.0)


def test_supply_garbled_value_fails(tmp_path):
    supply_log(tmp_path, (3.0, 3.0), (1.0, 1.0))
    text = (tmp_path / "run.log").read_text().replace("idd_off_vddd_fs1_na = 1.0", "idd_off_vddd_fs1_na = 1.0x")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError):
        post.supply(tmp_path, 85.0)


# WAKE, RAMP AND BROWN-OUT

def write_nodes(path, lows=(-0.02, -0.07)):
    """Two nodes with a dip each, to the given lowest values, in wrdata's named form."""
    times = np.linspace(0, 30e-6, 301)
    first = 1.2 + (lows[0] - 1.2) * np.exp(-((times - 5e-6) / 1e-6) ** 2)
    second = 0.6 + (lows[1] - 0.6) * np.exp(-((times - 9e-6) / 1e-6) ** 2)
    rows = [" time v(xana.g) v(xana.xbias.p3)"]
    rows += [f" {t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(times, first, second)]
    (path / "nodes.txt").write_text("\n".join(rows) + "\n")


def wake_record(tmp_path, tau, ir=0.0844, peak=None, nodes=True):
    times = np.linspace(0, 30e-6, 30001)
    enable = np.where(times < 2e-6, 0.0, 1.8)
    vref = np.where(times < 2e-6, 0.0, 1.2 * (1 - np.exp(-(times - 2e-6) / tau)))
    if peak is not None:
        vref = np.where(np.abs(times - 8e-6) < 0.2e-6, peak, vref)
    write_real(tmp_path / "wake.txt", times, vref, enable, np.full(times.size, ir))
    if nodes:
        write_nodes(tmp_path)


def test_wake_settling_from_enable(tmp_path):
    wake_record(tmp_path, 1e-6)
    figures = post.wake(tmp_path, 27.0)
    assert figures["t_settle_us"] == pytest.approx(math.log(100), rel=2e-3)
    assert figures["overshoot_pct"] == 0.0
    assert figures["core_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_wake_overshoot_in_percent(tmp_path):
    wake_record(tmp_path, 1e-6, peak=1.26)
    figures = post.wake(tmp_path, 27.0)
    assert figures["overshoot_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["t_settle_us"] == pytest.approx(6.2, abs=0.01)


def rewake_record(tmp_path, first_tau, second_tau, off_end=True):
    """EN high 2..22 us, low for 1 us, high again from 23 us; V_REF rises after each edge."""
    times = np.linspace(0, 41e-6, 41001)
    enable = np.where((times < 2e-6) | ((times >= 22e-6) & (times < 23e-6)), 0.0, 1.8)
    if not off_end:
        enable = np.where(times >= 22e-6, 0.0, enable)
    vref = np.zeros(times.size)
    first = (times >= 2e-6) & (times < 22e-6)
    vref[first] = 1.2 * (1 - np.exp(-(times[first] - 2e-6) / first_tau))
    second = times >= 23e-6
    vref[second] = 1.2 * (1 - np.exp(-(times[second] - 23e-6) / second_tau))
    write_real(tmp_path / "wake.txt", times, vref, enable, np.full(times.size, 0.0844))
    write_nodes(tmp_path)


@pytest.mark.parametrize("first_tau, second_tau", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_wake_takes_the_slower_of_wake_and_rewake(tmp_path, first_tau, second_tau):
    rewake_record(tmp_path, first_tau, second_tau)
    figures = post.wake(tmp_path, 27.0)
    assert figures["t_settle_us"] == pytest.approx(math.log(100), rel=2e-3)
    assert figures["t_settle_1_us"] == pytest.approx(first_tau * 1e6 * math.log(100), rel=2e-3)
    assert figures["t_settle_2_us"] == pytest.approx(second_tau * 1e6 * math.log(100), rel=2e-3)


def test_wake_without_the_rise_after_en_falls_fails(tmp_path):
    rewake_record(tmp_path, 1e-6, 1e-6, off_end=False)
    with pytest.raises(MeasureError):
        post.wake(tmp_path, 27.0)


@pytest.mark.parametrize("ir", [1e-5, 0.2532, -0.0844])
def test_wake_core_off_point_prints_only_its_ratio_and_floor(tmp_path, ir):
    wake_record(tmp_path, 1e-6, ir=ir)
    figures = post.wake(tmp_path, 27.0)
    assert figures == {"core_ratio": pytest.approx(ir / 0.0844, rel=1e-6),
                       "node_min_v": pytest.approx(-0.07, abs=1e-3)}


@pytest.mark.parametrize("lows, name", [((-0.02, -0.07), "v(xana.xbias.p3)"), ((-0.3, 0.1), "v(xana.g)")])
def test_wake_node_floor_names_the_lowest(tmp_path, capsys, lows, name):
    wake_record(tmp_path, 1e-6, nodes=False)
    write_nodes(tmp_path, lows)
    figures = post.wake(tmp_path, 27.0)
    assert figures["node_min_v"] == pytest.approx(min(lows), abs=1e-3)
    assert f"lowest node: {name}" in capsys.readouterr().out


def test_wake_missing_node_record_fails(tmp_path):
    wake_record(tmp_path, 1e-6, nodes=False)
    with pytest.raises(MeasureError):
        post.wake(tmp_path, 27.0)


def test_wake_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.wake(tmp_path, 27.0)


def test_ramp_counts_from_1v7(tmp_path):
    times = np.linspace(0, 40e-6, 40001)
    supply = np.minimum(1.9 * times / 10e-6, 1.9)
    crossing = 10e-6 * 1.7 / 1.9
    vref = np.where(times < crossing, 0.0, 1.2 * (1 - np.exp(-(times - crossing) / 0.5e-6)))
    write_real(tmp_path / "ramp.txt", times, vref, supply, np.full(times.size, 0.1))
    figures = post.ramp(tmp_path, 85.0)
    assert figures["t_settle_us"] == pytest.approx(0.5 * math.log(100), rel=5e-3)
    assert figures["overshoot_pct"] == 0.0


def test_ramp_overshoot_before_1v7_counts(tmp_path):
    times = np.linspace(0, 40e-6, 40001)
    supply = np.minimum(1.9 * times / 10e-6, 1.9)
    vref = np.where(times < 5e-6, 0.0, 1.2)
    vref = np.where(np.abs(times - 7e-6) < 0.2e-6, 1.32, vref)
    write_real(tmp_path / "ramp.txt", times, vref, supply, np.full(times.size, 0.1))
    assert post.ramp(tmp_path, 85.0)["overshoot_pct"] == pytest.approx(10.0, rel=1e-6)


def brownout_record(tmp_path, level, tau=1e-6, ir=0.066, peak=None):
    times = np.linspace(0, 40e-6, 40001)
    supply = np.interp(times, [0, 3e-6, 3.5e-6, 8.5e-6, 9e-6, 40e-6], [1.7, 1.7, level, level, 1.7, 1.7])
    vref = np.where(times < 3e-6, 1.188, 0.8)
    vref = np.where(times < 9e-6, vref, 1.188 - 0.388 * np.exp(-(times - 9e-6) / tau))
    if peak is not None:
        vref = np.where(np.abs(times - peak[0]) < 0.1e-6, peak[1], vref)
    write_real(tmp_path / "brownout.txt", times, vref, supply, np.full(times.size, ir))
    write_nodes(tmp_path)


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_brownout_counts_from_the_return_through_1v7(tmp_path, tau):
    brownout_record(tmp_path, 1.0, tau=tau)
    figures = post.brownout(tmp_path, -40.0)
    expected = tau * math.log(0.388 / (0.01 * 1.188))
    assert figures["t_settle_us"] == pytest.approx(expected * 1e6, rel=5e-3)
    assert figures["overshoot_pct"] == 0.0
    assert figures["node_min_v"] == pytest.approx(-0.07, abs=1e-3)


@pytest.mark.parametrize("when", [8e-6, 9.5e-6])
def test_brownout_overshoot_during_and_after_the_dip(tmp_path, when):
    brownout_record(tmp_path, 0.6, peak=(when, 1.4256))
    assert post.brownout(tmp_path, -40.0)["overshoot_pct"] == pytest.approx(20.0, rel=1e-6)


def test_brownout_without_a_dip_fails(tmp_path):
    brownout_record(tmp_path, 1.75)
    with pytest.raises(MeasureError):
        post.brownout(tmp_path, -40.0)


def test_brownout_dead_core_prints_only_its_ratio_and_floor(tmp_path):
    brownout_record(tmp_path, 0.6, ir=1e-3)
    assert set(post.brownout(tmp_path, -40.0)) == {"core_ratio", "node_min_v"}


def test_brownout_garbled_node_record_fails(tmp_path):
    brownout_record(tmp_path, 0.6)
    (tmp_path / "nodes.txt").write_text(" time v(xana.g)\n 0.0 0.5 0.7\n")
    with pytest.raises(MeasureError):
        post.brownout(tmp_path, -40.0)


# CORE RUNNING

# The I*R law: 84.4 mV at 27 C, in proportion to absolute temperature.
@pytest.mark.parametrize("temp_c, nominal", [(27.0, 84.4e-3), (-40.0, 84.4e-3 * 233.15 / 300.15),
                                             (85.0, 100.709e-3), (-273.15 + 300.15 / 2, 42.2e-3)])
def test_nominal_ir_known_answer(temp_c, nominal):
    assert post.nominal_ir(temp_c) == pytest.approx(nominal, rel=1e-5)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
@pytest.mark.parametrize("ratio, running", [(1.0, True), (0.501, True), (1.499, True),
                                            (0.499, False), (1.501, False), (2.0, False),
                                            (0.25, False), (-1.0, False), (0.0, False)])
def test_core_check_window_at_each_temperature(temp_c, ratio, running):
    ir = ratio * post.nominal_ir(temp_c)
    if running:
        post.check_core_running(ir, temp_c)
    else:
        with pytest.raises(MeasureError, match="core not running"):
            post.check_core_running(ir, temp_c)


def test_core_check_scales_with_temperature():
    # Windows: 32.8 to 98.3 mV at -40 C, 50.4 to 151.1 mV at 85 C.
    post.check_core_running(60e-3, -40.0)
    post.check_core_running(60e-3, 85.0)
    with pytest.raises(MeasureError):
        post.check_core_running(45e-3, 85.0)
    post.check_core_running(45e-3, -40.0)
    with pytest.raises(MeasureError):
        post.check_core_running(140e-3, -40.0)
    post.check_core_running(140e-3, 85.0)


def test_core_check_takes_volts_not_amperes():
    with pytest.raises(MeasureError):
        post.check_core_running(2.1e-6, 27.0)


@pytest.mark.parametrize("ir, temp_c", [("garbled", 27.0), (None, 27.0), (float("nan"), 27.0),
                                        (float("inf"), 27.0), (0.0844, "hot"), (0.0844, None),
                                        (0.0844, float("nan")), (0.0844, -300.0)])
def test_core_check_garbled_input_fails(ir, temp_c):
    with pytest.raises(MeasureError):
        post.check_core_running(ir, temp_c)


def test_wake_core_ratio_reads_the_temperature(tmp_path):
    wake_record(tmp_path, 1e-6, ir=post.nominal_ir(85.0))
    assert post.wake(tmp_path, 85.0)["core_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert post.wake(tmp_path, 27.0)["core_ratio"] == pytest.approx(358.15 / 300.15, rel=1e-6)


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["post.py", "wake"]) == 1
    assert post.main(["post.py", "nothing"]) == 2


def test_read_figures_skips_other_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("x = 1.5\nmeas = 2 from=1\n y=3e-3 \nname = nan\n")
    assert post.read_figures(path) == {"x": 1.5, "y": 3e-3}


# NOISE SHARES

CASES = Path(__file__).resolve().parent / "cases"
SUMMARY = (CASES / "noise_summary.txt").read_text()
NOISE_LOG = (CASES / "noise_run.log").read_text()


def noise_record(path, summary=SUMMARY, log=NOISE_LOG):
    (path / "summary.txt").write_text(summary)
    (path / "run.log").write_text(log)
    return path


def test_noise_shares_known_answer(tmp_path, capsys):
    figures = post.noise(noise_record(tmp_path), 27.0)
    assert figures["share_bias_pct"] == pytest.approx(52.0, abs=1e-6)
    assert figures["share_core_pct"] == pytest.approx(32.0, abs=1e-6)
    assert figures["share_buf_pct"] == pytest.approx(12.0, abs=1e-6)
    assert figures["share_other_pct"] == pytest.approx(4.0, abs=1e-6)
    for block in ("start", "trim", "tmux"):
        assert figures[f"share_{block}_pct"] == 0.0
    assert figures["share_top_pct"] == pytest.approx(36.0, abs=1e-6)
    assert figures["noise_total_uv"] == pytest.approx(50.0, rel=1e-9)
    assert "top device: xana.xbias.xmn1\n" in capsys.readouterr().out


def test_noise_shares_in_reverse_order(tmp_path, capsys):
    summary = "\n".join(reversed(SUMMARY.splitlines())) + "\n"
    figures = post.noise(noise_record(tmp_path, summary), 27.0)
    assert figures["share_bias_pct"] == pytest.approx(52.0, abs=1e-6)
    assert figures["share_top_pct"] == pytest.approx(36.0, abs=1e-6)
    assert "top device: xana.xbias.xmn1\n" in capsys.readouterr().out


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def test_noise_top_device_the_other_way(tmp_path, capsys):
    summary = swap(SUMMARY, "xbias.xmn1", "xbias.xmn2")
    figures = post.noise(noise_record(tmp_path, summary), 27.0)
    assert figures["share_top_pct"] == pytest.approx(36.0, abs=1e-6)
    assert "top device: xana.xbias.xmn2\n" in capsys.readouterr().out


def test_noise_top_device_adds_body_and_head(tmp_path, capsys):
    # Each of x64's two elements is below xmn1, together they are above it.
    summary = SUMMARY
    for element, old, new in (("rbody", "1.6", "2.4"), ("rhead", "1.2", "2.0")):
        for suffix in ("", "_thermal"):
            line = f"onoise_total_r.xana.xcore.x64.x0.{element}{suffix} = "
            summary = summary.replace(line + old, line + new)
    total = math.sqrt(30.76) * 1e-5
    summary = summary.replace("onoise_total = 5.0000000000e-05", f"onoise_total = {total:.10e}")
    log = NOISE_LOG.replace("noise_band_uv = 4.000000e+01",
                            f"noise_band_uv = {math.sqrt(30.76e2 - 900):.6e}")
    figures = post.noise(noise_record(tmp_path, summary, log), 27.0)
    assert figures["share_top_pct"] == pytest.approx(100 * 9.76 / 30.76, abs=1e-6)
    assert figures["share_core_pct"] == pytest.approx(100 * 13.76 / 30.76, abs=1e-6)
    assert "top device: xana.xcore.x64\n" in capsys.readouterr().out


def test_noise_missing_summary_fails(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG)
    with pytest.raises((MeasureError, OSError)):
        post.noise(tmp_path, 27.0)


@pytest.mark.parametrize("old, new", [
    ("onoise_total = 5.0000000000e-05\n", ""),
    ("onoise_total_ren = 1.0000000000e-05\nonoise_total_ren_1overf = 0.0000000000e+00\n"
     "onoise_total_ren_thermal = 1.0000000000e-05\n", ""),
    ("onoise_total_ren = 1.0000000000e-05", "onoise_total_ren = 1.0e-05x"),
    ("onoise_total_ren = 1.0000000000e-05", "onoise_total_ren = nan"),
    ("onoise_total_ren = 1.0000000000e-05", "onoise_total_ren ="),
    ("id = 1.8000000000e-05", "id = 0.9000000000e-05"),
    ("xana.xbuf.xrn1", "xana.xfilter.xrn1"),
    ("onoise_total_rtest = 0.0000000000e+00", "onoise_total = 5.0000000000e-05"),
    ("onoise_total_rtest = 0.0000000000e+00", "onoise_total_ren = 1.0000000000e-05"),
])
def test_noise_garbled_summary_fails(tmp_path, old, new):
    assert old in SUMMARY
    with pytest.raises(MeasureError):
        post.noise(noise_record(tmp_path, SUMMARY.replace(old, new)), 27.0)


@pytest.mark.parametrize("old, new", [
    ("noise_lf_uv = 3.000000e+01\n", ""),
    ("noise_band_uv = 4.000000e+01", "noise_band_uv = 2.000000e+01"),
    ("noise_band_uv = 4.000000e+01", "noise_band_uv = 8.000000e+01"),
])
def test_noise_summary_against_the_bands(tmp_path, old, new):
    assert old in NOISE_LOG
    with pytest.raises(MeasureError):
        post.noise(noise_record(tmp_path, log=NOISE_LOG.replace(old, new)), 27.0)


def test_noise_main_prints_the_shares(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(noise_record(tmp_path)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["post.py", "noise"]) == 0
    assert "share_bias_pct = 52\n" in capsys.readouterr().out


# MIRROR HEADROOM

def psrr_lines(values, sweep_code=None):
    """A psrr deck's per-code lines, and the code whose sweep it wrote (the worst by default)."""
    if sweep_code is None:
        sweep_code = max(range(len(values)), key=lambda k: (values[k], -k))
    lines = [f"psrr_c{code}_db = {value}" for code, value in enumerate(values)]
    return "\n".join(lines + [f"psrr_sweep_code = {sweep_code}"]) + "\n"


# -60 dB at code 0 rising by 0.5 dB a code to -52.5 dB at code 15
RISING = [-60 + 0.5 * code for code in range(16)]


def mirror_log(path, mn1=0.20, mn2=0.21, mn1c=0.15, mn2c=0.50, psrr=RISING):
    path.write_text(f"mirror_vds_mn1_v = {mn1}\nmirror_vds_mn2_v = {mn2}\n"
                    f"mirror_vds_mn1c_v = {mn1c}\nmirror_vds_mn2c_v = {mn2c}\n"
                    + psrr_lines(psrr))


def test_mirror_margin_known_answer(tmp_path, monkeypatch):
    mirror_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    figures = post.psrr(tmp_path, -40.0)
    assert figures["mirror_margin_mn1_v"] == pytest.approx(0.20 - 0.0683)
    assert figures["mirror_margin_mn1c_v"] == pytest.approx(0.15 - 0.0462)
    assert figures["mirror_margin_v"] == pytest.approx(0.15 - 0.0462)


def test_mirror_margin_uses_the_corner(tmp_path, monkeypatch):
    mirror_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "1.9")
    figures = post.psrr(tmp_path, 85.0)
    assert figures["mirror_margin_v"] == pytest.approx(0.15 - 0.0814)


@pytest.mark.parametrize("vdd, vdsat", [("1.7", 0.0824), ("1.9", 0.0814), ("1.7000000001", 0.0824)])
def test_mirror_margin_uses_the_supply(tmp_path, monkeypatch, vdd, vdsat):
    mirror_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    figures = post.psrr(tmp_path, 85.0)
    assert figures["mirror_margin_v"] == pytest.approx(0.15 - vdsat)


@pytest.mark.parametrize("vdd", [None, "", "1.8x", "1.75"])
def test_mirror_margin_missing_or_unknown_supply_fails(tmp_path, monkeypatch, vdd):
    mirror_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(MeasureError):
        post.psrr(tmp_path, 85.0)


@pytest.mark.parametrize("low", ["mn1", "mn2", "mn1c", "mn2c"])
def test_mirror_margin_picks_the_lowest_in_any_place(low):
    values = {"mn1": 0.30, "mn2": 0.31, "mn1c": 0.32, "mn2c": 0.33}
    values[low] = 0.12
    printed = {f"mirror_vds_{device}_v": value for device, value in values.items()}
    figures, lowest = post.mirror_margins(printed, "tt", 1.8)
    assert lowest == low
    kind = 0 if low in ("mn1", "mn2") else 1
    assert figures["mirror_margin_v"] == pytest.approx(
        0.12 - post.MIRROR_VDSAT_V[("tt", 1.8)][kind])


def test_mirror_margin_unknown_corner_fails():
    printed = {f"mirror_vds_{device}_v": 0.3 for device in post.MIRROR}
    with pytest.raises(MeasureError):
        post.mirror_margins(printed, "nocorner", 1.8)


# PSRR OVER THE CODES

def test_psrr_takes_the_worst_code(tmp_path, monkeypatch):
    mirror_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = post.psrr(tmp_path, 27.0)
    assert figures["psrr_100hz_db"] == pytest.approx(-52.5)
    assert figures["psrr_worst_code"] == 15


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("worst", [0, 6, 15])
def test_psrr_worst_in_any_place_either_order(worst, order):
    values = [-60 + 0.1 * code for code in range(16)]
    if order == "falling":
        values.reverse()
    values[worst] = -48.0
    printed = {f"psrr_c{code}_db": value for code, value in enumerate(values)}
    printed["psrr_sweep_code"] = float(worst)
    assert post.worst_psrr(printed) == (pytest.approx(-48.0), worst)


def test_psrr_equal_worst_takes_the_first():
    values = [-55.0] * 16
    values[4] = values[11] = -49.0
    printed = {f"psrr_c{code}_db": value for code, value in enumerate(values)}
    printed["psrr_sweep_code"] = 4.0
    assert post.worst_psrr(printed) == (pytest.approx(-49.0), 4)


@pytest.mark.parametrize("damage", ["missing", "nan", "sweep_missing", "sweep_other"])
def test_psrr_missing_garbled_or_wrong_sweep_fails(damage):
    printed = {f"psrr_c{code}_db": value for code, value in enumerate(RISING)}
    printed["psrr_sweep_code"] = 15.0
    if damage == "missing":
        del printed["psrr_c9_db"]
    elif damage == "nan":
        printed["psrr_c3_db"] = float("nan")
    elif damage == "sweep_missing":
        del printed["psrr_sweep_code"]
    else:
        printed["psrr_sweep_code"] = 8.0
    with pytest.raises(MeasureError):
        post.worst_psrr(printed)


def test_psrr_log_without_the_codes_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("mirror_vds_mn1_v = 0.2\nmirror_vds_mn2_v = 0.2\n"
                                      "mirror_vds_mn1c_v = 0.2\nmirror_vds_mn2c_v = 0.2\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        post.psrr(tmp_path, 27.0)


def test_mirror_margin_missing_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text("mirror_vds_mn1_v = 0.2\nmirror_vds_mn2_v = 0.2\n"
                                      "mirror_vds_mn1c_v = 0.2\nmirror_vds_mn2c_v = zz\n")
    with pytest.raises(MeasureError):
        post.psrr(tmp_path, 27.0)
