# Crossings table tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from crossings import collect, document, load_config, read_table, result  # noqa: E402

CONFIG = """
[[corner]]
name = "hot"
process = "ff"
vdd = 3.0
temp = 105

[[spec]]
name = "gain"
about = "Gain at 10 kHz"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "level"
figure = "dc.vout"
max = 1
unit = "V"
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 10 kHz | at least 50 | 60.1 | dB | hot phase=0 | 60.1 | 61.2 | met on the schematic |
| level | at most 1 | 0.5 | V | hot | 0.5 | 0.5 | met on the schematic |
"""


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# build a small run of one crossing
@pytest.fixture
def run(tmp_path):
    _write(tmp_path / "cfg.toml", CONFIG)
    out = tmp_path / "out"
    _write(out / "revision", "abc1234\n M benches/loop.sp\n")
    spec = out / "hot" / "nominal" / "spec"
    _write(spec / "table.md", TABLE)
    # the padded line is ngspice's own meas output, which is not a figure
    _write(spec / "ac" / "hot_phase_0" / "run.log",
           "gain_db             =  6.01e+01\ngain_db = 60.1\n")
    _write(spec / "ac" / "hot_phase_1" / "run.log", "gain_db = 61.2\n")
    _write(spec / "dc" / "hot" / "run.log", "Note: ok\nvout = 0.5\n")
    return tmp_path


def _document(run, benches=("ac", "dc")):
    return document(run / "out", ["hot"], list(benches), config="cfg.toml", root=run)


def test_known_report_gives_expected_rows(run):
    text, lines = _document(run)
    assert [result(line) for line in lines] == ["met", "met"]
    assert "| Crossing | Runs | gain_db | gain (at least 50 dB) | Result |" in text
    assert "| hot | phase 0 / phase 1 | 60.1 / 61.2 | 60.1 met | met |" in text
    assert "| hot | 1 | 0.5 | 0.5 met | met |" in text
    assert "| ac | met |" in text
    assert "at revision abc1234, with uncommitted changes to benches/loop.sp" in text


def test_missed_row_is_named(run):
    table = run / "out/hot/nominal/spec/table.md"
    table.write_text(TABLE.replace("| 0.5 | 0.5 | met on", "| 0.5 | 0.5 | missed on"))
    _, lines = _document(run)
    assert result(lines[1]) == "missed: level"


def test_missing_report_fails(run):
    with pytest.raises(ValueError):
        collect(run / "out", "cold", "ac", [])
    (run / "out/hot/nominal/spec/table.md").unlink()
    with pytest.raises(ValueError):
        _document(run)


def test_garbled_report_fails(run):
    table = run / "out/hot/nominal/spec/table.md"
    table.write_text("row,where,value\n")
    with pytest.raises(ValueError):
        read_table(table)
    table.write_text(TABLE + "| half a line |\n")
    with pytest.raises(ValueError):
        _document(run)


def test_missing_revision_fails(run):
    (run / "out/revision").unlink()
    with pytest.raises(ValueError):
        _document(run)


def test_run_with_no_value_is_failed(run):
    spec = run / "out/hot/nominal/spec"
    (spec / "dc/hot/run.log").write_text("vout = \n")
    _, lines = _document(run)
    assert result(lines[1]) == "failed: vout printed no value"
    (spec / "dc/hot/run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert result(collect(run / "out", "hot", "dc", [])).startswith("failed: doAnalyses")
    (spec / "dc/hot/run.log").unlink()
    assert result(collect(run / "out", "hot", "dc", [])) == "failed: no run.log"


def test_bench_that_never_ran_is_failed(run):
    text, lines = _document(run, benches=("ac", "dc", "clkgen"))
    assert result(lines[2]) == "failed: no run"
    assert "| clkgen | failed |" in text


def test_unmeasured_row_is_failed(run):
    table = run / "out/hot/nominal/spec/table.md"
    table.write_text(TABLE.replace("| 0.5 | V | hot | 0.5 | 0.5 | met on the schematic |",
                                   "|  | V |  |  |  | not measured |"))
    _, lines = _document(run)
    assert result(lines[1]) == "failed: level not measured"
    (run / "out/hot/nominal.log").write_text(
        "row level, not measured: vout is 4e-05 against at most 1 V; if it is right, ...\n")
    _, lines = _document(run)
    assert result(lines[1]) == "failed: level not measured (vout is 4e-05 against at most 1 V)"


def test_copied_core_rows_equal_the_originals():
    _, core = load_config("signoff/core.toml")
    _, crossing = load_config("benches/crossings.toml")
    keys = ("cell", "figure", "min", "max", "unit")
    for name in ("hbt_dvbe", "r2_r1_mid", "pump"):
        original = next(row for row in core if row["name"] == name)
        copy = next(row for row in crossing if row["name"] == name)
        assert [original.get(k) for k in keys] == [copy.get(k) for k in keys], name


# chopped records at some crossings only
def _add_cold(run):
    config = (run / "cfg.toml").read_text()
    _write(run / "cfg.toml", config + '\n[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 3.6\ntemp = -40\n')
    spec = run / "out" / "cold" / "nominal" / "spec"
    _write(spec / "table.md", TABLE.replace("hot", "cold"))
    _write(spec / "ac" / "cold_phase_0" / "run.log", "gain_db = 59.0\n")
    _write(spec / "ac" / "cold_phase_1" / "run.log", "gain_db = 58.0\n")
    _write(spec / "dc" / "cold" / "run.log", "vout = 0.4\n")


def test_record_runs_at_its_own_crossings_only(run):
    _add_cold(run)
    records = run / "out" / "cold" / "records" / "spec"
    _write(records / "table.md", TABLE.replace("hot", "cold"))
    _write(records / "dc2" / "cold" / "run.log", "vout = 0.3\n")
    text, lines = document(run / "out", ["hot", "cold"], ["ac"], config="cfg.toml", root=run,
                           records=["dc2"], record_corners=["cold"])
    assert [(line["bench"], line["corner"]) for line in lines] == [("ac", "hot"), ("ac", "cold"), ("dc2", "cold")]
    assert "| dc2 | not run | ran, no row |" in text
    assert "--records dc2 --record-corners cold" in text


def test_record_that_never_ran_is_failed(run):
    _add_cold(run)
    _, lines = document(run / "out", ["hot", "cold"], ["ac"], config="cfg.toml", root=run,
                        records=["dc2"], record_corners=["hot"])
    assert result(lines[-1]).startswith("failed")


def test_record_corner_outside_the_crossings_fails(run):
    with pytest.raises(ValueError):
        document(run / "out", ["hot"], ["ac"], config="cfg.toml", root=run,
                 records=["dc2"], record_corners=["cold"])
