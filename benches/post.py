import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (  # noqa: E402
    MeasureError, crossing_time, lowest_node, overshoot, phase_margin, read_named_wrdata, read_wrdata,
    settle_time)

# CORE RUNNING
# The core's own I*R, V(VDDA) - V(S2), on its PTAT law: 84.4 mV at 27 C (core_ir at tt, 84.38 mV).
# S2 is a labelled net of the drawn core, so the check survives extraction of every block.
NOMINAL_IR_V = 84.4e-3
NOMINAL_IR_K = 300.15


def nominal_ir(temp_c):
    kelvin = float(temp_c) + 273.15
    if not kelvin > 0:
        raise MeasureError(f"temperature {temp_c} C is not above absolute zero")
    return NOMINAL_IR_V * kelvin / NOMINAL_IR_K


def core_running(ratio):
    return 0.5 < ratio < 1.5


def check_core_running(ir_v, temp_c):
    """Raises unless the core's I*R lies within 50% of its PTAT nominal at temp_c."""
    try:
        ir_v, temp_c = float(ir_v), float(temp_c)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"core's I*R or temperature garbled: {ir_v!r}, {temp_c!r}") from error
    if not (math.isfinite(ir_v) and math.isfinite(temp_c)):
        raise MeasureError(f"core's I*R or temperature not finite: {ir_v}, {temp_c}")
    nominal = nominal_ir(temp_c)
    if not core_running(ir_v / nominal):
        raise MeasureError(f"core not running: I*R {ir_v * 1e3:.3g} mV against {nominal * 1e3:.3g} mV")


def read_figures(path):
    """Figures a deck printed to its log as 'name = number'."""
    figures = {}
    pattern = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
    for line in Path(path).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


# BENCHES

# A core off its point prints only its I*R against nominal: the settling figures go
# missing and their rows fail, while the bench's other figures are still judged.

def settling(bench, times, vref, ir, start, temp_c, peak_from=None):
    figures = {"core_ratio": float(ir[-1]) / nominal_ir(temp_c)}
    if not core_running(figures["core_ratio"]):
        print(f"{bench}: core off its point at the end, {figures['core_ratio']:.3g} of nominal",
              file=sys.stderr)
        return figures
    figures["t_settle_us"] = settle_time(times, vref, start, tol=0.01) * 1e6
    if peak_from is not None:
        figures["overshoot_pct"] = overshoot(times, vref, peak_from) * 100
    return figures


def node_floor(folder):
    """Lowest voltage over the nodes the deck wrote to nodes.txt; names that node on stdout."""
    _, names, columns = read_named_wrdata(folder / "nodes.txt")
    value, name = lowest_node(names, columns)
    print(f"lowest node: {name}")
    return {"node_min_v": value}


def wake_windows(times, enable):
    """(rise, end) of every stretch with EN high: end is EN's next fall or the record's end."""
    level = 0.5 * float(np.max(enable))
    windows = []
    start = crossing_time(times, enable, level, rising=True)
    while True:
        try:
            end = crossing_time(times, enable, level, rising=False, after=start)
        except MeasureError:
            windows.append((start, float(times[-1])))
            return windows
        windows.append((start, end))
        try:
            start = crossing_time(times, enable, level, rising=True, after=end)
        except MeasureError:
            raise MeasureError("EN falls and never rises again: the last wake is missing")


def wake(folder, temp_c):
    """The worse of every wake in the record: the first from power-down, then each re-wake."""
    times, (vref, enable, ir) = read_wrdata(folder / "wake.txt", ["r", "r", "r"])
    figures = node_floor(folder)
    windows = wake_windows(times, enable)
    settles, peaks = [], []
    for index, (start, end) in enumerate(windows):
        keep = times <= end
        part = settling("wake", times[keep], vref[keep], ir[keep], start, temp_c, peak_from=start)
        if "t_settle_us" not in part:
            figures["core_ratio"] = part["core_ratio"]
            return figures
        figures[f"t_settle_{index + 1}_us"] = part["t_settle_us"]
        settles.append(part["t_settle_us"])
        peaks.append(part["overshoot_pct"])
        figures["core_ratio"] = part["core_ratio"]
    figures["t_settle_us"] = max(settles)
    figures["overshoot_pct"] = max(peaks)
    return figures


def ramp(folder, temp_c):
    times, (vref, supply, ir) = read_wrdata(folder / "ramp.txt", ["r", "r", "r"])
    start = crossing_time(times, supply, 1.7, rising=True)
    return settling("ramp", times, vref, ir, start, temp_c, peak_from=times[0])


def brownout(folder, temp_c):
    times, (vref, supply, ir) = read_wrdata(folder / "brownout.txt", ["r", "r", "r"])
    if supply.min() >= 1.7:
        raise MeasureError("supply never dips below 1.7 V")
    bottom = times[int(np.argmin(supply))]
    start = crossing_time(times, supply, 1.7, rising=True, after=bottom)
    figures = node_floor(folder)
    figures.update(settling("brownout", times, vref, ir, start, temp_c, peak_from=times[0]))
    return figures


def buf_pm(folder, temp_c):
    figures = {}
    for case in ("", "test_"):
        for code in (0, 15):
            freqs, (loop,) = read_wrdata(folder / f"loop_{case}c{code}.txt", ["c"])
            margin, crossing = phase_margin(freqs, loop)
            figures[f"pm_{case}c{code}_deg"] = margin
            figures[f"crossover_{case}c{code}_khz"] = crossing / 1e3
        figures[f"pm_{case}deg"] = min(figures[f"pm_{case}c0_deg"], figures[f"pm_{case}c15_deg"])

    # TEST PIN ERROR
    printed = read_figures(folder / "run.log")
    errors = [printed.get(f"vtest_err_c{code}_mv") for code in (0, 15)]
    if any(value is None for value in errors):
        raise MeasureError("test pin error of one code missing from the log")
    figures["vtest_err_mv"] = max(abs(value) for value in errors)
    return figures


def supply(folder, temp_c):
    """Power-down current as VDDA plus VDDD, the worse FSTART case."""
    printed = read_figures(folder / "run.log")
    figures = {}
    totals = []
    for case in ("fs0", "fs1"):
        parts = [printed.get(f"idd_off_{rail}_{case}_na") for rail in ("vdda", "vddd")]
        if any(value is None for value in parts):
            raise MeasureError(f"power-down current of one rail missing from the log ({case})")
        totals.append(sum(parts))
    figures["idd_off_na"] = max(totals)
    figures["idd_off_vddd_na"] = max(printed[f"idd_off_vddd_{case}_na"] for case in ("fs0", "fs1"))
    return figures


BENCHES = {"wake": wake, "ramp": ramp, "brownout": brownout, "buf_pm": buf_pm, "supply": supply}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"{argv[1]}: SIGNOFF_DIR or SIGNOFF_TEMP missing or garbled ({error})", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[argv[1]](folder, temp_c)
    except (MeasureError, OSError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
