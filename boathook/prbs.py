# ============================================================================================
# prbs.py: PRBS7 and PRBS15 bit sequences
# ============================================================================================


def lfsr(n: int, degree: int, seed: int) -> list[int]:
    """First n bits of x^degree + x^(degree-1) + 1, the seed's bit 0 holding b[-1]."""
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
    """First n bits of PRBS7, b[k] = b[k-7] XOR b[k-6]."""
    return lfsr(n, 7, seed)


def prbs15(n: int, seed: int = 0x7FFF) -> list[int]:
    """First n bits of PRBS15, b[k] = b[k-15] XOR b[k-14]."""
    return lfsr(n, 15, seed)
