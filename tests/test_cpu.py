# ==============================================================================
# test_cpu.py  Known-answer tests of the CPU summary
# ==============================================================================

import pytest

from frowake import cpu


def write_run(root, bench, run, text):
    folder = root / "frowake" / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def log(seconds, points):
    return f"No. of Data Rows : {points}\nTotal analysis time (seconds) = {seconds}\n"


def test_times_add_up_by_bench(tmp_path, capsys):
    write_run(tmp_path, "offset", "tt_sample_1", log(120.0, 40000))
    write_run(tmp_path, "offset", "tt_sample_2", log(60.0, 30000))
    write_run(tmp_path, "rx20", "slow", log(600.0, 200000))
    times, missing = cpu.bench_times(tmp_path)
    assert sorted(times["offset"]) == [(60.0, 30000), (120.0, 40000)]
    assert times["rx20"] == [(600.0, 200000)]
    assert missing == []
    assert cpu.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "offset        2 runs      3.0 CPU-minutes, longest   120.0 s with 40000 points" in text
    assert "total         3 runs     13.0 CPU-minutes" in text


def test_run_without_time_is_reported(tmp_path, capsys):
    write_run(tmp_path, "offset", "tt_sample_1", log(120.0, 40000))
    write_run(tmp_path, "offset", "tt_sample_2", "doAnalyses: TRAN:  Timestep too small\n")
    assert cpu.main([str(tmp_path)]) == 0
    assert "tt_sample_2 has no analysis time" in capsys.readouterr().out


def test_garbled_time_is_not_counted(tmp_path, capsys):
    write_run(tmp_path, "sens", "tt", "Total analysis time (seconds) = lots\n")
    assert cpu.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert cpu.main([str(tmp_path / "absent")]) == 1


def test_command_bench_runs_count_under_their_bench(tmp_path):
    write_run(tmp_path, "model", "tt/det", log(40.0, 20000))
    write_run(tmp_path, "model", "slow/slicer", log(90.0, 22000))
    write_run(tmp_path, "model", "slow/trim/search_32", log(0.5, 0))
    write_run(tmp_path, "rx20", "tt", log(500.0, 150000))
    times, _ = cpu.bench_times(tmp_path)
    assert sorted(times["model"]) == [(0.5, 0), (40.0, 20000), (90.0, 22000)]
    assert sorted(times) == ["model", "rx20"]
