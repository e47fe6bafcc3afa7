import hashlib
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

SFDR = {"name": "sfdr", "figure": "sfdr.sfdr_dbc", "min": 60, "unit": "dBc", "about": "SFDR"}
RON = {"name": "plate_ron", "figure": "switch.plate_ron_ns", "max": 0.1, "unit": "ns", "about": "Ron C"}
AGREEMENT = {"name": "model_agreement", "figure": "model.sfdr_error_db", "max": 3, "unit": "dB", "about": "Model"}
CONFIG = {"spec": [SFDR, RON, AGREEMENT], "bench": [], "corner": []}


def entry(value, where="tt"):
    return {"row": "x", "where": where, "value": value, "unit": ""}


def report():
    return json.loads((CASES / "sheet_run" / "report.json").read_text())


# margins and the worst figure

def test_margin_of_min_and_max_rows():
    assert datasheet.margin(63.2, low=60) == pytest.approx(3.2)
    assert datasheet.margin(56.8, low=60) == pytest.approx(-3.2)
    assert datasheet.margin(38.1, high=45) == pytest.approx(6.9)
    assert datasheet.margin(48.4, high=45) == pytest.approx(-3.4)
    assert datasheet.margin(55.7, low=-18, high=18) == pytest.approx(-37.7)
    assert datasheet.margin(-41.0, low=-18, high=18) == pytest.approx(-23.0)


def test_row_without_limit_fails():
    with pytest.raises(datasheet.Failure):
        datasheet.margin(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_min_row_in_both_orders(order):
    values = [entry(63.2), entry(56.8, "ss_cold"), entry(61.9, "ss_hot")][::order]
    assert datasheet.worst(values, low=60)["value"] == 56.8


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_max_row_in_both_orders(order):
    values = [entry(38.1), entry(48.4, "ss_hot"), entry(30.2, "ff_cold")][::order]
    assert datasheet.worst(values, high=45)["value"] == 48.4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_sided_row_in_both_orders(order):
    values = [entry(-41.0), entry(55.7)][::order]
    assert datasheet.worst(values, low=-18, high=18)["value"] == 55.7


# the row table of a small run

def test_row_results_of_a_small_run():
    run = CASES / "sheet_run"
    values = datasheet.read_values(run / "spec" / "values.csv")
    results = {result["row"]["name"]: result for result in datasheet.row_results(run, CONFIG, values, report())}

    sfdr = results["sfdr"]
    assert sfdr["worst"]["where"] == "ss_cold"
    assert sfdr["margin"] == pytest.approx(-3.2)
    assert datasheet.status(sfdr) == "missed"
    assert [line["source"] for line in sfdr["lines"]] == ["extracted righolt_stage1"] * 2

    ron = results["plate_ron"]
    assert ron["margin"] == pytest.approx(0.011)
    assert datasheet.status(ron) == "met"
    assert ron["lines"][0]["source"] == "schematic"

    agreement = results["model_agreement"]
    assert datasheet.status(agreement) == "not measured"
    assert "no [[bench]] named model" in agreement["reason"]


def test_worst_that_disagrees_with_the_report_fails():
    run = CASES / "sheet_run"
    values = datasheet.read_values(run / "spec" / "values.csv")
    changed = report()
    changed["figures"]["spec.sfdr"] = 63.2
    with pytest.raises(datasheet.Failure, match="report gives"):
        datasheet.row_results(run, CONFIG, values, changed)


def test_status_that_disagrees_with_the_report_fails():
    run = CASES / "sheet_run"
    values = datasheet.read_values(run / "spec" / "values.csv")
    changed = report()
    changed["checks"]["spec"]["items"][1]["status"] = "fail"
    with pytest.raises(datasheet.Failure, match="report says"):
        datasheet.row_results(run, CONFIG, values, changed)


def test_where_names_corner_range_and_sample():
    assert datasheet.where_text("tt fast=1") == "tt, fast"
    assert datasheet.where_text("ff_hot fast=0") == "ff_hot, slow"
    assert datasheet.where_text("tt sample 3") == "tt, sample 3"
    assert datasheet.where_text("tt fast=1, 3sigma of 30 samples") == "tt, fast, 3 sigma of 30 samples"


def test_summary_gives_the_band_of_the_wake_and_settling_rows():
    wake = {"name": "wake", "about": "Wake within 0.1%"}
    settling = {"name": "settling", "about": "Step within 0.1%"}
    assert datasheet.about_text(wake).startswith("Wake within 0.1% (1 mV, ")
    assert "+0.5 V differential at the input" in datasheet.about_text(wake)
    assert "rising step from -0.5 V to +0.5 V" in datasheet.about_text(settling)
    assert datasheet.about_text(SFDR) == "SFDR"


def test_run_folder_that_is_missing_fails():
    with pytest.raises(datasheet.Failure, match="no run folder"):
        datasheet.run_folders(CASES / "sheet_run", "sfdr", "ff_hot")


# missing and garbled inputs

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.Failure, match="no sign-off run"):
        datasheet.read_report(tmp_path / "nothing")


def test_missing_run_folder_fails_the_command(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "nothing"), "--out", str(tmp_path / "sheet.md")]) == 1
    assert "no sign-off run" in capsys.readouterr().err
    assert not (tmp_path / "sheet.md").exists()


@pytest.mark.parametrize("name", ["sheet_values_garbled.csv", "sheet_values_text.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(datasheet.Failure):
        datasheet.read_values(CASES / name)


def test_values_with_a_wrong_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nsfdr,63.2\n")
    with pytest.raises(datasheet.Failure, match="header"):
        datasheet.read_values(path)


def test_empty_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.Failure, match="no figures"):
        datasheet.read_values(path)


# the model's command line

FAKE = f"{sys.executable} {CASES / 'fake_model.py'}"


def test_model_figures_from_a_fake_model():
    slow = datasheet.model_figures(FAKE, "slow", "tt", datasheet.fin_of("slow"))
    fast = datasheet.model_figures(FAKE, "fast", "tt", datasheet.fin_of("fast"))
    assert slow == {"sfdr_db": 70.0, "noise_uv": 90.0}
    assert fast == {"sfdr_db": 61.0, "noise_uv": 120.0}


def test_slow_and_fast_tones_are_bin_7_of_64():
    assert datasheet.fin_of("fast") == pytest.approx(1.09375e6)
    assert datasheet.fin_of("slow") == pytest.approx(218750)


@pytest.mark.parametrize("corner", ["garbled", "silent", "chatty"])
def test_model_without_a_number_fails(corner):
    with pytest.raises(datasheet.Failure):
        datasheet.model_figures(FAKE, "fast", corner, datasheet.fin_of("fast"))


def test_missing_model_fails():
    with pytest.raises(datasheet.Failure):
        datasheet.model_figures(f"{sys.executable} -m righolt.nomodel", "fast", "tt", datasheet.fin_of("fast"))


# the run's checkout

def git(folder, *args):
    subprocess.run(["git", "-C", str(folder), *args], check=True, capture_output=True)


def test_identify_finds_the_commit_and_a_modified_file(tmp_path):
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "test@example.com")
    git(tmp_path, "config", "user.name", "test")
    deck = tmp_path / "benches" / "a.sp"
    deck.parent.mkdir()
    deck.write_text("first\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-qm", "first")
    first = hashlib.sha256(b"first\n").hexdigest()
    deck.write_text("second\n")
    git(tmp_path, "commit", "-qam", "second")

    # a run of the first commit, made before the checkout moved on
    found = datasheet.identify(tmp_path, {"benches/../benches/a.sp": first, "build/x.gds": "0"})
    assert found["clean"] and found["commit"] != found["head"]
    assert found["generated"] == ["build/x.gds"]

    edited = datasheet.identify(tmp_path, {"benches/a.sp": hashlib.sha256(b"edited\n").hexdigest()})
    assert not edited["clean"]
    assert edited["different"] == ["benches/a.sp"]


# the droop runs

def droop_run(name, droop_s, cm_drift_mv):
    figures = {"droop_s": [droop_s], "held_v": [0.8], "held_cm_v": [0.9], "cm_drift_mv_1000s": [cm_drift_mv]}
    return {"name": name, "folder": Path(name), "figures": figures}


@pytest.mark.parametrize("order", [1, -1])
def test_droop_summary_names_the_shortest_run_in_both_orders(order):
    runs = [droop_run("tt_fast_1.0", 6.2, -85.0), droop_run("ff_hot_fast_1.0", 0.03, -178.6)][::order]
    text = datasheet.droop_summary(runs)
    assert "30 ms at ff_hot, fast range" in text
    assert "at ff_hot fast the output common mode" in text or "at ff_hot fast and" in text
    assert "tt fast" not in text


def test_droop_figure_printed_twice_with_two_values_fails():
    run = droop_run("tt_fast_1.0", 6.2, -85.0)
    run["figures"]["droop_s"].append(7.0)
    with pytest.raises(datasheet.Failure, match="different values"):
        datasheet.single(run, "droop_s")


def test_droop_run_without_its_figure_fails():
    run = droop_run("tt_fast_1.0", 6.2, -85.0)
    del run["figures"]["held_cm_v"]
    with pytest.raises(datasheet.Failure, match="no held_cm_v"):
        datasheet.final_cm(run)


def test_printed_figures_read_meas_and_echo_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("droop_s             =  6.187100e+00\nheld_v = 0.79747\nDoing analysis at TEMP = 27\n")
    assert datasheet.printed_figures(log) == {"droop_s": [6.1871], "held_v": [0.79747]}


def test_corners_without_a_droop_run_are_named():
    runs = [droop_run("tt_fast_1.0", 6.2, -85.0), droop_run("tt_fast_0.0", 6.0, -80.0)]
    assert datasheet.missing_corners(runs, ["tt", "ff_cold"]) == " No droop run was made at ff_cold."
    assert datasheet.missing_corners(runs, ["tt"]) == ""
