"""The logic bench's runner: cases side by side, results in declared order, failures kept."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_cases  # noqa: E402
from sim import Outcome  # noqa: E402

SCRIPT = ROOT / "tb" / "run_cases.py"
SHORT = ["r1_one_error_counted_once", "offset_beyond_trim", "r4_train_ff_prbs7"]
FAULT = ROOT / "signoff" / "faults" / "logic_classes.patch"


def run(folder, cases, root=ROOT):
    command = [sys.executable, str(root / "tb" / "run_cases.py"), "--dir", str(folder),
               "--jobs", "2"]
    for name in cases:
        command += ["--case", name]
    # cocotb's runner judges the results itself when it finds this pytest variable
    environment = {key: value for key, value in os.environ.items()
                   if key != "PYTEST_CURRENT_TEST"}
    return subprocess.run(command, capture_output=True, text=True, cwd=root, env=environment)


def copy_tree(tmp_path):
    root = tmp_path / "tree"
    for folder in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / folder, root / folder)
    shutil.copytree(ROOT / "tests" / "cases", root / "tests" / "cases")
    return root


def test_cases_print_in_declared_order(tmp_path):
    result = run(tmp_path / "run", SHORT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == [
        "# pass icarus_reset",
        "# listed miss r4_train_ff_prbs7: training on PRBS7 clips the high search at ff "
        "(ff-anchor-clip), fails not_clipped w_pu w_pd",
        "# pass offset_beyond_trim",
        "# pass r1_one_error_counted_once",
    ]
    assert lines[4:7] == ["failures = 0", "listed_misses = 1", "cases = 4"]
    assert lines[7].startswith("cpu_s = ") and float(lines[7].split()[-1]) > 1.0
    # the two short cases share one simulator and its folder
    assert (tmp_path / "run" / "cases" / "r4_train_ff_prbs7" / "cases.results.xml").is_file()
    assert (tmp_path / "run" / "cases" / "offset_beyond_trim" / "cases.results.xml").is_file()
    assert not (tmp_path / "run" / "cases" / "r1_one_error_counted_once").exists()


def test_a_failing_case_is_counted(tmp_path):
    root = copy_tree(tmp_path)
    cases = root / "tb" / "cases.py"
    text = cases.read_text()
    line = '    check("timeout_flag", result["flags"]["timeout_lock"], "lock time-out flag set")\n'
    assert line in text
    cases.write_text(text.replace(line, line.replace('result["flags"]["timeout_lock"]',
                                                     'not result["flags"]["timeout_lock"]')))
    result = run(tmp_path / "run", ["r1_prbs7_sent_as_prbs15", "offset_beyond_trim"], root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "# FAIL r1_prbs7_sent_as_prbs15: fails timeout_flag" in lines
    assert "# pass offset_beyond_trim" in lines
    assert "failures = 1" in lines and "cases = 3" in lines


def test_a_listed_case_failing_another_check_counts(tmp_path):
    # The checker fault leaves the dip case's sixth 0 unclassed at every tap, so the low search
    # runs to tap 0: the case then fails its clipped check as well as its listed low anchor.
    root = copy_tree(tmp_path)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    result = run(tmp_path / "run", ["l10_second_zero_below_last_prbs7"], root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    failed = [line for line in lines if line.startswith("# FAIL l10_second_zero_below_last_prbs7")]
    assert len(failed) == 1 and "not_clipped" in failed[0]
    assert "failures = 1" in lines and "listed_misses = 0" in lines


def test_listed_miss_verdicts():
    name = "r4_train_ff_prbs7"
    expected = run_cases.LISTED_MISSES[name][0]
    assert run_cases.verdict(name, Outcome(True))[0] == "pass"
    assert run_cases.verdict(name, Outcome(False, expected))[0] == "listed miss"
    assert run_cases.verdict(name, Outcome(False, expected[:1]))[0] == "listed miss"
    kind, detail = run_cases.verdict(name, Outcome(False, (*expected, "vref")))
    assert kind == "FAIL" and "vref" in detail
    # a listed case that fails by an exception names no check and counts too
    kind, detail = run_cases.verdict(name, Outcome(False, (), "BenchError: stuck"))
    assert kind == "FAIL" and "stuck" in detail
    assert run_cases.verdict("offset_beyond_trim", Outcome(False, ("one_timeout",)))[0] == "FAIL"


def test_short_cases_share_a_simulator():
    wanted = ["l9_train_tt", "offset_beyond_trim", "r3_closed_eye_trains",
              "r1_one_error_counted_once", "s8_timeout_lock", "s8_timeout_offset"]
    assert run_cases.simulations(wanted) == [
        ["l9_train_tt"], ["offset_beyond_trim", "r1_one_error_counted_once"],
        ["r3_closed_eye_trains"], ["s8_timeout_lock", "s8_timeout_offset"]]


def test_every_listed_or_shared_case_is_declared():
    declared = run_cases.declared_cases()
    assert set(run_cases.LISTED_MISSES) <= set(declared)
    for group in run_cases.SHARED:
        assert set(group) <= set(declared)
        assert group == [name for name in declared if name in group]


def test_an_unknown_case_fails(tmp_path):
    result = run(tmp_path / "run", ["offset_beyond_trim", "nokit_case"])
    assert result.returncode != 0
    assert "nokit_case" in result.stderr
    assert "failures" not in result.stdout


def test_a_case_that_cannot_run_fails(tmp_path):
    root = copy_tree(tmp_path)
    bench = root / "tb" / "bench.py"
    bench.write_text(bench.read_text().replace("class Bench:", "class Bench(Missing):"))
    result = run(tmp_path / "run", ["offset_beyond_trim"], root)
    assert result.returncode != 0
    assert "failures" not in result.stdout
