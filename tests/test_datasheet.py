import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402


def write_log(path, lines):
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text("\n".join(lines) + "\nnote: a line that is no figure\n")


def test_printed_reads_figures_and_skips_notes(tmp_path):
    write_log(tmp_path / "a", ["eye_mv = 461.2", "codes = 41/6/7", "cpu_s = 12"])
    values = datasheet.printed(tmp_path / "a" / "command.log")
    assert values == {"eye_mv": 461.2, "cpu_s": 12.0}


def test_printed_fails_on_missing_or_empty_log(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "none.log")
    (tmp_path / "empty.log").write_text("note: nothing\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "empty.log")


def test_offset_counts_samples_over_the_limit(tmp_path):
    for k, value in enumerate((6.3, 15.3, 10.0, 10.2)):
        write_log(tmp_path / f"tt_sample_{k + 1}", [f"residual_mv = {value}"])
    figures = datasheet.offset_figures(tmp_path)
    assert figures == {"samples": 4, "min_mv": 6.3, "max_mv": 15.3, "over": 2}


def test_fill_formats_and_fails_on_an_unknown_figure():
    figures = {"lane.tt": {"eye_mv": 461.24}, "unit": {"area_um2": 4825.4}}
    text = datasheet.fill("{{run}}: {{lane.tt.eye_mv:.0f}} mV, {{unit.area_um2}}", figures, "run X")
    assert text == "run X: 461 mV, 4825"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("{{lane.ss.eye_mv}}", figures, "run X")


def test_derive_converts_latency_and_energy():
    figures = {f"lane.{corner}": {"latency_ui": 4.0, "energy_pj_per_bit": 5.0}
               for corner in datasheet.CORNERS}
    figures["unit"] = {"area_um2": 1000.0}
    datasheet.derive(figures)
    assert figures["lane.tt"]["latency_ns"] == pytest.approx(2.5)
    assert figures["lane.ss"]["power_mw"] == pytest.approx(8.0)
    assert figures["unit"]["four_units_um2"] == pytest.approx(4000.0)


def test_weight_table_has_sixteen_codes_in_corner_order():
    figures = {}
    for corner, scale in zip(datasheet.CORNERS, (1.0, 2.0, 3.0)):
        figures[f"blocks.{corner}"] = {f"w_{side}_c{code}_mv": scale * code + (0.5 if side == "pd" else 0)
                                       for side in ("pu", "pd") for code in range(16)}
    lines = datasheet.weight_table(figures).splitlines()
    assert len(lines) == 18
    assert lines[-1] == "| 15 | 15.0 | 15.5 | 30.0 | 30.5 | 45.0 | 45.5 |"


def test_template_names_only_known_groups():
    template = (ROOT / "doc" / "datasheet.in.md").read_text()
    groups = {key.rpartition(".")[0].split(".")[0] for key, _ in datasheet.FIELD.findall(template)}
    assert groups <= {"", "lane", "blocks", "summer", "model", "lane2g", "flow", "logic", "offset", "unit",
                      "unitloop", "table"}
    assert "{{run}}" in template


def test_model_rows_are_printed_by_the_report():
    template = (ROOT / "doc" / "datasheet.in.md").read_text()
    wanted = {key.split(".", 2)[2] for key, _ in datasheet.FIELD.findall(template)
              if key.startswith("model.")}
    printed = datasheet.model_figures(ROOT / "tests" / "cases" / "slice_example.json")
    assert wanted and wanted <= set(printed)
    for name in ("eye_after1_mv", "eye_after0_mv"):
        assert name not in printed


def test_model_rows_name_their_node_and_pattern():
    template = (ROOT / "doc" / "datasheet.in.md").read_text()
    rows = [line for line in template.splitlines() if "{{model." in line]
    for line in rows:
        if "_eye_" in line:
            node = "at the sampler" if "sampler_eye" in line else "at D_RX"
            assert node in line.split("|")[1], line
    assert "PRBS7 here" not in template
    assert "PRBS15" in template.split("### Margins (model)")[1].split("###")[0]


def test_model_figures_fail_on_a_garbled_slice(tmp_path):
    broken = tmp_path / "slice.json"
    broken.write_text('{"corner": "tt"')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_figures(broken)
