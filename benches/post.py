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
from measure import clock_edges, whole_periods, window_mean, window_span  # noqa: E402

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


# Phase 1 (CHOP low) and phase 2 (CHOP high), each into 5 pF and with the tester on VTEST.
BUF_PM_PHASES = ("", "ph2_")


def buf_pm(folder, temp_c):
    """Worst margin over codes 0 and 15 in each case, and the test pin's error in each phase."""
    figures = {}
    for phase in BUF_PM_PHASES:
        for case in (phase, f"test_{phase}"):
            for code in (0, 15):
                freqs, (loop,) = read_wrdata(folder / f"loop_{case}c{code}.txt", ["c"])
                margin, crossing = phase_margin(freqs, loop)
                figures[f"pm_{case}c{code}_deg"] = margin
                figures[f"crossover_{case}c{code}_khz"] = crossing / 1e3
            figures[f"pm_{case}deg"] = min(figures[f"pm_{case}c0_deg"], figures[f"pm_{case}c15_deg"])

    # TEST PIN ERROR
    printed = read_figures(folder / "run.log")
    for phase in BUF_PM_PHASES:
        errors = [printed.get(f"vtest_err_{phase}c{code}_mv") for code in (0, 15)]
        if any(value is None for value in errors):
            raise MeasureError(f"test pin error of one code missing from the log, phase {2 if phase else 1}")
        figures[f"vtest_err_{phase}mv"] = max(abs(value) for value in errors)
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


# MIRROR HEADROOM

# V_DSsat of the NMOS mirror's lower devices (MN1, MN2) and of its cascodes (MN1c, MN2c), the
# larger of each pair, by corner and supply (VDDA in V): the kit's own vdsat at the operating
# point, read with device probes from schematic decks of tavref_analog at code 8 (commit 2b6a150,
# the psrr decks of signoff sim on crossings/tavref_crossings.toml). Once the bias block is drawn
# its devices can't be probed, so the psrr bench reads V_DS from labelled nodes and holds it to
# these.
MIRROR_VDSAT_V = {
    ("tt", 1.8): (0.0982, 0.0639),
    ("tt", 1.7): (0.0982, 0.0643),
    ("ss_cold", 1.7): (0.0683, 0.0462),
    ("ff_hot", 1.9): (0.1293, 0.0814),
    ("ff_hot", 1.7): (0.1294, 0.0824),
    ("ss_cold_low_rc", 1.7): (0.0771, 0.0504),
    ("ff_hot_low_vdd", 1.7): (0.1143, 0.0752),
    ("sf_cold", 1.7): (0.0712, 0.0477),
    ("fs_cold", 1.7): (0.0714, 0.0474),
}
MIRROR = {"mn1": 0, "mn2": 0, "mn1c": 1, "mn2c": 1}


def corner_and_supply():
    """(SIGNOFF_CORNER, SIGNOFF_VDD rounded to 10 mV), the key of MIRROR_VDSAT_V."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        vdd = round(float(os.environ["SIGNOFF_VDD"]), 2)
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_VDD missing or garbled ({error})")
    return corner, vdd


def mirror_margins(printed, corner, vdd):
    """V_DS - V_DSsat of each mirror device, and the lowest with its name."""
    if (corner, vdd) not in MIRROR_VDSAT_V:
        raise MeasureError(f"no mirror V_DSsat stated for corner {corner!r} at {vdd} V")
    vdsat = MIRROR_VDSAT_V[(corner, vdd)]
    figures = {}
    for device, kind in MIRROR.items():
        vds = printed.get(f"mirror_vds_{device}_v")
        if vds is None or not math.isfinite(vds):
            raise MeasureError(f"V_DS of {device} missing from the log")
        figures[f"mirror_margin_{device}_v"] = vds - vdsat[kind]
    lowest = min(MIRROR, key=lambda device: figures[f"mirror_margin_{device}_v"])
    figures["mirror_margin_v"] = figures[f"mirror_margin_{lowest}_v"]
    return figures, lowest


PSRR_CODES = range(16)


def worst_psrr(printed):
    """(worst PSRR at 100 Hz in dB, its code) over every code: the highest, the first of equals.
    The deck's psrr.txt must hold that code's sweep."""
    values = []
    for code in PSRR_CODES:
        value = printed.get(f"psrr_c{code}_db")
        if value is None or not math.isfinite(value):
            raise MeasureError(f"PSRR at code {code} missing from the log")
        values.append(value)
    code = max(PSRR_CODES, key=lambda k: (values[k], -k))
    swept = printed.get("psrr_sweep_code")
    if swept != code:
        raise MeasureError(f"psrr.txt holds code {swept}, the worst code is {code}")
    return values[code], code


def psrr(folder, temp_c):
    printed = read_figures(folder / "run.log")
    figures, lowest = mirror_margins(printed, *corner_and_supply())
    print(f"lowest mirror margin: {lowest}")
    figures["psrr_100hz_db"], figures["psrr_worst_code"] = worst_psrr(printed)
    return figures


# NOISE SHARES

# ngspice's noise summary names each element flattened, after its type letter, with its noise
# sources one level below: onoise_total.m.xana.xbias.xmn1.msky130_fd_pr__nfet_01v8 and its .id,
# .1overf, ...; onoise_total_r.xana.xcore.x64.x0.rbody and its _thermal, _1overf; onoise_total_rtest.
MACRO = "xana"
BLOCKS = {"xcore": "tavref_core", "xbias": "tavref_bias", "xstart": "tavref_start",
          "xtrim": "tavref_trim", "xbuf": "tavref_buf", "xtmux": "tavref_tmux"}
SUM_TOLERANCE = 1e-4    # the summary prints 11 digits
BAND_TOLERANCE = 0.03   # summary at 5 points a decade against the bands at 20


def read_noise_summary(path):
    """(total rms, {entry: rms}) from the onoise_total lines of ngspice's 'print all'."""
    pattern = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)\s*$")
    total, entries = None, {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = pattern.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"{path}: garbled line {line!r}")
        name = match.group(1)
        if name == "onoise_total" and total is None:
            total = value
        elif name not in entries and name != "onoise_total":
            entries[name] = value
        else:
            raise MeasureError(f"{path}: {name} listed twice")
    if total is None or total <= 0 or not entries:
        raise MeasureError(f"{path}: no output noise total and devices")
    return total, entries


def element_totals(entries, path="summary"):
    """Each element's rms: entries less the noise sources listed under an element."""
    sources = {}
    for name in entries:
        for separator in "._":
            cut = name.rfind(separator)
            if cut > 0 and name[:cut] in entries and "." not in name[cut + 1:]:
                sources.setdefault(name[:cut], []).append(name)
                break
    listed = {name for group in sources.values() for name in group}
    elements = {name: value for name, value in entries.items() if name not in listed}
    for name, group in sources.items():
        power = sum(entries[source] ** 2 for source in group)
        if name in elements and abs(power - entries[name] ** 2) > SUM_TOLERANCE * max(power, 1e-30):
            raise MeasureError(f"{path}: the noise sources of {name} don't add up to it")
    return elements


def device_of(entry):
    """(block, kit device) of a summary element: under the macro, its leaf block and the device's
    instance there (the kit's resistor body and head are one device); in the bench, its name."""
    path = entry[len("onoise_total") + 1:]
    path = re.sub(r"^[a-z]\.", "", path)
    parts = path.split(".")
    if parts[0] != MACRO:
        return "other", parts[0]
    if len(parts) < 3 or parts[1] not in BLOCKS:
        raise MeasureError(f"{entry}: not a device of a known block of {MACRO}")
    return BLOCKS[parts[1]], ".".join(parts[:3])


def noise_shares(total, entries, path="summary"):
    """Share of the output noise power, percent, of each block and of the largest device."""
    elements = element_totals(entries, path)
    power = sum(value ** 2 for value in elements.values())
    if abs(power - total ** 2) > SUM_TOLERANCE * total ** 2:
        raise MeasureError(f"{path}: the devices give {math.sqrt(power):.6g} V rms against a total"
                           f" of {total:.6g}")
    blocks = {block: 0.0 for block in [*BLOCKS.values(), "other"]}
    devices = {}
    for name, value in elements.items():
        block, device = device_of(name)
        blocks[block] += value ** 2
        devices[device] = devices.get(device, 0.0) + value ** 2
    top = max(devices, key=devices.get)
    figures = {f"share_{block.removeprefix('tavref_')}_pct": 100 * value / total ** 2
               for block, value in blocks.items()}
    figures["share_top_pct"] = 100 * devices[top] / total ** 2
    return figures, top


def noise(folder, temp_c):
    """Block shares over 0.1 Hz-100 kHz, the summary held to the deck's own band integrals."""
    total, entries = read_noise_summary(folder / "summary.txt")
    printed = read_figures(folder / "run.log")
    bands = [printed.get(name) for name in ("noise_lf_uv", "noise_band_uv")]
    if any(value is None for value in bands):
        raise MeasureError("a band's rms missing from the log")
    both = math.sqrt(sum(value ** 2 for value in bands)) * 1e-6
    if abs(total ** 2 - both ** 2) > BAND_TOLERANCE * both ** 2:
        raise MeasureError(f"summary total {total:.6g} V rms against {both:.6g} from the bands")
    figures, top = noise_shares(total, entries, folder / "summary.txt")
    print(f"top device: {top}")
    figures["noise_total_uv"] = total * 1e6
    return figures


# CHOPPED MODE

# Both runs write VREF, VSEL, CHOP, EN, the VDDA current, the core's I*R and the ripple loop's
# integrator, INT and VI. Each run ends one window of whole periods after the first rising edge
# of CHOP that comes SETTLE_S after EN (chop.txt) or after CHOP's first edge (start.txt): the
# fewest that last 4 us, and at least 2. The static figures are means over the 5 us before CHOP
# starts, and the static loop's drift the change of that offset from the 10 us before.
CHOP_SPAN_S = 4e-6
CHOP_LEAST_PERIODS = 2
SETTLE_S = 50e-6
STATIC_TAIL_S = 5e-6
# The settled figure refers INT - VI's change over a window to VREF by the loop's gain: the slope
# of VREF - VSEL against INT - VI while the static loop settles with CHOP held, in 2 us means from
# 12 us after EN (the integrator is released about 4 us after READY, 10.3 us after EN at the
# latest, ss_cold) to CHOP's start. While CHOP runs the fast first settle moves the loop's own
# point as it fades, so no fit over a chopped record holds one gain.
FIT_AFTER_EN_S = 12e-6
FIT_BIN_S = 2e-6
FIT_LEAST_BINS = 3
FIT_LEAST_SPAN_V = 10e-6


def chop_record(path, temp_c):
    """(times, vref, vsel, clock, enable, idd, ir, int - vi) of one run, the core checked running
    at its end."""
    times, columns = read_wrdata(path, ["r"] * 8)
    # A sample written twice goes; a time that repeats with other values is an error (the deck
    # prints 15 digits, so steps of under 0.1 ps at CHOP's edges keep their own times).
    again = np.nonzero(np.diff(times) == 0)[0] + 1
    if any(not all(column[index] == column[index - 1] for column in columns) for index in again):
        raise MeasureError(f"{path}: a time repeats with other values")
    keep = np.ones(times.size, dtype=bool)
    keep[again] = False
    times, columns = times[keep], [column[keep] for column in columns]
    check_core_running(columns[5][-1], temp_c)
    vref, vsel, clock, enable, idd, ir, integ, vi = columns
    return times, vref, vsel, clock, enable, idd, ir, integ - vi


def loop_gain(times, vref, vsel, integ, start, end):
    """|slope| of VREF - VSEL against INT - VI, least squares over FIT_BIN_S means from start to
    end."""
    count = int((end - start) / FIT_BIN_S + 1e-6)
    if count < FIT_LEAST_BINS:
        raise MeasureError(f"{count} means to fit the loop's gain, {FIT_LEAST_BINS} needed")
    edges = start + FIT_BIN_S * np.arange(count + 1)
    offsets = np.array([window_mean(times, vref - vsel, a, b) for a, b in zip(edges[:-1], edges[1:])])
    corrections = np.array([window_mean(times, integ, a, b) for a, b in zip(edges[:-1], edges[1:])])
    if np.ptp(corrections) < FIT_LEAST_SPAN_V:
        raise MeasureError(f"INT - VI moves by {np.ptp(corrections) * 1e6:.3g} uV: no gain to fit")
    slope, _ = np.polyfit(corrections, offsets, 1)
    return abs(float(slope))


def chop_window(times, vref, vsel, clock, idd, integ, after, gain, tag):
    """Ripple, mean error, current and settling over the window of whole periods that ends the
    record, which must start SETTLE_S after `after`."""
    edges = clock_edges(times, clock)
    first, last, count = whole_periods(edges, CHOP_SPAN_S, CHOP_LEAST_PERIODS)
    if first < after + SETTLE_S - 1e-9:
        raise MeasureError(f"{tag}: the window starts {(first - after) * 1e6:.4g} us after its start, "
                           f"not {SETTLE_S * 1e6:.4g}")
    period = (last - first) / count
    change = window_mean(times, integ, last - period, last) - window_mean(times, integ, first, first + period)
    level = window_mean(times, vref, first, last)
    return {
        f"{tag}_ripple_mv": window_span(times, vref, first, last) * 1e3,
        f"{tag}_mean_mv": abs(level - window_mean(times, vsel, first, last)) * 1e3,
        f"{tag}_idd_ua": window_mean(times, idd, first, last) * 1e6,
        f"{tag}_int_change_mv": change * 1e3,
        f"{tag}_settled_mv": gain * abs(change) * 1e3,
        f"{tag}_period_us": period * 1e6,
    }, level


def chop(folder, temp_c):
    """CHOP started on the settled static loop, then clocked from before a wake: ripple, mean
    error, current and settling over each window, the wake, and the static offset."""
    # CHOP STARTED ON THE STATIC LOOP
    times, vref, vsel, clock, enable, idd, _, integ = chop_record(folder / "start.txt", temp_c)
    if np.ptp(clock) < 0.9 * enable.max():
        raise MeasureError(f"CHOP swings {np.ptp(clock):.3g} V against EN's {enable.max():.3g} V")
    wake_start = crossing_time(times, enable, 0.5 * enable.max(), rising=True)
    rising = clock_edges(times, clock)
    if rising.size == 0:
        raise MeasureError("CHOP never rises in the start run")
    clock_start = float(rising[0])
    tail = clock_start - STATIC_TAIL_S
    if not tail - 2 * STATIC_TAIL_S > wake_start + FIT_AFTER_EN_S:
        raise MeasureError("CHOP starts within 27 us of EN rising")
    static = window_mean(times, vref - vsel, tail, clock_start)
    before = window_mean(times, vref - vsel, tail - 2 * STATIC_TAIL_S, tail)
    gain = loop_gain(times, vref, vsel, integ, wake_start + FIT_AFTER_EN_S, clock_start)
    figures = {"static_offset_mv": static * 1e3, "static_drift_mv": abs(static - before) * 1e3,
               "static_idd_ua": window_mean(times, idd, tail, clock_start) * 1e6, "chop_gain": gain}
    started, _ = chop_window(times, vref, vsel, clock, idd, integ, clock_start, gain, "chop_start")
    figures.update((name, value) for name, value in started.items()
                   if name not in ("chop_start_idd_ua", "chop_start_period_us"))

    # CHOP CLOCKED FROM BEFORE THE WAKE
    times, vref, vsel, clock, enable, idd, _, integ = chop_record(folder / "chop.txt", temp_c)
    if np.ptp(clock) < 0.9 * enable.max():
        raise MeasureError(f"CHOP swings {np.ptp(clock):.3g} V against EN's {enable.max():.3g} V")
    wake_start = crossing_time(times, enable, 0.5 * enable.max(), rising=True)
    clocked, level = chop_window(times, vref, vsel, clock, idd, integ, wake_start, gain, "chop")
    figures.update(clocked)

    # WAKE
    # Against the window's mean: the last sample sits on one phase of the ripple. A ripple over
    # a tenth of the 1% band leaves the record moving at its end, and the wake figure missing.
    try:
        figures["chop_wake_us"] = settle_time(times, vref, wake_start, tol=0.01, final=level) * 1e6
    except MeasureError as error:
        print(f"chop: no wake time: {error}", file=sys.stderr)
    return figures


# CHOPPED NOISE ESTIMATE

# ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
# chopped mode's 0.1-10 Hz noise is an estimate from .noise in each static phase of the chopper
# (noise_chop deck). Chopping moves each chopped device's flicker to f_CHOP and leaves in the band
# only its density there, times the band's width; every other noise source stays as it is. The
# chopped devices: the main pair xmpair1/2, the top sources xmtop1a/1b/2a/2b, the loads
# xmload1/2, and the ripple reduction loop's sense pair xmrs3a/b and mirror xmrm3a/b. Their
# flicker is the BSIM4 source '1overf' under each device's summary entry. Left out: flicker
# folded from f_CHOP's odd harmonics, the residual ripple and the switches' charge.
# The density goes as K/f^ef, so K follows from the source's power over the band (K ln(100) for
# ef = 1). The kit's ef is not 1 for all of them: 0.84 for nfet_01v8, 1.0 for pfet_01v8 and 0.88
# for pfet_01v8_lvt, in every bin at every corner. The sense pair's 0.1-10 Hz spectrum at tt
# falls as 1/f^0.84 and its mirror's as 1/f^0.88; below 1, more of the flicker is left at f_CHOP.
CHOPPED = ("xmpair1", "xmpair2", "xmtop1a", "xmtop1b", "xmtop2a", "xmtop2b", "xmload1", "xmload2",
           "xmrs3a", "xmrs3b", "xmrm3a", "xmrm3b")
CHOPPED_BLOCK = "xbuf"
FLICKER = "1overf"
FLICKER_EF = {"sky130_fd_pr__nfet_01v8": 0.84, "sky130_fd_pr__pfet_01v8": 1.0,
              "sky130_fd_pr__pfet_01v8_lvt": 0.88}
LF_BAND_HZ = (0.1, 10.0)   # the noise_chop deck's summaries
CHOP_HZ = {"1mhz": 1e6, "100khz": 1e5}
PHASES = ("low", "high")   # CHOP held low, then high


def moved_flicker(power, f_chop, band=LF_BAND_HZ, ef=1.0):
    """Power left in band by a flicker source of that power in band, density K/f^ef, once it is
    chopped at f_chop: its density at f_chop times the band's width."""
    low, high = band
    if not (0 < low < high and f_chop > 0 and power >= 0):
        raise MeasureError(f"band {band}, f_CHOP {f_chop} or power {power} out of range")
    if ef == 1:
        k = power / math.log(high / low)
    else:
        k = power * (1 - ef) / (high ** (1 - ef) - low ** (1 - ef))
    return k / f_chop ** ef * (high - low)


def chopped_noise(total, entries, f_chop, band=LF_BAND_HZ, exponents=FLICKER_EF, path="summary"):
    """rms output noise over band with each chopped device's flicker moved to f_chop; exponents
    gives the flicker exponent ef of each model."""
    elements = element_totals(entries, path)
    power = sum(value ** 2 for value in elements.values())
    if abs(power - total ** 2) > SUM_TOLERANCE * total ** 2:
        raise MeasureError(f"{path}: the devices give {math.sqrt(power):.6g} V rms against a total"
                           f" of {total:.6g}")
    pattern = re.compile(rf"^onoise_total\.m\.{MACRO}\.{CHOPPED_BLOCK}\.([a-z0-9_]+)\.m([a-z0-9_]+)\.{FLICKER}$")
    flicker = {}
    for name, value in entries.items():
        match = pattern.match(name)
        if not match or match.group(1) not in CHOPPED:
            continue
        device, model = match.groups()
        if device in flicker:
            raise MeasureError(f"{path}: two flicker sources for {device}")
        if model not in exponents:
            raise MeasureError(f"{path}: no flicker exponent stated for {device}'s model {model}")
        flicker[device] = (value ** 2, exponents[model])
    missing = [device for device in CHOPPED if device not in flicker]
    if missing:
        raise MeasureError(f"{path}: no flicker source for {', '.join(missing)}")
    left = total ** 2 - sum(value for value, _ in flicker.values())
    if left < 0:
        raise MeasureError(f"{path}: the chopped devices' flicker exceeds the total")
    moved = sum(moved_flicker(value, f_chop, band, ef) for value, ef in flicker.values())
    return math.sqrt(left + moved)


def noise_chop(folder, temp_c):
    """0.1-10 Hz noise of VREF in each static phase, and the estimate with CHOP running; the
    worse phase of each stands for the mode."""
    figures = {}
    for phase in PHASES:
        path = folder / f"summary_{phase}.txt"
        total, entries = read_noise_summary(path)
        figures[f"noise_lf_static_{phase}_uv"] = total * 1e6
        for tag, f_chop in CHOP_HZ.items():
            figures[f"noise_lf_chop_{phase}_{tag}_uv"] = chopped_noise(total, entries, f_chop, path=path) * 1e6
    figures["noise_lf_static_uv"] = max(figures[f"noise_lf_static_{phase}_uv"] for phase in PHASES)
    figures["noise_lf_chop_uv"] = max(figures[f"noise_lf_chop_{phase}_{tag}_uv"]
                                      for phase in PHASES for tag in CHOP_HZ)
    return figures


BENCHES = {"wake": wake, "ramp": ramp, "brownout": brownout, "buf_pm": buf_pm, "supply": supply,
           "noise": noise, "psrr": psrr}
BENCHES.update(chop=chop, noise_chop=noise_chop)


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


# BIAS BLOCK ALONE

def bias(folder, temp_c):
    """The mirror's margins from the bias block's own bench, held only with the core running."""
    printed = read_figures(folder / "run.log")
    check_core_running(printed.get("ir_v"), temp_c)
    figures, lowest = mirror_margins(printed, *corner_and_supply())
    print(f"lowest mirror margin: {lowest}")
    return figures


BENCHES["bias"] = bias


if __name__ == "__main__":
    sys.exit(main(sys.argv))
