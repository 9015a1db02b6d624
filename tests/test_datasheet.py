import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

LOGS = {"tone": "post.log", "settle": "post.log", "loop": "post.log", "ripple": "post.log",
        "model": "command.log", "rtl": "command.log", "reset": "command.log", "flow": "command.log"}
EXTRACTED = {"tone", "dc", "idd", "settle", "loop", "ripple"}
RUN = "signoff run of 0000000"


def write_run(folder, change=None):
    """A build folder of the case's report and figures; change edits the figures first."""
    case = json.loads((CASES / "datasheet_figures.json").read_text())
    if change:
        change(case)
    for root in ("duntone", "int1"):
        for bench, figures in case[root].items():
            places = {place for values in figures.values() for place in values}
            for place in places:
                run = folder / root / "spec" / bench / place
                run.mkdir(parents=True)
                lines = [f"{name} = {values[place]}" for name, values in figures.items() if place in values]
                statement = case["statements"].get(f"{root}/spec/{bench}/{place}")
                if statement:
                    lines.append(statement)
                (run / LOGS.get(bench, "run.log")).write_text("\n".join(lines) + "\n")
                header = "* int1, extracted by Magic\n" if bench in EXTRACTED or root == "int1" else ""
                (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}")
    (folder / "duntone" / "report.json").write_text((CASES / "datasheet_report.json").read_text())
    (folder / "int1" / "report.json").write_text((CASES / "datasheet_int1_report.json").read_text())
    return folder


def row(table, label):
    lines = [line for line in table.splitlines() if line.startswith(f"| {label} |")]
    assert len(lines) == 1, label
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_case_gives_the_known_table(tmp_path):
    table = datasheet.characteristics(datasheet.Run(write_run(tmp_path)), RUN)
    assert table == (CASES / "datasheet_table.md").read_text().rstrip("\n")


def test_rows_name_the_corner_source_and_status(tmp_path):
    table = datasheet.characteristics(datasheet.Run(write_run(tmp_path)), RUN)
    assert row(table, "Start time, reset to a tone within 1 % of its span")[2:5] == \
        ["51.7 (ss_hot)", "53.7", "none at ss_cold"]
    assert row(table, "Supply current from VDDA")[2:5] == ["–", "0.434", "–"]
    assert row(table, "Supply ripple rejection")[-2:] == \
        ["stretch missed", "ripple bench, int1 extracted, rest schematic"]
    assert row(table, "Time constants of rcout in one 500 ns track")[-2:] == \
        ["missed", "rcout bench, schematic"]
    assert row(table, "SNDR, 0 to 100 kHz")[-1] == "model bench, model"
    assert row(table, "Model against transistors, tone amplitude")[7] == "not measured"
    assert "- Clock feedthrough at OUT, worst hold window: 9.5 (ss_hot) to 12.7 mVpp (ff_hot)" in table


@pytest.mark.parametrize("values, low, high", [
    ((0.6, 0.3, 0.5, 0.9), "0.3 (ss_cold)", "0.9 (ff_hot)"),
    ((0.9, 0.5, 0.3, 0.6), "0.3 (ss_hot)", "0.9 (tt)"),
])
def test_min_and_max_in_either_order(tmp_path, values, low, high):
    def change(case):
        case["duntone"]["dc"]["err_pct"].update(zip(datasheet.CORNERS, values))
    table = datasheet.characteristics(datasheet.Run(write_run(tmp_path, change)), RUN)
    cells = row(table, "DC level error")
    assert cells[2:5] == [low, str(values[0]), high]


def test_missing_figure_fails(tmp_path):
    def change(case):
        del case["duntone"]["loop"]["ota2_pm_deg"]["ss_hot"]
    run = datasheet.Run(write_run(tmp_path, change))
    with pytest.raises(datasheet.DatasheetError, match="loop.ota2_pm_deg is missing"):
        datasheet.characteristics(run, RUN)


def test_missing_start_time_without_a_stated_reason_fails(tmp_path):
    def change(case):
        case["statements"].clear()
    run = datasheet.Run(write_run(tmp_path, change))
    with pytest.raises(datasheet.DatasheetError, match="tone.start_us is missing"):
        datasheet.characteristics(run, RUN)


def test_figure_against_the_reported_status_fails(tmp_path):
    def change(case):
        case["duntone"]["rcout"]["track_taus"] = dict.fromkeys(datasheet.CORNERS, 7.0)
    run = datasheet.Run(write_run(tmp_path, change))
    with pytest.raises(datasheet.DatasheetError, match="rcout_track_time_constants: the report says fail"):
        datasheet.characteristics(run, RUN)


def test_worst_figure_against_the_report_fails(tmp_path):
    def change(case):
        case["duntone"]["tone"]["amp_err_pct"]["tt"] = 0.7
    run = datasheet.Run(write_run(tmp_path, change))
    with pytest.raises(datasheet.DatasheetError, match="tone_amplitude: the report's worst figure is 0.5"):
        datasheet.characteristics(run, RUN)


@pytest.mark.parametrize("text", ['{"verdict": "OPEN", "checks": ', '{"verdict": "OPEN"}',
                                  '{"verdict": "OPEN", "figures": {}, "checks": {"spec": {"items": [1]}}}'])
def test_garbled_report_fails_and_leaves_the_document(tmp_path, text, capsys):
    build = write_run(tmp_path / "build")
    (build / "duntone" / "report.json").write_text(text)
    document = tmp_path / "datasheet.md"
    document.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    status = datasheet.main(["--build", str(build), "--run", RUN, "--doc", str(document),
                             "--plots", str(tmp_path)])
    assert status == 1
    assert "datasheet:" in capsys.readouterr().err
    assert "old" in document.read_text()


def test_missing_model_record_fails_and_leaves_the_document(tmp_path):
    build = write_run(tmp_path / "build")
    document = tmp_path / "datasheet.md"
    document.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    status = datasheet.main(["--build", str(build), "--run", RUN, "--doc", str(document),
                             "--plots", str(tmp_path)])
    assert status == 1
    assert "old" in document.read_text()
    assert not (tmp_path / "corners.png").exists()


def test_block_replaces_only_between_the_markers():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    result = datasheet.replace_block(text, f"{datasheet.BEGIN}\nnew\n{datasheet.END}")
    assert result == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers\n", "block")
