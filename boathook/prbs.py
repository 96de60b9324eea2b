"""Pseudo-random bit sequences PRBS7 and PRBS15 (Fibonacci LFSR).

A sequence of degree m with polynomial x^m + x^(m-1) + 1 obeys the recurrence

    b[k] = b[k - m] XOR b[k - m + 1]

The seed holds the m bits that precede the first bit out: bit 0 of the seed is b[-1] (the most
recent), bit m-1 is b[-m] (the oldest). Each step computes the new bit from the seed's two top
bits, shifts it in at bit 0, and outputs it; the first bit out is element 0 of the returned list.

With the all-ones seed, PRBS7 starts 0 0 0 0 0 0 1 0 0 0 0 0 1 1 ... and PRBS15 starts with 14
zeros and a one. The period is 2^m - 1 bits (127 and 32767); over one period a sequence holds
2^(m-1) ones, its longest run of ones is m bits and of zeros m - 1 bits.
"""


def lfsr(n: int, degree: int, seed: int) -> list[int]:
    """First n bits of the maximal sequence x^degree + x^(degree-1) + 1 from seed (see module)."""
    mask = (1 << degree) - 1
    if n < 0:
        raise ValueError(f"bit count must be >= 0, got {n}")
    if seed & mask == 0 or seed & ~mask:
        raise ValueError(f"seed must be a nonzero {degree}-bit value, got {seed:#x}")
    state = seed
    bits = []
    for _ in range(n):
        new = ((state >> (degree - 1)) ^ (state >> (degree - 2))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """First n bits of PRBS7, x^7 + x^6 + 1: b[k] = b[k-7] XOR b[k-6]; period 127."""
    return lfsr(n, 7, seed)


def prbs15(n: int, seed: int = 0x7FFF) -> list[int]:
    """First n bits of PRBS15, x^15 + x^14 + 1: b[k] = b[k-15] XOR b[k-14]; period 32767."""
    return lfsr(n, 15, seed)
