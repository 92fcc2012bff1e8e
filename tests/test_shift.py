# ------------------------------------------------------------------------------
# test_shift.py      tests of the SO word decoder
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from edgetiming.edges import EdgeError
from edgetiming.shift import WORD_BITS, decode, expected_count, read_word, word_ok

VDD = 1.8
TCK = 10e-9


def shift_waves(bits, done_at=20e-9, step=1e-12):
    """SO changes on TCK falling edges after DONE rises; TCK rises mid-bit."""
    time = np.arange(0, done_at + (len(bits) + 3) * TCK, step)
    tck = np.where(((time + TCK / 2) % TCK) < TCK / 2, VDD, 0.0)
    done = np.where(time >= done_at, VDD, 0.0)
    so = np.zeros_like(time)
    first = done_at + TCK / 2 - (done_at % TCK)
    for index, bit in enumerate(bits):
        start = first + index * TCK - TCK / 2
        so[(time >= start) & (time < start + TCK)] = VDD * bit
    return time, so, tck, done


def word(passed, count):
    return [passed] + [(count >> shift) & 1 for shift in range(14, -1, -1)]


def test_word_reads_back_pass_and_count():
    bits = word(1, 16)
    assert read_word(*shift_waves(bits), VDD / 2) == bits
    assert decode(bits) == (1, 16)


def test_msb_first_is_not_lsb_first():
    bits = word(1, 6)
    assert decode(bits) == (1, 6)
    assert decode([bits[0]] + bits[:0:-1]) != (1, 6)


def test_count_within_one_passes_and_two_off_fails():
    expected = expected_count(8, 400e6, 50e6)
    assert expected == pytest.approx(16.0)
    assert word_ok(word(1, 17), 8, 400e6, 50e6) == 1
    assert word_ok(word(1, 15), 8, 400e6, 50e6) == 1
    assert word_ok(word(1, 18), 8, 400e6, 50e6) == 0
    assert word_ok(word(1, 14), 8, 400e6, 50e6) == 0


def test_fail_bit_fails():
    assert word_ok(word(0, 16), 8, 400e6, 50e6) == 0


def test_full_window_count_needs_fifteen_bits():
    assert expected_count(1024, 640e6, 10e6) == pytest.approx(16384)
    assert decode(word(1, 16384)) == (1, 16384)


def test_done_never_rising_fails():
    time, so, tck, done = shift_waves(word(1, 16))
    with pytest.raises(EdgeError, match="DONE"):
        read_word(time, so, tck, np.zeros_like(done), VDD / 2)


def test_too_few_clocks_fail():
    time, so, tck, done = shift_waves(word(1, 16))
    keep = time < 60e-9
    with pytest.raises(EdgeError, match="TCK"):
        read_word(time[keep], so[keep], tck[keep], done[keep], VDD / 2)


def test_word_length_is_sixteen():
    assert WORD_BITS == 16
    with pytest.raises(EdgeError):
        decode([1] * 15)
