"""Known-answer tests of tools/ci_time.py (the CPU table of docs/ci-time.md)."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("ci_time", os.path.join(ROOT, "tools", "ci_time.py"))
ci_time = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ci_time)


def make_run(folder, start, end, deck="run.sp"):
    os.makedirs(folder)
    for name, t in ((deck, start), ("run.log", end - 1.0), ("post.log", end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (t, t))


def test_runs_are_summed_per_bench_and_the_longest_kept(tmp_path):
    make_run(tmp_path / "spec" / "top" / "tt", 1000.0, 1030.0)
    make_run(tmp_path / "spec" / "mc" / "tt_s1", 1000.0, 1080.0)
    make_run(tmp_path / "spec" / "mc" / "tt_s2", 2000.0, 2050.0)
    make_run(tmp_path / "spec" / "trim" / "tt_0", 500.0, 800.0, deck="command.log.cmd")
    got = ci_time.benches(str(tmp_path))
    assert got["top"] == (1, pytest.approx(30.0), pytest.approx(30.0))
    assert got["mc"] == (2, pytest.approx(130.0), pytest.approx(80.0))      # longest first or last alike
    assert got["trim"] == (1, pytest.approx(300.0), pytest.approx(300.0))


def test_a_folder_that_is_no_run_fails(tmp_path):
    (tmp_path / "spec" / "top" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "top" / "tt" / "stray.txt").write_text("x")
    with pytest.raises(SystemExit):
        ci_time.benches(str(tmp_path))
    with pytest.raises(SystemExit):
        ci_time.benches(str(tmp_path / "missing"))


def test_a_copy_that_lost_the_files_times_fails(tmp_path):
    # a plain `cp -r` gives every file the copy's time: the run spans milliseconds, not its CPU time
    make_run(tmp_path / "spec" / "top" / "tt", 1000.0, 1030.0)
    make_run(tmp_path / "spec" / "mc" / "tt_s1", 5000.0, 5000.02)
    with pytest.raises(SystemExit):
        ci_time.benches(str(tmp_path))
