# ------------------------------------------------------------------------------
# test_rtl.py    control logic testbench, lint and synthesis
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tools import rtl

ROOT = Path(__file__).resolve().parent.parent
RTL = [str(path) for path in rtl.sources()]
BENCH = ROOT / "tests" / "rtl" / "tb_snepll_ctrl.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the control logic cannot be checked")
    return path


def run(command, cwd=None):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


def test_testbench_passes(tmp_path):
    compiled = tmp_path / "tb_snepll_ctrl.vvp"
    build = run([tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled)] + RTL + [str(BENCH)])
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    result = run([tool("vvp"), "-n", str(compiled)], cwd=tmp_path)
    log = result.stdout + result.stderr
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, f"testbench printed no summary line:\n{log}"
    passed, failed = (int(value) for value in summary[-1])
    assert failed == 0, f"{failed} checks failed:\n{log}"
    assert passed > 0, f"no checks ran:\n{log}"
    assert result.returncode == 0, f"vvp exited with {result.returncode}:\n{log}"


def test_lint_is_clean(tmp_path):
    result = run([tool("verilator"), "--lint-only", "-Wall"] + RTL, cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"verilator lint failed:\n{log}"
    assert "%Warning" not in log, f"verilator lint warnings:\n{log}"


def test_synthesises(tmp_path):
    script = f"read_slang {' '.join(RTL)}; synth -top snepll_ctrl"
    result = run([tool("yosys"), "-p", script], cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"yosys failed:\n{log[-3000:]}"
    assert not re.search(r"^ERROR", log, re.M), f"yosys reported an error:\n{log[-3000:]}"
    assert "Found and reported 0 problems" in log, f"yosys check found problems:\n{log[-3000:]}"


# ------------------------------------------------------------------------------
# Source list
# ------------------------------------------------------------------------------

def test_source_list_names_the_package_first_and_the_top_last():
    names = [path.name for path in rtl.sources()]
    assert names[0] == "snepll_pkg.sv" and names[-1] == "snepll_ctrl.sv"
    assert len(names) == len(set(names))
    assert "snepll_watchdog.sv" in names


def test_source_list_skips_comments_and_blank_lines(tmp_path):
    (tmp_path / "a.sv").write_text("")
    (tmp_path / "b.sv").write_text("")
    listing = tmp_path / "sources.f"
    listing.write_text("// banner\n\na.sv\n  b.sv  // second\n")
    assert rtl.sources(listing) == [tmp_path / "a.sv", tmp_path / "b.sv"]


@pytest.mark.parametrize("text", ["// nothing listed\n", "a.sv\nmissing.sv\n"])
def test_empty_or_broken_source_list_fails(tmp_path, text):
    (tmp_path / "a.sv").write_text("")
    listing = tmp_path / "sources.f"
    listing.write_text(text)
    with pytest.raises(rtl.SourceListError):
        rtl.sources(listing)
    with pytest.raises(OSError):
        rtl.sources(tmp_path / "no_such.f")
