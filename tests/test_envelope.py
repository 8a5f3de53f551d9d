import numpy as np
import pytest

from hiltor import envelope
from synthetic import EDGE, F0, recovery, tone, uneven_time

REFERENCE = 20.0


def settle(gain_db, reference=REFERENCE):
    time = uneven_time()
    emf, output = tone(time, gain_db(time))
    centres, gain = envelope.cycle_gain_db(time, emf, output)
    return envelope.settle_time_ns(centres, gain, EDGE, reference, end=time[-1])


def test_amplitude_on_uneven_steps():
    time = uneven_time(2e-9)
    centres, amplitude = envelope.tone_cycles(time, 0.3 * np.sin(2 * np.pi * F0 * time + 1.1) + 0.05)
    assert np.allclose(amplitude, 0.3, rtol=1e-6)
    assert len(centres) == int(time[-1] * F0)


def test_transducer_gain_counts_the_source_resistance():
    assert envelope.transducer_gain_db(0.5, 1.0) == pytest.approx(0.0)
    assert envelope.transducer_gain_db(1.0, 1.0) == pytest.approx(6.0206, abs=1e-4)


def test_ten_ns_recovery_reads_ln6_tau():
    assert settle(lambda t: recovery(t, REFERENCE, 6.0, 10e-9)) == pytest.approx(10 * np.log(6), abs=0.05)


def test_overshoot_counts_like_a_shortfall():
    assert settle(lambda t: recovery(t, REFERENCE, -6.0, 10e-9)) == pytest.approx(17.92, abs=0.05)


def test_thirty_ns_recovery_has_not_settled():
    # Its true 1 dB point is 54 ns, but the last 5 ns lie about 1 dB from the reference.
    assert settle(lambda t: recovery(t, REFERENCE, 6.0, 30e-9)) == 60.0


def test_dead_output_reads_sixty():
    assert settle(lambda t: np.full_like(t, -300.0)) == 60.0


def test_edge_is_the_control_edge_not_the_record_start():
    early = settle(lambda t: recovery(t, REFERENCE, 6.0, 10e-9, edge=2e-9))
    assert early == pytest.approx(17.92 - 3.0, abs=0.05)


def test_reference_off_by_half_a_db_fails_tail():
    assert settle(lambda t: recovery(t, REFERENCE, 6.0, 2e-9), reference=REFERENCE + 0.5) == 60.0


def test_missing_reference_fails():
    time = uneven_time(10e-9)
    emf, output = tone(time, np.full_like(time, REFERENCE))
    centres, gain = envelope.cycle_gain_db(time, emf, output)
    with pytest.raises(ValueError):
        envelope.settle_time_ns(centres, gain, EDGE, float("nan"))


def test_was_off_needs_twenty_db():
    time = uneven_time(10e-9)
    for off, expected in ((25.0, True), (10.0, False)):
        emf, output = tone(time, recovery(time, REFERENCE, 0.0, 1e-9, off_db=off))
        centres, gain = envelope.cycle_gain_db(time, emf, output)
        assert envelope.was_off(centres, gain, EDGE, REFERENCE) is expected


def test_bias_settle_takes_the_slower_current_in_either_order():
    time = np.linspace(0, 60e-9, 60001)
    fast = np.where(time > EDGE, 1 - np.exp(-(time - EDGE) / 1e-9), 0.0) * 5e-3
    slow = np.where(time > EDGE, 1 - np.exp(-(time - EDGE) / 2e-9), 0.0) * 10e-3
    for currents, finals in (([fast, slow], [5e-3, 10e-3]), ([slow, fast], [10e-3, 5e-3])):
        assert envelope.bias_settle_ns(time, currents, finals, EDGE) == pytest.approx(2 * np.log(20), abs=0.01)


def test_bias_that_never_starts_reads_sixty():
    time = np.linspace(0, 60e-9, 60001)
    assert envelope.bias_settle_ns(time, [np.zeros_like(time)], [5e-3], EDGE) == 60.0


def test_tone_ripple_on_a_settled_current_is_averaged_out():
    time = uneven_time()
    settled = np.where(time > EDGE, 1 - np.exp(-(time - EDGE) / 1e-9), 0.0) * 5e-3
    ripple = 1e-3 * np.sin(2 * np.pi * F0 * time)
    assert envelope.bias_settle_ns(time, [settled + ripple], [5e-3], EDGE) == pytest.approx(np.log(20), abs=0.02)


def test_current_check():
    assert envelope.current_settled(19.7e-3, 20e-3)
    assert not envelope.current_settled(19.5e-3, 20e-3)
    with pytest.raises(ValueError):
        envelope.current_settled(1e-3, 0.0)


def test_p1db_interpolates_between_bracketing_levels():
    levels = [-40, -22, -19, -16, -13]
    assert envelope.p1db_dbm(levels, [20.0, 19.9, 19.5, 18.5, 17.0]) == pytest.approx(-17.5)
    assert envelope.p1db_dbm(levels, [20.0, 19.8, 18.0, 17.0, 16.0]) == pytest.approx(-22 + 3 * 0.8 / 1.8)


def test_p1db_takes_the_first_crossing():
    # compression 0.2, 1.5, 0.5, 2.0: the first bracket is -22 to -19 dBm
    levels = [-40, -22, -19, -16, -13]
    assert envelope.p1db_dbm(levels, [20.0, 19.8, 18.5, 19.5, 18.0]) == pytest.approx(-22 + 3 * 0.8 / 1.3)


def test_p1db_without_a_bracket_is_none():
    levels = [-40, -22, -19, -16]
    assert envelope.p1db_dbm(levels, [20.0, 19.9, 19.7, 19.5]) is None
    assert envelope.p1db_dbm(levels, [20.0, 18.5, 17.0, 16.0]) is None


@pytest.mark.parametrize("levels, gains", [
    ([-18, -40, -16], [20.0, 19.5, 18.5]),
    ([-40, -18], [20.0, 19.5]),
    ([-40, -18, -16], [20.0, 19.5]),
    ([-40, -18, -16], [20.0, float("nan"), 18.5]),
])
def test_p1db_rejects_bad_input(levels, gains):
    with pytest.raises(ValueError):
        envelope.p1db_dbm(levels, gains)


def test_settled_after_both_orders():
    time = np.linspace(0, 2e-6, 2001)
    fast = np.where(time < 1.1e-6, 0.0, 10e-3)
    slow = np.where(time < 1.3e-6, 0.0, 5e-3)
    for currents, finals in (([fast, slow], [10e-3, 5e-3]), ([slow, fast], [5e-3, 10e-3])):
        assert envelope.settled_after(time, currents, finals, 1e-6) == pytest.approx(0.3e-6, abs=2e-9)


def test_settled_after_never_settling_is_none():
    time = np.linspace(0, 2e-6, 2001)
    assert envelope.settled_after(time, [np.full_like(time, 9e-3)], [10e-3], 1e-6) is None
    with pytest.raises(ValueError):
        envelope.settled_after(time, [time[:-1]], [10e-3], 1e-6)


def test_too_coarse_steps_fail():
    time = np.arange(0, 1e-9, 5e-12)
    with pytest.raises(ValueError):
        envelope.tone_cycles(time, np.sin(2 * np.pi * F0 * time))
