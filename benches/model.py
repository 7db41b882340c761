import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from measure import (  # noqa: E402
    MeasureError, box_drift, clock_edges, crossing_time, read_wrdata, settle_time, trim_search,
    whole_periods, window_mean, window_span)
from post import check_core_running  # noqa: E402

TITLE = "tavref model: block runs for the real-number model's parameters"
TARGET_V = trim.TARGET_V
CODES = list(trim.CODES)
TEMPS = list(range(trim.SWEEP[0], trim.SWEEP[1] + 1, trim.SWEEP[2]))
FIT_TEMPS = (-40, 27, 85)
NOMINAL_VDDA = 1.8
LINE_VDDA = (1.7, 1.9)
TESTER_OHM = 10e6
KELVIN = 273.15
T0_C = 27.0
THERMAL_V_PER_K = 1.380649e-23 / 1.602176634e-19

# Wake transient: the wake bench's EN edge and record length.
WAKE_EN_US = 2.0
WAKE_STOP_US = 20.0
DEFAULT_OPERATING_POINT = "optran 1 1 1 100n 10u 0"

# Chopped run: code 8 into 5 pF, CHOP at 1 MHz from the start and EN rising at 2 us. The ripple
# loop's fast first settle brings it to its point within 50 us of EN, where the chop bench's
# rows read it, so the run stops at 62 us and the last four whole periods are read.
# The peak to peak holds the glitches at CHOP's and the demodulator's edges.
CHOP_CODE = 8
CHOP_EN_US = 2.0
CHOP_STOP_US = 62.0
CHOP_PERIODS = 4
CHOP_SOURCE = "vchop chop_drv 0 pulse(0 {vddd} 0.25u 2n 2n 498n 1u)"
CHOP_PRECISION = "option reltol=1e-3"
CHOP_STEP = "20n"
CHOP_RECORD_US = 52.0

# Checks of the Icarus readings against the fit's own equations. The chopped reading, a ripple
# of some hundred uV and the mean under it, is printed to 1 nV.
READ_TOLERANCE_V = 20e-6
CHOP_TOLERANCE_V = 0.1e-6

# The chosen code's V_REF, read again in the second run: solver paths differ by about 0.1 mV,
# and another code would be 9 mV away.
REPRODUCE_V = 2e-3

MODEL_FILES = [ROOT / "model" / "tavref_model.sv", ROOT / "rtl" / "tavref_tar.sv",
               ROOT / "model" / "tavref_model_tb.sv"]

# One op row: VTEST or VREF, the core's I*R, V_d, T15 - T0, T0 - V_d, VREF - VSEL, VPTAT.
PROBES = ["level", "ir", "vd", "span", "base", "offset", "vptat"]


def probe_lines(tag, key, node):
    return [f"let level = v({node})", f"let ir = {trim.CORE_IR}",
            "let vd = v(xana.VD)", "let span = v(xana.T15) - v(xana.T0)",
            "let base = v(xana.T0) - v(xana.VD)", "let offset = v(VREF) - v(xana.VSEL)",
            "let vptat = v(xana.VPTAT)",
            f"echo \"{tag} {key} " + " ".join(f"$&{name}" for name in PROBES) + "\""]


def titled(text):
    return TITLE + text[text.index("\n"):]


# STRING AS BUILT

def base_units(netlist_text, top="T0", bottom="VD"):
    """res_high_po units in series from top down to bottom in the core's subcircuit."""
    links = {}
    for line in netlist_text.splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0].lower().startswith("x") and "res_high_po" in line:
            links.setdefault(parts[1], []).append(parts[2])
    count, node, seen = 0, top, set()
    while node != bottom:
        nexts = links.get(node, [])
        if len(nexts) != 1 or node in seen:
            raise MeasureError(f"string from {top}: no single unit below {node}")
        seen.add(node)
        node = nexts[0]
        count += 1
    if count == 0:
        raise MeasureError("string has no unit")
    return count


# TABLES

def rows_of(text, tag, keys, count=len(PROBES)):
    """Rows of a tag, one for each key and in order; each holds count numbers."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [tag]]
    if [parts[1] if len(parts) > 1 else None for parts in lines] != [str(key) for key in keys]:
        raise MeasureError(f"'{tag}' rows missing, repeated or out of order")
    rows = {}
    for key, parts in zip(keys, lines):
        if len(parts) != 2 + count:
            raise MeasureError(f"'{tag} {key}' row holds {len(parts) - 2} numbers, expected {count}")
        try:
            values = [float(value) for value in parts[2:]]
        except ValueError as error:
            raise MeasureError(f"garbled line: {' '.join(parts)!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"'{tag} {key}' row holds NaN or infinity")
        rows[key] = dict(zip(PROBES[:count], values))
    return rows


def check_running(rows, temp_of):
    for key, row in rows.items():
        check_core_running(row["ir"], temp_of(key))


def decision_margin(readings, target=TARGET_V):
    """How far the target sits from the midpoint of the two codes that bracket it, in volts.

    None when the target lies outside the table (no two codes bracket it).
    """
    codes = sorted(readings)
    for low, high in zip(codes, codes[1:]):
        if readings[low] <= target < readings[high]:
            return abs(target - 0.5 * (readings[low] + readings[high]))
    return None


# FIT

def line_sensitivity(low_v, high_v, vdda=LINE_VDDA):
    """Relative change of V_REF per volt of VDDA, from V_REF at two supplies."""
    if not (low_v > 0 and high_v > 0) or vdda[1] <= vdda[0]:
        raise MeasureError("line sensitivity needs two positive readings at rising supplies")
    return (high_v - low_v) / ((vdda[1] - vdda[0]) * 0.5 * (low_v + high_v))


def channel_ohm(source_v, pin_v, load_ohm=TESTER_OHM):
    """Series resistance of a test channel from its source and the pin into the tester's load."""
    if not (pin_v > 0 and source_v >= pin_v):
        raise MeasureError(f"test channel reads {pin_v} from {source_v}: no drop to fit")
    return load_ohm * (source_v - pin_v) / pin_v


def fit_code_table(readings, vd_v, units, gain):
    """Tap step and offset that fit the model's table to the test pin's readings.

    The model reads gain * (V_d + (units + code) * step + offset) at the pin, with V_d held at
    its measured value. A least-squares line over every code gives step and offset. Returns
    (step_v, offset_v, residuals in volts by code, model minus readings).
    """
    codes = sorted(readings)
    if codes != CODES:
        raise MeasureError("code table incomplete for the fit")
    if not gain > 0:
        raise MeasureError("channel gain not positive")
    values = np.array([readings[code] for code in codes]) / gain
    slope, intercept = np.polyfit(np.array(codes, dtype=float), values, 1)
    step = float(slope)
    offset = float(intercept - vd_v - units * step)
    residuals = {code: gain * (vd_v + (units + code) * step + offset) - readings[code]
                 for code in codes}
    return step, offset, residuals


def _three(temps, values):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != (3,) or values.shape != (3,):
        raise MeasureError("a three-point fit needs three temperatures and three values")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise MeasureError("a three-point fit got NaN or infinity")
    if T0_C not in temps or len(set(temps)) != 3:
        raise MeasureError("a three-point fit needs 27 C and two other temperatures")
    return temps, values


def junction_fit(temps, volts):
    """V_d(T) = VG (1 - x) + V_d0 x - eta U_T ln x, x = T / T0, through three points.

    Returns (vd0, vgap, eta).
    """
    temps, volts = _three(temps, volts)
    vd0 = float(volts[temps == T0_C][0])
    rows, rhs = [], []
    for temp, volt in zip(temps, volts):
        if temp == T0_C:
            continue
        ratio = (temp + KELVIN) / (T0_C + KELVIN)
        thermal = THERMAL_V_PER_K * (temp + KELVIN)
        rows.append([1.0 - ratio, -thermal * math.log(ratio)])
        rhs.append(volt - vd0 * ratio)
    vgap, eta = np.linalg.solve(np.array(rows), np.array(rhs))
    return vd0, float(vgap), float(eta)


def junction(temp, vd0, vgap, eta):
    ratio = (temp + KELVIN) / (T0_C + KELVIN)
    return vgap * (1.0 - ratio) + vd0 * ratio - eta * THERMAL_V_PER_K * (temp + KELVIN) * math.log(ratio)


def quadratic_fit(temps, values):
    """values = v0 + c1 dT + c2 dT^2, dT = T - 27 C, through three points: (v0, c1, c2)."""
    temps, values = _three(temps, values)
    delta = temps - T0_C
    c2, c1, v0 = np.polyfit(delta, values, 2)
    return float(v0), float(c1), float(c2)


def fit_parameters(table, readings, sweep, line, channels, wake, chop, units, vdda):
    """The model's parameters from the block runs; every voltage but the ripple is referred to
    1.8 V. chop is the chopped run's (ripple, residual offset) in volts."""
    sensitivity = line_sensitivity(line[0], line[1])
    supply = 1.0 + sensitivity * (vdda - NOMINAL_VDDA)
    gain = TESTER_OHM / (TESTER_OHM + channels["vref_ohm"])

    vd27 = float(np.mean([row["vd"] for row in table.values()]))
    step, offset, residuals = fit_code_table(readings, vd27 / supply, units, gain * supply)

    # V_d at 27 C is the code table's, as in the fit above.
    fit_rows = [sweep[temp] for temp in FIT_TEMPS]
    vd_points = [vd27 if temp == T0_C else row["vd"] for temp, row in zip(FIT_TEMPS, fit_rows)]
    vd0, vgap, eta = junction_fit(FIT_TEMPS, [volts / supply for volts in vd_points])
    span27 = sweep[int(T0_C)]["span"]
    _, step_tc1, step_tc2 = quadratic_fit(FIT_TEMPS, [row["span"] / span27 for row in fit_rows])
    offset27 = sweep[int(T0_C)]["offset"]
    _, offset_tc1, offset_tc2 = quadratic_fit(
        FIT_TEMPS, [(row["offset"] - offset27) / supply for row in fit_rows])
    vptat0, vptat_tc1, vptat_tc2 = quadratic_fit(FIT_TEMPS, [row["vptat"] / supply for row in fit_rows])

    return {
        "VD0_V": vd0, "VGAP_V": vgap, "ETA": eta,
        "BASE_UNITS": units, "STEP0_V": step, "STEP_TC1": step_tc1, "STEP_TC2": step_tc2,
        "OFFSET0_V": offset, "OFFSET_TC1": offset_tc1, "OFFSET_TC2": offset_tc2,
        "CHOP_OFFSET_V": chop[1] / supply, "CHOP_RIPPLE_V": chop[0],
        "LINE_PER_V": sensitivity,
        "WAKE_DELAY_NS": wake[0] * 1e9, "WAKE_TAU_NS": wake[1] * 1e9,
        "VPTAT0_V": vptat0, "VPTAT_TC1": vptat_tc1 / vptat0, "VPTAT_TC2": vptat_tc2 / vptat0,
        "VREF_CHANNEL_OHM": channels["vref_ohm"], "VD_CHANNEL_OHM": channels["vd_ohm"],
        "VPTAT_CHANNEL_OHM": channels["vptat_ohm"],
    }, residuals


# MODEL EQUATIONS
# The same terms as model/tavref_model.sv, for the fit's residual and the check of its readings.

def model_vref(parameters, temp, code, vdda, chopped=False):
    """V_REF, or with chopped its mean with CHOP toggling."""
    delta = temp - T0_C
    step = parameters["STEP0_V"] * (1.0 + parameters["STEP_TC1"] * delta + parameters["STEP_TC2"] * delta ** 2)
    offset = parameters["OFFSET0_V"] + parameters["OFFSET_TC1"] * delta + parameters["OFFSET_TC2"] * delta ** 2
    if chopped:
        offset = parameters["CHOP_OFFSET_V"]
    core = junction(temp, parameters["VD0_V"], parameters["VGAP_V"], parameters["ETA"])
    level = core + (parameters["BASE_UNITS"] + code) * step + offset
    return level * (1.0 + parameters["LINE_PER_V"] * (vdda - NOMINAL_VDDA))


def model_vtest(parameters, temp, code, vdda):
    ohm = parameters["VREF_CHANNEL_OHM"]
    return model_vref(parameters, temp, code, vdda) * TESTER_OHM / (TESTER_OHM + ohm)


def model_channel(parameters, channel, temp, vdda):
    """The test pin on the V_d or VPTAT channel, into the tester's load."""
    delta = temp - T0_C
    supply = 1.0 + parameters["LINE_PER_V"] * (vdda - NOMINAL_VDDA)
    if channel == "vd":
        source = junction(temp, parameters["VD0_V"], parameters["VGAP_V"], parameters["ETA"])
        ohm = parameters["VD_CHANNEL_OHM"]
    elif channel == "vptat":
        source = parameters["VPTAT0_V"] * (1.0 + parameters["VPTAT_TC1"] * delta + parameters["VPTAT_TC2"] * delta ** 2)
        ohm = parameters["VPTAT_CHANNEL_OHM"]
    else:
        raise MeasureError(f"no test channel {channel!r}")
    return source * supply * TESTER_OHM / (TESTER_OHM + ohm)


def wake_fit(rise_10_s, settle_s):
    """Delay and time constant of a first-order rise that reaches 10% and then 1% at these times."""
    if not (0 <= rise_10_s < settle_s):
        raise MeasureError(f"wake times {rise_10_s} and {settle_s} out of order")
    tau = (settle_s - rise_10_s) / (math.log(100.0) - math.log(1.0 / 0.9))
    delay = rise_10_s - tau * math.log(1.0 / 0.9)
    if delay < 0:
        raise MeasureError("wake rises faster than a first-order step from EN")
    return delay, tau


def _chop_record(times, *records):
    times = np.asarray(times, dtype=float)
    records = [np.asarray(record, dtype=float) for record in records]
    if times.ndim != 1 or times.size < 2 or any(record.shape != times.shape for record in records):
        raise MeasureError("chopped record: vectors missing or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in [times] + records):
        raise MeasureError("chopped record holds NaN or infinity")
    if not np.all(np.diff(times) > 0):
        raise MeasureError("chopped record's times do not increase")
    return times, records


def chop_window(times, chop, periods=CHOP_PERIODS):
    """Start and end of the last whole periods of CHOP, from rising edge to rising edge.

    The periods must agree within 1%, so a clock that stopped or slipped inside them fails.
    """
    times, (chop,) = _chop_record(times, chop)
    if not chop.max() - chop.min() > 0.5:
        raise MeasureError("CHOP does not swing")
    start, stop, _ = whole_periods(clock_edges(times, chop), 0.0, least=periods)
    return start, stop


def chop_figures(times, vref, vsel, chop, periods=CHOP_PERIODS):
    """Ripple and residual offset over the last whole periods of CHOP.

    Returns (peak to peak of V_REF, mean(V_REF) - mean(V_SEL), mean(V_REF)), in volts.
    """
    times, (vref, vsel, chop) = _chop_record(times, vref, vsel, chop)
    start, stop = chop_window(times, chop, periods)
    mean = window_mean(times, vref, start, stop)
    offset = mean - window_mean(times, vsel, start, stop)
    return window_span(times, vref, start, stop), offset, mean


def agreement(temps, model, transistors):
    """Largest |model - transistors| over a temperature sweep, in volts, and where it falls."""
    if sorted(model) != sorted(transistors) or sorted(model) != sorted(temps) or not temps:
        raise MeasureError("model and transistor sweeps cover different temperatures")
    worst = None
    for temp in temps:
        error = abs(model[temp] - transistors[temp])
        if not math.isfinite(error):
            raise MeasureError(f"sweep at {temp} C is not a number")
        if worst is None or error > worst[0]:
            worst = (error, temp)
    return worst


# ICARUS

def parameter_include(parameters, vdda):
    lines = []
    for name, value in parameters.items():
        kind = "int" if name == "BASE_UNITS" else "real"
        text = f"{value:d}" if kind == "int" else f"{value:.12e}"
        lines.append(f"localparam {kind} {name} = {text};")
    lines.append(f"localparam real CORNER_VDDA = {vdda:.6f};")
    return "\n".join(lines) + "\n"


def tb_readings(text):
    """The Icarus bench's readings: failures, code, search reads, trim, channels, sweep and chop."""
    failures = None
    code = None
    reads, sweep, trimmed, channels, wake, echoed, chop = {}, {}, None, {}, None, {}, None
    widths = {"failures": 3, "code": 3, "read": 3, "trim": 4, "channel": 3, "sweep": 3, "wake": 3,
              "parameter": 3, "chop": 3}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] not in widths:
            continue
        if len(parts) != widths[parts[0]] or "nan" in line.lower() or "inf" in line.lower():
            raise MeasureError(f"Icarus line short, long or not a number: {line!r}")
        try:
            if parts[0] == "failures" and len(parts) == 3 and parts[1] == "=":
                failures = int(parts[2])
            elif parts[0] == "code" and len(parts) == 3 and parts[1] == "=":
                code = int(parts[2])
            elif parts[0] == "read" and len(parts) == 3:
                reads[int(parts[1])] = float(parts[2])
            elif parts[0] == "trim" and len(parts) == 4:
                trimmed = (int(parts[1]), float(parts[2]), float(parts[3]))
            elif parts[0] == "channel" and len(parts) == 3:
                channels[parts[1]] = float(parts[2])
            elif parts[0] == "sweep" and len(parts) == 3:
                if int(parts[1]) in sweep:
                    raise MeasureError(f"Icarus sweep repeats {parts[1]} C")
                sweep[int(parts[1])] = float(parts[2])
            elif parts[0] == "wake" and len(parts) == 3:
                wake = float(parts[2])
            elif parts[0] == "parameter" and len(parts) == 3:
                echoed[parts[1]] = float(parts[2])
            elif parts[0] == "chop" and len(parts) == 3:
                if chop is not None:
                    raise MeasureError("Icarus bench repeats its chopped reading")
                chop = (float(parts[1]), float(parts[2]))
        except ValueError as error:
            raise MeasureError(f"Icarus line garbled: {line!r}") from error
    if failures is not None and failures != sum(line.startswith("failure:") for line in text.splitlines()):
        raise MeasureError("Icarus bench's failure count disagrees with its failure lines")
    if failures is None or code is None or trimmed is None or wake is None or chop is None:
        raise MeasureError("Icarus bench ended without its failures, code, trim, wake or chop line")
    if sorted(sweep) != TEMPS or not reads or sorted(channels) != ["vd", "vptat"]:
        raise MeasureError("Icarus bench's sweep, search or channel readings incomplete")
    return {"failures": failures, "code": code, "reads": reads, "trim": trimmed,
            "channels": channels, "sweep": sweep, "wake_us": wake, "echoed": echoed, "chop": chop}


def run_icarus(folder, parameters, vdda):
    (folder / "tavref_model_parameters.svh").write_text(parameter_include(parameters, vdda))
    binary = folder / "tavref_model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)]
                           + [str(path) for path in MODEL_FILES],
                           capture_output=True, text=True, timeout=120)
    (folder / "icarus_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed (see {folder / 'icarus_build.log'})")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (folder / "icarus.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise MeasureError(f"vvp failed or did not finish (see {folder / 'icarus.log'})")
    return tb_readings(result.stdout)


def model_checks(readings, parameters, vdda):
    """Icarus readings that differ from the fit's own equations; each is printed and counted."""
    misses = []
    for code, value in readings["reads"].items():
        expected = model_vtest(parameters, T0_C, code, vdda)
        if abs(value - expected) > READ_TOLERANCE_V:
            misses.append(f"read at code {code}: {value:.6f} V, equations give {expected:.6f} V")
    code = readings["code"]
    for temp, value in readings["sweep"].items():
        expected = model_vref(parameters, temp, code, vdda)
        if abs(value - expected) > READ_TOLERANCE_V:
            misses.append(f"sweep at {temp} C: {value:.6f} V, equations give {expected:.6f} V")
    for channel, value in readings["channels"].items():
        expected = model_channel(parameters, channel, T0_C, vdda)
        if abs(value - expected) > READ_TOLERANCE_V:
            misses.append(f"{channel} channel: {value:.6f} V, equations give {expected:.6f} V")
    ripple, mean = readings["chop"]
    if abs(ripple - parameters["CHOP_RIPPLE_V"]) > CHOP_TOLERANCE_V:
        misses.append(f"chopped ripple: {ripple * 1e6:.3f} uV, fit gave {parameters['CHOP_RIPPLE_V'] * 1e6:.3f} uV")
    expected = model_vref(parameters, T0_C, code, vdda, chopped=True)
    if abs(mean - expected) > CHOP_TOLERANCE_V:
        misses.append(f"chopped mean at code {code}: {mean:.9f} V, equations give {expected:.9f} V")
    for name, value in parameters.items():
        echoed = readings["echoed"].get(name)
        if echoed is None or abs(echoed - value) > 1e-9 * max(1.0, abs(value)):
            misses.append(f"parameter {name}: bench has {echoed}, fit gave {value}")
    return misses


# NGSPICE RUNS

def code_run(folder, header, netlist, high):
    steps = []
    for code in CODES:
        steps += ([] if code == CODES[0] else trim.carry(code))
        steps += [trim.set_channel(True, high), trim.set_code(code, high), "op"]
        steps += probe_lines("test", code, "VTEST")
        steps += ["let vref = v(VREF)", f"echo \"source {code} $&vref\""]
    text = trim.run(folder, "model_codes", titled(trim.deck(header, netlist, high, "\n".join(steps), CODES[0])))
    table = rows_of(text, "test", CODES)
    sources = rows_of(text, "source", CODES, count=1)
    check_running(table, lambda code: T0_C)
    return table, sources


def point_run(folder, header, netlist, high, code, vdda):
    """At the chosen code: V_REF off the pin, both other channels, two supplies, the sweep."""
    # Each op after the first is seeded by the one before it (trim.carry); the supply steps move
    # the seed with VDDA, and the sweep walks down from 27 C, then up from it, printing its
    # rows in order at the end.
    state = [trim.set_code(code, high), trim.set_channel(False, high)]
    steps = state + ["op"] + probe_lines("off", code, "VREF") + trim.keep("nominal")
    steps += trim.carry(code) + state + ["alter vsd dc = " + str(high), "op"]
    steps += probe_lines("vdch", code, "VTEST")
    steps += trim.carry(code) + state + ["alter vsp dc = " + str(high), "op"]
    steps += probe_lines("ptatch", code, "VTEST")
    for index, supply in enumerate(LINE_VDDA):
        steps += trim.carry(code, supply) + state + [f"alter vdda dc = {supply}", "op"]
        steps += probe_lines("supply", index, "VREF")
    below = sorted((temp for temp in TEMPS if temp < T0_C), reverse=True)
    above = sorted(temp for temp in TEMPS if temp > T0_C)
    for temp in below + above:
        seed = trim.restore("nominal") if temp in (below[0], above[0]) else trim.carry(code)
        row = probe_lines("temp", temp, "VREF")
        steps += seed + state + [f"alter vdda dc = {vdda}", f"option temp={temp}", "op"]
        steps += row[:-1] + [f"set row{TEMPS.index(temp)} = {row[-1][len('echo '):]}"]
    steps += [f"echo \"$row{index}\"" for index in range(len(TEMPS))]
    text = trim.run(folder, "model_point", titled(trim.deck(header, netlist, high, "\n".join(steps), code)))
    off = rows_of(text, "off", [code])[code]
    vd_channel = rows_of(text, "vdch", [code])[code]
    ptat_channel = rows_of(text, "ptatch", [code])[code]
    line = rows_of(text, "supply", [0, 1])
    sweep = rows_of(text, "temp", TEMPS)
    for row in (off, vd_channel, ptat_channel, line[0], line[1]):
        check_core_running(row["ir"], T0_C)
    check_running(sweep, lambda temp: temp)
    return off, vd_channel, ptat_channel, line, sweep


def wake_run(folder, header, netlist, high, code):
    bench = trim.BENCH.replace(
        "ven en_drv 0 {vddd}", f"ven en_drv 0 pulse(0 {{vddd}} {WAKE_EN_US}u 200p 200p 1 2)")
    if bench == trim.BENCH:
        raise MeasureError("the trim bench's EN source is not where the wake run expects it")
    text = trim.deck(header, netlist, high, "\n".join([
        trim.set_code(code, high), trim.set_channel(False, high),
        # The wake starts from power-down's own operating point, as the wake bench does:
        # ngspice's default optran here and no seeds, in place of the trim deck's: its old 100 us
        # transient op left power-down's floating nodes elsewhere and made the wake 1.2 us faster.
        DEFAULT_OPERATING_POINT,
        "option reltol=1e-3",
        "save v(VREF) v(EN) v(VDDA) v(xana.xcore.S2)",
        f"tran 5n {WAKE_STOP_US}u",
        f"let ir = {trim.CORE_IR}",
        "wrdata model_wake.txt v(VREF) v(EN) ir"]))
    text = titled(text.replace(trim.BENCH, bench))
    path = folder / "model_wake.txt"
    if path.exists():
        path.unlink()
    trim.run(folder, "model_wake", text)
    times, (vref, enable, ir) = read_wrdata(path, ["r", "r", "r"])
    return times, vref, enable, ir


def wake_times(times, vref, enable, ir, temp_c):
    check_core_running(float(ir[-1]), temp_c)
    start = crossing_time(times, enable, 0.5 * enable.max(), rising=True)
    settle = settle_time(times, vref, start, tol=0.01)
    rise = crossing_time(times, vref, 0.1 * float(vref[-1]), rising=True, after=start) - start
    return rise, settle


def chop_run(folder, header, netlist, high, code=CHOP_CODE):
    """The chopped block: V_REF, V_SEL and CHOP through the last microseconds of a wake."""
    bench = trim.BENCH.replace(
        "ven en_drv 0 {vddd}", f"ven en_drv 0 pulse(0 {{vddd}} {CHOP_EN_US}u 200p 200p 1 2)")
    bench = bench.replace("vchop chop_drv 0 0", CHOP_SOURCE)
    if bench.count("pulse(") != 2:
        raise MeasureError("the trim bench's EN or CHOP source is not where the chopped run expects it")
    text = trim.deck(header, netlist, high, "\n".join([
        trim.set_code(code, high), trim.set_channel(False, high),
        DEFAULT_OPERATING_POINT,
        CHOP_PRECISION,
        "save v(VREF) v(xana.VSEL) v(CHOP) v(VDDA) v(xana.xcore.S2)",
        f"tran {CHOP_STEP} {CHOP_STOP_US}u {CHOP_RECORD_US}u",
        f"let ir = {trim.CORE_IR}",
        "wrdata model_chop.txt v(VREF) v(xana.VSEL) v(CHOP) ir"]))
    text = titled(text.replace(trim.BENCH, bench))
    path = folder / "model_chop.txt"
    if path.exists():
        path.unlink()
    trim.run(folder, "model_chop", text)
    times, (vref, vsel, chop, ir) = read_wrdata(path, ["r", "r", "r", "r"])
    return times, vref, vsel, chop, ir


def main():
    header, netlist, folder, high, vdda, temp_c = trim.environment()
    if temp_c != T0_C:
        raise MeasureError(f"the model's code table and trim run at 27 C, not {temp_c} C")
    units = base_units((ROOT / "cells" / "tavref_core.spice").read_text())

    # CODE TABLE AT 27 C
    # The tester's table: VTEST on the VREF channel, into 10 Mohm and 100 pF.
    table, sources = code_run(folder, header, netlist, high)
    readings = {code: row["level"] for code, row in table.items()}
    chosen, searched = trim_search(lambda code: readings[code], TARGET_V)
    margin = decision_margin(readings)

    # CHOSEN CODE, CHANNELS, SUPPLY, SWEEP
    off, vd_channel, ptat_channel, line, sweep = point_run(folder, header, netlist, high, chosen, vdda)
    if abs(sources[chosen]["level"] - off["level"]) > REPRODUCE_V:
        raise MeasureError("the second run does not reproduce V_REF at the chosen code")
    points = dict(sweep)
    points[int(T0_C)] = off
    measured_units = 15 * off["base"] / off["span"]
    if abs(measured_units - units) > 0.02 * units:
        raise MeasureError(f"string reads {measured_units:.2f} units below T0, netlist has {units}")
    channels = {
        "vref_ohm": float(np.mean([channel_ohm(sources[code]["level"], readings[code]) for code in CODES])),
        "vd_ohm": channel_ohm(off["vd"], vd_channel["level"]),
        "vptat_ohm": channel_ohm(off["vptat"], ptat_channel["level"]),
    }

    # WAKE
    rise, settle = wake_times(*wake_run(folder, header, netlist, high, chosen), temp_c)
    wake = wake_fit(rise, settle)

    # CHOPPED
    times, vref, vsel, chop, ir = chop_run(folder, header, netlist, high)
    check_core_running(float(ir[-1]), temp_c)
    chop_ripple, chop_offset, chop_vref = chop_figures(times, vref, vsel, chop)

    # FIT
    parameters, residuals = fit_parameters(
        table, readings, points, (line[0]["level"], line[1]["level"]), channels, wake,
        (chop_ripple, chop_offset), units, vdda)
    model_chosen, _ = trim_search(lambda code: model_vtest(parameters, T0_C, code, vdda), TARGET_V)

    # ICARUS
    bench = run_icarus(folder, parameters, vdda)
    misses = model_checks(bench, parameters, vdda)
    for miss in misses:
        print(f"model: {miss}", file=sys.stderr)
    transistors = {temp: row["level"] for temp, row in points.items()}
    modelled = dict(bench["sweep"])
    modelled[int(T0_C)] = bench["trim"][1]
    error, worst_temp = agreement(sorted(points), modelled, transistors)

    print(f"failures = {bench['failures'] + len(misses)}")
    print(f"bench_failures = {bench['failures']}")
    print(f"equation_misses = {len(misses)}")
    print(f"code = {bench['code']}")
    print(f"code_ngspice = {chosen}")
    print(f"code_fit = {model_chosen}")
    print(f"code_diff = {abs(bench['code'] - chosen)}")
    for step, code in enumerate(searched, 1):
        print(f"search_{step}_code = {code}")
    if margin is None:
        print("model: 1.200 V lies outside the code table, so there is no decision margin",
              file=sys.stderr)
    else:
        print(f"margin_mv = {margin * 1e3:.4f}")
    print(f"vref_trim_v = {bench['trim'][1]:.6f}")
    print(f"vtest_trim_v = {bench['trim'][2]:.6f}")
    print(f"vref_ngspice_v = {off['level']:.6f}")
    print(f"err_mv = {error * 1e3:.4f}")
    print(f"err_temp_c = {worst_temp}")
    temps = sorted(points)
    for name, sweep_v in (("ngspice", transistors), ("model", modelled)):
        print(f"drift_{name}_ppm = {box_drift(temps, [sweep_v[temp] for temp in temps])['drift_ppm']:.3f}")
    print(f"fit_residual_mv = {max(abs(value) for value in residuals.values()) * 1e3:.4f}")
    for code in sorted({chosen, min(chosen + 1, 15), max(chosen - 1, 0)}):
        print(f"fit_residual_c{code}_mv = {residuals[code] * 1e3:.4f}")
    print(f"vd_channel_err_mv = {(bench['channels']['vd'] - vd_channel['level']) * 1e3:.4f}")
    print(f"vptat_channel_err_mv = {(bench['channels']['vptat'] - ptat_channel['level']) * 1e3:.4f}")
    print(f"wake_ngspice_us = {settle * 1e6:.4f}")
    print(f"wake_model_us = {bench['wake_us']:.4f}")
    print(f"step_measured_mv = {off['span'] / 15 * 1e3:.5f}")
    print(f"chop_ripple_uv = {chop_ripple * 1e6:.4f}")
    print(f"chop_offset_uv = {chop_offset * 1e6:.4f}")
    print(f"chop_err_mv = {(model_vref(parameters, T0_C, CHOP_CODE, vdda, chopped=True) - chop_vref) * 1e3:.4f}")
    print(f"chop_model_ripple_uv = {bench['chop'][0] * 1e6:.4f}")

    # PARAMETERS
    print(f"vd0_v = {parameters['VD0_V']:.6f}")
    print(f"vgap_v = {parameters['VGAP_V']:.6f}")
    print(f"eta = {parameters['ETA']:.5f}")
    print(f"base_units = {parameters['BASE_UNITS']}")
    print(f"step_mv = {parameters['STEP0_V'] * 1e3:.5f}")
    print(f"step_tc1_ppm_per_c = {parameters['STEP_TC1'] * 1e6:.4f}")
    print(f"step_tc2_ppm_per_c2 = {parameters['STEP_TC2'] * 1e6:.6f}")
    print(f"offset_mv = {parameters['OFFSET0_V'] * 1e3:.5f}")
    print(f"offset_measured_mv = {off['offset'] * 1e3:.5f}")
    print(f"offset_tc1_uv_per_c = {parameters['OFFSET_TC1'] * 1e6:.5f}")
    print(f"offset_tc2_uv_per_c2 = {parameters['OFFSET_TC2'] * 1e6:.7f}")
    print(f"line_pct_per_v = {parameters['LINE_PER_V'] * 100:.5f}")
    print(f"wake_delay_us = {parameters['WAKE_DELAY_NS'] / 1e3:.4f}")
    print(f"wake_tau_us = {parameters['WAKE_TAU_NS'] / 1e3:.4f}")
    print(f"vptat0_v = {parameters['VPTAT0_V']:.6f}")
    print(f"vref_channel_kohm = {parameters['VREF_CHANNEL_OHM'] / 1e3:.4f}")
    print(f"vd_channel_kohm = {parameters['VD_CHANNEL_OHM'] / 1e3:.4f}")
    print(f"vptat_channel_kohm = {parameters['VPTAT_CHANNEL_OHM'] / 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
