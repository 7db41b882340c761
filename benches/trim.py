import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, box_drift, trim_search  # noqa: E402
from post import check_core_running  # noqa: E402

TARGET_V = 1.200
MID_CODE = 8
CODES = range(16)
SWEEP = (-40, 85, 5)

# BUFFER PAIR HEADROOM
# V_DS of each side from the buffer's labelled nodes, less the pair's largest V_DSsat over tt,
# ss_cold and ff_hot: 81.57 mV (xmpair2, ff_hot, code 15), the devices' own vdsat in the buf_pm
# bench at commit 5428997, stated there as pair_vdsat.
PAIR_VDS = ["v(xana.xbuf.FOLD1) - v(xana.xbuf.TAIL)", "v(xana.xbuf.FOLD2) - v(xana.xbuf.TAIL)"]
PAIR_VDSAT_V = 0.0816

BENCH = """
* PRECISION
* The search decides between codes 9 mV apart, as close as 1.7 mV to the midpoint. At the
* default reltol of 1e-3 the logic nodes sat 9 mV outside the rails. Newton stops within reltol
* of V_REF: at 1e-5 two ops of one state, seeded differently, ended 8 uV apart. At 1e-6 the
* code table's and the temperature sweep's V_REF, printed to 10 uV, matched 1e-7's at tt, at
* ss_cold and on a sample at ff_hot, and the ripple loop's state moved by under 0.01 uV; at tt
* the code table and the sweep took 22% and 35% less time than at 1e-7 (the other two untimed).
.option reltol=1e-6
* SUPPLY AND PINS
vdda VDDA 0 {vdd}
ven en_drv 0 {vddd}
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
vchop chop_drv 0 0
rchop chop_drv CHOP 1k
vc0 c0_drv 0 0
rc0 c0_drv C0 1k
vc1 c1_drv 0 0
rc1 c1_drv C1 1k
vc2 c2_drv 0 0
rc2 c2_drv C2 1k
vc3 c3_drv 0 0
rc3 c3_drv C3 1k
vsd sd_drv 0 0
rsd sd_drv SVD 1k
vsp sp_drv 0 0
rsp sp_drv SPTAT 1k
vsr sr_drv 0 0
rsr sr_drv SVREF 1k

* MACRO AND LOADS
* A tester's pin and cable on VTEST: 10 Mohm in parallel with 100 pF.
xana VDDA 0 EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg
ctest VTEST 0 100p
"""

# The core's own I*R, V(VDDA) - V(S2), for the check that it runs.
CORE_IR = "v(VDDA) - v(xana.xcore.S2)"

# OPERATING POINT
# Newton from zero fails on this macro, and so do gmin and source stepping. Failed source stepping
# leaves 1 pS from every node to ground in ngspice's matrix for the rest of the run, which pulls
# V_REF 0.08 mV low (0.12 mV at ss_cold). So each op is Newton, seeded by the running state
# below; should a seed miss, the op falls back to a 100 us transient op with no stepping
# (optran's first three fields: Newton on, gmin and source stepping off). That fallback keeps the
# seeds in ngspice's matrix, which spoilt an ac analysis after it (failure notes); this bench
# reads only node voltages, which held at the crossings, where the first op of a deck fell back.
# V_REF at the trimmed code matches a wake's, 200 to 300 us after EN, within 1 uV at tt and
# ss_cold. With the buffer's ripple reduction loop, the sweep's ops at 0 and 5 C fall back at tt
# even when seeded with their own state: the integrator's output INT, behind a DC loop gain near
# 180 dB, does not settle within the 1.1 uV node tolerance (a 3 uV vntol removes every fallback,
# and two transient ops of the 5 C state leave INT 1 uV apart). There Newton's last iterate is
# within a few uV of the state, and the fallback ends with the loop settled (rrl figures).
OPERATING_POINT = "optran 1 0 0 1u 100u 0"

# RUNNING STATE
# The bias, buffer and string nodes at 27 C: each is VDDA less the figure where it follows the
# supply, else the figure itself (tt; ss and ff at 1.7 and 1.9 V land within 20 mV of it).
# Every op after the first in a deck is seeded by the last op's own values of these nodes
# (alterparam, then reset, which restores the sources and optran: each op sets its own code,
# channel and temperature again). The tree moves with the code and is not seeded.
# The buffer's ripple reduction loop closes a second DC loop through its integrator INT, and
# the chopper phase logic's NOR pairs (N1, N2 and R1, R2, phase 1 here) latch on each other:
# unseeded, each failed Newton in the psrr and buf_pm decks. Its analog nodes ride on X3, a
# diode from VDDA, and INT and VI rest within a few mV of it (psrr deck, tt).
RUNNING = [
    ("G", 1.106, True), ("VC", 1.191, True), ("NG", 0.828, False), ("D1", 0.205, True),
    ("D2", 0.284, True), ("IB", 1.093, False), ("CR", 0.036, True), ("READY", 0.0, True),
    ("xbias.N2", 1.013, False), ("xbias.X1", 0.368, False), ("xbias.X2", 0.369, False),
    ("xbias.S1", 0.177, False), ("xbias.S2N", 0.177, False),
    ("xbias.P3", 0.203, True), ("xbias.P4", 0.206, True), ("xbias.P5", 0.204, True),
    ("xbias.CS", 0.033, True), ("xbuf.NB", 0.694, False), ("xbuf.VBP", 1.325, True),
    ("xbuf.VCP", 1.516, True), ("xbuf.OUT1", 0.922, True), ("xbuf.MIRROR", 0.882, False),
    ("xbuf.LOAD1", 0.441, False), ("xbuf.LOAD2", 0.441, False), ("xbuf.FOLD1", 0.425, True),
    ("xbuf.FOLD2", 0.425, True), ("xbuf.TAIL", 0.536, False), ("xbuf.NT", 0.691, False),
    ("VPTAT", 0.244, False), ("VD", 0.760, False), ("xtrim.VDDT", 0.0, True),
    ("xbuf.INT", 0.755, True), ("xbuf.VI", 0.758, True), ("xbuf.X3", 0.755, True),
    ("xbuf.D3A", 0.763, True), ("xbuf.D3B", 0.760, True), ("xbuf.L3A", 0.749, True),
    ("xbuf.L3B", 0.753, True), ("xbuf.T3", 0.549, False), ("xbuf.T4", 1.370, True),
    ("xbuf.N1", 0.0, True), ("xbuf.N2", 0.0, False), ("xbuf.R1", 0.0, True),
    ("xbuf.R2", 0.0, False),
] + [(f"T{tap}", round(1.125 + 0.00914 * tap, 3), False) for tap in range(16)]

# The buffer's input and output sit at the chosen tap, so each op seeds them with that tap's
# level: from the table in the first op of a deck, from the last op's string after it. Left
# unseeded, they started Newton with the whole tap voltage across the pair. VDDT above is the
# tree's well rail: unseeded, it started at 0 V with every tap's junction into it forward-biased.
FOLLOWERS = ["VSEL", "VREF"]


def seed_name(node):
    return "ns_" + node.lower().replace(".", "_")


def nodesets(code):
    lines = []
    levels = [(node, f"vdd-{value:.3f}" if on_supply else f"{value:.3f}")
              for node, value, on_supply in RUNNING]
    tap = {node: value for node, value, _ in RUNNING}[f"T{code}"]
    levels += [(node, f"{tap:.3f}") for node in FOLLOWERS]
    for node, level in levels:
        lines += [f".param {seed_name(node)}={{{level}}}",
                  f".nodeset v({follower(node)})={{{seed_name(node)}}}"]
    return "\n".join(lines)


def follower(node):
    """The node's name from the bench's top level."""
    return node if node == "VREF" else f"xana.{node}"


def carry(code, supply=None):
    """Control lines that seed the next op, at this code, with the last op's running state.

    With supply set, the nodes that follow VDDA move by the step to that supply.
    """
    lines = []
    for node, _, on_supply in RUNNING:
        shift = f" - v(VDDA) + {supply}" if supply is not None and on_supply else ""
        lines += [f"let seed = v(xana.{node}){shift}", f"alterparam {seed_name(node)} = $&seed"]
    lines.append(f"let seed = v(xana.T{code})")
    lines += [f"alterparam {seed_name(node)} = $&seed" for node in FOLLOWERS]
    return lines + ["reset", OPERATING_POINT]


def keep(tag):
    """Control lines that keep the last op's running state in variables named by tag."""
    lines = []
    for node in [node for node, _, _ in RUNNING] + FOLLOWERS:
        lines += [f"let seed = v({follower(node)})", f"set {tag}_{seed_name(node)} = \"$&seed\""]
    return lines


def restore(tag):
    """Control lines that seed the next op with a state kept by keep()."""
    return [f"alterparam {seed_name(node)} = ${tag}_{seed_name(node)}"
            for node in [node for node, _, _ in RUNNING] + FOLLOWERS] + ["reset", OPERATING_POINT]


def set_code(code, high):
    return "\n".join(f"alter vc{bit} dc = {high if code >> bit & 1 else 0}" for bit in range(4))


def set_channel(on, high):
    return f"alter vsr dc = {high if on else 0}"


def pair_probe(code):
    lines = [f"let margin{index} = {vds} - {PAIR_VDSAT_V}" for index, vds in enumerate(PAIR_VDS)]
    lines.append(f"echo \"pair {code} $&margin0 $&margin1\"")
    return "\n".join(lines)


# RIPPLE LOOP STATE
# INT - X3 and VREF - VSEL in mV after the op with the test channel off, at three codes. Where
# the loop runs, INT rests within a few mV of X3 and VREF within the sense pair's offset of VSEL;
# an op with the integrator railed reads INT hundreds of mV away and VREF up to 6 mV off.
RRL_CODES = (0, 8, 15)


def rrl_probe(code):
    return "\n".join(["let int_x3 = (v(xana.xbuf.INT) - v(xana.xbuf.X3)) * 1e3",
                      "let vref_vsel = (v(VREF) - v(xana.VSEL)) * 1e3",
                      f"echo \"rrl {code} $&int_x3 $&vref_vsel\""])


def rrl_table(text):
    """INT - X3 and VREF - VSEL in mV at each of RRL_CODES, each printed once."""
    lines = [line for line in text.splitlines() if line.split()[:1] == ["rrl"]]
    rows = lines_of(text, "rrl", 2)
    if len(lines) != len(RRL_CODES) or sorted(rows) != list(RRL_CODES):
        raise MeasureError(f"ripple loop state: {len(lines)} 'rrl' lines for codes {RRL_CODES}")
    for code, row in rows.items():
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"ripple loop state at code {code} short or not finite")
    return rows


# FIRST OP OF A DECK
# A transient op with Newton off finds the running state from the table's seeds, and the deck's
# first Newton op starts from it. At ss_cold with low R and C (a crossing) the table's seeds put
# the ripple loop's nodes 0.15 V off, Newton failed, and the fallback, which starts from Newton's
# last iterate, failed too. 40 us of transient op leave INT within mV of its state, which
# Newton then closes (10 s for 100 us at tt).
FIND_STATE = "optran 0 0 0 1u 40u 0"


def find_state(code, high):
    return [set_code(code, high), set_channel(False, high), FIND_STATE, "op"] + carry(code)


def deck(header, netlist, high, control, code=None):
    return "\n".join([
        "tavref trim: the trim rule at 27 C, then -40..85 C at the chosen code",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'tavref_analog.spice'}",
        BENCH,
        "" if code is None else nodesets(code),
        ".control",
        "set num_threads=1",
        OPERATING_POINT,
        "" if code is None else "\n".join(find_state(code, high)),
        control,
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    # The readings are taken from stdout alone: ngspice's convergence notes go to stderr,
    # and in one file they split a reading's line.
    with open(log, "w") as out, open(err, "w") as notes:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                                stderr=notes, timeout=600)
    text = log.read_text(errors="replace")
    errors = err.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text + "\n" + errors, re.MULTILINE):
        raise MeasureError(f"ngspice failed in {name} (see {log} and {err})")
    return text


def lines_of(text, tag, count):
    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                rows[int(parts[1])] = [float(value) for value in parts[2:2 + count]]
            except (IndexError, ValueError) as error:
                raise MeasureError(f"garbled line: {line!r}") from error
    return rows


def sweep_table(text, temps):
    """V_REF and the core's I*R at each temperature, each once and in order."""
    lines = [line for line in text.splitlines() if line.split()[:1] == ["temp"]]
    rows = lines_of(text, "temp", 2)
    if [int(line.split()[1]) for line in lines if len(line.split()) > 1] != list(temps):
        raise MeasureError("temperature sweep incomplete or out of order")
    if any(len(rows[temp]) != 2 for temp in temps):
        raise MeasureError("temperature sweep row short")
    return [rows[temp][0] for temp in temps], [rows[temp][1] for temp in temps]


def code_table(text, temp_c):
    """V_REF with the test channel off, the VTEST reading with it on, and the pair's headroom.

    Each of the first two maps a code to (volts, the core's I*R); every code must be there
    once, with the core running.
    """
    table = lines_of(text, "off", 2)
    readings = lines_of(text, "test", 2)
    pairs = lines_of(text, "pair", 2)
    for tag, count in (("off", len(CODES)), ("test", len(CODES)), ("pair", 2)):
        lines = [line for line in text.splitlines() if line.split()[:1] == [tag]]
        if len(lines) != count:
            raise MeasureError(f"code table: {len(lines)} '{tag}' lines, expected {count}")
    if sorted(table) != list(CODES) or sorted(readings) != list(CODES) or sorted(pairs) != [0, 15]:
        raise MeasureError("code table incomplete")
    for row in list(table.values()) + list(readings.values()) + list(pairs.values()):
        if len(row) != 2:
            raise MeasureError("code table row short")
    for row in list(table.values()) + list(readings.values()):
        check_core_running(row[1], temp_c)
    return table, readings, pairs


def decide(table, readings):
    """The trim rule on the test pin's readings; returns the code, the codes read in order, and
    the reading less V_REF itself at that code, in mV."""
    chosen, searched = trim_search(lambda code: readings[code][0], TARGET_V)
    return chosen, searched, (readings[chosen][0] - table[chosen][0]) * 1e3


def environment():
    """signoff's header, netlist, run folder, VDDD, VDDA and temperature for a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDDD"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"signoff environment missing or garbled: {error}") from error


def main():
    header, netlist, folder, high, _, temp_c = environment()
    if temp_c != 27:
        raise MeasureError(f"the trim rule runs at 27 C, not {temp_c} C")

    # CODE TABLE AT 27 C
    # The tester reads VTEST with the VREF channel selected; V_REF itself is read with the
    # channel off, as the macro runs once trimmed.
    steps = []
    for code in CODES:
        steps += ([] if code == CODES[0] else carry(code)) + [
            set_code(code, high), set_channel(False, high), "op",
            "let level = v(VREF)", f"let ir = {CORE_IR}",
            f"echo \"off {code} $&level $&ir\""]
        if code in (0, 15):
            steps.append(pair_probe(code))
        if code in RRL_CODES:
            steps.append(rrl_probe(code))
        steps += carry(code) + [set_code(code, high), set_channel(True, high), "op",
                            "let level = v(VTEST)", f"let ir = {CORE_IR}",
                            f"echo \"test {code} $&level $&ir\""]
    text = run(folder, "codes", deck(header, netlist, high, "\n".join(steps), CODES[0]))
    table, readings, pairs = code_table(text, temp_c)
    rrl = rrl_table(text)
    chosen, searched, offset_mv = decide(table, readings)

    # SWEEP AT THE CHOSEN CODE
    # One op analysis at each temperature. ngspice's dc temp sweep gave wrong points: at tt,
    # with one mismatch sample, V_d came out 60 mV low at the same string current at -40 to
    # -30 C and then jumped back, a drift of 428 ppm/C; op at -40 C alone gives the right V_d.
    # Each op is seeded by its neighbour 5 C nearer 27 C: the sweep walks down from 27 C, then
    # up from it, and the readings are printed in order at the end.
    start, stop, step = SWEEP
    temps = list(range(start, stop + 1, step))
    steps = [set_code(chosen, high), set_channel(False, high), "op",
             "let vref = v(VREF)", f"echo \"check {chosen} $&vref\""] + keep("nominal")
    walk = sorted((t for t in temps if t < 27), reverse=True) + sorted(t for t in temps if t > 27)
    for temp in walk:
        seed = restore("nominal") if temp == min(t for t in temps if t > 27) else carry(chosen)
        steps += seed + [set_code(chosen, high), set_channel(False, high), f"option temp={temp}",
                         "op", "let vref = v(VREF)", f"let ir = {CORE_IR}",
                         f"set reading{temps.index(temp)} = \"$&vref $&ir\""]
    steps += [f"echo \"temp {temp} $reading{index}\"" for index, temp in enumerate(temps)]
    text = run(folder, "sweep", deck(header, netlist, high, "\n".join(steps), chosen))
    check = lines_of(text, "check", 1)
    if check.get(chosen, [None])[0] is None or abs(check[chosen][0] - table[chosen][0]) > 1e-6:
        raise MeasureError("the sweep's run does not reproduce the code table at 27 C")
    vref, ir = sweep_table(text, temps)
    for temp, value in zip(temps, ir):
        check_core_running(value, temp)
    drift = box_drift(temps, vref, t_nom=27.0)

    print(f"code = {chosen}")
    for step, code in enumerate(searched, 1):
        print(f"search_{step}_code = {code}")
    print(f"vref_raw_v = {table[MID_CODE][0]:.6f}")
    print(f"vref_v = {table[chosen][0]:.6f}")
    print(f"vtest_v = {readings[chosen][0]:.6f}")
    print(f"vtest_diff_mv = {offset_mv:.4f}")
    print(f"step_mv = {(table[15][0] - table[0][0]) / 15 * 1e3:.4f}")
    print(f"drift_ppm = {drift['drift_ppm']:.3f}")
    print(f"drift_linear_ppm = {drift['linear_ppm']:.3f}")
    print(f"drift_curvature_ppm = {drift['curvature_ppm']:.3f}")
    print(f"slope_uv_per_c = {drift['slope_uv_per_c']:.3f}")
    for code in (0, 15):
        print(f"pair_margin_c{code}_v = {pairs[code][0]:.4f}")
        print(f"pair_margin_fb_c{code}_v = {pairs[code][1]:.4f}")
    for code in RRL_CODES:
        print(f"rrl_int_x3_c{code}_mv = {rrl[code][0]:.4f}")
        print(f"vref_vsel_c{code}_mv = {rrl[code][1]:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
