# ------------------------------------------------------------------------------
# test_prbs.py  PRBS7 bits and Gray symbol mapping
# ------------------------------------------------------------------------------

import pytest

from segboostdq.prbs import bits_from_symbols, planes, prbs7, symbols_from_bits


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

# x^7 + x^6 + 1 gives b[n] = b[n-7] xor b[n-6]. From 0x7F every earlier bit is
# 1, so b[0] to b[5] are 1 xor 1 = 0. Then b[6] = b[-1] xor b[0] = 1,
# b[7] to b[11] are pairs of zeros, b[12] = b[5] xor b[6] = 1 and
# b[13] = b[6] xor b[7] = 1.
FIRST_14 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def recurrence(count):
    history = [1] * 7
    for _ in range(count):
        history.append(history[-7] ^ history[-6])
    return history[7:]


def test_first_bits_by_hand():
    assert prbs7(14) == FIRST_14


def test_matches_recurrence():
    assert prbs7(300) == recurrence(300)


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_bad_state():
    with pytest.raises(ValueError):
        prbs7(10, state=0)
    with pytest.raises(ValueError):
        prbs7(10, state=0x80)


# ------------------------------------------------------------------------------
# Gray mapping
# ------------------------------------------------------------------------------

def test_gray_table():
    assert symbols_from_bits([0, 0, 0, 1, 1, 1, 1, 0]) == [0, 1, 2, 3]
    assert bits_from_symbols([0, 1, 2, 3]) == [0, 0, 0, 1, 1, 1, 1, 0]


def test_planes():
    m, l = planes([0, 1, 2, 3])
    assert m == [0, 0, 1, 1]
    assert l == [0, 1, 0, 1]


def test_round_trip_of_one_period():
    bits = prbs7(254)
    symbols = symbols_from_bits(bits)
    assert len(symbols) == 127
    assert bits_from_symbols(symbols) == bits
    m, l = planes(symbols)
    assert [2 * a + b for a, b in zip(m, l)] == symbols


def test_bad_input():
    with pytest.raises(ValueError):
        symbols_from_bits([1, 0, 1])
    with pytest.raises(ValueError):
        bits_from_symbols([4])
