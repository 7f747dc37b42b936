import numpy as np
import pytest

from viodemod.measure import kept_decision_offset, kick

PERIOD = 10e-6
FIRST_RISE = 5e-6
LEAD = 0.5e-6
BITS = (1, 0, 1, 0)
STARTS = 20e-6 - LEAD + 20e-6 * np.arange(4)
TIME = np.linspace(0, 120e-6, 120001)
HALF = 0.9


def side(first_edge, delay_rise, delay_fall, invert=False):
    """One side's q, deciding at its own edges every period, with the envelope `delay` late."""
    q = np.zeros_like(TIME)
    level = 0
    for edge in np.arange(first_edge, TIME[-1], PERIOD):
        for start, bit in zip(STARTS, BITS):
            delay = delay_rise if bit else delay_fall
            if edge >= start + delay:
                level = bit
        q[TIME >= edge + 0.5e-6] = level ^ invert
    return q * 2 * HALF


def comparator(delay_rise, delay_fall, invert=False):
    return (side(FIRST_RISE, delay_rise, delay_fall, invert),
            side(FIRST_RISE + PERIOD / 2, delay_rise, delay_fall, invert))


def kept(qr, qf, bits=BITS):
    return kept_decision_offset(TIME, qr, qf, bits, STARTS, FIRST_RISE, PERIOD, HALF)


def test_fast_envelope_keeps_a_clock_after_the_first_new_decision():
    # the decision LEAD after each edge already reads the new bit
    assert kept(*comparator(0.2e-6, 0.2e-6)) == pytest.approx(LEAD + PERIOD)


def test_slow_envelope_moves_the_kept_decision_a_slot_later():
    assert kept(*comparator(3e-6, 3e-6)) == pytest.approx(LEAD + PERIOD / 2 + PERIOD)


@pytest.mark.parametrize("rise, fall", [(0.2e-6, 3e-6), (3e-6, 0.2e-6)])
def test_the_later_polarity_sets_the_kept_decision(rise, fall):
    assert kept(*comparator(rise, fall)) == pytest.approx(LEAD + PERIOD / 2 + PERIOD)


def test_swapped_sides_read_other_edges():
    qr, qf = comparator(0.2e-6, 3e-6)
    assert kept(qf, qr) != pytest.approx(kept(qr, qf))


def test_inverted_decisions_fail():
    with pytest.raises(ValueError):
        kept(*comparator(0.2e-6, 0.2e-6, invert=True))


def test_bits_without_both_transitions_fail():
    with pytest.raises(ValueError):
        kept(*comparator(0.2e-6, 0.2e-6), bits=(1, 1, 1, 1))
    with pytest.raises(ValueError):
        kept(*comparator(0.2e-6, 0.2e-6), bits=(1, 0, 0, 0))


KICK_TIME = np.linspace(0, 10e-6, 10001)
EDGE = 5e-6


def bump(height):
    trend = 1.2 + 1e3 * KICK_TIME  # 1 mV/us
    shape = np.where(KICK_TIME >= EDGE, np.exp(-(KICK_TIME - EDGE) / 0.3e-6), 0.0)
    return trend + height * shape


def test_kick_of_a_known_bump():
    assert kick(KICK_TIME, bump(2e-3), EDGE) == pytest.approx(2e-3, rel=1e-3)
    assert kick(KICK_TIME, bump(-0.5e-3), EDGE) == pytest.approx(0.5e-3, rel=1e-3)


def test_trend_alone_is_no_kick():
    assert kick(KICK_TIME, bump(0.0), EDGE) < 1e-9


def test_bigger_bump_reads_bigger():
    assert kick(KICK_TIME, bump(1e-3), EDGE) < kick(KICK_TIME, bump(3e-3), EDGE)
    assert kick(KICK_TIME, bump(3e-3), EDGE) > kick(KICK_TIME, bump(1e-3), EDGE)


def test_kick_outside_the_record_fails():
    with pytest.raises(ValueError):
        kick(KICK_TIME, bump(1e-3), 9.5e-6)
