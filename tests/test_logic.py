import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "records"))
import icarus  # noqa: E402
import logic  # noqa: E402


def test_figures_reads_the_last_value_of_each_name():
    text = "FAIL at 1.0 us: code 3\nbench_failures = 4\nother = 1\nbench_failures = 2\n"
    assert icarus.figures(text, ["bench_failures"]) == {"bench_failures": 2.0}


def test_figures_fails_on_a_missing_or_garbled_line():
    with pytest.raises(icarus.RunError):
        icarus.figures("reset_unknown_bits = 0\n", ["bench_failures"])
    with pytest.raises(icarus.RunError):
        icarus.figures("bench_failures = many\n", ["bench_failures"])
    with pytest.raises(icarus.RunError):
        icarus.figures("bench_failures = nan\n", ["bench_failures"])


def test_summary_needs_a_closing_line_that_counts_something():
    assert icarus.summary("12 passed, 3 failed\n$finish called\n") == (12, 3)
    with pytest.raises(icarus.RunError):
        icarus.summary("bench_failures = 0\n")
    with pytest.raises(icarus.RunError):
        icarus.summary("0 passed, 0 failed\n")


def bench_with_output(monkeypatch, tmp_path, text):
    monkeypatch.setattr(icarus, "build", lambda name, sources, folder: tmp_path / "bench.vvp")
    monkeypatch.setattr(icarus, "simulate", lambda name, image, folder, plusargs=(): text)
    return logic.run_bench("bench", [], "bench_failures", tmp_path)


def test_run_bench_returns_the_count(monkeypatch, tmp_path):
    assert bench_with_output(monkeypatch, tmp_path, "bench_failures = 0\n7 passed, 0 failed\n") == (0, 7, 0)
    assert bench_with_output(monkeypatch, tmp_path, "bench_failures = 5\n6 passed, 1 failed\n") == (5, 6, 1)


def test_run_bench_fails_when_the_count_and_the_summary_disagree(monkeypatch, tmp_path):
    with pytest.raises(icarus.RunError):
        bench_with_output(monkeypatch, tmp_path, "bench_failures = 0\n6 passed, 1 failed\n")
    with pytest.raises(icarus.RunError):
        bench_with_output(monkeypatch, tmp_path, "bench_failures = 2\n7 passed, 0 failed\n")
    with pytest.raises(icarus.RunError):
        bench_with_output(monkeypatch, tmp_path, "bench_failures = 1.5\n6 passed, 1 failed\n")
    with pytest.raises(icarus.RunError):
        bench_with_output(monkeypatch, tmp_path, "bench_failures = 0\n")


def test_build_fails_on_a_source_that_does_not_compile(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(icarus.RunError):
        icarus.build("broken", [source], tmp_path)
