import numpy as np
import pytest

from measure import MeasureError, eye
from measure.post import PrbsWave
from measure.prbs import BIT_PS, PERIOD_BITS, SETTLE_BITS, prbs7, window_bits
from signals import first_bits_short, outputs, pattern

PS = 1e-12


def measured(time, outp, outn):
    bits = [pattern()[k] for k in window_bits()]
    differential = outp - outn
    alignment = eye.align(time, differential, bits, SETTLE_BITS)
    return bits, differential, alignment.delay, alignment.errors


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_known_eye():
    time, outp, outn = outputs(swing=0.5, delay_ps=37.0, rise_ps=20.0, fall_ps=20.0)
    bits, differential, delay, errors = measured(time, outp, outn)
    assert errors == 0
    high, low = eye.settled_levels(time, outp, bits, SETTLE_BITS, delay, 1)
    assert high - low == pytest.approx(0.5, rel=1e-3)
    rise, fall = eye.edge_times(time, outp, bits, SETTLE_BITS, delay, high, low, 1)
    # 20-80% of a 20 ps linear edge
    assert rise == pytest.approx(12.0, abs=0.3)
    assert fall == pytest.approx(12.0, abs=0.3)
    crossings = eye.zero_crossings(time, differential, 2e-9, 7e-9)
    assert eye.jitter_pp(crossings) < 0.5
    dh, dl = eye.settled_levels(time, differential, bits, SETTLE_BITS, delay, 1)
    assert dh - dl == pytest.approx(1.0, rel=1e-3)
    assert eye.crossing_percent(time, differential, bits, SETTLE_BITS, delay, dh, dl) == \
        pytest.approx(50.0, abs=1.0)


def test_double_swing_and_slow_edges_scale():
    time, outp, outn = outputs(swing=1.0, rise_ps=40.0, fall_ps=40.0)
    bits, _, delay, _ = measured(time, outp, outn)
    high, low = eye.settled_levels(time, outp, bits, SETTLE_BITS, delay, 1)
    assert high - low == pytest.approx(1.0, rel=1e-3)
    rise, fall = eye.edge_times(time, outp, bits, SETTLE_BITS, delay, high, low, 1)
    assert rise == pytest.approx(24.0, abs=0.5)
    assert fall == pytest.approx(24.0, abs=0.5)


def test_rise_and_fall_are_not_swapped():
    time, outp, outn = outputs(rise_ps=10.0, fall_ps=30.0)
    bits, _, delay, _ = measured(time, outp, outn)
    high, low = eye.settled_levels(time, outp, bits, SETTLE_BITS, delay, 1)
    rise, fall = eye.edge_times(time, outp, bits, SETTLE_BITS, delay, high, low, 1)
    assert rise == pytest.approx(6.0, abs=0.3)
    assert fall == pytest.approx(18.0, abs=0.4)


def test_inverted_output_is_all_errors():
    time, outp, outn = outputs()
    _, _, _, errors = measured(time, outn, outp)
    # the search may slide by a bit, so at least most bits are wrong
    assert errors > PERIOD_BITS // 3


def test_delay_is_found():
    time, outp, outn = outputs(delay_ps=83.0)
    _, _, delay, errors = measured(time, outp, outn)
    assert errors == 0
    # output crossings 93 ps after the source boundaries, against 10 ps at the source
    assert delay / PS == pytest.approx(83.0, abs=0.3)


def test_eye_centre_and_width_of_a_clean_eye():
    # output crossings 47 ps after each source boundary, the source's own 10 ps after it,
    # so the zero-error span of delays runs from 17 to 57 ps
    time, outp, outn = outputs(delay_ps=37.0)
    alignment = eye.align(time, outp - outn, [pattern()[k] for k in window_bits()], SETTLE_BITS)
    assert alignment.errors == 0
    assert alignment.delay / PS == pytest.approx(37.0, abs=0.3)
    assert alignment.width_ps() == pytest.approx(BIT_PS, abs=0.6)


def test_late_edges_narrow_the_eye_and_move_its_centre():
    # OUTP rising 4 ps late moves the differential crossing of rising data by 2 ps, so the
    # span is 19 to 57 ps: 38 ps wide about 38 ps
    time, outp, outn = outputs(delay_ps=37.0, late_p_ps=4.0)
    wave = PrbsWave(time, outp, outn)
    assert wave.errors == 0
    assert wave.delay / PS == pytest.approx(38.0, abs=0.3)
    assert wave.eye_width() == pytest.approx(BIT_PS - 2.0, abs=0.6)
    assert wave.jitter() == pytest.approx(2.0, abs=0.1)


def test_eye_height_takes_the_worst_bits():
    # the first bit of each run reaches 60% of the settled differential swing of 1 V
    time, outp, outn = first_bits_short(swing=1.0, first=0.6)
    wave = PrbsWave(time, outp, outn)
    assert wave.errors == 0
    assert wave.eye_height() == pytest.approx(0.6, abs=2e-3)
    assert wave.eye_height_percent() == pytest.approx(60.0, abs=0.2)
    # crossings 10 or 12.5 ps into the edges, so the eye is 37.5 ps wide
    assert wave.eye_width() == pytest.approx(BIT_PS - 2.5, abs=0.6)


def test_clean_eye_is_as_high_as_its_swing():
    time, outp, outn = outputs(swing=0.5)
    wave = PrbsWave(time, outp, outn)
    assert wave.eye_height() == pytest.approx(1.0, abs=1e-3)
    assert wave.eye_height_percent() == pytest.approx(100.0, abs=0.1)


def test_closed_eye_has_negative_height():
    time, outp, outn = first_bits_short(swing=1.0, first=0.6)
    bits = [pattern()[k] for k in window_bits()]
    # sampling on the edges, 20 ps off the centre
    centre = eye.align(time, outp - outn, bits, SETTLE_BITS).delay
    assert eye.eye_height(time, outp - outn, bits, SETTLE_BITS, centre + 20 * PS) < 0


def test_eye_past_the_search_has_no_width():
    time, outp, outn = outputs(delay_ps=37.0)
    bits = [pattern()[k] for k in window_bits()]
    alignment = eye.align(time, outp - outn, bits, SETTLE_BITS, earliest_ps=30.0)
    assert alignment.errors == 0
    with pytest.raises(MeasureError, match="delay search"):
        alignment.width_ps()


@pytest.mark.parametrize("counts, run", [
    ([3, 0, 0, 1, 0, 0, 0, 2], (4, 6)),
    ([2, 0, 0, 0, 1, 0, 0, 3], (1, 3)),
    ([5, 2, 2, 4, 2, 2, 2, 2], (4, 7)),
    ([0, 0, 1, 0, 0], (0, 1)),
])
def test_widest_run_of_the_fewest_errors(counts, run):
    assert eye.widest_run(counts) == run


def test_slow_fall_moves_crossing_up():
    time, outp, outn = outputs(rise_ps=10.0, fall_ps=30.0)
    bits, differential, delay, _ = measured(time, outp, outn)
    high, low = eye.settled_levels(time, differential, bits, SETTLE_BITS, delay, 1)
    # a slow fall holds the ones longer: 10 ps up against 30 ps down meet at 75%
    high_crossing = eye.crossing_percent(time, differential, bits, SETTLE_BITS, delay, high, low)
    assert high_crossing == pytest.approx(75.0, abs=1.5)
    time, outp, outn = outputs(rise_ps=30.0, fall_ps=10.0)
    bits, differential, delay, _ = measured(time, outp, outn)
    high, low = eye.settled_levels(time, differential, bits, SETTLE_BITS, delay, 1)
    low_crossing = eye.crossing_percent(time, differential, bits, SETTLE_BITS, delay, high, low)
    assert low_crossing == pytest.approx(25.0, abs=1.5)


def test_jitter_of_known_offsets():
    period = BIT_PS * PS
    crossings = np.array([1, 2, 3, 4]) * period + np.array([0, 3, -2, 1]) * PS
    assert eye.jitter_pp(crossings) == pytest.approx(5.0, abs=1e-6)
    assert eye.jitter_pp(crossings[::-1]) == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_vce_worst_in_both_orders(order):
    current = np.array([0.0, 1e-3, 2e-3, 1e-3, 0.0])
    low = ("low", current, np.array([2.0, 1.0, 1.1, 1.2, 2.0]))
    high = ("high", current, np.array([0.5, 1.3, 1.4, 1.35, 0.5]))
    devices = [low, high][::order]
    value, name = eye.vce_max(devices)
    assert name == "high"
    assert value == pytest.approx(1.4)


def test_vce_ignores_the_off_state():
    current = np.array([1e-6, 1e-3, 1e-3])
    value, _ = eye.vce_max([("a", current, np.array([2.5, 1.0, 1.1]))])
    assert value == pytest.approx(1.1)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        eye.align(time, np.zeros(99), [0, 1], 0)
    with pytest.raises(MeasureError):
        eye.align(time[::-1], np.zeros(100), [0, 1], 0)
    with pytest.raises(MeasureError):
        eye.align(time, np.full(100, np.nan), [0, 1], 0)
    with pytest.raises(MeasureError):
        eye.vce_max([])
    with pytest.raises(MeasureError):
        eye.jitter_pp([1e-12])


@pytest.mark.parametrize("order", [1, -1])
def test_vce_above_nominal_in_both_orders(order):
    current = np.array([0.0, 0.05e-3, 0.3e-3, 0.05e-3])
    quiet = ("quiet", current, np.array([1.9, 1.8, 1.2, 1.9]), 0.1e-3)
    loud = ("loud", current, np.array([0.2, 0.2, 1.7, 0.2]), 0.1e-3)
    value, name = eye.vce_above([quiet, loud][::order])
    assert name == "loud"
    assert value == pytest.approx(1.7)


def test_vce_above_nominal_ignores_a_device_under_its_limit():
    current = np.array([0.0, 0.09e-3, 0.05e-3])
    value, name = eye.vce_above([("off", current, np.array([2.2, 2.1, 2.0]), 0.1e-3)])
    assert (value, name) == (0.0, None)


def test_vce_above_nominal_refuses_garbled_input():
    with pytest.raises(MeasureError):
        eye.vce_above([("a", np.zeros(3), np.zeros(2), 1e-4)])
    with pytest.raises(MeasureError):
        eye.vce_above([("a", np.array([1e-3, np.nan]), np.ones(2), 1e-4)])
