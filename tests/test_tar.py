import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def project_copy(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "tar.sh", tmp_path / "benches")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def run_bench(copy):
    result = subprocess.run(["bash", "benches/tar.sh"], cwd=copy, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(copy / "out")})
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    return result.returncode, {name: int(value) for name, value in figures.items()}


def test_clean_register_passes_its_checks(tmp_path):
    status, figures = run_bench(project_copy(tmp_path))
    assert status == 0
    assert figures["failures"] == 0


def test_unreset_output_is_counted(tmp_path):
    copy = project_copy(tmp_path)
    rtl = copy / "rtl" / "tavref_tar.sv"
    rtl.write_text(rtl.read_text().replace("assign FSTART   = TRST_N & hold[2];", "assign FSTART   = hold[2];"))
    status, figures = run_bench(copy)
    assert status == 0
    assert figures["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path):
    copy = project_copy(tmp_path)
    rtl = copy / "rtl" / "tavref_tar.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    status, figures = run_bench(copy)
    assert status != 0
    assert not figures


def test_missing_figure_fails(tmp_path):
    copy = project_copy(tmp_path)
    bench = copy / "rtl" / "tavref_tar_tb.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    status, figures = run_bench(copy)
    assert status != 0
    assert "unknown_outputs" not in figures
