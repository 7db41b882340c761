import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import plots  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = list(range(-40, 86, 5))
EXTRACTED = "* The cells of bench x\n* tavref_core, extracted by Magic\n.subckt tavref_core VDDA\n"
SCHEMATIC = "* The cells of bench x\n.subckt tavref_core VDDA\n"
PSRR_DB = -57.8
CHOP_RIPPLE_MV = 0.24
POLE_HZ = (1e3, 3e6)
GAIN = 3e3


# SYNTHETIC RUN FOLDER

def vref_of(code):
    return 1.1276 + 0.0091 * code


def write_columns(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def loop_gain(freqs, second_pole):
    s = 1j * freqs
    return GAIN / ((1 + s / POLE_HZ[0]) * (1 + s / second_pole))


def second_pole(corner, code):
    # Code 0 has the lower margin at tt, code 15 elsewhere.
    return 2.5e6 if (corner == "tt") == (code == 0) else 4e6


def margin_of(pole):
    from measure import phase_margin
    freqs = np.logspace(0, 9, 361)
    return phase_margin(freqs, loop_gain(freqs, pole))[0]


def build(folder, cells=EXTRACTED):
    spec = folder / "spec"
    rows = ["row,where,value,unit,netlist"]

    def run(bench, point):
        path = spec / bench / point
        path.mkdir(parents=True)
        (path / "cells.spice").write_text(cells)
        return path

    for corner in CORNERS:
        path = run("trim", f"{corner}_temp_27")
        lines = []
        for code in range(16):
            lines.append(f"off {code} {vref_of(code):.6f} 0.0844")
            if code in (0, 15):
                lines.append(f"pair {code} 0.8 0.8")
            lines.append(f"test {code} {vref_of(code) - 0.0005:.6f} 0.0844")
        (path / "codes.log").write_text("\n".join(lines) + "\n")
        sweep = [f"check 8 {vref_of(8):.6f}"]
        sweep += [f"temp {temp} {vref_of(8) + 1e-6 * (temp - 27) ** 2 / 10:.6f} "
                  f"{0.0844 * (temp + 273.15) / 300.15:.6f}" for temp in TEMPS]
        (path / "sweep.log").write_text("\n".join(sweep) + "\n")
        rows += [f"vref_trim,{corner} temp=27,{vref_of(8):.6f},V,schematic",
                 f"drift,{corner} temp=27,48.0,ppm/C,schematic"]

        path = run("wake", corner)
        times = np.linspace(0, 20e-6, 401)
        enable = np.interp(times, [0, 1.9e-6, 2.1e-6, 20e-6], [0, 0, 1.8, 1.8])
        vref = np.where(times >= 2e-6, 1.2 * (1 - np.exp(-(times - 2e-6) / 1e-6)), 0.0)
        write_columns(path / "wake.txt", [times, vref, times, enable, times, 0.0844 + 0 * times])
        rows.append(f"wake,{corner},4.6,us,schematic")

        for dip_us in plots.DIP_US:
            for dip_v in plots.DIP_V:
                point = f"{corner}_dip_us_{dip_us}_dip_v_{dip_v}"
                path = run("brownout", point)
                supply = np.where((times > 3e-6) & (times < 4e-6 + dip_us * 1e-6), dip_v, 1.8)
                write_columns(path / "brownout.txt",
                              [times, 1.2 + 0 * times, times, supply, times, 0.0844 + 0 * times])
                rows.append(f"brownout,{corner} dip_us={dip_us} dip_v={dip_v},3.0,us,schematic")

        path = run("psrr", corner)
        freqs = np.logspace(0, 6, 121)
        gain = 10 ** (PSRR_DB / 20) * (1 + 1j * freqs / 1e4)
        write_columns(path / "psrr.txt", [freqs, gain.real, gain.imag])
        rows.append(f"psrr,{corner},{20 * np.log10(abs(gain[40])):.4f},dB,schematic")

        path = run("buf_pm", corner)
        freqs = np.logspace(0, 9, 361)
        for case, row in (("", "buffer_pm"), ("test_", "buffer_pm_tester")):
            for code in (0, 15):
                loop = loop_gain(freqs, second_pole(corner, code))
                write_columns(path / f"loop_{case}c{code}.txt", [freqs, loop.real, loop.imag])
            worst = min(margin_of(second_pole(corner, code)) for code in (0, 15))
            rows.append(f"{row},{corner},{worst:.4f},deg,schematic")

        path = run("noise", corner)
        freqs = np.logspace(-1, 6, 141)
        write_columns(path / "noise.txt", [freqs, 2e-6 * (1 + 10 / np.sqrt(freqs))])
        (path / "run.log").write_text("noise_lf_uv = 72.8\nnoise_band_uv = 295.5\n"
                                      "poly_noise_ratio = 0.99999\n")
        if corner == "tt":
            rows += ["noise_lf,tt,72.8,uV,schematic", "noise_band,tt,295.5,uV,schematic"]

    for rate in (1e6, 1e5):
        path = run("chop", f"tt_fchop_{rate:.1f}_settle_5e-05_sample_1")
        steps = np.arange(30 * 40)
        times = steps / rate / 40
        clock = np.where(steps % 40 < 20, 0.0, 1.8)
        vref = 1.2 + np.where(clock > 0.9, 0.5, -0.5) * CHOP_RIPPLE_MV * 1e-3
        write_columns(path / "chop.txt", [times, vref, times, 1.2 + 0 * times, times, clock,
                                          times, 1.8 + 0 * times, times, 28e-6 + 0 * times,
                                          times, 0.0844 + 0 * times, times, 1.0 + 0 * times,
                                          times, 1.0 + 0 * times])
        (path / "post.log").write_text(f"chop_ripple_mv = {CHOP_RIPPLE_MV}\n")
        rows.append(f"chop_wake,tt fchop={rate:.1f} settle=5e-05 sample 1,6.0,us,schematic")

    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def draw(folder, target):
    return plots.main([str(folder), str(target)])


@pytest.fixture
def folder(tmp_path):
    return build(tmp_path / "run")


# WHOLE SCRIPT

def test_draws_every_curve(folder, tmp_path):
    target = tmp_path / "png"
    assert draw(folder, target) == 0
    names = sorted(path.name for path in target.glob("*.png"))
    assert names == ["brownout.png", "buffer_loop.png", "chop.png", "noise.png", "psrr.png",
                     "vref_code.png", "vref_temperature.png", "wake.png"]
    assert all(path.stat().st_size > 10_000 for path in target.glob("*.png"))


@pytest.mark.parametrize("record", [
    "spec/values.csv", "spec/trim/ss_cold_temp_27/sweep.log", "spec/trim/tt_temp_27/codes.log",
    "spec/wake/ff_hot/wake.txt", "spec/brownout/tt_dip_us_20_dip_v_1.5/brownout.txt",
    "spec/psrr/ss_cold/psrr.txt", "spec/buf_pm/tt/loop_test_c15.txt",
    "spec/noise/ff_hot/noise.txt", "spec/noise/tt/run.log", "spec/wake/tt/cells.spice",
    "spec/chop/tt_fchop_100000.0_settle_5e-05_sample_1/chop.txt",
    "spec/chop/tt_fchop_1000000.0_settle_5e-05_sample_1/post.log"])
def test_missing_record_fails_and_draws_nothing(folder, tmp_path, record, capsys):
    (folder / record).unlink()
    target = tmp_path / "png"
    assert draw(folder, target) == 1
    assert not target.exists()
    assert Path(record).name in capsys.readouterr().err


@pytest.mark.parametrize("record, text", [
    ("spec/psrr/tt/psrr.txt", "1.0 garbled 2.0\n"),
    ("spec/wake/tt/wake.txt", "0 1.2 0 0\n1e-6 1.2 1e-6 0\n"),
    ("spec/values.csv", "row,where,value,unit,netlist\nwake,tt,fast,us,schematic\n"),
    ("spec/trim/tt_temp_27/sweep.log", "check 8 1.2\ntemp -40 1.19 0.0656\n"),
    ("spec/noise/tt/run.log", "noise_lf_uv = 72.8\n"),
])
def test_garbled_record_fails(folder, tmp_path, record, text):
    (folder / record).write_text(text)
    assert draw(folder, tmp_path / "png") == 1


def test_missing_run_folder_fails(folder, tmp_path):
    for path in (folder / "spec" / "brownout" / "ss_cold_dip_us_1_dip_v_1.0").iterdir():
        path.unlink()
    (folder / "spec" / "brownout" / "ss_cold_dip_us_1_dip_v_1.0").rmdir()
    assert draw(folder, tmp_path / "png") == 1


# RECORDS AGAINST THE TABLE

def test_psrr_read_at_100hz(folder):
    values = plots.read_values(folder)
    psrr = plots.psrr_records(folder, values)
    assert np.interp(2, np.log10(psrr["tt"]["freq"]), psrr["tt"]["db"]) == pytest.approx(
        PSRR_DB, abs=0.01)


@pytest.mark.parametrize("shift_db", [6.02, -6.02, 0.1])
def test_psrr_record_off_the_table_fails(folder, shift_db):
    values = plots.read_values(folder)
    values[("psrr", "ss_cold")] += shift_db
    with pytest.raises(MeasureError, match="not from one run"):
        plots.psrr_records(folder, values)


def test_loop_takes_the_lower_margin_in_either_order(folder):
    values = plots.read_values(folder)
    loops = plots.loop_records(folder, values)
    low, high = margin_of(2.5e6), margin_of(4e6)
    assert low < high - 5
    assert loops["tt"]["cases"][("", 0)]["margin"] == pytest.approx(low, abs=0.01)
    assert loops["ss_cold"]["cases"][("", 15)]["margin"] == pytest.approx(low, abs=0.01)
    assert loops["ss_cold"]["cases"][("", 0)]["margin"] == pytest.approx(high, abs=0.01)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_loop_record_off_the_table_fails(folder, corner):
    values = plots.read_values(folder)
    values[("buffer_pm_tester", corner)] = margin_of(4e6)
    with pytest.raises(MeasureError, match="not from one run"):
        plots.loop_records(folder, values)


def test_trim_reads_code_and_both_columns(folder):
    values = plots.read_values(folder)
    trim = plots.trim_records(folder, values)
    item = trim["ff_hot"]
    assert item["code"] == 8
    assert item["off"][3] == pytest.approx(vref_of(3))
    assert item["test"][3] == pytest.approx(vref_of(3) - 0.0005)
    assert list(item["temps"]) == TEMPS


def test_trim_off_the_table_fails(folder):
    values = plots.read_values(folder)
    values[("vref_trim", "tt temp=27")] = vref_of(9)
    with pytest.raises(MeasureError, match="not from one run"):
        plots.trim_records(folder, values)


def test_wake_time_counts_from_enable(folder):
    values = plots.read_values(folder)
    wake = plots.wake_records(folder, values)
    time, vref = wake["tt"]["time"], wake["tt"]["vref"]
    assert time[0] == pytest.approx(-2e-6, rel=1e-3)
    assert np.interp(1e-6, time, vref) == pytest.approx(1.2 * (1 - np.exp(-1)), rel=1e-2)



def test_rewake_is_drawn_from_its_own_enable(folder):
    path = folder / "spec" / "wake" / "tt"
    times = np.linspace(0, 40e-6, 801)
    enable = np.where((times < 2e-6) | ((times >= 22e-6) & (times < 23e-6)), 0.0, 1.8)
    vref = np.where(enable > 0, 1.2, 0.0)
    write_columns(path / "wake.txt", [times, vref, times, enable, times, 0.0844 + 0 * times])
    wake = plots.wake_records(folder, plots.read_values(folder))["tt"]
    assert wake["time"][-1] == pytest.approx(20e-6, abs=0.1e-6)
    assert len(wake["rewake"]) == 1
    again = wake["rewake"][0]
    assert again["time"][0] == pytest.approx(-1e-6, abs=0.1e-6)
    assert np.interp(1e-6, again["time"], again["vref"]) == pytest.approx(1.2)


# NETLIST MARK

def test_marks_extracted_and_schematic(tmp_path):
    build(tmp_path / "drawn")
    build(tmp_path / "plain", cells=SCHEMATIC)
    assert plots.netlist_of(tmp_path / "drawn" / "spec" / "wake" / "tt") == "extracted core"
    assert plots.netlist_of(tmp_path / "plain" / "spec" / "wake" / "tt") == "schematic"


def test_run_without_the_core_fails(folder):
    (folder / "spec" / "psrr" / "tt" / "cells.spice").write_text("* The cells of bench psrr\n")
    with pytest.raises(MeasureError, match="no tavref_core"):
        plots.netlist_of(folder / "spec" / "psrr" / "tt")


@pytest.mark.parametrize("ratio", ["0", "0.5", "2.0"])
def test_silent_poly_resistors_fail(folder, tmp_path, ratio):
    (folder / "spec" / "noise" / "ss_cold" / "run.log").write_text(
        f"noise_lf_uv = 72.8\nnoise_band_uv = 295.5\npoly_noise_ratio = {ratio}\n")
    assert draw(folder, tmp_path / "png") == 1


@pytest.mark.parametrize("row, value", [("noise_lf", 145.6), ("noise_band", 295.6)])
def test_noise_off_the_table_fails(folder, row, value):
    values = plots.read_values(folder)
    values[(row, "tt")] = value
    with pytest.raises(MeasureError, match="not from one run"):
        plots.noise_records(folder, values)


def test_noise_without_its_rows_fails(folder):
    values = plots.read_values(folder)
    del values[("noise_band", "tt")]
    with pytest.raises(MeasureError, match="noise_band"):
        plots.noise_records(folder, values)


def test_chop_ripple_read_over_the_judged_window(folder):
    chop = plots.chop_records(folder, plots.read_values(folder))
    for rate in (1e6, 1e5):
        assert chop[rate]["ripple"] == pytest.approx(CHOP_RIPPLE_MV, rel=1e-3)
        assert chop[rate]["time"][0] == pytest.approx(-1e6 / rate, rel=0.05)
        assert np.ptp(chop[rate]["error"]) == pytest.approx(CHOP_RIPPLE_MV, rel=1e-3)


def test_chop_record_off_its_printed_ripple_fails(folder):
    path = folder / "spec" / "chop" / "tt_fchop_100000.0_settle_5e-05_sample_1" / "post.log"
    path.write_text(f"chop_ripple_mv = {2 * CHOP_RIPPLE_MV}\n")
    with pytest.raises(MeasureError, match="not from one run"):
        plots.chop_records(folder, plots.read_values(folder))


def test_chop_without_its_printed_ripple_fails(folder):
    path = folder / "spec" / "chop" / "tt_fchop_1000000.0_settle_5e-05_sample_1" / "post.log"
    path.write_text("chop_mean_mv = 0.01\n")
    with pytest.raises(MeasureError, match="chop_ripple_mv missing"):
        plots.chop_records(folder, plots.read_values(folder))
