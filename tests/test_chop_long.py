import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import chop_long  # noqa: E402

HEADER = "row,where,value,unit,netlist"


def run(tmp_path, name, lines):
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join([HEADER, *lines]) + "\n")
    return spec.parent


def line(row, value, settle="5e-05", fchop="1000000.0", sample=1, corner="ss_cold"):
    return f"{row},{corner} fchop={fchop} settle={settle} sample {sample},{value},mV,schematic"


def test_reads_rows_by_corner_rate_and_sample(tmp_path):
    folder = run(tmp_path, "early", [line("chop_ripple", 0.5), line("chop_ripple", 0.7, sample=2),
                                     line("chop_wake", 7.0), "chop_idd,tt fchop=1000000.0 settle=5e-05,28,uA,schematic"])
    values, settle = chop_long.read_values(folder)
    assert settle == pytest.approx(5e-5)
    assert values == {("chop_ripple", "ss_cold", 1e6, 1): 0.5, ("chop_ripple", "ss_cold", 1e6, 2): 0.7}


@pytest.mark.parametrize("early, late, count, largest", [
    ((0.50, 0.70), (0.60, 0.65), 1, 0.10),     # sample 1 reads 0.10 below, sample 2 above
    ((0.70, 0.50), (0.65, 0.60), 1, 0.10),     # the same, samples swapped
    ((0.50, 0.50), (0.51, 0.90), 1, 0.40),     # within the tolerance, then far below
    ((0.60, 0.70), (0.60, 0.70), 0, 0.0),
])
def test_counts_early_readings_below_late(early, late, count, largest):
    rows = [("chop_ripple", "ss_cold", 1e6, sample, e, l)
            for sample, (e, l) in enumerate(zip(early, late), start=1)]
    assert chop_long.below(rows, "chop_ripple", 0.02) == (count, pytest.approx(largest))
    assert chop_long.below(rows, "chop_mean", 0.02) == (0, 0.0)


def test_main_writes_both_settle_times_and_the_shortfall(tmp_path, capsys, monkeypatch):
    early = run(tmp_path, "early", [line("chop_ripple", 0.5), line("chop_ripple", 0.7, sample=2)])
    late = run(tmp_path, "late", [line("chop_ripple", 0.6, settle="0.0002"),
                                  line("chop_ripple", 0.65, settle="0.0002", sample=2)])
    monkeypatch.setattr(chop_long, "commit", lambda: "abc1234")
    assert chop_long.main(["chop_long.py", str(early), str(late)]) == 0
    text = capsys.readouterr().out
    assert "from 50 us (as CI reads it) and from 200 us" in text
    assert "| chop_ripple | 2 | 0.7000 | 0.6500 | 1 | 0.1000 |" in text
    assert "| chop_ripple | ss_cold | 1000 kHz | 1 | 0.5000 | 0.6000 | -0.1000 |" in text


def test_runs_that_differ_in_their_readings_fail(tmp_path, capsys):
    early = run(tmp_path, "early", [line("chop_ripple", 0.5), line("chop_ripple", 0.7, sample=2)])
    late = run(tmp_path, "late", [line("chop_ripple", 0.6, settle="0.0002")])
    assert chop_long.main(["chop_long.py", str(early), str(late)]) == 1
    assert "differ in 1 readings" in capsys.readouterr().err


@pytest.mark.parametrize("lines, message", [
    ([], "no chop row"),
    ([line("chop_ripple", "fast")], "could not convert"),
    (["chop_ripple,ss_cold fchop=1e6,0.5,mV,schematic"], "is not a corner"),
    ([line("chop_ripple", 0.5), line("chop_mean", 0.1, settle="0.0002", sample=2)], "settle times"),
])
def test_garbled_values_fail(tmp_path, lines, message):
    folder = run(tmp_path, "early", lines)
    with pytest.raises(chop_long.RecordError, match=message):
        chop_long.read_values(folder)


def test_missing_values_fail(tmp_path, capsys):
    (tmp_path / "late" / "spec").mkdir(parents=True)
    early = run(tmp_path, "early", [line("chop_ripple", 0.5)])
    assert chop_long.main(["chop_long.py", str(early), str(tmp_path / "late")]) == 1
    assert "values.csv: can't be read" in capsys.readouterr().err
