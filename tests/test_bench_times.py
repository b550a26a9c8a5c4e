# ------------------------------------------------------------------------------
# test_bench_times.py : bench wall times from run folders
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402


def make_run(folder, start, end, deck="run.sp", log="run.log"):
    folder.mkdir(parents=True)
    for name, when in ((deck, start), (log, end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (when, when))


def test_times_and_longest(tmp_path, capsys):
    make_run(tmp_path / "spec" / "convert" / "tt", 1000, 1150)
    make_run(tmp_path / "spec" / "convert" / "ss_cold", 1000, 1030)
    make_run(tmp_path / "spec" / "model" / "tt", 2000, 2007, "header.spice", "command.log")
    bench_times.main(tmp_path)
    lines = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[1:]}
    assert lines["convert"] == ["2", "180", "150"]
    assert lines["model"] == ["1", "7", "7"]
    assert lines["all"] == ["3", "187"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.main(tmp_path / "nothing")


@pytest.mark.parametrize("first, second", [(150, 30), (30, 150)])
def test_longest_in_either_order(tmp_path, capsys, first, second):
    make_run(tmp_path / "spec" / "refnet" / "a_first", 1000, 1000 + first)
    make_run(tmp_path / "spec" / "refnet" / "b_second", 1000, 1000 + second)
    bench_times.main(tmp_path)
    lines = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[1:]}
    assert lines["refnet"] == ["2", "180", "150"]


def test_run_without_a_log_is_counted_apart(tmp_path, capsys):
    make_run(tmp_path / "spec" / "refnet" / "tt", 1000, 1040)
    (tmp_path / "spec" / "refnet" / "ss_cold").mkdir()
    (tmp_path / "spec" / "refnet" / "ss_cold" / "run.sp").write_text("x")
    bench_times.main(tmp_path)
    out = capsys.readouterr().out
    assert "refnet" in out and "(1 runs without a log)" in out
