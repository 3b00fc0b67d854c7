# ==============================================================================
# test_datasheet.py    Known answers and failures of the datasheet generator
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet


@pytest.fixture
def config():
    return datasheet.load_config(CASES / "datasheet.toml", CASES)


def run_folder(tmp_path, config, values="datasheet_values.csv"):
    """A run folder holding the case's values.csv and table.md."""
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", tmp_path / "spec" / "table.md")
    return datasheet.Run(tmp_path, config)


def by_name(run):
    return {result.row.name: result for result in run.results}


# ------------------------------------------------------------------------------
# Configuration and sources
# ------------------------------------------------------------------------------

def test_config_puts_included_rows_first(config):
    assert [row.name for row in config.rows] == ["gain_i", "gain_q", "s11", "noise_figure", "image_rejection",
                                                 "sequencer_bench", "powerdown_current", "common_mode_i"]
    assert config.corners == ["typical", "slow_hot"]
    assert config.typical == "typical"
    assert config.drawn == {"budiq_qgen"}


def test_sources_follow_the_configuration(config, tmp_path):
    found = by_name(run_folder(tmp_path, config))
    assert found["gain_i"].source == "extracted budiq_qgen"
    assert found["powerdown_current"].source == "extracted budiq_qgen"
    assert found["sequencer_bench"].source == "RTL and gate netlist"
    assert datasheet.described(config, "ac") == "extracted budiq_qgen with budiq_lna and budiq_bias as schematics"


def test_a_bench_missing_from_the_configuration_fails(config):
    row = datasheet.Row("gain", "nowhere.gain_db", "", "dB", 6, None, False, None)
    with pytest.raises(datasheet.NotMade, match="no bench nowhere"):
        datasheet.source(config, row)


# ------------------------------------------------------------------------------
# Worst and typical values
# ------------------------------------------------------------------------------

def test_worst_of_a_lower_limit_in_both_orders():
    row = datasheet.Row("gain", "ac.gain", "", "dB", 6, None, False, None)
    values = [datasheet.Value(10.4, "typical"), datasheet.Value(7.1, "slow_hot"), datasheet.Value(9.0, "fast_cold")]
    assert datasheet.worst(row, values) == datasheet.Value(7.1, "slow_hot")
    assert datasheet.worst(row, values[::-1]) == datasheet.Value(7.1, "slow_hot")


def test_worst_of_an_upper_limit_in_both_orders():
    row = datasheet.Row("nf", "noise.nf", "", "dB", None, 6.5, False, None)
    values = [datasheet.Value(3.8, "typical"), datasheet.Value(4.6, "slow_hot"), datasheet.Value(-5.0, "fast_cold")]
    assert datasheet.worst(row, values) == datasheet.Value(4.6, "slow_hot")
    assert datasheet.worst(row, values[::-1]) == datasheet.Value(4.6, "slow_hot")


def test_rows_of_the_case_run(config, tmp_path):
    found = by_name(run_folder(tmp_path, config))
    assert found["gain_i"].worst == datasheet.Value(9.2301, "slow_hot")
    assert found["gain_i"].typical == (10.4236, 1)
    assert found["s11"].worst == datasheet.Value(-17.4652, "typical")
    assert found["image_rejection"].worst == datasheet.Value(28.51, "slow_hot sample 2")
    assert found["image_rejection"].typical == (43.43, 3)
    assert found["image_rejection"].status == "missed"
    assert found["powerdown_current"].typical is None
    assert found["sequencer_bench"].status == "not measured" and found["sequencer_bench"].worst is None


# ------------------------------------------------------------------------------
# Sign-off tables that are missing or garbled
# ------------------------------------------------------------------------------

def test_missing_values_fail(config, tmp_path):
    run = datasheet.Run(tmp_path, config)
    with pytest.raises(datasheet.NotMade, match="values.csv is missing"):
        run.results


def test_garbled_values_fail(config, tmp_path):
    run = run_folder(tmp_path, config, "datasheet_values_garbled.csv")
    with pytest.raises(datasheet.NotMade, match="'ten' is not a number"):
        run.results


def test_a_row_unknown_to_the_configuration_fails(config, tmp_path):
    run = run_folder(tmp_path, config)
    with open(run.spec / "values.csv", "a") as stream:
        stream.write("gain_x,typical,1.0,dB,schematic\n")
    with pytest.raises(datasheet.NotMade, match="row gain_x is not in"):
        run.results


def test_a_summary_of_another_configuration_fails(config, tmp_path):
    run = run_folder(tmp_path, config)
    text = (run.spec / "table.md").read_text().replace("RF pins to Q", "RF pins to X")
    (run.spec / "table.md").write_text(text)
    with pytest.raises(datasheet.NotMade, match="RF pins to X"):
        run.results


def test_a_worst_that_table_md_does_not_hold_fails(config, tmp_path):
    run = run_folder(tmp_path, config)
    text = (run.spec / "values.csv").read_text().replace("gain_i,slow_hot,9.2301", "gain_i,slow_hot,18.4602")
    (run.spec / "values.csv").write_text(text)
    with pytest.raises(datasheet.NotMade, match="the worst of values.csv"):
        run.results


# ------------------------------------------------------------------------------
# Bench tables
# ------------------------------------------------------------------------------

def test_step_table_known_image_rejection():
    frequency, irr = datasheet.step_irr(CASES / "datasheet_step.txt", (5.15e9, 5.20e9))
    assert list(frequency) == [5.15e9, 5.1625e9, 5.175e9, 5.1875e9, 5.2e9]
    assert irr == pytest.approx([37.590, 30.460, 43.586, 34.092, 37.590], abs=0.001)


def test_worst_by_frequency_in_both_orders():
    one = (np.array([5.15e9, 5.20e9]), np.array([40.0, 33.0]))
    other = (np.array([5.20e9, 5.25e9]), np.array([36.0, 31.0]))
    for curves in ([one, other], [other, one]):
        frequency, least = datasheet.worst_by_frequency(curves)
        assert list(frequency) == [5.15e9, 5.20e9, 5.25e9]
        assert list(least) == [40.0, 33.0, 31.0]


def test_tone_level_known_answer():
    assert datasheet.emf_dbm("4.472m") == pytest.approx(-40.0, abs=0.01)
    assert datasheet.emf_dbm("14.1m") == pytest.approx(-30.0, abs=0.05)
    with pytest.raises(datasheet.NotMade):
        datasheet.emf_dbm("loud")


def test_garbled_step_table_fails():
    with pytest.raises(datasheet.measure.BadInput):
        datasheet.step_irr(CASES / "wrdata_short_row.txt", (5.15e9, 5.20e9))


def ac_run(tmp_path, config, text):
    run = run_folder(tmp_path, config)
    (run.spec / "ac" / "typical").mkdir(parents=True)
    (run.spec / "ac" / "typical" / datasheet.AC_TABLE).write_text(text)
    return run


def test_ac_table_agrees_with_the_rows(config, tmp_path):
    run = ac_run(tmp_path, config, (CASES / "datasheet_ac_gain.txt").read_text())
    found = datasheet.ac_curves(run, "typical")
    assert found["gi"][2] == pytest.approx(10.4236)
    assert found["s11"].max() == pytest.approx(-16.0)


def test_ac_table_with_twice_the_gain_fails(config, tmp_path):
    text = (CASES / "datasheet_ac_gain.txt").read_text().replace("1.0423600000e+01", "2.0847200000e+01")
    run = ac_run(tmp_path, config, text)
    with pytest.raises(datasheet.NotMade, match="gain_i 20.8472"):
        datasheet.ac_curves(run, "typical")


@pytest.mark.parametrize("table_value, agrees", [("1.0423650999e+01", True), ("1.0423549001e+01", True),
                                                 ("1.0423660000e+01", False), ("1.0423530000e+01", False)])
def test_ac_table_against_a_figure_rounded_twice(config, tmp_path, table_value, agrees):
    # meas prints 7 digits and the bench then 6, so 10.4236 in values.csv may
    # stand for a table value that meas printed as 10.42365 or 10.42355, and
    # for nothing 1e-5 dB beyond.
    run = ac_run(tmp_path, config, (CASES / "datasheet_ac_gain.txt").read_text().replace("1.0423600000e+01", table_value))
    if agrees:
        datasheet.ac_curves(run, "typical")
    else:
        with pytest.raises(datasheet.NotMade, match="gain_i"):
            datasheet.ac_curves(run, "typical")


def test_missing_ac_table_fails(config, tmp_path):
    with pytest.raises(datasheet.NotMade, match="ac/typical/ac_gain.txt is missing"):
        datasheet.ac_curves(run_folder(tmp_path, config), "typical")


def test_missing_model_table_fails(config, tmp_path):
    with pytest.raises(datasheet.NotMade, match="model/typical/model_irr_vc.txt is missing"):
        datasheet.plot_model(run_folder(tmp_path, config), tmp_path / "out" / "irr_vc_model.png")
    assert not (tmp_path / "out" / "irr_vc_model.png").exists()


# ------------------------------------------------------------------------------
# Rows not met
# ------------------------------------------------------------------------------

def test_unmet_row_without_a_reason_fails(config, tmp_path):
    run = run_folder(tmp_path, config)
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    with pytest.raises(datasheet.NotMade, match="datasheet:spec:sequencer_bench"):
        datasheet.unmet_part([run], pending)


def test_unmet_rows_carry_their_reasons(config, tmp_path):
    run = run_folder(tmp_path, config)
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    pending.append(("datasheet:spec:sequencer_bench", "not built yet"))
    text = "\n".join(datasheet.unmet_part([run], pending))
    assert "28.51 dB at slow_hot sample 2" in text
    assert "the 5.30 GHz subband trims on a rail" in text
    assert "8.324 uA at slow_hot temp=85" in text
    assert "the real-number model is not built yet" in text
    assert "Voltage gain" not in text


# ------------------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------------------

def test_command_names_every_item_it_cannot_make(tmp_path):
    (tmp_path / "doc" / "datasheet").mkdir(parents=True)
    (tmp_path / "doc" / "datasheet" / "wake.png").write_bytes(b"earlier run")
    run = tmp_path / "budiq"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", run / "spec" / "table.md")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--run", str(run),
                           "--config", str(CASES / "datasheet.toml"), "--drawn", str(tmp_path / "none"),
                           "--drawn-config", str(CASES / "datasheet.toml"), "--pending",
                           str(CASES / "datasheet_pending"), "--doc", str(tmp_path / "doc")],
                          cwd=CASES, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    for item in ("gain and S11 plot", "image rejection plot", "model plot", "wake-up plot", "layout picture",
                 "tables"):
        assert f"not made, {item}:" in done.stderr
    assert not (tmp_path / "doc" / "datasheet_tables.rst").exists()
    assert not (tmp_path / "doc" / "datasheet" / "wake.png").exists()


# ------------------------------------------------------------------------------
# Runs named by command and commit
# ------------------------------------------------------------------------------

GIT = {"GIT_AUTHOR_NAME": "datasheet test", "GIT_AUTHOR_EMAIL": "datasheet@test.invalid",
       "GIT_AUTHOR_DATE": "2026-01-01T00:00:00Z", "GIT_COMMITTER_NAME": "datasheet test",
       "GIT_COMMITTER_EMAIL": "datasheet@test.invalid", "GIT_COMMITTER_DATE": "2026-01-01T00:00:00Z",
       "GIT_CONFIG_GLOBAL": "/dev/null", "GIT_CONFIG_NOSYSTEM": "1"}
DECK = "* ac bench of the datasheet's test tree\n.end\n"
ABSOLUTE_PATHS = ("/work", "/tmp", "/root", "/home", "/opt")


def git(folder, *words):
    subprocess.run(["git", "-C", str(folder), *words], check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path, monkeypatch, config):
    """A committed project tree that holds a release run of the case configuration."""
    for name, value in GIT.items():
        monkeypatch.setenv(name, value)
    project = tmp_path / "project"
    (project / "benches").mkdir(parents=True)
    (project / "benches" / "ac.sp").write_text(DECK)
    (project / ".gitignore").write_text("build/\n")
    git(project, "init", "-q")
    git(project, "add", ".")
    git(project, "commit", "-q", "-m", "Test tree")
    folder = project / "build" / "signoff" / "datasheet"
    folder.mkdir(parents=True)
    run = run_folder(folder, config)
    report = {"name": "datasheet", "verdict": "PASS", "release": True,
              "inputs": {"benches/ac.sp": datasheet.digest(project / "benches" / "ac.sp"),
                         "build/layout/budiq_qgen.gds": "0" * 64}}
    (folder / "report.json").write_text(datasheet.json.dumps(report))
    return run


def generated(run):
    return "\n".join([*datasheet.heading([run]), *datasheet.runs_part([run]), *datasheet.electrical(run, "macro's")])


def test_run_known_command_and_commit(tree):
    assert tree.origin() == ("signoff run datasheet.toml --release", "84f8d91")
    assert tree.named() == "``signoff run datasheet.toml --release`` on commit 84f8d91"
    text = generated(tree)
    assert text.startswith(".. Generated by ``make datasheet`` (tools/datasheet.py) from ``signoff run "
                           "datasheet.toml --release`` on commit 84f8d91.")
    assert text.count("on commit 84f8d91") == 3


def test_generated_text_holds_no_absolute_path(tree, tmp_path):
    text = generated(tree)
    assert str(tmp_path) not in text and "build/signoff" not in text
    for start in ABSOLUTE_PATHS:
        assert start not in text
    assert datasheet.relative_only(text) == text
    assert not datasheet.ABSOLUTE.search(text)


def test_absolute_paths_are_refused():
    for text in ("from /work/rel_final/build/signoff/budiq", "(/tmp/run)", "``/opt/pdk``", "in ~/runs"):
        with pytest.raises(datasheet.NotMade, match="absolute path"):
            datasheet.relative_only(text)
    for text in ("4.7 nV/sqrt(Hz)", "+/-5 mV", "signoff/pending", "../spice/budiq.spice", "0.7 mV/K"):
        assert datasheet.relative_only(text) == text


def test_changes_in_the_tree_are_noted(tree):
    (tree.folder.parents[2] / "notes.txt").write_text("not committed\n")
    assert tree.origin()[1] == "84f8d91 with uncommitted changes"


def test_an_input_changed_since_the_run_fails(tree):
    (tree.folder.parents[2] / "benches" / "ac.sp").write_text(DECK + "* changed\n")
    with pytest.raises(datasheet.NotMade, match="benches/ac.sp is not the file that the run read"):
        tree.origin()


def test_inputs_named_through_other_folders(tree):
    path = tree.folder / "report.json"
    report = datasheet.json.loads(path.read_text())
    report["inputs"] = {"spice/../benches/ac.sp": report["inputs"]["benches/ac.sp"]}
    path.write_text(datasheet.json.dumps(report))
    assert datasheet.Run(tree.folder, tree.config).origin() == ("signoff run datasheet.toml --release", "84f8d91")
    report["inputs"] = {"spice/../benches/ac.sp": "0" * 64}
    path.write_text(datasheet.json.dumps(report))
    with pytest.raises(datasheet.NotMade, match="benches/ac.sp is not the file that the run read"):
        datasheet.Run(tree.folder, tree.config).origin()
    for outside in ("benches/../../ac.sp", "/opt/ac.sp"):
        report["inputs"] = {outside: "0" * 64}
        path.write_text(datasheet.json.dumps(report))
        with pytest.raises(datasheet.NotMade, match="input outside the project"):
            datasheet.Run(tree.folder, tree.config).origin()


def test_a_run_outside_a_work_tree_fails(config, tmp_path):
    run = run_folder(tmp_path, config)
    (tmp_path / "report.json").write_text('{"name": "datasheet", "release": false, "inputs": {"a": "0"}}')
    with pytest.raises(datasheet.NotMade, match="commit of .* is unknown"):
        run.named()


def test_missing_or_garbled_report_fails(tree):
    path = tree.folder / "report.json"
    for text, reason in (("{ release", "is not JSON"), ('{"name": "datasheet", "inputs": {"a": "0"}}',
                                                         "no release flag"),
                         ('{"name": "other", "release": true, "inputs": {"a": "0"}}', "is of 'other'")):
        path.write_text(text)
        tree._origin = None
        with pytest.raises(datasheet.NotMade, match=reason):
            tree.origin()
    path.unlink()
    tree._origin = None
    with pytest.raises(datasheet.NotMade, match="report.json is missing"):
        tree.describe()


# ------------------------------------------------------------------------------
# Integration part
# ------------------------------------------------------------------------------

def integration_run(tmp_path, config, held_corners=("slow_hot",)):
    """A run with the grid bench at both corners and the temperature bench at held_corners."""
    row = datasheet.Row("temperature_hold", "temp.irr_temp_db", "", "dB", 30, None, False, None, list(held_corners))
    run = run_folder(tmp_path, config._replace(rows=[*config.rows, row]))
    for number, corner in enumerate(config.corners):
        grid = tmp_path / "spec" / "grid" / corner
        grid.mkdir(parents=True)
        (grid / "command.log").write_text("".join(
            f"irr_{name}_db = {40 + number + k / 10:g}\nvc_{name}_5150 = 0.4\n"
            for k, (name, _, _) in enumerate(datasheet.grid_bench.FEEDS)))
    for corner in held_corners:
        folder = tmp_path / "spec" / "temp" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("vc_5150 = 0.53\nvc_5200 = 0.55\nvc_5250 = 0.51\nvc_5300 = 0.56\n"
                                            "irr_m40_db = 37.12\nirr_85_db = 36.88\nirr_temp_db = 36.88\n")
    return run


def test_integration_part_known_figures(config, tmp_path, monkeypatch):
    run = integration_run(tmp_path, config)
    monkeypatch.setattr(datasheet.Run, "describe", lambda self: "sign-off run of the case")
    text = "\n".join(datasheet.integration_part(run))
    assert "     - 1 ohm, 0.5 nH\n     - 0.2 ohm, 0.02 nH" in text
    assert "   * - slow_hot\n     - 41\n     - 41.1\n     - 41.2\n     - 41.3" in text
    assert "   * - slow_hot\n     - 0.51 to 0.56\n     - 37.12\n     - 36.88" in text
    assert "-40 C" in text and "85 C" in text
    assert "   * - typical\n     - 0." not in text


def test_integration_part_without_a_bench_run_fails(config, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.Run, "describe", lambda self: "sign-off run of the case")
    run = integration_run(tmp_path, config, held_corners=())
    run.config = run.config._replace(rows=[*run.config.rows[:-1], run.config.rows[-1]._replace(corners=["typical"])])
    with pytest.raises(datasheet.NotMade):
        datasheet.integration_part(run)
    (tmp_path / "spec" / "temp" / "typical").mkdir(parents=True)
    (tmp_path / "spec" / "temp" / "typical" / "command.log").write_text("vc_5150 = 0.5\nirr_m40_db = 37\n")
    with pytest.raises(datasheet.NotMade):
        datasheet.integration_part(run)
    run.config = run.config._replace(rows=run.config.rows[:-1])
    with pytest.raises(datasheet.NotMade, match="rows on temp.irr_temp_db"):
        datasheet.integration_part(run)
