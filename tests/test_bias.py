import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def bias_log(path, ir="0.0844", mn1=0.20, mn2=0.21, mn1c=0.15, mn2c=0.50):
    lines = [f"mirror_vds_mn1_v = {mn1}", f"mirror_vds_mn2_v = {mn2}",
             f"mirror_vds_mn1c_v = {mn1c}", f"mirror_vds_mn2c_v = {mn2c}"]
    if ir is not None:
        lines.insert(0, f"ir_v = {ir}")
    path.write_text("\n".join(lines) + "\n")


def test_bias_known_answer(tmp_path, monkeypatch):
    bias_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = post.bias(tmp_path, 27.0)
    assert figures["mirror_margin_mn1_v"] == pytest.approx(0.20 - 0.0982)
    assert figures["mirror_margin_mn2c_v"] == pytest.approx(0.50 - 0.0639)
    assert figures["mirror_margin_v"] == pytest.approx(0.15 - 0.0639)


@pytest.mark.parametrize("values, lowest, margin", [
    ({"mn1": 0.12, "mn1c": 0.30}, "mn1", 0.12 - 0.0683),
    ({"mn1": 0.30, "mn1c": 0.09}, "mn1c", 0.09 - 0.0462),
])
def test_bias_takes_the_lowest_either_way(tmp_path, monkeypatch, capsys, values, lowest, margin):
    bias_log(tmp_path / "run.log", ir="0.0655", mn2=0.40, mn2c=0.40, **values)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    figures = post.bias(tmp_path, -40.0)
    assert figures["mirror_margin_v"] == pytest.approx(margin)
    assert f"lowest mirror margin: {lowest}" in capsys.readouterr().out


@pytest.mark.parametrize("ir", [None, "zz", "0.01", "-0.0844"])
def test_bias_without_the_core_running_fails(tmp_path, monkeypatch, ir):
    bias_log(tmp_path / "run.log", ir=ir)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        post.bias(tmp_path, 27.0)


def test_bias_missing_or_garbled_vds_fails(tmp_path, monkeypatch):
    bias_log(tmp_path / "run.log", mn2c="nan")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        post.bias(tmp_path, 27.0)


def test_bias_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(OSError):
        post.bias(tmp_path, 27.0)


def test_bias_main_prints_the_margin(tmp_path, monkeypatch, capsys):
    bias_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post.py", "bias"]) == 0
    assert "mirror_margin_v = 0.086" in capsys.readouterr().out
