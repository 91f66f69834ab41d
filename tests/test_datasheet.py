import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


# MODEL PARAMETERS

def test_model_files_are_read_at_every_corner():
    models = datasheet.read_model_files(CORNERS, CASES / "model")
    assert [model.corner for model in models] == CORNERS
    tt = models[0]
    assert tt.comments[0] == "commit 06fae37, python3 -m portage_hold.model --corner tt"
    assert tt.parameters["gbw_mhz"] == ("61.2", "model parameter, from loop_dm")
    assert tt.parameters["r_on_ohm"] == ("112", "")
    assert models[1].parameters["r_on_ohm"][0] == "118"


def test_missing_model_file_fails(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        (tmp_path / f"{corner}.txt").write_text((CASES / "model" / f"{corner}.txt").read_text())
    with pytest.raises(datasheet.DatasheetError, match=r"ss_hot.txt is missing; run `make model`"):
        datasheet.read_model_files(CORNERS, tmp_path)


def test_unparsed_model_line_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"tt.txt:3: 'gbw_mhz 61.2' is no 'name = value' line"):
        datasheet.read_model_file(CASES / "bad_model" / "tt.txt", "tt")


# RECORDS

def test_missing_record_fails(tmp_path):
    sources = [datasheet.read_source(ROOT / "signoff" / "th_out_stage.toml")]
    with pytest.raises(datasheet.DatasheetError, match="th_out_stage/record.toml is missing"):
        datasheet.load_records(sources, tmp_path)


def test_datasheet_needs_a_record_of_every_configuration(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"record.toml is missing; run `signoff run`"):
        datasheet.prepare(records_folder=tmp_path, models_folder=CASES / "model")


def test_recorded_rows_carry_limit_worst_corner_and_run():
    source = datasheet.read_source(ROOT / "signoff" / "th_out_stage.toml")
    records = datasheet.load_records([source], CASES / "records")
    (row,) = datasheet.spec_rows(source, records["th_out_stage"], CORNERS)
    assert (row.name, row.limit, row.unit) == ("miller_cap", "2.5 to 3.7", "pF")
    assert row.cells == {"tt": "3.17", "ss_cold": "3.546", "ff_hot": "2.81"}
    assert row.worst == "ss_cold: 3.546"
    assert row.netlist == "extracted th_out_stage"
    assert row.run == "06fae37"


def test_rows_at_corners_of_their_own_get_a_table_of_their_own():
    source = datasheet.read_source(CASES / "ends.toml")
    assert [corner.name for corner in source.corners] == ["ff_cold_1v62", "tt_hot_1v98"]
    records = datasheet.load_records([source], CASES / "records")
    rows = datasheet.spec_rows(source, records["ends"], [corner.name for corner in source.corners])
    lines = "\n".join(datasheet.corner_group_lines(datasheet.CornerGroup(source, rows)))
    assert "| ff_cold_1v62 | ff | 1.62 | -40 | low | 23.99, 43.96 |" in lines
    assert "| tt_hot_1v98 | tt | 1.98 | 85 | typical | 84.35, 105.4 |" in lines
    assert "| pm_ends | at least 60 | ff_cold_1v62: 23.99 | extracted th_fc_stage | loop_cm | 0a1b2c3 |" in lines
    with pytest.raises(datasheet.DatasheetError, match="which is no corner of the table"):
        datasheet.spec_rows(source, records["ends"], CORNERS)


def test_area_missing_from_a_record_fails():
    source = datasheet.read_source(ROOT / "signoff" / "th_out_stage.toml")
    records = datasheet.load_records([source], CASES / "records")
    with pytest.raises(datasheet.DatasheetError, match="th_fc_stage.area_um2"):
        datasheet.area_figures(records)


# NETLISTS

def test_netlist_follows_the_layout_keys_and_the_bench():
    main = datasheet.read_source(ROOT / "signoff" / "portage_hold.toml")
    assert datasheet.netlist_of(main, "step.ts_ns") == "extracted th_fc_stage, th_out_stage"
    assert datasheet.netlist_of(main, "switch.boot_vmax_v") == "schematic"
    assert datasheet.netlist_of(main, "model.sfdr_db") == "model"
    devices = datasheet.read_source(ROOT / "signoff" / "portage_hold_devices.toml")
    assert datasheet.netlist_of(devices, "margins.tail_margin_mv") == "schematic"


# PLOTS

def test_model_plots_from_made_up_files(tmp_path):
    step = datasheet.plot_model_step(CASES / "model_step.csv", tmp_path / "model_step.png")
    spectrum = datasheet.plot_model_spectrum(CASES / "model_spectrum.csv", tmp_path / "model_spectrum.png")
    for path in (step, spectrum):
        assert path.stat().st_size > 5000


@pytest.mark.parametrize("name, columns, message", [
    ("step_no_transistor.csv", datasheet.MODEL_STEP_COLUMNS, "t_ns,model_v,transistor_v is needed"),
    ("spectrum_text.csv", datasheet.MODEL_SPECTRUM_COLUMNS, "is not a row of numbers"),
    ("none.csv", datasheet.MODEL_SPECTRUM_COLUMNS, "none.csv is missing"),
])
def test_bad_model_files_fail(name, columns, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_columns(CASES / name, columns)


def test_missing_model_bench_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "step"\ndeck = "benches/step.spice"\n')
    with pytest.raises(datasheet.DatasheetError, match="has no model bench yet"):
        datasheet.check_model_bench(config)


def test_wrdata_columns_are_read_by_name():
    data = datasheet.read_wrdata(CASES / "loop_dm.txt", ["tdb", "tph"])
    assert list(data) == ["frequency", "tdb", "tph"]
    assert data["frequency"][0] == pytest.approx(1e3)
    assert data["tdb"][0] == pytest.approx(92.404, abs=1e-3)


def test_wrdata_with_a_short_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="do not all have the 3 columns"):
        datasheet.read_wrdata(CASES / "loop_dm_ragged.txt", ["tdb", "tph"])


def test_wrdata_without_the_vector_fails():
    with pytest.raises(datasheet.DatasheetError, match="has no onoise_spectrum"):
        datasheet.read_wrdata(CASES / "loop_dm.txt", ["onoise_spectrum"])


# SIGNOFF SIM SUMMARIES

def test_missed_rows_are_no_failed_runs():
    assert datasheet.run_faults((CASES / "sim" / "tt.log").read_text(), ["loop_dm", "noise"]) == []
    assert datasheet.run_faults((CASES / "sim" / "offset.log").read_text(), ["offset"]) == []


def test_failed_or_missing_runs_are_reported():
    faults = datasheet.run_faults((CASES / "sim" / "tt_failed.log").read_text(), ["loop_dm", "noise", "model"])
    assert faults[0].startswith("noise tt: ngspice: Error")
    assert faults[1] == "no run of model was reported"


def test_missing_step_raw_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="step.raw is missing"):
        datasheet.plot_step({"tt": tmp_path / "step.raw"}, tmp_path / "step.png", "schematic")


# NUMBERS

def test_numbers_keep_four_digits_and_no_negative_zero():
    assert datasheet.number(-0.0) == "0"
    assert datasheet.number(-1e-9) == "-1e-09"
    assert datasheet.number(37.4512) == "37.45"
    assert datasheet.number(-2.5) == "-2.5"
