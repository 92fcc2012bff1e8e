# ------------------------------------------------------------------------------
# test_raw.py      tests of the raw file reader
# ------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from edgetiming.raw import RawError, read_raw, transient
from synthetic import write_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-9, 101)
    wave = np.sin(time * 1e10)
    path = tmp_path / "plot.raw"
    write_raw(path, ["time", "v(a)"], [time, wave], binary=binary)
    plot = transient(path)
    np.testing.assert_allclose(plot["time"], time, rtol=1e-14)
    np.testing.assert_allclose(plot["V(A)"], wave, rtol=1e-14)


def test_truncated_binary_fails(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    path = tmp_path / "plot.raw"
    write_raw(path, ["time", "v(a)"], [time, time])
    blob = path.read_bytes()
    path.write_bytes(blob[:-100])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_case_fails():
    assert (CASES / "truncated_ascii.raw").is_file()
    with pytest.raises(RawError, match="raw file is truncated"):
        read_raw(CASES / "truncated_ascii.raw")


def test_garbled_header_case_fails():
    assert (CASES / "garbled_header.raw").is_file()
    with pytest.raises(RawError, match="garbled raw header line"):
        read_raw(CASES / "garbled_header.raw")


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Circuit: something else\n")
    with pytest.raises(RawError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "plot.raw"
    write_raw(path, ["time", "v(a)"], [time, time])
    with pytest.raises(RawError, match="v\\(b\\)"):
        transient(path)["v(b)"]


def test_non_transient_plot_is_refused(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "plot.raw"
    write_raw(path, ["time", "v(a)"], [time, time], plotname="Operating Point")
    with pytest.raises(RawError, match="transient"):
        transient(path)
