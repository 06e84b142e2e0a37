import hashlib
import json
import pathlib
import shutil

import pytest

from hoist_pump import datasheet
from hoist_pump.datasheet import DatasheetError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/signoff/demo.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]


@pytest.fixture
def config():
    return datasheet.load_config(CONFIG, ROOT)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "demo"
    shutil.copytree(CASES / "run", folder)
    return folder


def rows_by_name(config, folder):
    return {row["name"]: row for row in datasheet.signoff_rows(config, folder)}


# Known answers

def test_rows_figures_and_status(config, run):
    rows = rows_by_name(config, run)
    assert list(rows) == ["level", "agreement", "swing"]

    level = rows["level"]
    assert level["limit"] == "at least 1.16, at most 1.24"
    assert level["unit"] == "V"
    assert level["where"] == "ss_cold iload=1e-05 vin=3.0 sample 2"
    assert level["status"] == "met on the schematic"
    assert datasheet.span(level["by_corner"]["tt"]) == "1.19 to 1.23"
    assert datasheet.span(level["by_corner"]["ss_cold"]) == "1.17 to 1.18"
    assert datasheet.span(level["by_corner"]["ff_hot"]) == "1.2"
    assert datasheet.condition(level["spec"]) == "3.0 and 3.6 V, 10 uA, 2 mismatch samples"

    swing = rows["swing"]
    assert [swing["by_corner"][corner] for corner in CORNERS] == [[12.25], [40.0], [61.5]]
    assert swing["status"] == "missed on the schematic (stretch)"
    assert swing["spec"]["stretch"] and not swing["spec"]["locked"]
    assert level["spec"]["locked"]

    assert rows["agreement"]["status"] == "not measured"
    assert all(not values for values in rows["agreement"]["by_corner"].values())


def test_span_in_both_orders():
    assert datasheet.span([1.23, 1.19]) == datasheet.span([1.19, 1.23]) == "1.19 to 1.23"
    assert datasheet.span([-0.19, -0.14]) == "-0.19 to -0.14"
    assert datasheet.span([]) == ""


def test_sources(config):
    sources = datasheet.bench_sources(config, ROOT)
    assert sources["demo"] == {"extracted": ["alpha"], "schematic": ["beta"], "logic": ["logic"]}


def test_row_source(config, run):
    rows = rows_by_name(config, run)
    sources = datasheet.bench_sources(config, ROOT)
    assert datasheet.row_source(rows["level"], sources) == "transistors (demo)"
    assert datasheet.row_source(rows["agreement"], sources) == "model against its own transistor run"
    rows["agreement"]["bench"] = "model_mean"
    assert datasheet.row_source(rows["agreement"], sources) == "model"
    rows["agreement"]["bench"] = "sequencer_flow"
    assert datasheet.row_source(rows["agreement"], sources).startswith("stock OpenROAD flow")


def test_open_rows_text():
    rows = [{"name": "ripple", "status": "missed"}, {"name": "level", "status": "met"}]
    assert datasheet.open_rows_text(rows, {})[0].startswith("No row")
    listed = datasheet.open_rows_text(rows, {"ripple": "best 81 mV"})
    assert "| ripple | missed | best 81 mV |" in listed[-1]
    assert "level" not in listed[-1]


def test_run_folder_names():
    assert datasheet.parse_run_folder("ss_cold_iload_1e-05_vin_3.6_sample_2", CORNERS) == {
        "corner": "ss_cold", "conditions": {"iload": 1e-05, "vin": 3.6}, "sample": 2}
    assert datasheet.parse_run_folder("ff_hot_temp_85", CORNERS) == {
        "corner": "ff_hot", "conditions": {"temp": 85.0}, "sample": None}
    assert datasheet.parse_run_folder("tt", CORNERS) == {"corner": "tt", "conditions": {}, "sample": None}
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.parse_run_folder("sf_hot_vin_3.0", CORNERS)
    with pytest.raises(DatasheetError, match="pairs"):
        datasheet.parse_run_folder("tt_vin", CORNERS)


def test_regulate_points(run):
    points = sorted(datasheet.regulate_points(run, CORNERS), key=lambda point: point["corner"])
    assert [(point["corner"], point["conditions"], point["sample"]) for point in points] == [
        ("ss_cold", {"iload": 0.0002, "vin": 3.0}, 1),
        ("tt", {"iload": 1e-05, "vin": 3.6}, 2),
    ]
    assert points[1]["ripple_mv"] == 43.30312
    assert points[0]["efficiency_pct"] == 54.1


def test_model(tmp_path):
    model = datasheet.read_model(CASES / "model")
    assert model["sweep"]["efficiency_pct"][1] == 55.0
    assert model["summary"]["corner"] == "tt"
    assert ("distribution.ripple_mv.sigma", 1.5) in datasheet.flatten(model["summary"])


# Missing and garbled inputs

def test_missing_table(config, run):
    (run / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.signoff_rows(config, run)


def test_missing_values(config, run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.signoff_rows(config, run)


def test_missing_run_folder(tmp_path):
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.build(ROOT, tmp_path, CASES / "model", tmp_path / "datasheet.md", tmp_path / "img")


GARBLED_TABLES = {
    "table_short_row.md": "line 4: 7 cells",
    "table_bad_header.md": "line 1: header",
    "table_no_rule.md": "line 2: not the table's rule line",
    "table_unknown_row.md": "not in the configuration",
    "table_missing_row.md": "has no row swing",
    "table_not_a_table_line.md": "line 4: not a table line",
    "table_empty.md": "has no table",
}


@pytest.mark.parametrize("name", sorted(GARBLED_TABLES))
def test_garbled_table(config, run, name):
    shutil.copy(CASES / "garbled" / name, run / "spec" / "table.md")
    with pytest.raises(DatasheetError, match=GARBLED_TABLES[name]):
        datasheet.signoff_rows(config, run)


GARBLED_VALUES = {
    "values_not_number.csv": "line 4: not a number",
    "values_unknown_corner.csv": "names no corner",
    "values_short_line.csv": "line 9: 4 fields",
    "values_bad_header.csv": "line 1: header",
    "values_unknown_row.csv": "row drift is not in the table",
}


@pytest.mark.parametrize("name", sorted(GARBLED_VALUES))
def test_garbled_values(config, run, name):
    shutil.copy(CASES / "garbled" / name, run / "spec" / "values.csv")
    with pytest.raises(DatasheetError, match=GARBLED_VALUES[name]):
        datasheet.signoff_rows(config, run)


@pytest.mark.parametrize("name, message", [("post_duplicate.log", "2 lines give ripple_mv"),
                                           ("post_not_number.log", "is not a number")])
def test_garbled_figures(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_figures(CASES / "garbled" / name, datasheet.REGULATE_FIGURES)


@pytest.mark.parametrize("name", sorted(datasheet.MODEL_FILES.values()))
def test_missing_model_file(tmp_path, name):
    shutil.copytree(CASES / "model", tmp_path / "model")
    (tmp_path / "model" / name).unlink()
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.read_model(tmp_path / "model")


def test_garbled_model_csv(tmp_path):
    shutil.copytree(CASES / "model", tmp_path / "model")
    sweep = tmp_path / "model" / "sweep.csv"
    sweep.write_text(sweep.read_text().replace("3.6,200,1.200,42.0,48.0", "3.6,200,1.200,42.0"))
    with pytest.raises(DatasheetError, match="line 7: 4 fields"):
        datasheet.read_model(tmp_path / "model")


def test_summary_without_corner(tmp_path):
    shutil.copytree(CASES / "model", tmp_path / "model")
    summary = tmp_path / "model" / "summary.json"
    data = json.loads(summary.read_text())
    del data["corner"]
    summary.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="has no corner"):
        datasheet.read_model(tmp_path / "model")


# Run record

def write_record(root, report_text, **fields):
    (root / "demo").mkdir(exist_ok=True)
    (root / "demo" / "report.json").write_text(report_text)
    record = {"commit": "0123456789abcdef", "changed": [], "finished": "2026-01-02T03:04:05Z",
              "report_sha256": hashlib.sha256(report_text.encode()).hexdigest(), **fields}
    (root / "demo.run.json").write_text(json.dumps(record))


def test_run_record(tmp_path):
    write_record(tmp_path, '{"verdict": "PASS"}')
    record = datasheet.read_run_record(tmp_path, "demo")
    line = datasheet.run_line("demo", record, {"verdict": "PASS"})
    assert "commit 0123456 in a clean tree" in line
    assert "2026-01-02 03:04 UTC" in line


def test_run_record_dirty(tmp_path):
    write_record(tmp_path, '{"verdict": "OPEN"}', changed=["bench/wake.sp"])
    record = datasheet.read_run_record(tmp_path, "demo")
    assert "uncommitted changes (bench/wake.sp)" in datasheet.run_line("demo", record, {"verdict": "OPEN"})


def test_run_record_of_another_run(tmp_path):
    write_record(tmp_path, '{"verdict": "PASS"}')
    (tmp_path / "demo" / "report.json").write_text('{"verdict": "FAIL"}')
    with pytest.raises(DatasheetError, match="another run"):
        datasheet.read_run_record(tmp_path, "demo")


def test_partial_run(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "PARTIAL"}')
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.read_report(tmp_path)


def test_report_without_verdict(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {}}')
    with pytest.raises(DatasheetError, match="no verdict"):
        datasheet.read_report(tmp_path)


def test_run_record_missing(tmp_path):
    (tmp_path / "demo").mkdir()
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.read_run_record(tmp_path, "demo")


def test_run_record_unfinished(tmp_path):
    write_record(tmp_path, '{"verdict": "PASS"}', finished=None)
    with pytest.raises(DatasheetError, match="did not end"):
        datasheet.read_run_record(tmp_path, "demo")
