# ------------------------------------------------------------------------------
# test_model.py    real-number model around the control logic
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tools import rtl

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ref_source", "ta_model", "pfd_model", "pump_model", "lf_model", "ring_model", "divider_model",
          "lockdet_model", "duty_model", "track_model", "snepll_model"]


def figures(text):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))
    return {name: float(value) for name, value in found.items()}


def run_testbench(folder, top, fit=ROOT / "tests" / "cases"):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model cannot be built")
    sources = [str(ROOT / "model" / f"{block}.sv") for block in BLOCKS]
    sources += [str(path) for path in rtl.sources()] + [str(ROOT / "tests" / "model" / f"{top}.sv")]
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--top-module", top, f"-I{fit}", f"-I{ROOT / 'model'}",
                            "--Mdir", str(folder / "obj"), "-o", top] + sources,
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    run = subprocess.run([str(folder / "obj" / top)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return figures(run.stdout)


@pytest.fixture(scope="module")
def cold_start(tmp_path_factory):
    return run_testbench(tmp_path_factory.mktemp("model"), "tb_model_cold")


@pytest.fixture(scope="module")
def slow_detector(tmp_path_factory):
    # Detector pole of twice the logic's decision spacing, so that each
    # decision still reads part of the code before.
    package = (ROOT / "rtl" / "snepll_pkg.sv").read_text()
    match = re.search(r"TRIM_SETTLE\s*=\s*(\d+)\s*;", package)
    assert match, "snepll_pkg.sv sets no TRIM_SETTLE"
    spacing_ns = int(match[1]) * 3.2
    folder = tmp_path_factory.mktemp("slow")
    fit = (ROOT / "tests" / "cases" / "snepll_fit.svh").read_text()
    fit, count = re.subn(r"(DUTY_FILTER_NS\s*=\s*)[-+0-9.eE]+;", rf"\g<1>{2 * spacing_ns:.1f};", fit)
    assert count == 1
    (folder / "fit").mkdir()
    (folder / "fit" / "snepll_fit.svh").write_text(fit)
    return run_testbench(folder, "tb_model_cold", folder / "fit")


@pytest.fixture(scope="module")
def divider_stop(tmp_path_factory):
    return run_testbench(tmp_path_factory.mktemp("stop"), "tb_model_stop")


def test_locks_in_the_band_nearest_the_target(cold_start):
    # 6.25 GHz lies 3.5% under band 3 (6.478 GHz) and 7.1% over band 4.
    assert cold_start["band"] == 3
    assert cold_start["ta_en"] == 1
    assert abs(cold_start["freq_ghz"] - 6.25) < 0.001


def test_lock_time_within_the_budget(cold_start):
    assert 2000 < cold_start["lock_ns"] < 4000


def test_vctrl_follows_the_tuning_curve(cold_start):
    # Band 3 reaches 6.25 GHz where 6.478 (1 + 0.74 (v - 0.35)) = 6.25.
    expected = 0.35 + (6.25 / 6.478 - 1) / 0.74
    assert abs(cold_start["vctrl"] - expected) < 0.002


def test_duty_trim_cancels_the_offset(cold_start):
    # A 2% difference at code 16 and 1.25% a code: code 14.4 is ideal, and
    # the comparator's 1% offset would push a one-sided search to 13.6.
    assert cold_start["trim"] == 14
    assert int(cold_start["status"]) & 0x20


def test_duty_trim_goes_wrong_when_the_detector_lags(slow_detector):
    # The same case as above, but each decision still lacks 61% of the
    # step before it, so the search misses code 14.
    assert int(slow_detector["status"]) & 0x20
    assert slow_detector["trim"] != 14


def test_cold_start_leaves_ref_lost_clear(cold_start):
    # STATUS: lock, trim_done and nothing else, ref_lost (bit 6) included
    assert int(cold_start["status"]) == 0x21


def test_a_stopped_divider_clears_lock(divider_stop):
    # With up held on, the detector samples up OR dn high once and holds its
    # flag low, so four samples of the logic clear lock (about 13 ns).
    assert divider_stop["locked_before"] == 1
    assert divider_stop["lock"] == 0
    assert 0 < divider_stop["lock_low_ns"] < 100


def test_a_stopped_divider_keeps_vctrl_off_the_rails(divider_stop):
    # The stall check opens the loop and presets about 35 cycles after the
    # last divider edge, so vctrl rises only by the pump's drop on R1 and a
    # little charge (80 uA x 2.2 kOhm is 0.18 V) and never nears the supply.
    assert divider_stop["vctrl_high"] < 0.68
    assert divider_stop["vctrl_high"] > 0.45
    assert divider_stop["vctrl_low"] > 0.3


def test_lock_detector_reads_each_side_of_its_window(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model cannot be built")
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--build-jobs", "1", "--top-module", "tb_lockdet", "--Mdir", str(tmp_path / "obj"),
                            "-o", "tb", str(ROOT / "model" / "lockdet_model.sv"),
                            str(ROOT / "tests" / "model" / "tb_lockdet.sv")],
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    run = subprocess.run([str(tmp_path / "obj" / "tb")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    found = dict(re.findall(r"^(lead -?\d+ ps|held): (\d)$", run.stdout, re.M))
    # windows of 40 ps (up first) and 70 ps (dn first)
    assert found == {"lead 0 ps": "1", "lead 30 ps": "1", "lead 50 ps": "0", "lead -60 ps": "1",
                     "lead -80 ps": "0", "lead 10 ps": "1", "held": "0"}


def test_pump_settles_after_pump_en(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model cannot be built")
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--build-jobs", "1", "--top-module", "tb_pump_settle", "--Mdir", str(tmp_path / "obj"),
                            "-o", "tb", str(ROOT / "model" / "pump_model.sv"),
                            str(ROOT / "tests" / "model" / "tb_pump_settle.sv")],
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    run = subprocess.run([str(tmp_path / "obj" / "tb")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    found = {name: float(value) for name, value in re.findall(r"^(\w+ \w+): ([-0-9.]+) uA$", run.stdout, re.M)}

    # 4 ns settling, pulses 1.6, 4.8, 8.0 and 11.2 ns after pump_en
    assert found == pytest.approx({"up 0": 80 * 0.329680, "up 1": 80 * 0.698806, "up 2": 80 * 0.864665,
                                   "dn 3": -60 * 0.939190, "up late": 80.0}, abs=0.01)


def test_ring_table_lookup(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model cannot be built")
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--build-jobs", "1", "--top-module", "tb_ring_table", "--Mdir", str(tmp_path / "obj"),
                            "-o", "tb", str(ROOT / "model" / "ring_model.sv"),
                            str(ROOT / "tests" / "cases" / "tb_ring_table.sv")],
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    run = subprocess.run([str(tmp_path / "obj" / "tb")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    found = {float(volts): float(ghz) for volts, ghz in re.findall(r"^at (\S+) (\S+)$", run.stdout, re.M)}

    # straight between unequal steps, extended by the end chords (10 and 2 GHz/V)
    assert found == pytest.approx({0.1: 4.0, 0.2: 5.0, 0.205: 5.05, 0.21: 5.1, 0.25: 5.1 + 0.8 * 0.04 / 0.09,
                                   0.3: 5.9, 0.449: 5.9 + 0.3 * 0.149 / 0.15, 0.5: 6.3, 0.6: 6.5}, abs=1e-6)


def test_figures_parse():
    assert figures("band = 3\nfreq_ghz = 6.25000\nnoise\n") == {"band": 3.0, "freq_ghz": 6.25}


# ------------------------------------------------------------------------------
# TA transfer curve against the ta bench
# ------------------------------------------------------------------------------

TA_REACH_PS  = (2, 40)     # offsets compared, each way
TA_AGREEMENT = 0.03


def read_curve(path):
    """{dt_ps: y_ps} of a ta_curve case."""
    curve = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(-?\d+)\s+(-?\d+\.\d+)\s*", line)
        if not match:
            raise ValueError(f"unparsed curve line: {line!r}")
        curve[int(match[1])] = float(match[2])
    if not curve:
        raise ValueError(f"no curve in {path}")
    return curve


def model_curve(folder, fit_case):
    """{dt_ps: y_ps} of the model's two TA chains built from the TA lines of fit_case, less y at zero."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model cannot be built")
    include = folder / "include"
    include.mkdir()
    lines = [line for line in Path(fit_case).read_text().splitlines() if re.match(r"localparam \w+\s+TA_", line)]
    (include / "ta_fit.svh").write_text("\n".join(lines) + "\n")
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--build-jobs", "1", "--top-module", "tb_ta_curve", f"-I{include}",
                            "--Mdir", str(folder / "obj"), "-o", "tb", str(ROOT / "model" / "ta_model.sv"),
                            str(ROOT / "tests" / "model" / "tb_ta_curve.sv")],
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    run = subprocess.run([str(folder / "obj" / "tb")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    found = {float(dt): float(y) for dt, y in re.findall(r"^y (\S+) (\S+)$", run.stdout, re.M)}
    assert len(found) == 402, run.stdout[-1000:]
    zero = (found[-0.01] + found[0.01]) / 2
    return {dt: y - zero for dt, y in found.items()}


def curve_misses(model, bench, reach=TA_REACH_PS, share=TA_AGREEMENT):
    """Offsets inside reach, both ways, where the model's y lies more than share from the bench's."""
    low, high = reach
    compared = [dt for dt in bench if low <= abs(dt) <= high]
    if not compared:
        raise ValueError("the bench curve has no point to compare")
    return sorted(dt for dt in compared if abs(model[float(dt)] - bench[dt]) > share * abs(bench[dt]))


@pytest.fixture(scope="module", params=["tt", "ff"])
def ta_curves(request, tmp_path_factory):
    corner = request.param
    model = model_curve(tmp_path_factory.mktemp(f"ta_{corner}"), ROOT / "tests" / "cases" / f"ta_fit_{corner}.svh")
    return corner, model, read_curve(ROOT / "tests" / "cases" / f"ta_curve_{corner}.txt")


def test_model_ta_follows_the_ta_bench(ta_curves):
    corner, model, bench = ta_curves
    assert sum(1 for dt in bench if 2 <= abs(dt) <= 40) == 16
    assert curve_misses(model, bench) == [], corner


def test_model_ta_amplifies_with_the_sign_of_the_offset(ta_curves):
    # 20 ps comes out near 75 ps at tt and ff, ahead for ref and behind for div
    corner, model, _ = ta_curves
    assert 70 < model[20.0] < 80 and -80 < model[-20.0] < -70, corner


def test_model_ta_has_no_step_at_its_knee(ta_curves):
    # Every 0.5 ps of input moves the output by 0 to 2.5 ps (gain 5 at most),
    # where the old fit stepped 32 ps at ff.
    corner, model, _ = ta_curves
    grid = sorted(dt for dt in model if abs(dt) >= 0.5)
    for low, high in zip(grid, grid[1:]):
        if high - low == 0.5:
            assert 0 <= model[high] - model[low] <= 2.5, (corner, low)


def test_curve_misses_catch_a_short_curve_and_a_swapped_sign():
    bench = {-40: -152.8, -20: -75.4, -2: -7.26, 2: 7.26, 20: 75.4, 40: 152.8}
    model = {float(dt): y for dt, y in bench.items()}
    assert curve_misses(model, bench) == []
    model[20.0], model[-40.0] = 0.96 * 75.4, -0.96 * 152.8
    assert curve_misses(model, bench) == [-40, 20]
    swapped = {float(dt): -y for dt, y in bench.items()}
    assert curve_misses(swapped, bench) == [-40, -20, -2, 2, 20, 40]


def test_typed_fit_misses_the_tt_curve_at_its_knee(tmp_path):
    # The typed gain of 3.65 held to 45 ps gives 146 ps at 40 ps, 4.5% under tt's 152.8 ps.
    model = model_curve(tmp_path, ROOT / "tests" / "cases" / "snepll_fit.svh")
    misses = curve_misses(model, read_curve(ROOT / "tests" / "cases" / "ta_curve_tt.txt"))
    assert -40 in misses and 40 in misses


def test_garbled_curve_fails():
    with pytest.raises(ValueError, match="unparsed"):
        read_curve(ROOT / "tests" / "cases" / "ta_curve_garbled.txt")


def test_missing_curve_fails(tmp_path):
    with pytest.raises(OSError):
        read_curve(tmp_path / "ta_curve_missing.txt")
