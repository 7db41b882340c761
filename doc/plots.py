import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (  # noqa: E402
    MeasureError, clock_edges, phase_margin, read_wrdata, whole_periods, window_mean, window_span)
from post import (  # noqa: E402
    CHOP_LEAST_PERIODS, CHOP_SPAN_S, chop_record, read_figures, wake_windows)
from trim import SWEEP, code_table, lines_of, sweep_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DIP_V = (0.6, 1.0, 1.5)
DIP_US = (1, 20)
TARGET_V = 1.200

# Records and the signoff table are read at this agreement or the plot is refused: a folder
# holding runs of two different netlists must not pass as one.
AGREE_V = 50e-6
AGREE_DB = 0.05
AGREE_DEG = 0.05
AGREE_UV = 0.01
POLY_NOISE_TOLERANCE = 0.05
AGREE_MV = 1e-4
CHOP_HZ = (1e6, 1e5)
CHOP_SETTLE = "5e-05"   # the chop rows' settle, as signoff names their runs
CHOP_SAMPLE = 1         # every chop row runs mismatch samples, and none runs without


# TABLE

def read_values(folder):
    """signoff's values.csv: {(row, where): value}."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: can't be read ({error})") from error
    values = {}
    for row in rows:
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}: garbled line {row!r}") from error
    if not values:
        raise MeasureError(f"{path}: no figures")
    return values


def value_of(values, row, where):
    if (row, where) not in values:
        raise MeasureError(f"values.csv: no figure for {row} at {where}")
    return values[(row, where)]


def agree(name, record, table, tolerance):
    if not abs(record - table) <= tolerance:
        raise MeasureError(f"{name}: the record gives {record:.6g}, values.csv {table:.6g}:"
                           " records and table are not from one run")


def run_folder(folder, bench, point):
    path = folder / "spec" / bench / point
    if not path.is_dir():
        raise MeasureError(f"{path}: no run folder (was {bench} run at {point}?)")
    return path


def netlist_of(path):
    """What a run simulated: 'extracted core' where signoff gave it the core's extraction."""
    cells = read_text(path / "cells.spice")
    if "* tavref_core, extracted by Magic" in cells:
        return "extracted core"
    if ".subckt tavref_core " not in cells:
        raise MeasureError(f"{path / 'cells.spice'}: no tavref_core in the run's cells")
    return "schematic"


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: can't be read ({error})") from error


# RECORDS

def trim_records(folder, values):
    """V_REF against temperature at the chosen code, and the 27 C code table, for each corner."""
    start, stop, step = SWEEP
    temps = list(range(start, stop + 1, step))
    result = {}
    for corner in CORNERS:
        where = f"{corner} temp=27"
        path = run_folder(folder, "trim", where.replace(" ", "_").replace("=", "_"))
        sweep = read_text(path / "sweep.log")
        check = lines_of(sweep, "check", 1)
        if len(check) != 1:
            raise MeasureError(f"{path / 'sweep.log'}: no single chosen code")
        code = next(iter(check))
        vref, _ = sweep_table(sweep, temps)
        table, readings, _ = code_table(read_text(path / "codes.log"), 27.0)
        trimmed = value_of(values, "vref_trim", where)
        agree(f"trim at {corner}", table[code][0], trimmed, AGREE_V)
        drift = value_of(values, "drift", where)
        result[corner] = {
            "temps": np.array(temps, dtype=float), "vref": np.array(vref), "code": code,
            "drift": drift, "netlist": netlist_of(path),
            "codes": np.array(sorted(table)),
            "off": np.array([table[index][0] for index in sorted(table)]),
            "test": np.array([readings[index][0] for index in sorted(readings)]),
        }
    return result


def wake_records(folder, values):
    result = {}
    for corner in CORNERS:
        path = run_folder(folder, "wake", corner)
        times, (vref, enable, _) = read_wrdata(path / "wake.txt", ["r", "r", "r"])
        settle = value_of(values, "wake", corner)
        wakes = []
        for start, end in wake_windows(times, enable):
            keep = times <= end
            if wakes:
                keep &= times >= start - 1e-6
            wakes.append({"time": times[keep] - start, "vref": vref[keep]})
        result[corner] = {"time": wakes[0]["time"], "vref": wakes[0]["vref"], "rewake": wakes[1:],
                          "settle": settle, "netlist": netlist_of(path)}
    return result


def brownout_records(folder, values):
    result = {}
    for corner in CORNERS:
        cases = {}
        for dip_us in DIP_US:
            for dip_v in DIP_V:
                where = f"{corner} dip_us={dip_us} dip_v={dip_v}"
                path = run_folder(folder, "brownout", where.replace(" ", "_").replace("=", "_"))
                times, (vref, supply, _) = read_wrdata(path / "brownout.txt", ["r", "r", "r"])
                settle = value_of(values, "brownout", where)
                cases[(dip_us, dip_v)] = {"time": times, "vref": vref, "supply": supply,
                                          "settle": settle, "netlist": netlist_of(path)}
        result[corner] = cases
    return result


def psrr_records(folder, values):
    result = {}
    for corner in CORNERS:
        path = run_folder(folder, "psrr", corner)
        freqs, (gain,) = read_wrdata(path / "psrr.txt", ["c"])
        decibels = 20 * np.log10(np.abs(gain))
        at_100hz = value_of(values, "psrr", corner)
        if not freqs[0] <= 100 <= freqs[-1]:
            raise MeasureError(f"{path / 'psrr.txt'}: 100 Hz lies outside the sweep")
        agree(f"psrr at {corner}", float(np.interp(2, np.log10(freqs), decibels)), at_100hz,
              AGREE_DB)
        result[corner] = {"freq": freqs, "db": decibels, "netlist": netlist_of(path)}
    return result


def loop_records(folder, values):
    result = {}
    for corner in CORNERS:
        path = run_folder(folder, "buf_pm", corner)
        cases = {}
        for case, row in (("", "buffer_pm"), ("test_", "buffer_pm_tester")):
            margins = []
            for code in (0, 15):
                freqs, (loop,) = read_wrdata(path / f"loop_{case}c{code}.txt", ["c"])
                margin, crossing = phase_margin(freqs, loop)
                margins.append(margin)
                cases[(case, code)] = {
                    "freq": freqs, "db": 20 * np.log10(np.abs(loop)),
                    "phase": np.degrees(np.unwrap(np.angle(loop))),
                    "margin": margin, "crossing": crossing}
            table = value_of(values, row, corner)
            agree(f"{row} at {corner}", min(margins), table, AGREE_DEG)
        result[corner] = {"cases": cases, "netlist": netlist_of(path)}
    return result


def noise_records(folder, values):
    """Output noise density at VREF; the deck's own integrals are printed in its log, and its
    rows judge them at tt."""
    result = {}
    for corner in CORNERS:
        path = run_folder(folder, "noise", corner)
        freqs, (density,) = read_wrdata(path / "noise.txt", ["r"])
        figures = read_figures(path / "run.log")
        for name in ("noise_lf_uv", "noise_band_uv", "poly_noise_ratio"):
            if name not in figures:
                raise MeasureError(f"{path / 'run.log'}: {name} missing")
        if np.any(density <= 0):
            raise MeasureError(f"{path / 'noise.txt'}: density not positive")
        if not abs(figures["poly_noise_ratio"] - 1) <= POLY_NOISE_TOLERANCE:
            raise MeasureError(f"{path / 'run.log'}: a lone res_high_po unit gives"
                               f" {figures['poly_noise_ratio']:.3g} of sqrt(4kTR), so the poly"
                               " resistors' noise is missing from the estimate")
        if corner == "tt":
            for name, row in (("noise_lf_uv", "noise_lf"), ("noise_band_uv", "noise_band")):
                agree(f"{row} at tt", figures[name], value_of(values, row, corner), AGREE_UV)
        result[corner] = {"freq": freqs, "density": density, "netlist": netlist_of(path),
                          **figures}
    return result


def chop_records(folder, values):
    """VREF in the chopped mode at tt, mismatch sample 1, over the window the chop bench judges and
    one period before it, at each CHOP rate."""
    result = {}
    for rate in CHOP_HZ:
        where = f"tt fchop={rate:.1f} settle={CHOP_SETTLE} sample {CHOP_SAMPLE}"
        path = run_folder(folder, "chop", where.replace(" ", "_").replace("=", "_"))
        times, vref, vsel, clock, *_ = chop_record(path / "chop.txt", 27.0)
        first, last, count = whole_periods(clock_edges(times, clock), CHOP_SPAN_S,
                                           CHOP_LEAST_PERIODS)
        ripple = window_span(times, vref, first, last) * 1e3
        printed = read_figures(path / "post.log")
        if "chop_ripple_mv" not in printed:
            raise MeasureError(f"{path / 'post.log'}: chop_ripple_mv missing")
        agree(f"chop ripple at {where}", ripple, printed["chop_ripple_mv"], AGREE_MV)
        level = window_mean(times, vsel, first, last)
        start = first - (last - first) / count
        keep = (times >= start) & (times <= last)
        result[rate] = {"time": (times[keep] - first) * 1e6, "error": (vref[keep] - level) * 1e3,
                        "clock": clock[keep], "ripple": ripple,
                        "wake": value_of(values, "chop_wake", where), "netlist": netlist_of(path)}
    return result


# PLOTS

def source(records):
    return ", ".join(sorted({item["netlist"] for item in records.values()}))


def finish(figure, path, note):
    figure.supxlabel(note, x=0.99, ha="right", fontsize=6, color="0.4")
    figure.savefig(path, dpi=90)


def plot_temperature(plt, trim, path):
    figure, axes = plt.subplots(figsize=(5.6, 3.6), layout="constrained")
    for corner, item in trim.items():
        axes.plot(item["temps"], item["vref"] * 1e3, "o-", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, code {item['code']}, {item['drift']:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V_REF (mV)")
    axes.set_title("V_REF after trim at 27 C", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, path, f"{source(trim)}; trim bench, test channel off")


def plot_code(plt, trim, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.4), sharex=True,
                                         height_ratios=(3, 1.4), layout="constrained")
    for corner, item in trim.items():
        top.plot(item["codes"], item["off"], "o-", markersize=3, color=COLOURS[corner],
                 label=f"{corner}, channel off")
        top.plot(item["codes"], item["test"], "x--", markersize=4, color=COLOURS[corner],
                 label=f"{corner}, at VTEST")
        top.plot(item["code"], item["off"][item["code"]], "s", markersize=8,
                 markerfacecolor="none", color=COLOURS[corner])
        bottom.plot(item["codes"], (item["test"] - item["off"]) * 1e3, "o-", markersize=3,
                    color=COLOURS[corner], label=corner)
    top.axhline(TARGET_V, color="0.5", linewidth=0.8)
    top.set_ylabel("V (V)")
    top.set_title("V_REF against trim code at 27 C (square: code chosen)", fontsize=10)
    top.grid(alpha=0.3)
    top.legend(fontsize=6, ncol=3)
    bottom.set_xlabel("trim code")
    bottom.set_ylabel("VTEST - V_REF (mV)", fontsize=8)
    bottom.set_xticks(range(16))
    bottom.grid(alpha=0.3)
    finish(figure, path, f"{source(trim)}; trim bench, VTEST into 10 Mohm and 100 pF")


def plot_wake(plt, wake, path):
    figure, axes = plt.subplots(figsize=(5.6, 3.6), layout="constrained")
    for corner, item in wake.items():
        axes.plot(item["time"] * 1e6, item["vref"], color=COLOURS[corner],
                  label=f"{corner}, worse 1% at {item['settle']:.2f} us")
        for again in item["rewake"]:
            axes.plot(again["time"] * 1e6, again["vref"], color=COLOURS[corner], linestyle="--")
    axes.set_xlim(-1, None)
    axes.set_xlabel("time from EN rising (us)")
    axes.set_ylabel("V_REF (V)")
    axes.set_title("Wake from power-down (solid), after 1 us off (dashed)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, path, f"{source(wake)}; wake bench")


def plot_brownout(plt, brownout, path):
    figure, axes = plt.subplots(2, len(brownout), figsize=(7.2, 4.2), sharex="col",
                                sharey="row", height_ratios=(1, 2), layout="constrained")
    styles = {1: "-", 20: "--"}
    shades = dict(zip(DIP_V, ("tab:purple", "tab:orange", "tab:cyan")))
    netlists = {}
    for column, (corner, cases) in enumerate(brownout.items()):
        for (dip_us, dip_v), item in cases.items():
            label = f"{dip_v} V, {dip_us} us"
            axes[0, column].plot(item["time"] * 1e6, item["supply"], styles[dip_us],
                                 color=shades[dip_v], linewidth=0.9)
            axes[1, column].plot(item["time"] * 1e6, item["vref"], styles[dip_us],
                                 color=shades[dip_v], linewidth=0.9, label=label)
            netlists[(corner, dip_us, dip_v)] = item
        worst = max(item["settle"] for item in cases.values())
        axes[0, column].set_title(f"{corner}, 1% within {worst:.2f} us", fontsize=8)
        axes[1, column].set_xlabel("time (us)", fontsize=8)
        for row in (0, 1):
            axes[row, column].grid(alpha=0.3)
            axes[row, column].tick_params(labelsize=7)
    axes[0, 0].set_ylabel("VDDA (V)", fontsize=8)
    axes[1, 0].set_ylabel("V_REF (V)", fontsize=8)
    axes[1, 0].legend(fontsize=6)
    figure.suptitle("Supply dips with EN high, 5 pF on VREF", fontsize=10)
    finish(figure, path, f"{source(netlists)}; brownout bench, settling counted from VDDA"
           " back at 1.7 V")


def plot_psrr(plt, psrr, path):
    figure, axes = plt.subplots(figsize=(5.6, 3.6), layout="constrained")
    for corner, item in psrr.items():
        at_100hz = float(np.interp(2, np.log10(item["freq"]), item["db"]))
        axes.semilogx(item["freq"], item["db"], color=COLOURS[corner],
                      label=f"{corner}, {at_100hz:.1f} dB at 100 Hz")
    axes.axvline(100, color="0.5", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("V_REF / VDDA (dB)")
    axes.set_title("Supply rejection at VREF, worst of the 16 codes, 5 pF", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    finish(figure, path, f"{source(psrr)}; psrr bench (.ac)")


def plot_loop(plt, loops, path):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.8), sharex=True, sharey="row",
                                layout="constrained")
    styles = {0: "-", 15: "--"}
    for corner, item in loops.items():
        for (case, code), curve in item["cases"].items():
            column = 0 if case == "" else 1
            axes[0, column].semilogx(curve["freq"], curve["db"], styles[code],
                                     color=COLOURS[corner], linewidth=0.9)
            axes[1, column].semilogx(curve["freq"], curve["phase"], styles[code],
                                     color=COLOURS[corner], linewidth=0.9,
                                     label=f"{corner}, code {code}: {curve['margin']:.1f} deg")
            axes[0, column].plot(curve["crossing"], 0, "o", markersize=3, color=COLOURS[corner])
    for column, title in enumerate(("5 pF on VREF, test channel off",
                                    "VREF channel on, tester's 10 Mohm and 100 pF")):
        axes[0, column].set_title(title, fontsize=8)
        axes[0, column].set_ylim(-60, 200)
        axes[1, column].set_ylim(-270, 20)
        axes[1, column].set_xlabel("frequency (Hz)", fontsize=8)
        axes[1, column].legend(fontsize=6, loc="lower left")
        for row in (0, 1):
            axes[row, column].grid(alpha=0.3, which="both")
            axes[row, column].tick_params(labelsize=7)
    axes[0, 0].set_ylabel("|loop gain| (dB)", fontsize=8)
    axes[1, 0].set_ylabel("phase (deg)", fontsize=8)
    figure.suptitle("Output buffer's follower loop gain (margin at the dot)", fontsize=10)
    finish(figure, path, f"{source(loops)}; buf_pm bench, loop broken at the buffer's output pin")


def plot_noise(plt, noise, path):
    figure, axes = plt.subplots(figsize=(5.6, 3.6), layout="constrained")
    for corner, item in noise.items():
        axes.loglog(item["freq"], item["density"] * 1e9, color=COLOURS[corner],
                    label=f"{corner}: {item['noise_lf_uv']:.1f} uV rms 0.1 Hz-10 Hz, "
                          f"{item['noise_band_uv']:.0f} uV rms 10 Hz-100 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (nV/rtHz)")
    axes.set_title("Output noise at VREF, code 8, 5 pF: estimate from .noise", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6)
    finish(figure, path, f"{source(noise)}; noise bench (ngspice .noise, small-signal estimate)")


def plot_chop(plt, chop, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), sharey=True, layout="constrained")
    for column, (rate, item) in enumerate(chop.items()):
        axis = axes[column]
        high = item["clock"] > 0.5 * item["clock"].max()
        axis.fill_between(item["time"], 0, 1, where=high, transform=axis.get_xaxis_transform(),
                          color="0.9", linewidth=0, step="post", label="CHOP high")
        axis.plot(item["time"], item["error"], color=COLOURS["tt"], linewidth=0.8,
                  label=f"ripple {item['ripple']:.2f} mV p-p in the window")
        axis.axvline(0, color="0.5", linewidth=0.6)
        axis.set_title(f"CHOP at {rate / 1e3:.0f} kHz, wake {item['wake']:.2f} us", fontsize=8)
        axis.set_xlabel("time from the judged window's start (us)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="lower right")
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("V_REF - mean V_SEL (mV)", fontsize=8)
    figure.suptitle("V_REF in the chopped mode at tt, code 8, 5 pF, after the ripple loop settles",
                    fontsize=10)
    finish(figure, path, f"{source(chop)}; chop bench, mismatch sample {CHOP_SAMPLE}")


def main(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from a signoff"
                                     " output folder.")
    parser.add_argument("folder", type=Path, help="signoff output folder (holds spec/)")
    parser.add_argument("target", type=Path, help="folder for the PNGs")
    args = parser.parse_args(argv)

    # READ EVERYTHING FIRST
    # A missing or garbled record stops the script before any file is written.
    try:
        values = read_values(args.folder)
        trim = trim_records(args.folder, values)
        wake = wake_records(args.folder, values)
        brownout = brownout_records(args.folder, values)
        psrr = psrr_records(args.folder, values)
        loops = loop_records(args.folder, values)
        noise = noise_records(args.folder, values)
        chop = chop_records(args.folder, values)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.target.mkdir(parents=True, exist_ok=True)
    plot_temperature(plt, trim, args.target / "vref_temperature.png")
    plot_code(plt, trim, args.target / "vref_code.png")
    plot_wake(plt, wake, args.target / "wake.png")
    plot_brownout(plt, brownout, args.target / "brownout.png")
    plot_psrr(plt, psrr, args.target / "psrr.png")
    plot_loop(plt, loops, args.target / "buffer_loop.png")
    plot_noise(plt, noise, args.target / "noise.png")
    plot_chop(plt, chop, args.target / "chop.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
