import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError  # noqa: E402
from model import slice as slice_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXAMPLE = json.loads((CASES / "slice_example.json").read_text())


def changed(edit):
    data = copy.deepcopy(EXAMPLE)
    edit(data)
    return data


def test_example_loads():
    case = slice_model.load(CASES / "slice_example.json")
    assert case.corner == "tt" and case.source == "model-test"
    assert case.tap(15 + 38) == pytest.approx(0.697 * 1.35, abs=1e-9)
    assert case.weight_step == pytest.approx(8.775e-3)
    assert case.summer_at(case.summer_offset_mv, 0.7925) == pytest.approx(0.5)


def test_truncated_edges_fail():
    def cut(data):
        data["edges"]["rise"] = data["edges"]["rise"][:2500]
    with pytest.raises(ModelError, match="truncated"):
        slice_model.load(changed(cut))


def test_edges_in_millivolts_fail():
    def scale(data):
        data["edges"]["fall"] = [1e3 * v for v in data["edges"]["fall"]]
    with pytest.raises(ModelError):
        slice_model.load(changed(scale))


@pytest.mark.parametrize("path", [
    ("phase",), ("noise_mv_rms",), ("edges", "vol"), ("summer", "tau_ps"),
    ("summer", "gain", "high"), ("trim", "lsb_mv"), ("weights", "pd_mv"), ("ladder", "taps"),
    ("line_tau_ns",), ("pipeline_words",), ("jitter_ps_rms",)])
def test_missing_key_fails(path):
    def drop(data):
        table = data
        for key in path[:-1]:
            table = table[key]
        del table[path[-1]]
    with pytest.raises(ModelError, match=path[-1]):
        slice_model.load(changed(drop))


@pytest.mark.parametrize("edit", [
    lambda d: d["weights"]["pu_mv"].pop(),
    lambda d: d["trim"]["offset_mv"].append(1.0),
    lambda d: d["summer"]["gain"].update(mid="two"),
    lambda d: d["summer"]["levels_v"].update(low=1.0),
    lambda d: d.update(vddq=None),
    lambda d: d.update(ui=float("nan")),
    lambda d: d["ladder"].update(taps=200),
])
def test_garbled_value_fails(edit):
    with pytest.raises(ModelError):
        slice_model.load(changed(edit))


def test_unreadable_file_fails(tmp_path):
    broken = tmp_path / "slice.json"
    broken.write_text(json.dumps(EXAMPLE)[:5000])
    with pytest.raises(ModelError):
        slice_model.load(broken)
    with pytest.raises(ModelError):
        slice_model.load(tmp_path / "absent.json")


def test_off_string_tap_fails():
    case = slice_model.load(EXAMPLE)
    with pytest.raises(ModelError):
        case.tap(94)
    with pytest.raises(ModelError):
        case.tap(-1)
