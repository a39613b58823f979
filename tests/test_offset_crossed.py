import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import crossed  # noqa: E402

CHECKS = [("loop_ps", None, 560.0, "row"), ("gain_mid", 1.5, 3.0, "gain"),
          ("iref_ua", None, None, "information")]


def test_figures_of_reads_measure_and_echo_lines():
    text = ("p_bias_mw           =  3.629803e-03 from=  5.5e-06 to=  5.9e-06\n"
            "t_start_ns          =   failed\n"
            "clk_to_out_40mv_ps = 172.834\n"
            "v(op0)[3] = 1.2\n"
            "gain_mid = 2.5\ngain_mid = 2.25\n")
    figures = crossed.figures_of(text)
    assert figures == {"p_bias_mw": pytest.approx(3.629803e-3), "clk_to_out_40mv_ps": 172.834,
                       "gain_mid": 2.25}


@pytest.mark.parametrize("loop, gain, verdicts", [
    (520.0, 2.0, ["pass", "pass", "-"]),
    (580.0, 2.0, ["fail", "pass", "-"]),
    (520.0, 1.2, ["pass", "fail", "-"]),
    (520.0, 3.4, ["pass", "fail", "-"]),
])
def test_judge_against_budgets(loop, gain, verdicts):
    rows = crossed.judge(CHECKS, {"loop_ps": loop, "gain_mid": gain, "iref_ua": 40.0}, None)
    assert [row[3] for row in rows] == verdicts


def test_judge_fails_what_is_missing():
    rows = crossed.judge(CHECKS, {"loop_ps": 520.0}, None)
    assert [row[3] for row in rows] == ["pass", "fail: not measured", "not measured"]
    rows = crossed.judge(CHECKS, {"loop_ps": 520.0, "gain_mid": float("nan")}, "CrossedError: stopped")
    assert [row[3] for row in rows] == ["pass", "fail: CrossedError: stopped", "not measured"]


def test_crossed_headers_name_their_corner():
    text = corner.crossed_header_text("fast_hot_low")
    assert "parameters_fet_ff.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp 105" in text and ".param vdd=1.71" in text and ".param vddq=1.2825" in text
    text = corner.crossed_header_text("ff_rc_high")
    assert "parameters_fet_ff.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text
    with pytest.raises(KeyError):
        corner.crossed_header_text("nokit")


def test_run_deck_keeps_figures_of_a_failed_run(tmp_path):
    deck = tmp_path / "half.sp"
    deck.write_text("* half a deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n"
                    "echo \"current_ma = 1\"\nquit 2\n.endc\n.end\n")
    with pytest.raises(crossed.CrossedError) as caught:
        crossed.run_deck(deck, tmp_path / "run", "* empty header\n", [])
    assert caught.value.figures == {"current_ma": 1.0}
