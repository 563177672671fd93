import numpy as np
import pytest

from echelon import bench, threshold
from echelon.ngspice import SimulationError

CASES = bench.ROOT / "tests" / "cases" / "threshold"
NMAX = threshold.NMAX


# bisection

@pytest.mark.parametrize("flip_mv", [0.0371, -0.6213, 0.9902])
def test_bisect_finds_a_known_flip(flip_mv):
    tried = []

    def decide(vin_mv):
        tried.append(vin_mv)
        return vin_mv > flip_mv

    found, low, high = threshold.bisect(decide, -1.0, 1.0, False, True, 0.02)
    assert high - low <= 0.02
    assert low <= flip_mv <= high
    assert found == pytest.approx(flip_mv, abs=0.01)
    assert len(tried) == 7


def test_bisect_refuses_a_bracket_that_does_not_flip():
    with pytest.raises(threshold.ThresholdError, match="no flip"):
        threshold.bisect(lambda vin_mv: True, -1.0, 1.0, True, True, 0.02)
    with pytest.raises(threshold.ThresholdError, match="no flip"):
        threshold.bisect(lambda vin_mv: False, -1.0, 1.0, False, False, 0.02)


def test_bisect_refuses_an_inverted_decision():
    with pytest.raises(threshold.ThresholdError, match="inverted"):
        threshold.bisect(lambda vin_mv: vin_mv < 0, -1.0, 1.0, True, False, 0.02)


# forced decisions

def decision_waves(force_ns, done_ns, dec, stop_ns=60.0):
    times = np.linspace(0, stop_ns, 6001)
    settled = times > (done_ns if done_ns is not None else stop_ns)
    waves = {"time": times * 1e-9, "v(loop)": np.zeros_like(times), "v(dec)": np.where(settled, dec, 0.0)}
    waves["v(force)"] = np.zeros_like(times) if force_ns is None else (times > force_ns) * 1.2
    waves["v(done)"] = np.zeros_like(times) if done_ns is None else (times > done_ns) * 1.2
    return waves


def test_forced_decision_after_force():
    dec, forced, force = threshold.forced_decision(decision_waves(40.0, 41.0, 1.2), 0.6, "case")
    assert dec is True and forced is True
    assert force == pytest.approx(40.0, abs=0.02)


def test_natural_decision_before_force():
    dec, forced, force = threshold.forced_decision(decision_waves(None, 20.0, 0.0), 0.6, "case")
    assert dec is False and forced is False and force is None
    # FORCE raised after DONE does not make the decision forced
    assert threshold.forced_decision(decision_waves(30.0, 20.0, 1.2), 0.6, "case")[1] is False


def test_missing_or_late_done_fails():
    with pytest.raises(threshold.ThresholdError, match="no DONE"):
        threshold.forced_decision(decision_waves(40.0, None, 1.2), 0.6, "case")
    with pytest.raises(threshold.ThresholdError, match="no time"):
        threshold.forced_decision(decision_waves(40.0, 59.8, 1.2), 0.6, "case")


def test_forced_decision_from_a_wave_file():
    waves = threshold.model.read_waves(CASES / "forced.txt")
    dec, forced, force = threshold.forced_decision(waves, 0.6, "forced")
    assert dec is False and forced is True
    # the step from 36.0 to 36.1 ns crosses half the supply midway
    assert force == pytest.approx(36.05, abs=0.005)


def test_missing_or_garbled_wave_file_fails():
    with pytest.raises(SimulationError, match="no waveform"):
        threshold.model.read_waves(CASES / "none.txt")
    with pytest.raises(SimulationError, match="not all numbers"):
        threshold.model.read_waves(CASES / "garbled.txt")


# lead growth

def edges(first_lead, gains, period=3.0):
    pt = 10 + period * np.arange(len(gains) + 1)
    return {"pt": pt, "nt": pt + first_lead + np.concatenate([[0], np.cumsum(gains)])}


def test_loop_gain_from_loop_one_to_nmax():
    # 0.03 ns in each loop up to loop NMAX, then 0.5 ns, which must not count
    found = threshold.loop_gain(edges(0.4, [0.03] * (NMAX - 1) + [0.5] * 3))
    assert found == pytest.approx(0.03, abs=1e-9)


def test_loop_gain_sign_follows_ring_n_edge_minus_ring_p_edge():
    # ring N falling behind ring P is a lead of P that grows
    assert threshold.loop_gain(edges(0.0, [0.02] * NMAX)) == pytest.approx(0.02, abs=1e-9)
    swapped = edges(0.0, [0.02] * NMAX)
    swapped = {"pt": swapped["nt"], "nt": swapped["pt"]}
    assert threshold.loop_gain(swapped) == pytest.approx(-0.02, abs=1e-9)


def test_loop_gain_needs_nmax_edges():
    with pytest.raises(threshold.ThresholdError, match="fewer than"):
        threshold.loop_gain(edges(0.0, [0.02] * (NMAX - 2)))


def test_growth_ratios_known_values():
    # 20 ps per loop per mV, so 2 ps per loop at 0.1 mV
    above, below, worst = threshold.growth_ratios(0.0016, -0.0012, 0.02, 0.1)
    assert above == pytest.approx(0.8) and below == pytest.approx(0.6)
    assert worst == pytest.approx(0.6)


def test_growth_ratios_take_the_smaller_in_either_order():
    assert threshold.growth_ratios(0.0012, -0.0016, 0.02, 0.1)[2] == pytest.approx(0.6)
    assert threshold.growth_ratios(0.0016, -0.0012, 0.02, 0.1)[2] == pytest.approx(0.6)


def test_growth_against_the_input_counts_negative():
    # below the threshold a lead of P that still grows is a lead the wrong way
    above, below, worst = threshold.growth_ratios(0.002, 0.0004, 0.02, 0.1)
    assert above == pytest.approx(1.0) and below == pytest.approx(-0.2)
    assert worst == pytest.approx(-0.2)


def test_growth_ratios_refuse_a_gain_that_is_not_positive():
    with pytest.raises(threshold.ThresholdError, match="not positive"):
        threshold.growth_ratios(0.002, -0.002, 0.0, 0.1)
