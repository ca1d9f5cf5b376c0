# ==============================================================================
# test_rawfile.py
# ngspice raw reader on known, truncated and missing files
# ==============================================================================
import os
import subprocess

import numpy as np
import pytest

from wics import rawfile

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    deck = open(os.path.join(CASES, "rc_step.sp")).read()
    (folder / "rc_step.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"


def test_binary_and_ascii_agree_with_rc_answer(raw_files):
    binary, ascii_file = raw_files
    for path in (binary, ascii_file):
        vectors = rawfile.read(str(path))
        time = rawfile.vector(vectors, "time")
        output = rawfile.vector(vectors, "v(out)")

        # 1 kohm into 1 pF after a 1 V step at 1 ns: 1 - exp(-1) at one tau
        assert np.interp(2e-9, time, output) == pytest.approx(1 - np.exp(-1), abs=2e-3)
        assert np.interp(1e-9 + 3e-9, time, output) == pytest.approx(1 - np.exp(-3), abs=2e-3)


def test_truncated_binary_fails(raw_files, tmp_path):
    binary, _ = raw_files
    data = binary.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(str(cut))


def test_truncated_ascii_fails(raw_files, tmp_path):
    _, ascii_file = raw_files
    text = ascii_file.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(cut))


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such"):
        rawfile.read(str(tmp_path / "absent.raw"))
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(str(empty))


def test_garbled_header_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: two\nNo. Points: 3\nValues:\n0 1 2\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(garbled))


def test_missing_vector_fails(raw_files):
    binary, _ = raw_files
    with pytest.raises(rawfile.RawFileError, match="not in raw file"):
        rawfile.vector(rawfile.read(str(binary)), "v(nowhere)")
