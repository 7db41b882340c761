import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
from measure import MeasureError, trim_search  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# A corner's worth of parameters, near tt, with curvature in every term.
PARAMETERS = {
    "VD0_V": 0.7596, "VGAP_V": 1.21, "ETA": 3.4,
    "BASE_UNITS": 40, "STEP0_V": 9.155e-3, "STEP_TC1": 9.0e-4, "STEP_TC2": -4.0e-7,
    "OFFSET0_V": -0.3e-3, "OFFSET_TC1": 2.0e-6, "OFFSET_TC2": 1.0e-8,
    "CHOP_OFFSET_V": 40e-6, "CHOP_RIPPLE_V": 120e-6,
    "LINE_PER_V": 1.5e-3,
    "WAKE_DELAY_NS": 2500.0, "WAKE_TAU_NS": 700.0,
    "VPTAT0_V": 0.2441, "VPTAT_TC1": 3.2e-3, "VPTAT_TC2": 1.0e-7,
    "VREF_CHANNEL_OHM": 4300.0, "VD_CHANNEL_OHM": 16000.0, "VPTAT_CHANNEL_OHM": 232000.0,
}


# STRING AS BUILT

def test_string_counts_units_from_t0_to_the_junction():
    assert model.base_units((CASES / "model_string.spice").read_text()) == 3


def test_string_from_a_loaded_tap_fails():
    with pytest.raises(MeasureError):
        model.base_units((CASES / "model_string.spice").read_text(), top="T1")


@pytest.mark.parametrize("drop", ["xs3 ", "xs4 "])
def test_string_with_a_gap_fails(drop):
    text = "\n".join(line for line in (CASES / "model_string.spice").read_text().splitlines()
                     if not line.startswith(drop))
    with pytest.raises(MeasureError):
        model.base_units(text)


def test_string_with_a_branch_fails():
    text = (CASES / "model_string.spice").read_text() + "xs9 b1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9.5\n"
    with pytest.raises(MeasureError):
        model.base_units(text)


# ROWS

def row_line(tag, key, values=(1.2, 0.0844, 0.76, 0.137, 0.366, -1e-6, 0.244)):
    return f"{tag} {key} " + " ".join(str(value) for value in values)


def test_rows_read_every_probe():
    text = "\n".join(["Circuit: model", row_line("temp", -40), "Note: gmin", row_line("temp", -35)])
    rows = model.rows_of(text, "temp", [-40, -35])
    assert rows[-35]["vd"] == pytest.approx(0.76)
    assert rows[-40]["offset"] == pytest.approx(-1e-6)


@pytest.mark.parametrize("keys, expected", [([-40, -35], [-40, -35, -30]),
                                           ([-35, -40], [-40, -35]),
                                           ([-40, -35, -35], [-40, -35])])
def test_rows_missing_reordered_or_repeated_fail(keys, expected):
    text = "\n".join(row_line("temp", key) for key in keys)
    with pytest.raises(MeasureError):
        model.rows_of(text, "temp", expected)


@pytest.mark.parametrize("line", ["temp -40 1.2 0.0656 garbled 0.137 0.366 -1e-6 0.244",
                                  "temp -40 1.2 0.0656",
                                  "temp -40 1.2 0.0656 nan 0.137 0.366 -1e-6 0.244"])
def test_rows_garbled_short_or_nan_fail(line):
    with pytest.raises(MeasureError):
        model.rows_of(line, "temp", [-40])


def test_check_running_reads_each_rows_temperature():
    text = "\n".join([row_line("temp", -40, (1.2, 0.04, 0.76, 0.137, 0.366, -1e-6, 0.244)),
                      row_line("temp", 85, (1.2, 0.14, 0.76, 0.137, 0.366, -1e-6, 0.244))])
    rows = model.rows_of(text, "temp", [-40, 85])
    model.check_running(rows, lambda temp: temp)
    for wrong in (-40, 85):
        with pytest.raises(MeasureError):
            model.check_running(rows, lambda temp: wrong)


# DECISION MARGIN

def test_margin_from_the_midpoint_of_the_bracket():
    readings = {code: 1.12534 + 0.009155 * code for code in range(16)}
    middle = 0.5 * (readings[8] + readings[9])
    assert model.decision_margin(readings) == pytest.approx(abs(1.2 - middle))
    assert model.decision_margin(readings) == pytest.approx(3.1575e-3, abs=0.001e-3)


def test_margin_outside_the_table_is_none():
    assert model.decision_margin({code: 1.10 + 0.001 * code for code in range(16)}) is None
    assert model.decision_margin({code: 1.25 + 0.001 * code for code in range(16)}) is None


# SUPPLY AND CHANNELS

def test_line_sensitivity_known_and_signed():
    assert model.line_sensitivity(1.199, 1.201) == pytest.approx(0.002 / 0.2 / 1.2)
    assert model.line_sensitivity(1.201, 1.199) == pytest.approx(-0.002 / 0.2 / 1.2)


def test_line_sensitivity_dead_reading_fails():
    with pytest.raises(MeasureError):
        model.line_sensitivity(0.0, 1.2)


def test_channel_resistance_known():
    assert model.channel_ohm(1.2, 1.2 * 10e6 / (10e6 + 5e3)) == pytest.approx(5e3, rel=1e-9)
    assert model.channel_ohm(0.76, 0.76 * 10e6 / (10e6 + 16e3)) == pytest.approx(16e3, rel=1e-9)


@pytest.mark.parametrize("source, pin", [(1.2, 1.2005), (1.2, 0.0), (1.2, -0.1)])
def test_channel_without_a_drop_fails(source, pin):
    with pytest.raises(MeasureError):
        model.channel_ohm(source, pin)


# CODE TABLE FIT

def test_code_table_fit_recovers_step_and_offset():
    gain = 10e6 / (10e6 + 4300.0)
    readings = {code: gain * (0.7596 + (40 + code) * 9.155e-3 - 0.3e-3) for code in range(16)}
    step, offset, residuals = model.fit_code_table(readings, 0.7596, 40, gain)
    assert step == pytest.approx(9.155e-3, rel=1e-9)
    assert offset == pytest.approx(-0.3e-3, abs=1e-9)
    assert max(abs(value) for value in residuals.values()) < 1e-12


def test_code_table_fit_residual_shows_a_bent_table():
    readings = {code: 1.125 + 9.155e-3 * code + (0.2e-3 if code == 9 else 0.0) for code in range(16)}
    _, _, residuals = model.fit_code_table(readings, 0.7596, 40, 1.0)
    assert residuals[9] == pytest.approx(-0.2e-3 * 15 / 16, abs=0.02e-3)
    assert residuals[9] < 0 < residuals[8]


def test_code_table_fit_incomplete_fails():
    with pytest.raises(MeasureError):
        model.fit_code_table({code: 1.1 + 0.009 * code for code in range(15)}, 0.76, 40, 1.0)


# TEMPERATURE FORMS

def test_junction_fit_recovers_its_terms():
    temps = (-40, 27, 85)
    volts = [model.junction(temp, 0.7596, 1.21, 3.4) for temp in temps]
    vd0, vgap, eta = model.junction_fit(temps, volts)
    assert (vd0, vgap, eta) == pytest.approx((0.7596, 1.21, 3.4), rel=1e-9)
    assert model.junction(27, vd0, vgap, eta) == pytest.approx(0.7596)


def test_junction_slope_is_negative_for_a_junction():
    assert model.junction(85, 0.7596, 1.21, 3.4) < 0.7596 < model.junction(-40, 0.7596, 1.21, 3.4)


@pytest.mark.parametrize("temps, volts", [((-40, 0, 85), (0.9, 0.8, 0.7)),
                                          ((-40, 27, 27), (0.9, 0.76, 0.76)),
                                          ((-40, 27), (0.9, 0.76)),
                                          ((-40, 27, 85), (0.9, math.nan, 0.7))])
def test_three_point_fits_need_27_c_and_two_others(temps, volts):
    with pytest.raises(MeasureError):
        model.junction_fit(temps, volts)
    with pytest.raises(MeasureError):
        model.quadratic_fit(temps, volts)


def test_quadratic_fit_known():
    temps = (-40, 27, 85)
    values = [1.0 + 2e-3 * (temp - 27) - 5e-6 * (temp - 27) ** 2 for temp in temps]
    assert model.quadratic_fit(temps, values) == pytest.approx((1.0, 2e-3, -5e-6), rel=1e-9)


# WAKE

def test_wake_fit_recovers_delay_and_time_constant():
    delay, tau = 2.5e-6, 0.7e-6
    rise = delay + tau * math.log(1 / 0.9)
    settle = delay + tau * math.log(100)
    assert model.wake_fit(rise, settle) == pytest.approx((delay, tau), rel=1e-9)


@pytest.mark.parametrize("rise, settle", [(5e-6, 2e-6), (1e-6, 1e-6), (-1e-6, 3e-6), (0.0, 5e-6)])
def test_wake_fit_out_of_order_or_too_fast_fails(rise, settle):
    with pytest.raises(MeasureError):
        model.wake_fit(rise, settle)


# CHOPPED RUN

def chopped_record(ripple=120e-6, offset=-30e-6, periods=12, early=None, slip=0.0):
    """1 MHz CHOP with 2 ns edges from 0.25 us, V_REF a square wave about V_SEL + offset.

    early, if given, is V_REF's ripple before the last five periods; slip lengthens the
    second-last period by that many seconds.
    """
    times = np.arange(0.0, (periods + 0.5) * 1e-6, 1e-9)
    phase = np.mod(times - 0.25e-6, 1e-6)
    if slip:
        late = times > (periods - 1.75) * 1e-6
        phase[late] = np.mod(times[late] - 0.25e-6 - slip, 1e-6)
    chop = np.clip(phase / 2e-9, 0, 1) * 1.8 - np.clip((phase - 0.5e-6) / 2e-9, 0, 1) * 1.8
    chop[times < 0.25e-6] = 0.0
    high = chop > 0.9
    vsel = np.full(times.size, 1.2)
    size = np.full(times.size, ripple)
    if early is not None:
        size[times < (periods - 5) * 1e-6] = early
    vref = vsel + offset + np.where(high, 0.5, -0.5) * size
    return times, vref, vsel, chop


def test_chop_figures_known():
    ripple, offset, mean = model.chop_figures(*chopped_record())
    assert ripple == pytest.approx(120e-6, rel=1e-6)
    assert offset == pytest.approx(-30e-6, abs=0.5e-6)
    assert mean == pytest.approx(1.2 - 30e-6, abs=0.5e-6)


@pytest.mark.parametrize("ripple, offset", [(240e-6, 30e-6), (60e-6, -60e-6)])
def test_chop_figures_follow_a_doubled_or_halved_ripple_and_either_sign(ripple, offset):
    figures = model.chop_figures(*chopped_record(ripple, offset))
    assert figures[0] == pytest.approx(ripple, rel=1e-6)
    assert figures[1] == pytest.approx(offset, abs=0.5e-6)


def test_chop_figures_subtract_the_select_input():
    times, vref, vsel, chop = chopped_record(offset=0.0)
    ripple, offset, _ = model.chop_figures(times, vref + 1e-3, vsel + 1.05e-3, chop)
    assert offset == pytest.approx(-50e-6, abs=0.5e-6)
    _, offset, _ = model.chop_figures(times, vref + 1.05e-3, vsel + 1e-3, chop)
    assert offset == pytest.approx(50e-6, abs=0.5e-6)


def test_chop_figures_read_the_last_four_periods_only():
    ripple, _, _ = model.chop_figures(*chopped_record(early=1e-3))
    assert ripple == pytest.approx(120e-6, rel=1e-6)


def test_chop_window_spans_four_whole_periods_to_the_last_rising_edge():
    times, _, _, chop = chopped_record(periods=12)
    start, stop = model.chop_window(times, chop)
    assert stop - start == pytest.approx(4e-6, rel=1e-4)
    assert stop == pytest.approx(12.251e-6, abs=1e-12)


@pytest.mark.parametrize("change", ["few", "flat", "nan", "short", "slip", "backwards"])
def test_chop_record_missing_garbled_or_slipped_fails(change):
    times, vref, vsel, chop = chopped_record(periods=12 if change != "few" else 3,
                                             slip=0.2e-6 if change == "slip" else 0.0)
    if change == "flat":
        chop = np.zeros(times.size)
    elif change == "nan":
        vref = vref.copy()
        vref[-100] = math.nan
    elif change == "short":
        vsel = vsel[:-1]
    elif change == "backwards":
        times = times.copy()
        times[-50] = times[-52]
    with pytest.raises(MeasureError):
        model.chop_figures(times, vref, vsel, chop)


def fit_inputs(vdda=1.9):
    """Block readings made from PARAMETERS' own equations, for fit_parameters."""
    supply = 1.0 + PARAMETERS["LINE_PER_V"] * (vdda - 1.8)
    gain = 10e6 / (10e6 + PARAMETERS["VREF_CHANNEL_OHM"])
    vd27 = model.junction(27.0, PARAMETERS["VD0_V"], PARAMETERS["VGAP_V"], PARAMETERS["ETA"]) * supply
    readings = {code: model.model_vtest(PARAMETERS, 27.0, code, vdda) for code in range(16)}
    table = {code: {"vd": vd27} for code in range(16)}
    sweep = {}
    for temp in model.FIT_TEMPS:
        delta = temp - 27.0
        step = PARAMETERS["STEP0_V"] * (1 + PARAMETERS["STEP_TC1"] * delta + PARAMETERS["STEP_TC2"] * delta ** 2)
        sweep[temp] = {
            "vd": model.junction(temp, PARAMETERS["VD0_V"], PARAMETERS["VGAP_V"], PARAMETERS["ETA"]) * supply,
            "span": 15 * step * supply,
            "offset": (PARAMETERS["OFFSET_TC1"] * delta + PARAMETERS["OFFSET_TC2"] * delta ** 2) * supply,
            "vptat": PARAMETERS["VPTAT0_V"] * (1 + PARAMETERS["VPTAT_TC1"] * delta
                                               + PARAMETERS["VPTAT_TC2"] * delta ** 2) * supply}
    line = tuple(1.2 * (1 + PARAMETERS["LINE_PER_V"] * (volts - 1.8)) for volts in model.LINE_VDDA)
    channels = {"vref_ohm": PARAMETERS["VREF_CHANNEL_OHM"], "vd_ohm": PARAMETERS["VD_CHANNEL_OHM"],
                "vptat_ohm": PARAMETERS["VPTAT_CHANNEL_OHM"]}
    wake = (PARAMETERS["WAKE_DELAY_NS"] * 1e-9, PARAMETERS["WAKE_TAU_NS"] * 1e-9)
    return table, readings, sweep, line, channels, wake, supply


def test_fit_takes_the_chopped_ripple_as_read_and_its_mean_at_1_8_v():
    table, readings, sweep, line, channels, wake, supply = fit_inputs(1.9)
    parameters, _ = model.fit_parameters(table, readings, sweep, line, channels, wake,
                                         (250e-6, -20e-6), 40, 1.9)
    assert parameters["CHOP_RIPPLE_V"] == pytest.approx(250e-6, rel=1e-12)
    assert parameters["CHOP_OFFSET_V"] == pytest.approx(-20e-6 / supply, rel=1e-9)
    assert supply != pytest.approx(1.0)
    assert parameters["OFFSET0_V"] == pytest.approx(PARAMETERS["OFFSET0_V"], abs=1e-9)
    assert parameters["STEP0_V"] == pytest.approx(PARAMETERS["STEP0_V"], rel=1e-9)


# AGREEMENT

@pytest.mark.parametrize("first, last, worst", [(1.2030, 1.2005, -40), (1.2005, 1.2030, 85)])
def test_agreement_finds_the_worst_in_either_order(first, last, worst):
    temps = [-40, 27, 85]
    transistors = {-40: 1.2000, 27: 1.2000, 85: 1.2000}
    sweep = {-40: first, 27: 1.2001, 85: last}
    error, temp = model.agreement(temps, sweep, transistors)
    assert error == pytest.approx(3.0e-3)
    assert temp == worst


def test_agreement_counts_a_model_below_the_transistors():
    error, temp = model.agreement([-40, 85], {-40: 1.1970, 85: 1.2}, {-40: 1.2, 85: 1.2})
    assert (error, temp) == (pytest.approx(3.0e-3), -40)


@pytest.mark.parametrize("sweep", [{-40: 1.2}, {-40: 1.2, 85: math.nan}, {-40: 1.2, 80: 1.2}])
def test_agreement_on_other_or_broken_sweeps_fails(sweep):
    with pytest.raises(MeasureError):
        model.agreement([-40, 85], sweep, {-40: 1.2, 85: 1.2})


# MODEL EQUATIONS

def test_model_at_27_c_is_the_string_sum():
    expected = (0.7596 + 48 * 9.155e-3 - 0.3e-3) * (1 + 1.5e-3 * 0.1)
    assert model.model_vref(PARAMETERS, 27.0, 8, 1.9) == pytest.approx(expected, rel=1e-12)
    assert model.model_vtest(PARAMETERS, 27.0, 8, 1.9) == pytest.approx(
        expected * 10e6 / (10e6 + 4300.0), rel=1e-12)


def test_model_chopped_replaces_the_offset_and_its_drift():
    expected = (0.7596 + 48 * 9.155e-3 + 40e-6) * (1 + 1.5e-3 * 0.1)
    assert model.model_vref(PARAMETERS, 27.0, 8, 1.9, chopped=True) == pytest.approx(expected, rel=1e-12)
    hot = model.model_vref(PARAMETERS, 85.0, 8, 1.8, chopped=True)
    step = 9.155e-3 * (1 + 9.0e-4 * 58 - 4.0e-7 * 58 ** 2)
    assert hot == pytest.approx(model.junction(85.0, 0.7596, 1.21, 3.4) + 48 * step + 40e-6, rel=1e-12)
    assert model.model_vref(PARAMETERS, 85.0, 8, 1.8) - hot == pytest.approx(
        -0.3e-3 + 2.0e-6 * 58 + 1.0e-8 * 58 ** 2 - 40e-6, abs=1e-12)


def test_model_terms_move_with_temperature():
    hot = model.model_vref(PARAMETERS, 85.0, 8, 1.8)
    step = 9.155e-3 * (1 + 9.0e-4 * 58 - 4.0e-7 * 58 ** 2)
    offset = -0.3e-3 + 2.0e-6 * 58 + 1.0e-8 * 58 ** 2
    assert hot == pytest.approx(model.junction(85.0, 0.7596, 1.21, 3.4) + 48 * step + offset, rel=1e-12)


# ICARUS READINGS

def test_icarus_log_read():
    readings = model.tb_readings((CASES / "model_icarus.log").read_text())
    assert readings["failures"] == 0
    assert readings["code"] == 9
    assert readings["reads"] == {8: 1.193750875, 12: 1.230334046, 10: 1.212042460, 9: 1.202896668}
    assert readings["trim"] == (9, 1.20345, 1.202896668)
    assert readings["sweep"][-40] == pytest.approx(1.308997048)
    assert readings["wake_us"] == pytest.approx(5.32)
    assert readings["echoed"]["BASE_UNITS"] == 40
    assert readings["chop"] == (pytest.approx(120e-6), pytest.approx(1.20379))


@pytest.mark.parametrize("change", [("failures = 0\n", ""), ("code = 9\n", ""),
                                    ("sweep 45 1.174394251\n", ""),
                                    ("sweep 45 1.174394251\n", "sweep 45 1.17439\nsweep 45 1.17439\n"),
                                    ("read 9 1.202896668", "read 9 1.2028x6668"),
                                    ("channel vd 0.753718678\n", ""),
                                    ("chop 0.000120000 1.203790000\n", ""),
                                    ("chop 0.000120000 1.203790000\n",
                                     "chop 0.000120000 1.203790000\nchop 0.000120000 1.203790000\n"),
                                    ("chop 0.000120000 1.203790000", "chop 0.000120000 1.2037x0000"),
                                    ("chop 0.000120000 1.203790000", "chop 0.000120000")])
def test_icarus_log_missing_repeated_or_garbled_fails(change):
    text = (CASES / "model_icarus.log").read_text()
    assert change[0] in text
    with pytest.raises(MeasureError):
        model.tb_readings(text.replace(change[0], change[1]))


def test_parameter_include_types():
    text = model.parameter_include(PARAMETERS, 1.7)
    assert "localparam int BASE_UNITS = 40;" in text
    assert "localparam real STEP0_V = 9.155000000000e-03;" in text
    assert "localparam real CORNER_VDDA = 1.700000;" in text


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_icarus_model_follows_the_equations(tmp_path):
    readings = model.run_icarus(tmp_path, PARAMETERS, 1.7)
    assert readings["failures"] == 0
    assert model.model_checks(readings, PARAMETERS, 1.7) == []
    expected, _ = trim_search(lambda code: model.model_vtest(PARAMETERS, 27.0, code, 1.7), 1.2)
    assert readings["code"] == expected
    wake_us = (2500.0 + 700.0 * math.log(100)) / 1e3
    assert readings["wake_us"] == pytest.approx(wake_us, abs=0.03)

    # Chopped at the chosen code: the ripple as fitted, the mean with the chopped offset.
    ripple, mean = readings["chop"]
    assert ripple == pytest.approx(120e-6, abs=1e-9)
    assert mean == pytest.approx(model.model_vref(PARAMETERS, 27.0, expected, 1.7, chopped=True), abs=1e-9)
    assert mean - model.model_vref(PARAMETERS, 27.0, expected, 1.7) == pytest.approx(
        (40e-6 + 0.3e-3) * (1 - 1.5e-4), abs=1e-9)

    # The same readings against a fit whose step or ripple is doubled, or whose offset or
    # chopped offset has its sign swapped, must miss.
    for name, value in (("STEP0_V", 2 * 9.155e-3), ("OFFSET0_V", 0.3e-3), ("CHOP_RIPPLE_V", 240e-6),
                        ("CHOP_OFFSET_V", -40e-6)):
        other = dict(PARAMETERS, **{name: value})
        assert model.model_checks(readings, other, 1.7)


def test_channels_known():
    vd = model.model_channel(PARAMETERS, "vd", 27.0, 1.8)
    assert vd == pytest.approx(0.7596 * 10e6 / (10e6 + 16000.0), rel=1e-12)
    vptat = model.model_channel(PARAMETERS, "vptat", 85.0, 1.9)
    expected = 0.2441 * (1 + 3.2e-3 * 58 + 1.0e-7 * 58 ** 2) * (1 + 1.5e-4) * 10e6 / (10e6 + 232000.0)
    assert vptat == pytest.approx(expected, rel=1e-12)
    with pytest.raises(MeasureError):
        model.model_channel(PARAMETERS, "vref", 27.0, 1.8)


# SWEEP RECORDS

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sweep  # noqa: E402


def timing_log(drop=None, extra=""):
    lines = [f"off {off:g} 5.724" for off in (0.1, 0.3, 1, 3, 10, 30, 100)]
    lines += [f"ramp {ramp:g} {share:g} 5.446 6.390" for ramp in (1, 1000) for share in (0, 0.5, 0.9, 1, 2)]
    lines = [line for line in lines if line != drop] + ["done"]
    return "\n".join(lines) + "\n" + extra


def test_sweep_timing_records_read():
    _, offs, ramps = sweep.parse(timing_log(), grid=False)
    assert offs[0] == (0.1, 5.724)
    assert ramps[-1] == (1000.0, 2.0, 5.446, 6.39)


@pytest.mark.parametrize("drop, extra", [("off 3 5.724", ""), (None, "ramp 1 0.5 x 6.39\n"),
                                         (None, "ramp 1 0.5 5.4\n")])
def test_sweep_records_missing_or_garbled_fail(drop, extra):
    with pytest.raises(MeasureError):
        sweep.parse(timing_log(drop, extra), grid=False)


def test_sweep_without_its_grid_or_end_fails():
    with pytest.raises(MeasureError):
        sweep.parse(timing_log(), grid=True)
    with pytest.raises(MeasureError):
        sweep.parse(timing_log().replace("done\n", ""), grid=False)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_sweep_wake_records_known(tmp_path):
    (tmp_path / "tavref_model_parameters.svh").write_text(model.parameter_include(PARAMETERS, 1.8))
    _, offs, ramps = sweep.run_sweep(tmp_path, grid=False)
    wake_us = (2500.0 + 700.0 * math.log(100)) / 1e3
    assert all(settle == pytest.approx(wake_us, abs=0.03) for _, settle in offs)
    records = {(ramp, share): (after_supply, after_enable) for ramp, share, after_supply, after_enable in ramps}
    # 1 us ramp, EN with its start: the wake starts as VDDA passes 1.2 V, at 0.667 us, and
    # 1.7 V is passed at 0.944 us.
    assert records[(1.0, 0.0)] == pytest.approx((0.6667 + wake_us - 0.9444, 0.6667 + wake_us), abs=0.03)
    # 1 ms ramp: settled long before 1.7 V with EN early; EN one ramp time late.
    assert records[(1000.0, 0.0)][0] == 0.0
    assert records[(1000.0, 2.0)] == pytest.approx((2000 - 944.444 + wake_us, wake_us), abs=0.03)


@pytest.mark.parametrize("change", [("trim 9 1.203450000", "trim 9 nan"),
                                    ("read 8 1.193750875", "read 8"),
                                    ("failures = 0", "failure: TDO read back 0\nfailures = 2")])
def test_icarus_log_not_a_number_short_or_miscounted_fails(change):
    text = (CASES / "model_icarus.log").read_text()
    with pytest.raises(MeasureError):
        model.tb_readings(text.replace(change[0], change[1]))


def test_icarus_log_counts_its_failures():
    text = (CASES / "model_icarus.log").read_text().replace(
        "failures = 0", "failure: VREF 0.1 in power-down at 100.0 ns\nfailures = 1")
    assert model.tb_readings(text)["failures"] == 1
