import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_minutes  # noqa: E402
from measure import MeasureError  # noqa: E402

START = 1_700_000_000


def run_folder(root, path, log, minutes, text=""):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / (log + ".cmd")).write_text("ngspice -b run.sp\n")
    (folder / log).write_text(text)
    os.utime(folder / (log + ".cmd"), (START, START))
    os.utime(folder / log, (START + 60 * minutes, START + 60 * minutes))
    return folder


def test_deck_runs_give_their_spans(tmp_path):
    run_folder(tmp_path, "spec/oscillator/typ", "run.log", 2.0)
    run_folder(tmp_path, "spec/oscillator/slow", "run.log", 3.0)
    rows = bench_minutes.table(str(tmp_path))
    assert [row["bench"] for row in rows] == ["spec/oscillator"]
    assert rows[0]["runs"] == 2
    assert rows[0]["shortest"] == pytest.approx(2.0) and rows[0]["longest"] == pytest.approx(3.0)
    assert rows[0]["cpu"] == pytest.approx(5.0) and rows[0]["deck"]


def test_a_command_bench_gives_its_cpu_not_its_span(tmp_path):
    run_folder(tmp_path, "spec/loop/typ", "command.log", 10.0, "progress: fit\ncpu_minutes = 25.5\n")
    run_folder(tmp_path, "spec/loop/fast", "command.log", 12.0, "cpu_minutes = 3\ncpu_minutes = 30\n")
    rows = bench_minutes.table(str(tmp_path))
    assert rows[0]["cpu"] == pytest.approx(55.5)
    assert rows[0]["longest"] == pytest.approx(12.0)
    assert not rows[0]["deck"]


def test_a_late_file_ends_the_run(tmp_path):
    folder = run_folder(tmp_path, "spec/pump/typ", "run.log", 1.0)
    (folder / "waves.txt").write_text("1 2\n")
    os.utime(folder / "waves.txt", (START + 240, START + 240))
    assert bench_minutes.table(str(tmp_path))[0]["longest"] == pytest.approx(4.0)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench_minutes.table(str(tmp_path))
    run_folder(tmp_path, "spec/model/typ", "command.log", 1.0, "cpu_minutes = many\n")
    with pytest.raises(MeasureError):
        bench_minutes.table(str(tmp_path))


def test_a_command_without_its_cpu_line_fails(tmp_path):
    run_folder(tmp_path, "spec/ripple/slow", "command.log", 1.0, "lock_band = 7\n")
    with pytest.raises(MeasureError):
        bench_minutes.table(str(tmp_path))


def test_a_run_without_its_start_fails(tmp_path):
    folder = tmp_path / "spec" / "divider" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    with pytest.raises(MeasureError):
        bench_minutes.table(str(tmp_path))


def test_markdown_sums_the_benches(tmp_path):
    run_folder(tmp_path, "spec/a/typ", "run.log", 2.0)
    run_folder(tmp_path, "spec/b/typ", "command.log", 1.0, "cpu_minutes = 4\n")
    text = bench_minutes.markdown(bench_minutes.table(str(tmp_path)))
    assert "| spec/a | 1 | 2.0 | 2.0 (wall) |" in text
    assert "| spec/b | 1 | 1.0 | 4.0 |" in text
    assert text.endswith("| sum | 2 | | 6.0 |")


def test_a_folder_around_runs_is_no_run(tmp_path):
    run_folder(tmp_path, "faults/half", "run.log", 20.0)
    run_folder(tmp_path, "faults/half/run/spec/model/typ", "command.log", 9.0, "cpu_minutes = 12\n")
    rows = bench_minutes.table(str(tmp_path))
    assert [row["bench"] for row in rows] == ["faults/half/run/spec/model"]
    assert rows[0]["cpu"] == pytest.approx(12.0)
