"""Lint, synthesis, the reset test and the logic bench's own parsing."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import run_cases  # noqa: E402
import sim  # noqa: E402
import synth  # noqa: E402


def copy_tree(tmp_path):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_lint_clean():
    sources = [str(path) for path in sim.SOURCES]
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "dq_logic",
                          *sources], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr


def test_synthesis_has_no_latch(tmp_path):
    cells, flops = synth.synthesise(tmp_path)
    assert 2000 < cells < 20000
    assert 500 < flops < 2000


def test_synthesis_catches_a_latch(tmp_path):
    root = copy_tree(tmp_path / "tree")
    regs = root / "rtl" / "regs.sv"
    text = regs.read_text()
    assert "      default:          read_value = '0;\n" in text
    regs.write_text(text.replace("      default:          read_value = '0;\n", ""))
    with pytest.raises(synth.SynthError, match="latch"):
        synth.synthesise(tmp_path / "synth", root)


def test_reset_leaves_no_unknown_output(tmp_path):
    assert run_cases.reset_test(tmp_path)


def test_reset_test_catches_an_unreset_output(tmp_path):
    root = copy_tree(tmp_path / "tree")
    regs = root / "rtl" / "regs.sv"
    text = regs.read_text()
    line = "      a_hi   <= TAP_OFFSET + 7'(VREF_RESET);\n"
    assert line in text
    regs.write_text(text.replace(line, ""))
    assert not run_cases.reset_test(tmp_path / "run", root)


def test_reset_test_without_its_bench_fails(tmp_path):
    root = copy_tree(tmp_path / "tree")
    (root / "tb" / "reset_tb.sv").unlink()
    with pytest.raises(sim.SimError):
        run_cases.reset_test(tmp_path / "run", root)


def test_results_file_is_read_per_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="x">'
                    '<testcase name="good" classname="cases"/>'
                    '<testcase name="bad" classname="cases"><failure message="no"/></testcase>'
                    '<testcase name="broken" classname="cases"><error message="crash"/></testcase>'
                    '<testcase name="checked" classname="cases"><failure type="AssertionError" '
                    'message="failed checks: w_pu not_clipped"/></testcase>'
                    '<testcase name="raised" classname="cases"><failure type="BenchError" '
                    'message="failed checks: w_pu"/></testcase>'
                    '</testsuite></testsuites>')
    found = sim.outcomes(path)
    assert list(found) == ["good", "bad", "broken", "checked", "raised"]
    assert found["good"] == sim.Outcome(True)
    assert not found["bad"].passed and found["bad"].failed_checks == ()
    assert not found["broken"].passed and found["broken"].message == "crash"
    assert found["checked"].failed_checks == ("w_pu", "not_clipped")
    # only a failed assertion names checks; any other exception names none
    assert not found["raised"].passed and found["raised"].failed_checks == ()


def test_checks_name_every_failure():
    import logging

    from cases import Checks

    check = Checks(logging.getLogger("test"))
    assert check("first", True, "passes")
    assert not check("second", False, "fails")
    check("third", False, "fails too")
    check("second", False, "fails again")
    with pytest.raises(AssertionError) as error:
        check.close()
    assert str(error.value) == f"{sim.FAILED_CHECKS} second third"
    Checks(logging.getLogger("test")).close()


def test_results_file_missing_or_empty_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.outcomes(tmp_path / "none.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='x'/></testsuites>")
    with pytest.raises(sim.SimError):
        sim.outcomes(empty)


def test_expected_classes_by_hand():
    from cases import expected_classes

    # ... 1 1 1 1 1 1 | 0 0 0 0 0 0 | 1 0 1 (period 15)
    bits = [1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1]
    # bit 5: a 1 after five 1s; bit 11: a 0 after five 0s; bit 13: a 0 after a 1;
    # bits 1 and 2 in a row: only bit 1 (a 1 after a 1) is classed
    found = expected_classes(bits, {1, 2, 5, 11, 13})
    assert found == {"total": 5, "after1": 3, "after0": 1, "run0": 1, "run1": 1}
    # the same errors on the inverted pattern
    swapped = expected_classes([1 - b for b in bits], {1, 2, 5, 11, 13})
    assert swapped == {"total": 5, "after1": 1, "after0": 3, "run0": 1, "run1": 1}


def test_trace_plot_refuses_a_garbled_trace(tmp_path):
    import training_trace

    good = tmp_path / "good.csv"
    good.write_text("index,t_ns,step,vref,w_pu,w_pd,a_ref,a_hi,a_lo,err_total,err_after1,"
                    "err_after0,err_run0,err_run1\n0,1.0,offset,38,0,0,53,53,53,0,0,0,0,0\n"
                    "1,2.0,w_pu,40,3,8,55,58,47,4,4,0,0,0\n")
    steps, data = training_trace.read(good)
    assert steps == ["offset", "w_pu"]
    assert list(data["err_after1"]) == [0, 4]
    short = tmp_path / "short.csv"
    short.write_text("index,step,vref\n0,offset,38\n")
    with pytest.raises(ValueError):
        training_trace.read(short)
    empty = tmp_path / "empty.csv"
    empty.write_text("index,t_ns,step\n")
    with pytest.raises(ValueError):
        training_trace.read(empty)


def test_train_refuses_a_missing_or_garbled_slice(tmp_path):
    script = str(ROOT / "tb" / "train.py")
    out = tmp_path / "train.json"
    missing = subprocess.run([sys.executable, script, "--slice", str(tmp_path / "none.json"),
                              "--out", str(out), "--dir", str(tmp_path / "run")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "source": "model-test"}')
    bad = subprocess.run([sys.executable, script, "--slice", str(garbled), "--out", str(out),
                          "--dir", str(tmp_path / "run")], capture_output=True, text=True)
    assert bad.returncode != 0
    assert not out.exists()
