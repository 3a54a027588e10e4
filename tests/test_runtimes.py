"""doc/runtimes.py: run folders with known times, in both orders, and broken ones."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import runtimes  # noqa: E402


def make_run(root, bench, run, start, end, post=None):
    folder = os.path.join(root, "spec", bench, run)
    os.makedirs(folder)
    for name, when in (("run.sp", start), ("run.log", end)) + ((("post.log", post),) if post else ()):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (when, when))
    return folder


def test_sums_and_longest(tmp_path):
    root = str(tmp_path / "wetrail")
    make_run(root, "cycle", "tt", 1000, 1000 + 600)
    make_run(root, "cycle", "tt_sample_1", 1000, 1000 + 1200, post=1000 + 1260)   # post.log ends it
    make_run(root, "cmp", "ss_cold", 50, 50 + 30)
    runs = runtimes.bench_runs(root)
    assert sorted(runs["cycle"]) == [600, 1260]
    assert runs["cmp"] == [30]
    text = runtimes.table([root])
    assert "| wetrail | cycle | 2 | 31.0 | 21.0 |" in text
    assert "| wetrail | cmp | 1 | 0.5 | 0.5 |" in text
    assert text.splitlines()[-1] == "| all | all | | 31.5 | |"


def test_longest_in_either_order(tmp_path):
    root = str(tmp_path / "w")
    make_run(root, "pump", "ff_hot", 0, 300)
    make_run(root, "pump", "tt", 0, 60)
    assert "| w | pump | 2 | 6.0 | 5.0 |" in runtimes.table([root])


def test_missing_log_fails(tmp_path):
    root = str(tmp_path / "w")
    folder = make_run(root, "pump", "tt", 0, 60)
    os.remove(os.path.join(folder, "run.log"))
    with pytest.raises(runtimes.BadRun):
        runtimes.bench_runs(root)


def test_no_runs_fails(tmp_path):
    os.makedirs(tmp_path / "empty" / "spec")
    with pytest.raises(runtimes.BadRun):
        runtimes.bench_runs(str(tmp_path / "empty"))
    assert runtimes.main([str(tmp_path / "empty")]) == 1
