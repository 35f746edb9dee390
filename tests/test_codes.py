import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402

CASES = ROOT / "tests" / "cases"
WIDTH, LAST_NS = codes.STREAMS["stream.txt"]


def test_committed_streams_pass():
    assert codes.check_all([str(ROOT / "benches" / "data" / name) for name in codes.STREAMS]) == []
    assert codes.check(str(ROOT / "benches" / "data" / "stream.txt"), WIDTH, LAST_NS) == codes.TOP_PERIODS * codes.POINTS


def test_cut_stream_names_file_and_its_end():
    path = str(CASES / "stream_cut.txt")
    with pytest.raises(codes.StreamError) as error:
        codes.check(path, WIDTH, LAST_NS)
    assert str(error.value).startswith(path + ":11:")
    assert "ends at 250 ns" in str(error.value)


def test_garbled_bit_names_its_line():
    path = str(CASES / "stream_garbled.txt")
    with pytest.raises(codes.StreamError) as error:
        codes.check(path, WIDTH, LAST_NS)
    assert str(error.value) == path + ":11: a code bit is not 0s or 1s"


def test_row_of_the_other_width_fails(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text("0.0000n 1s 0s 0s 0s 0s 0s 0s 0s\n31.2500n 1s 0s 0s 0s 0s 0s 0s\n")
    with pytest.raises(codes.StreamError, match=r"stream.txt:2: 7 code bits where 8 belong"):
        codes.check(str(path), WIDTH, 31.25)


def test_falling_time_and_missing_unit_fail(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text("0.0000n 1s 0s 0s 0s 0s 0s 0s 0s\n31.2500n 1s 0s 0s 0s 0s 0s 0s 0s\n31.2500n 1s 0s 0s 0s 0s 0s 0s 0s\n")
    with pytest.raises(codes.StreamError, match=r"stream.txt:3: time 31.25 ns does not rise"):
        codes.check(str(path), WIDTH, 62.5)
    path.write_text("0.0000 1s 0s 0s 0s 0s 0s 0s 0s\n")
    with pytest.raises(codes.StreamError, match=r"stream.txt:1: '0.0000' is not a time in ns"):
        codes.check(str(path), WIDTH, 0.0)


def test_missing_and_unknown_files_fail(tmp_path):
    failures = codes.check_all([str(tmp_path / "stream.txt"), str(CASES / "stream_cut.txt")])
    assert len(failures) == 2
    assert "cannot be read" in failures[0]
    assert "not a stream of the benches" in failures[1]
