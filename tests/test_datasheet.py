# =============================================================================
# test_datasheet.py        Datasheet generator on a typed sign-off run
# =============================================================================

import os
import shutil
import subprocess
import time

import pytest

from alrix import datasheet
from alrix.datasheet import DatasheetError, Figure, Row
from alrix.spice import ROOT

CASE = ROOT / "tests" / "cases" / "datasheet"
IDENTITY = ["-c", "user.name=alrix", "-c", "user.email=alrix@localhost"]

README = f"""# Alrix

Hand-written opening.

{datasheet.README_BEGIN}
old table
{datasheet.README_END}

## 2. Use

Hand-written tail.
"""


def row(minimum=None, maximum=None, corners=("tt", "ss", "ff"), unit="ps", stretch=False, name="sample"):
    return Row(config="alrix", name=name, bench="pump", minimum=minimum, maximum=maximum, unit=unit, about="",
               corners=list(corners), locked=True, stretch=stretch)


def figures(*pairs, unit="ps"):
    return [Figure(value, where, unit, "schematic") for where, value in pairs]


def git(tree, *arguments):
    subprocess.run(["git", *IDENTITY, "-C", str(tree), *arguments], check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path):
    """A committed project of the typed configurations, with the run copied in after the commit."""
    tree = tmp_path / "project"
    shutil.copytree(CASE / "signoff", tree / "signoff")
    (tree / "doc" / "plots").mkdir(parents=True)
    shutil.copy(ROOT / "doc" / "datasheet.in.rst", tree / "doc")
    for name in ("tuning", "lock", "phase_noise", "layout"):
        (tree / "doc" / "plots" / f"{name}.png").write_bytes(b"")
    (tree / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "alrix_regs.sv", tree / "rtl")
    (tree / "README.md").write_text(README)
    git(tree, "init", "-q")
    git(tree, "add", ".")
    git(tree, "commit", "-q", "-m", "typed project")
    shutil.copytree(CASE / "run", tree / "build" / "signoff", copy_function=shutil.copy)
    return tree


def generate(tree):
    return datasheet.main(["--run", str(tree / "build" / "signoff"), "--datasheet", str(tree / "doc" / "datasheet.rst"),
                           "--readme", str(tree / "README.md")])


# -----------------------------------------------------------------------------
# Worst figure over the corners
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([3.6, 3.2, 3.4], 3.2), ([3.2, 3.6, 3.4], 3.2)])
def test_worst_of_min_row_is_least(values, expected):
    found = datasheet.worst(row(minimum=3.12), figures(*zip(("tt", "ss", "ff"), values)))
    assert found.value == expected
    assert found.where == ("ss" if values[1] == expected else "tt")


@pytest.mark.parametrize("values", [[0.66, 0.80], [0.80, 0.66]])
def test_worst_of_max_row_is_greatest(values):
    assert datasheet.worst(row(maximum=1.5), figures(*zip(("tt", "ss"), values))).value == 0.80


# 47 to 53: 52.4 lies 0.6 inside its limit and 48.1 lies 1.1 inside, so 52.4 is the worse. A figure outside the
# range is the worse by the distance past its limit.
@pytest.mark.parametrize("values, expected", [([48.1, 52.4], 52.4), ([52.4, 48.1], 52.4),
                                              ([47.5, 52.0], 47.5), ([52.0, 47.5], 47.5),
                                              ([46.0, 53.5], 46.0), ([53.5, 46.0], 46.0)])
def test_worst_of_range_row_is_nearest_its_limit(values, expected):
    assert datasheet.worst(row(minimum=47, maximum=53), figures(*zip(("tt", "ss"), values))).value == expected


def test_known_rows_give_known_verdicts():
    jitter = datasheet.judge(row(maximum=1.5, corners=["tt", "ss"]), figures(("tt", 0.674), ("ss", 0.827)), {})
    assert (jitter.worst.value, jitter.worst.where, jitter.status) == (0.827, "ss", datasheet.MET)

    missed = datasheet.judge(row(minimum=3.6, corners=["tt", "ss"], unit="GHz"),
                             figures(("tt", 5.35), ("ss", 3.5), unit="GHz"), {})
    assert (missed.worst.value, missed.status) == (3.5, datasheet.NOT_MET)

    sampled = datasheet.judge(row(minimum=47, maximum=53, corners=["tt"], unit="%"),
                              figures(("tt, 3sigma of 30 samples", 48.1), ("tt, 3sigma of 30 samples", 52.4),
                                      unit="%"), {})
    assert (sampled.worst.value, sampled.worst.corner, sampled.status) == (52.4, "tt", datasheet.MET)

    area = datasheet.judge(row(unit="mm2", corners=["tt"]), figures(("tt", 0.535), unit="mm2"), {})
    assert area.status == datasheet.REPORTED


def test_sampled_row_without_corners_runs_at_the_typical_corner(tmp_path):
    (tmp_path / "alrix.toml").write_text('''
[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss"
process = "ss"

[[spec]]
name    = "spur_mismatch"
figure  = "pump.spur_dbc"
max     = -42
samples = 10

[[spec]]
name    = "spur"
figure  = "pump.spur_dbc"
max     = -42
''')
    config = datasheet.read_config(tmp_path, "alrix.toml")
    assert {row.name: row.corners for row in config.rows} == {"spur_mismatch": ["tt"], "spur": ["tt", "ss"]}


def test_limit_on_the_boundary_is_met():
    assert datasheet.judge(row(maximum=10, corners=["tt"]), figures(("tt", 10.0)), {}).status == datasheet.MET
    assert datasheet.judge(row(maximum=10, corners=["tt"]), figures(("tt", 10.01)), {}).status == datasheet.NOT_MET


# -----------------------------------------------------------------------------
# Rows without a figure
# -----------------------------------------------------------------------------

def test_row_with_no_figure_is_missing_never_met():
    for found in (datasheet.judge(row(maximum=10), [], {}),
                  datasheet.judge(row(maximum=10, corners=["tt", "ss"]), figures(("tt", 1.0)), {}),
                  datasheet.judge(row(maximum=10, corners=["tt"]), figures(("tt", None)), {})):
        assert found.status == datasheet.MISSING


def test_pending_row_is_pending_with_its_reason():
    pending = {"alrix:spec:sample": "not built yet"}
    found = datasheet.judge(row(maximum=10), [], pending)
    assert (found.status, found.reason, found.worst) == (datasheet.PENDING, "not built yet", None)
    assert datasheet.judge(row(maximum=10), [], {"div2:spec:sample": "other"}).status == datasheet.MISSING
    assert datasheet.judge(row(maximum=10), [], {"alrix:spec:sam*": "wild"}).reason == "wild"


def test_own_key_covers_only_a_stretch_row_that_has_no_figure():
    pending = {"stretch_sample": "stretch row sample needs the loop bench"}
    assert datasheet.judge(row(maximum=10, stretch=True), [], pending).status == datasheet.PENDING
    assert datasheet.judge(row(maximum=10), [], pending).status == datasheet.MISSING
    measured = datasheet.judge(row(maximum=10, corners=["tt"], stretch=True), figures(("tt", 11.0)), pending)
    assert measured.status == datasheet.NOT_MET
    assert datasheet.judge(row(maximum=10, name="sample_two", stretch=True), [], pending).status == datasheet.MISSING


def test_wrong_unit_fails():
    with pytest.raises(DatasheetError):
        datasheet.judge(row(maximum=10, corners=["tt"]), figures(("tt", 1.0), unit="ns"), {})


# -----------------------------------------------------------------------------
# Whole run
# -----------------------------------------------------------------------------

def test_typed_run_gives_datasheet_and_readme(tree):
    assert generate(tree) == 0
    readme = (tree / "README.md").read_text()
    assert readme.startswith("# Alrix\n\nHand-written opening.\n")
    assert readme.endswith("## 2. Use\n\nHand-written tail.\n")
    assert "old table" not in readme
    lines = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
             for line in readme.splitlines() if line.startswith("| ")}
    assert lines["jitter"] == ["at most 1.5", "0.827", "ps", "ss", "model", "met"]
    assert lines["tuning_high"] == ["at least 3.28", "3.514", "GHz", "ss", "schematic, extracted div2", "met"]
    assert lines["duty_mismatch"] == ["47 to 53", "52.4", "%", "tt, 3sigma of 30 samples", "extracted div2", "met"]
    assert lines["lock_tt"] == ["at most 10", "missing", "ps", "–", "schematic, extracted div2", "pending"]
    assert lines["divide_range"] == ["at least 3.6", "4.6", "GHz", "ss", "extracted div2", "met"]
    assert lines["logic_bench"][-2:] == ["RTL", "met"]
    assert not {"area", "power_stretch", "power_logic", "preset_settle"} & set(lines)

    head = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    words = " ".join(readme.split())
    assert f"sign-off run of {head} on " in words and "SIGNOFF OPEN for alrix.toml" in words

    sheet = (tree / "doc" / "datasheet.rst").read_text()
    assert sheet.startswith(".. Generated by alrix/datasheet.py") and ".. insert" not in sheet
    assert "not met (own row)" in sheet and "pending: the loop bench runs outside CI" in sheet
    assert "stretch row power_logic needs the OpenROAD flow" in sheet
    assert "-150 dBc/Hz at 10 kHz" in sheet and "0.03" in sheet and "17.58" in sheet


def test_run_folder_from_another_commit_fails(tree, capsys):
    old = time.time() - 3600
    for name in ("alrix", "div2"):
        report = tree / "build" / "signoff" / name / "report.json"
        os.utime(report, (old, old))
    assert generate(tree) == 1
    assert "committed after the run finished" in capsys.readouterr().err


def test_budget_file_of_another_commit_fails(tree, capsys):
    path = tree / "build" / "signoff" / "alrix" / "spec" / "budget" / "tt" / "budget.csv"
    path.write_text(path.read_text().replace("# corner = tt", "# commit = 0000000\n# corner = tt"))
    assert generate(tree) == 1
    assert "name commit 0000000" in capsys.readouterr().err


def test_locked_row_without_figure_and_not_pending_fails(tree, capsys):
    pending = tree / "signoff" / "pending"
    pending.write_text("".join(line for line in pending.read_text().splitlines(keepends=True)
                               if not line.startswith("alrix:spec:power ")))
    assert generate(tree) == 1
    assert "alrix:spec:power" in capsys.readouterr().err
    assert "old table" in (tree / "README.md").read_text()


@pytest.mark.parametrize("text, says", [
    ("", "header None"),
    ("row,where,value,unit\njitter,tt,0.674,ps\n", "header"),
    ("row,where,value,unit,netlist\njitter,tt,abc,ps,schematic\n", "'abc' is not a number"),
    ("row,where,value,unit,netlist\njitter,tt,nan,ps,schematic\n", "not a finite figure"),
    ("row,where,value,unit,netlist\njitter,tt,0.674,ps\n", "4 fields"),
    ('row,where,value,unit,netlist\njitter,"tt,0.674,ps,schematic\n', "unexpected end of data"),
    ("row,where,value,unit,netlist\nnokit_row,tt,1.0,ps,schematic\n", "lacks: nokit_row"),
])
def test_garbled_values_fail(tree, capsys, text, says):
    (tree / "build" / "signoff" / "alrix" / "spec" / "values.csv").write_text(text)
    assert generate(tree) == 1
    assert says in capsys.readouterr().err
    assert not (tree / "doc" / "datasheet.rst").exists()


@pytest.mark.parametrize("missing, says", [("alrix/spec/values.csv", "alrix/spec/values.csv is missing"),
                                           ("div2/report.json", "div2/report.json is missing"),
                                           ("alrix/spec/logic/tt/command.log", "0 logic bench logs"),
                                           ("alrix/spec/model/ss/command.log", "model/ss/command.log is missing"),
                                           ("alrix/spec/budget/tt/budget.csv", "budget/tt/budget.csv")])
def test_missing_run_file_fails(tree, capsys, missing, says):
    (tree / "build" / "signoff" / missing).unlink()
    assert generate(tree) == 1
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [("", "not a JSON object"), ("{", "not a JSON object"),
                                         ("[]", "not a JSON object"), ('{"figures": {}}', "holds no verdict"),
                                         ('{"verdict": ""}', "holds no verdict")])
def test_garbled_report_fails(tree, capsys, text, says):
    (tree / "build" / "signoff" / "div2" / "report.json").write_text(text)
    assert generate(tree) == 1
    assert says in capsys.readouterr().err


def test_readme_without_markers_fails(tree):
    (tree / "README.md").write_text("# Alrix\n")
    assert generate(tree) == 1


def test_register_map_must_match_the_rtl():
    template = (ROOT / "doc" / "datasheet.in.rst").read_text()
    rtl = (ROOT / "rtl" / "alrix_regs.sv").read_text()
    datasheet.check_registers(template, rtl)
    with pytest.raises(DatasheetError):
        datasheet.check_registers(template, rtl.replace("BIASCFG = 4'h5", "BIASCFG = 4'h6"))
    with pytest.raises(DatasheetError):
        datasheet.check_registers(template.replace("0x5      BIASCFG", "0x5      BIASCNT"), rtl)


def test_every_bench_of_the_configurations_has_a_source():
    for path in datasheet.CONFIGS:
        config = datasheet.read_config(ROOT, path)
        assert all(result.source in {datasheet.MODEL, datasheet.SCHEMATIC, datasheet.EXTRACTED, datasheet.MIXED, datasheet.RTL,
                                     datasheet.ROUTED} for result in config.rows)


def test_project_readme_holds_the_markers_once():
    text = (ROOT / "README.md").read_text()
    replaced = datasheet.replace_block(text, "table")
    assert replaced.count("table\n") >= 1 and replaced.startswith(text[:text.index(datasheet.README_BEGIN)])
