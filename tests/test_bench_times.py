import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import bench_times  # noqa: E402


def run_folder(spec, bench, corner, start, end, stem="run"):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    for name, stamp in ((f"{stem}.log.cmd", start), (f"{stem}.log", end)):
        path = folder / name
        path.write_text("")
        os.utime(path, (stamp, stamp))


def test_times_per_bench_and_corner(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "conversion", "tt", 1000, 1240)
    run_folder(spec, "lna_noise", "tt_sample_10001", 1000, 1007)
    run_folder(spec, "lna_noise", "tt_sample_10002", 1000, 1004)
    run_folder(spec, "model", "ss_hot", 1000, 1350, stem="command")
    times = bench_times.collect(spec)
    assert times[("conversion", "tt")] == [240]
    assert times[("model", "ss_hot")] == [350]
    assert sorted(times[("lna_noise", "tt (samples)")]) == [4, 7]


def test_missing_log_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "match", "tt", 1000, 1004)
    (spec / "match" / "tt" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        bench_times.collect(spec)


def test_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no bench runs" in capsys.readouterr().err
