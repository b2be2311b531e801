# ==========================================================================
# test_runtimes.py  bench times read from sign-off run folders
# ==========================================================================

import os

import pytest

from saaslewpadsizer import runtimes
from saaslewpadsizer.runtimes import TimesError

START = 1_800_000_000.0


def made_run(folder, seconds, command=False):
    folder.mkdir(parents=True)
    start, end = ("header.spice", "command.log") if command else ("run.sp", "run.log")
    for name, stamp in ((start, START), (end, START + seconds)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))


@pytest.mark.parametrize("first, second", [(30.0, 50.0), (50.0, 30.0)])
def test_summed_and_longest_in_both_orders(tmp_path, first, second):
    made_run(tmp_path / "spec" / "didt" / "ff", first)
    made_run(tmp_path / "spec" / "didt" / "tt", second)
    made_run(tmp_path / "spec" / "refdroop" / "tt", 60.0, command=True)
    times = runtimes.bench_times(tmp_path / "spec")
    assert times["didt"] == (2, pytest.approx(80.0), pytest.approx(50.0))
    assert times["refdroop"] == (1, pytest.approx(60.0), pytest.approx(60.0))


def test_command_prints_core_minutes(tmp_path, capsys):
    made_run(tmp_path / "spec" / "edge" / "tt", 120.0)
    assert runtimes.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["edge", "1", "120", "120", "2.0"]
    assert lines[-1].split() == ["all", "1", "120", "2.0"]


def test_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "spec" / "edge" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x\n")
    with pytest.raises(TimesError, match="no run.log"):
        runtimes.bench_times(tmp_path / "spec")


def test_folder_without_deck_fails(tmp_path):
    (tmp_path / "spec" / "edge" / "tt").mkdir(parents=True)
    with pytest.raises(TimesError, match="neither"):
        runtimes.bench_times(tmp_path / "spec")


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "edge").mkdir(parents=True)
    with pytest.raises(TimesError, match="holds no run"):
        runtimes.bench_times(tmp_path / "spec")


def test_missing_folder_fails(tmp_path, capsys):
    assert runtimes.main([str(tmp_path / "none")]) == 1
    assert "is not a folder" in capsys.readouterr().err


def test_spec_folder_without_benches_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(TimesError, match="holds no bench"):
        runtimes.bench_times(tmp_path / "spec")
