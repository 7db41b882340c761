import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trim  # noqa: E402
from measure import MeasureError, trim_search  # noqa: E402


# V_REF midway between codes 7 and 8 lies 0.2 mV above 1.200 V, and the test pin reads 0.5 mV
# low: V_REF alone picks code 7, the test pin's reading code 8.
def vref_of(code):
    return 1.1957 + 0.009 * (code - 7)


def codes_log(drop=None, ir=0.0844, extra=""):
    lines = ["Circuit: tavref trim"]
    for code in range(16):
        if drop != ("off", code):
            lines.append(f"off {code} {vref_of(code):.6f} {ir:.4e}")
        if code in (0, 15) and drop != ("pair", code):
            lines.append(f"pair {code} 0.8 0.8")
        if drop != ("test", code):
            lines.append(f"test {code} {vref_of(code) - 0.0005:.6f} {ir:.4e}")
    return "\n".join(lines) + "\n" + extra


def test_table_reads_both_columns():
    table, readings, pairs = trim.code_table(codes_log(), 27.0)
    assert table[3][0] == pytest.approx(vref_of(3))
    assert readings[3][0] == pytest.approx(vref_of(3) - 0.0005)
    assert pairs == {0: [0.8, 0.8], 15: [0.8, 0.8]}


def test_pick_follows_the_test_pin():
    table, readings, _ = trim.code_table(codes_log(), 27.0)
    assert trim_search(lambda code: table[code][0], 1.2)[0] == 7
    chosen, searched, offset_mv = trim.decide(table, readings)
    assert chosen == 8
    assert searched == [8, 4, 6, 7]
    assert offset_mv == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("drop", [("off", 5), ("test", 0), ("test", 15), ("pair", 15)])
def test_missing_line_fails(drop):
    with pytest.raises(MeasureError):
        trim.code_table(codes_log(drop=drop), 27.0)


def test_repeated_line_fails():
    with pytest.raises(MeasureError):
        trim.code_table(codes_log(extra="test 4 1.3 0.0844\n"), 27.0)


@pytest.mark.parametrize("line", ["test 4 garbled 0.0844\n", "off 4 1.17\n"])
def test_garbled_or_short_line_fails(line):
    text = codes_log(drop=("test" if line.startswith("test") else "off", 4), extra=line)
    with pytest.raises(MeasureError):
        trim.code_table(text, 27.0)


@pytest.mark.parametrize("ir", [1e-5, 0.2, -0.0844])
def test_core_off_its_point_fails(ir):
    with pytest.raises(MeasureError):
        trim.code_table(codes_log(ir=ir), 27.0)


# PAIR HEADROOM

def test_pair_probe_reads_labelled_nodes_less_vdsat():
    probe = trim.pair_probe(15)
    assert "@m" not in probe
    assert f"v(xana.xbuf.FOLD1) - v(xana.xbuf.TAIL) - {trim.PAIR_VDSAT_V}" in probe
    assert f"v(xana.xbuf.FOLD2) - v(xana.xbuf.TAIL) - {trim.PAIR_VDSAT_V}" in probe
    assert 'echo "pair 15 $&margin0 $&margin1"' in probe


def test_pair_vdsat_agrees_with_the_buffer_bench():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "buf_pm.sp").read_text()
    values = re.findall(r"^let pair_vdsat = ([0-9.eE+-]+)$", deck, re.MULTILINE)
    assert len(values) == 1
    assert float(values[0]) == trim.PAIR_VDSAT_V
    assert 0.05 < trim.PAIR_VDSAT_V < 0.15


# A sweep whose V_REF rises 20 uV per degree from 1.19 V at -40 C.
TEMPS = [-40, -35, -30]


def sweep_log(temps=TEMPS, extra=""):
    lines = ["check 8 1.2"] + [f"temp {t} {1.19 + 20e-6 * (t + 40):.6f} 0.0656" for t in temps]
    return "\n".join(lines) + "\n" + extra


def test_sweep_reads_each_temperature():
    vref, ir = trim.sweep_table(sweep_log(), TEMPS)
    assert vref == pytest.approx([1.19, 1.1901, 1.1902])
    assert ir == pytest.approx([0.0656] * 3)


@pytest.mark.parametrize("temps", [[-40, -30], [-40, -30, -35], [-40, -35, -35, -30]])
def test_sweep_missing_reordered_or_repeated_fails(temps):
    with pytest.raises(MeasureError):
        trim.sweep_table(sweep_log(temps=temps), TEMPS)


@pytest.mark.parametrize("line", ["temp -25 1.1903Note: Starting gmin stepping\n", "temp -25 1.1903\n"])
def test_sweep_garbled_or_short_line_fails(line):
    with pytest.raises(MeasureError):
        trim.sweep_table(sweep_log(extra=line), TEMPS + [-25])


SIGNOFF_ENV = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "run",
               "SIGNOFF_VDDD": "1.7", "SIGNOFF_VDD": "1.9", "SIGNOFF_TEMP": "27"}


def test_environment_reads_every_variable(monkeypatch):
    for name, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(name, value)
    header, netlist, folder, high, vdda, temp_c = trim.environment()
    assert (header, netlist, folder.name) == ("h.spice", "n.spice", "run")
    assert (high, vdda, temp_c) == (1.7, 1.9, 27.0)


@pytest.mark.parametrize("name", sorted(SIGNOFF_ENV))
def test_environment_missing_variable_fails(monkeypatch, name):
    for other, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(other, value)
    monkeypatch.delenv(name)
    with pytest.raises(MeasureError):
        trim.environment()


def test_environment_garbled_number_fails(monkeypatch):
    for name, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.9V")
    with pytest.raises(MeasureError):
        trim.environment()


# SEEDED OPERATING POINTS

def test_nodesets_seed_rail_and_follower():
    text = trim.nodesets(8)
    assert ".param ns_xtrim_vddt={vdd-0.000}" in text
    assert ".nodeset v(xana.xtrim.VDDT)={ns_xtrim_vddt}" in text
    assert ".param ns_vref={1.198}" in text
    assert ".nodeset v(VREF)={ns_vref}" in text
    assert ".nodeset v(xana.VSEL)={ns_vsel}" in text


def test_carry_moves_only_supply_nodes_with_the_supply():
    lines = trim.carry(3, supply=1.7)
    assert "let seed = v(xana.G) - v(VDDA) + 1.7" in lines
    assert "let seed = v(xana.NG)" in lines
    assert "let seed = v(xana.T3)" in lines
    assert lines[-2:] == ["reset", trim.OPERATING_POINT]


def test_restore_sets_every_kept_seed():
    kept = [line for line in trim.keep("nominal") if line.startswith("set ")]
    restored = [line for line in trim.restore("nominal") if line.startswith("alterparam ")]
    assert len(kept) == len(restored) == len(trim.RUNNING) + len(trim.FOLLOWERS)


# RIPPLE LOOP STATE

def rrl_log(rows):
    return "Circuit: tavref trim\n" + "".join(f"rrl {code} {values}\n" for code, values in rows)


def test_rrl_table_reads_each_code():
    rows = trim.rrl_table(rrl_log([(0, "-0.28 0.016"), (8, "-0.25 0.014"), (15, "-0.22 0.013")]))
    assert rows == {0: [-0.28, 0.016], 8: [-0.25, 0.014], 15: [-0.22, 0.013]}


@pytest.mark.parametrize("rows", [
    [(0, "-0.28 0.016"), (15, "-0.22 0.013")],
    [(0, "-0.28 0.016"), (8, "-0.25 0.014"), (8, "-0.25 0.014"), (15, "-0.22 0.013")],
    [(0, "-0.28 0.016"), (8, "-0.25"), (15, "-0.22 0.013")],
    [(0, "-0.28 0.016"), (8, "-0.25 nan"), (15, "-0.22 0.013")],
    [(0, "-0.28 0.016"), (8, "-0.25 x"), (15, "-0.22 0.013")],
    [(0, "-0.28 0.016"), (7, "-0.25 0.014"), (15, "-0.22 0.013")],
])
def test_rrl_table_missing_or_garbled_fails(rows):
    with pytest.raises(MeasureError):
        trim.rrl_table(rrl_log(rows))


def test_rrl_probe_reads_int_x3_and_vref_vsel():
    probe = trim.rrl_probe(8)
    assert "let int_x3 = (v(xana.xbuf.INT) - v(xana.xbuf.X3)) * 1e3" in probe
    assert "let vref_vsel = (v(VREF) - v(xana.VSEL)) * 1e3" in probe
    assert 'echo "rrl 8 $&int_x3 $&vref_vsel"' in probe
