import pytest

from model import bench_times


def write_run(root, bench, name, seconds, fault="", log="run.log"):
    folder = root / ("faults/" + fault + "/" if fault else "") / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    text = "".join(f"Total elapsed time (seconds) = {value} \n" for value in seconds)
    (folder / log).write_text("ngspice-45 done\n" + text)
    return folder


@pytest.fixture
def tree(tmp_path):
    write_run(tmp_path, "converter", "typical", [860.0])
    write_run(tmp_path, "converter", "slow", [1000.0])
    write_run(tmp_path, "skew", "typical_sample_1", [90.0])
    write_run(tmp_path, "skew", "typical_sample_2", [30.0])
    model = write_run(tmp_path, "model", "typical_sample_1", [], log="command.log")
    (model / "model_blocks.log").write_text("Total elapsed time (seconds) = 100.5 \n")
    (model / "model_codes.log").write_text("Total elapsed time (seconds) = 60.25 \n")
    write_run(tmp_path, "comparator_offset", "typical_sample_1", [4.0], fault="short_input_pair")
    write_run(tmp_path, "logic", "logic", [], log="command.log")
    return tmp_path


def test_runs_add_up_every_ngspice_log(tree):
    found = {(run.bench, run.name, run.fault): run.seconds for run in bench_times.runs(tree)}
    assert found[("converter", "typical", "")] == 860.0
    assert found[("model", "typical_sample_1", "")] == pytest.approx(160.75)
    assert found[("comparator_offset", "typical_sample_1", "short_input_pair")] == 4.0
    assert ("logic", "logic", "") in found


def test_speed_from_the_converter_at_typical(tree):
    assert bench_times.machine_speed(bench_times.runs(tree)) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(90.0, 30.0), (30.0, 90.0)])
def test_table_reads_least_and_most_in_either_order(tmp_path, first, second):
    write_run(tmp_path, "converter", "typical", [430.0])
    write_run(tmp_path, "skew", "slow_sample_1", [first])
    write_run(tmp_path, "skew", "slow_sample_2", [second])
    text = bench_times.table(bench_times.runs(tmp_path))
    assert "| skew | 2 | 30 to 90 | 60 | 45 | 120 |" in text
    assert "| converter | 1 | 430 to 430 | 430 | 600 | 430 |" in text
    assert "took 550 s (9 minutes)" in text
    assert "128 minutes here" in text


def test_budget_scales_with_the_machine(tree):
    text = bench_times.table(bench_times.runs(tree))
    assert "| converter | 2 | 860 to 1000 | 930 | 1200 | 1860 |" in text
    assert "| comparator_offset (fault short_input_pair) | 1 | 4 to 4 | 4 | 12 | 4 |" in text
    assert "| logic | 1 | not an ngspice run |" in text


def test_run_without_rusage_fails(tree):
    write_run(tree, "sleep", "fast", [])
    with pytest.raises(ValueError, match="rusage"):
        bench_times.runs(tree)


def test_garbled_rusage_fails(tree):
    folder = write_run(tree, "sleep", "fast", [])
    (folder / "run.log").write_text("Total elapsed time (seconds) = 1.2.3 \n")
    with pytest.raises(ValueError, match="unreadable"):
        bench_times.runs(tree)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path)


def test_speed_needs_one_converter_run(tmp_path):
    write_run(tmp_path, "skew", "typical", [40.0])
    with pytest.raises(ValueError, match="converter"):
        bench_times.table(bench_times.runs(tmp_path))


def test_two_cores_of_this_speed(tmp_path):
    write_run(tmp_path, "converter", "typical", [430.0])
    text = bench_times.table(bench_times.runs(tmp_path))
    assert "at least 1 minutes of wall time, and on 2 cores of this speed at least 4." in text
    for sample in range(100):
        write_run(tmp_path, "skew", f"slow_sample_{sample}", [200.0])
    text = bench_times.table(bench_times.runs(tmp_path))
    assert "at least 43 minutes of wall time, and on 2 cores of this speed at least 170, beyond the 120" in text
