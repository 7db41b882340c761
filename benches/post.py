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
# larger of each pair, by corner: the kit's own vdsat at the operating point, read once with
# device probes from a schematic deck of tavref_analog at code 8 (commit 9c56fe5). Once the bias
# block is drawn its devices can't be probed, so the psrr bench reads V_DS from labelled nodes
# and holds it to these.
MIRROR_VDSAT_V = {
    "tt": (0.0982, 0.0640),
    "ss_cold": (0.0683, 0.0463),
    "ff_hot": (0.1293, 0.0815),
    "ss_cold_low_rc": (0.0770, 0.0504),
    "ff_hot_low_vdd": (0.1143, 0.0754),
    "sf_cold": (0.0712, 0.0477),
    "fs_cold": (0.0713, 0.0475),
}
MIRROR = {"mn1": 0, "mn2": 0, "mn1c": 1, "mn2c": 1}


def mirror_margins(printed, corner):
    """V_DS - V_DSsat of each mirror device, and the lowest with its name."""
    if corner not in MIRROR_VDSAT_V:
        raise MeasureError(f"no mirror V_DSsat stated for corner {corner!r}")
    figures = {}
    for device, kind in MIRROR.items():
        vds = printed.get(f"mirror_vds_{device}_v")
        if vds is None or not math.isfinite(vds):
            raise MeasureError(f"V_DS of {device} missing from the log")
        figures[f"mirror_margin_{device}_v"] = vds - MIRROR_VDSAT_V[corner][kind]
    lowest = min(MIRROR, key=lambda device: figures[f"mirror_margin_{device}_v"])
    figures["mirror_margin_v"] = figures[f"mirror_margin_{lowest}_v"]
    return figures, lowest


def psrr(folder, temp_c):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    figures, lowest = mirror_margins(read_figures(folder / "run.log"), corner)
    print(f"lowest mirror margin: {lowest}")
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


BENCHES = {"wake": wake, "ramp": ramp, "brownout": brownout, "buf_pm": buf_pm, "supply": supply,
           "noise": noise, "psrr": psrr}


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
