import os

import pytest

from scripts import run_times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    cmd = folder / "run.log.cmd"
    log = folder / "run.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_known_times(tmp_path):
    make_run(tmp_path / "thd" / "tt", 1000.0, 1030.0)
    make_run(tmp_path / "thd" / "ff_hot", 1000.0, 1012.0)
    make_run(tmp_path / "pm" / "tt", 1000.0, 1100.0)
    times = run_times.bench_times(tmp_path)
    assert sorted(times["thd"]) == pytest.approx([12.0, 30.0])
    assert times["pm"] == pytest.approx([100.0])


def test_table_orders_by_sum_either_way(tmp_path):
    for first, second in ((("a", 5.0), ("b", 50.0)), (("a", 50.0), ("b", 5.0))):
        text = run_times.table({first[0]: [first[1]], second[0]: [second[1]]})
        rows = text.splitlines()
        big = "a" if first[1] > second[1] else "b"
        assert rows[2].startswith(f"| {big} | 1 | 50 |")
        assert rows[-1] == "| all | 2 | 55 | |"


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_times.bench_times(tmp_path / "absent")
    (tmp_path / "cm" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        run_times.bench_times(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1
