# ============================================================================
# test_sampling_offset.py   tests of the sampling-offset reader
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import sampling_offset  # noqa: E402
from convert_codes import BenchDataError, read_table  # noqa: E402

TRACK_FALL = 425e-9


def write_table(path, offset=0.12e-3, track_fall=TRACK_FALL, late=5e-3, columns=None, stop=460e-9, settle=20e-9):
    """TOPM - TOPR at offset from settle after TRACK's fall on, and at late
    before that, so a read at the wrong instant misses."""
    names = columns or ["time", "v(xcore.topm)", "v(xcore.topr)", "v(track)"]
    rows = []
    for step in range(int(stop / 1e-9) + 1):
        time = step * 1e-9
        plates = offset if time >= track_fall + settle else late
        track = 1.2 if time < track_fall else 0.0
        rows.append([time, 0.6 + plates, 0.6, track])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    return path


@pytest.mark.parametrize("offset", [0.12e-3, -0.07e-3])
def test_known_offset(tmp_path, offset):
    columns = read_table(write_table(tmp_path / "s.dat", offset=offset))
    assert sampling_offset.offset_from_table(columns) == pytest.approx(offset, abs=1e-9)


def test_read_after_the_fall_not_the_rise(tmp_path):
    # TRACK rising at 425 ns instead would put the read in the wrong place
    path = write_table(tmp_path / "s.dat")
    lines = path.read_text().splitlines()
    swapped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[3] = "0" if fields[3] != "0" else "1.2"
        swapped.append(" ".join(fields))
    path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(BenchDataError):
        sampling_offset.offset_from_table(read_table(path))


@pytest.mark.parametrize("settle, expected", [(25e-9, 0.1e-3), (38e-9, 0.3e-3)])
def test_read_comes_half_a_cycle_after_track(tmp_path, settle, expected):
    columns = read_table(write_table(tmp_path / "s.dat", offset=0.1e-3, late=0.3e-3, settle=settle))
    assert sampling_offset.offset_from_table(columns) == pytest.approx(expected, abs=1e-9)


def test_short_record_fails(tmp_path):
    with pytest.raises(BenchDataError):
        sampling_offset.offset_from_table(read_table(write_table(tmp_path / "s.dat", stop=440e-9)))


def test_implausible_offset_fails(tmp_path):
    with pytest.raises(BenchDataError):
        sampling_offset.offset_from_table(read_table(write_table(tmp_path / "s.dat", offset=0.2)))


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "s.dat", columns=["time", "v(xcore.topm)", "v(xcore.topx)", "v(track)"])
    with pytest.raises(BenchDataError):
        sampling_offset.offset_from_table(read_table(path))


def test_missing_and_garbled_file_fail(tmp_path):
    with pytest.raises(BenchDataError):
        read_table(tmp_path / "none.dat")
    path = write_table(tmp_path / "s.dat")
    text = path.read_text().splitlines()
    text[3] = text[3].replace("0.6", "0.6x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(BenchDataError):
        read_table(path)


def test_track_that_never_falls_fails(tmp_path):
    with pytest.raises(BenchDataError):
        sampling_offset.offset_from_table(read_table(write_table(tmp_path / "s.dat", track_fall=1.0)))
