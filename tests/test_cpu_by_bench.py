"""CPU-time table tests."""

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

from cpu_by_bench import by_bench, markdown, run_seconds  # noqa: E402


def _run(folder, start_name, end_name, start, end):
    folder.mkdir(parents=True)
    for name, when in ((start_name, start), (end_name, end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_known_answer_sums_each_bench(tmp_path):
    _run(tmp_path / "spec/chop/tt", "run.sp", "run.log", 1000, 1107)
    _run(tmp_path / "spec/chop/slow_cold", "run.sp", "run.log", 1000, 1200)
    _run(tmp_path / "spec/trim/tt", "command.log.cmd", "command.log", 500, 800)
    table = by_bench(tmp_path)
    assert table == {"chop": (2, 307.0), "trim": (1, 300.0)}
    text = markdown(table)
    # the larger first, whichever order they were found in
    assert text.index("| chop |") < text.index("| trim |")
    assert "| all | 3 | 607 (10 min) | |" in text


def test_larger_bench_first_in_the_other_order(tmp_path):
    _run(tmp_path / "spec/chop/tt", "run.sp", "run.log", 1000, 1010)
    _run(tmp_path / "spec/trim/tt", "command.log.cmd", "command.log", 500, 800)
    text = markdown(by_bench(tmp_path))
    assert text.index("| trim |") < text.index("| chop |")


def test_a_log_older_than_its_deck_fails(tmp_path):
    _run(tmp_path / "run", "run.sp", "run.log", 1000, 900)
    with pytest.raises(ValueError):
        run_seconds(tmp_path / "run")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        by_bench(tmp_path)
    (tmp_path / "spec/chop/tt").mkdir(parents=True)
    (tmp_path / "spec/chop/tt/run.sp").write_text("x")
    with pytest.raises(ValueError):
        by_bench(tmp_path)
