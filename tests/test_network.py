import numpy as np
import pytest

from terraphase import network


def linear_ring(v0=0.4, resistance=10e3, gain=2.5e12):
    # vctl = v0 + I r and f = k I, sampled from 1 to 30 uA
    current = np.linspace(1e-6, 30e-6, 30)
    return network.Ring(current, v0 + current * resistance, gain * current)


@pytest.mark.parametrize("vreturn", [1.2, 0.0])
def test_current_matches_the_hand_solution(vreturn):
    ring = linear_ring()
    r1, r2 = 50e3, 200e3
    vin = 0.9
    conductance = 1 / r1 + 1 / r2
    hand = (vin / r1 + vreturn / r2 - 0.4 * conductance) / (1 + 10e3 * conductance)
    assert network.ring_current(ring, vin, r1, r2, vreturn) == pytest.approx(hand, rel=1e-9)


def test_linear_ring_gives_a_straight_curve():
    result = network.curve(linear_ring(), 0.6, 1.2, 50e3, 200e3, 1.2)
    assert result.error_pct() == pytest.approx(0.0, abs=1e-6)


def test_a_bent_vctl_bends_the_curve():
    current = np.linspace(1e-6, 30e-6, 30)
    ring = network.Ring(current, 0.35 + 0.05 * np.log(current / 1e-6), 2.5e12 * current)
    result = network.curve(ring, 0.6, 1.2, 50e3, 200e3, 1.2)
    assert result.error_pct() > 0.1


def test_input_beyond_the_measured_ring_fails():
    with pytest.raises(network.NetworkError, match="outside its measured range"):
        network.ring_current(linear_ring(), 3.0, 50e3, 200e3, 1.2)


def test_ring_must_be_measured_at_rising_currents():
    with pytest.raises(network.NetworkError, match="must rise"):
        network.Ring(np.array([2e-6, 1e-6]), np.array([0.4, 0.5]), np.array([1e6, 2e6]))
