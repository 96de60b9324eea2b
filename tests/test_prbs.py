"""Known answers for boathook.prbs: recurrence, period, balance, run lengths and first bits."""

import pytest

from boathook.prbs import prbs7, prbs15


def runs(bits, value):
    """Longest cyclic run of `value` in one period of bits."""
    doubled = list(bits) + list(bits)
    longest = current = 0
    for b in doubled:
        current = current + 1 if b == value else 0
        longest = max(longest, min(current, len(bits)))
    return longest


def distinct_windows(bits, width):
    """Number of distinct cyclic windows of `width` bits over one period."""
    doubled = list(bits) + list(bits[:width])
    return len({tuple(doubled[k:k + width]) for k in range(len(bits))})


def test_prbs7_first_bits_for_all_ones_seed():
    # The seven bits before the first one out are all 1, so b = b[k-7] ^ b[k-6] gives six 0s first.
    assert prbs7(28) == [int(c) for c in "0000001000001100001010001111"]


def test_prbs7_obeys_its_recurrence_from_the_seed():
    seed = 0x35
    history = [(seed >> i) & 1 for i in range(6, -1, -1)]   # b[-7] .. b[-1]
    bits = prbs7(300, seed)
    full = history + bits
    for k in range(7, len(full)):
        assert full[k] == full[k - 7] ^ full[k - 6]


def test_prbs7_period_balance_and_runs():
    bits = prbs7(254)
    period = bits[:127]
    assert bits[127:] == period
    assert distinct_windows(period, 7) == 127          # every nonzero state once: period is 127
    assert sum(period) == 64
    assert runs(period, 1) == 7
    assert runs(period, 0) == 6


def test_prbs15_first_bits_period_balance_and_runs():
    bits = prbs15(2 * 32767)
    period = bits[:32767]
    assert period[:16] == [0] * 14 + [1, 0]
    assert bits[32767:] == period
    assert distinct_windows(period, 15) == 32767
    assert sum(period) == 16384
    assert runs(period, 1) == 15
    assert runs(period, 0) == 14


def test_seed_changes_phase_not_sequence():
    shifted = prbs7(127, 0x01)
    reference = prbs7(254)
    assert shifted != reference[:127]
    assert any(reference[k:k + 127] == shifted for k in range(127))


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def test_negative_length_fails():
    with pytest.raises(ValueError):
        prbs15(-1)
