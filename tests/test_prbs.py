import numpy as np
import pytest

from bhalane.prbs import period, prbs7, prbs15, prbs_phase

PATTERNS = [("prbs7", prbs7, 7, 6), ("prbs15", prbs15, 15, 14)]


def cyclic_windows(bits, width):
    extended = np.concatenate([bits, bits[:width - 1]])
    windows = np.lib.stride_tricks.sliding_window_view(extended, width)
    return windows.astype(np.int64) @ (1 << np.arange(width, dtype=np.int64))


# Known first bits

def test_prbs7_first_bits():
    expected = "0000001000001100001010001111001"
    assert "".join(map(str, prbs7(len(expected)))) == expected


def test_prbs15_first_bits():
    expected = "0" * 14 + "1" + "0" * 13 + "110"
    assert "".join(map(str, prbs15(len(expected)))) == expected


# Sequence properties

@pytest.mark.parametrize("kind, generator, width, tap", PATTERNS)
def test_recurrence_matches_polynomial(kind, generator, width, tap):
    bits = generator(3 * width + 200).astype(int)
    n = np.arange(width, bits.size)
    assert np.array_equal(bits[n], bits[n - width] ^ bits[n - tap])


@pytest.mark.parametrize("kind, generator, width, tap", PATTERNS)
def test_period_and_every_state(kind, generator, width, tap):
    length = (1 << width) - 1
    assert period(kind) == length
    bits = generator(2 * length)
    assert np.array_equal(bits[:length], bits[length:])

    # Every nonzero register state once per period, so the period is not shorter
    states = cyclic_windows(bits[:length], width)
    assert np.unique(states).size == length
    assert 0 not in states


@pytest.mark.parametrize("kind, generator, width, tap", PATTERNS)
def test_balance_and_runs(kind, generator, width, tap):
    length = (1 << width) - 1
    bits = generator(length)
    assert bits.dtype == np.uint8
    assert set(np.unique(bits)) == {0, 1}
    assert int(bits.sum()) == (length + 1) // 2
    assert not np.any(cyclic_windows(bits, width) == 0)
    assert np.any(cyclic_windows(bits, width) == length)


def test_prbs7_balance_is_64_of_127():
    assert int(prbs7(127).sum()) == 64


# Seeds and phases

def test_other_seed_is_a_rotation():
    reference = prbs7(127)
    shifted = prbs7(127, seed=0x15)
    assert not np.array_equal(shifted, reference)
    assert any(np.array_equal(np.roll(reference, -k), shifted) for k in range(127))


@pytest.mark.parametrize("kind, generator", [("prbs7", prbs7), ("prbs15", prbs15)])
def test_phase_is_a_slice_of_the_period(kind, generator):
    length = period(kind)
    full = generator(length + 100)
    assert np.array_equal(prbs_phase(kind, 60, 17), full[17:77])
    assert np.array_equal(prbs_phase(kind, 40, length + 5), full[5:45])
    assert np.array_equal(prbs_phase(kind, 3, -1), [full[length - 1], full[0], full[1]])
    assert np.array_equal(prbs_phase(kind, 50, 0), generator(50))


def test_phases_differ_from_victim():
    victim = prbs7(160)
    for offset in (9, 18, 27, 36):
        assert np.count_nonzero(prbs_phase("prbs7", 160, offset) != victim) > 40


def test_output_is_writable_copy():
    bits = prbs7(10)
    bits[0] = 1
    assert prbs7(10)[0] == 0


# Bad arguments

@pytest.mark.parametrize("call", [
    lambda: prbs7(10, seed=0),
    lambda: prbs7(10, seed=0x80),
    lambda: prbs15(10, seed=0),
    lambda: prbs15(10, seed=0x8000),
    lambda: prbs7(0),
    lambda: prbs7(-5),
    lambda: prbs7(2.5),
    lambda: prbs7(None),
    lambda: prbs_phase("prbs9", 10, 0),
    lambda: prbs_phase("prbs7", 10, 1.5),
    lambda: prbs_phase("prbs7", 0, 3),
    lambda: period("prbs31"),
])
def test_bad_arguments_raise(call):
    with pytest.raises(ValueError):
        call()
