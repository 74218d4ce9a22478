from dataclasses import dataclass

import numpy as np

from terraphase import tuning


class NetworkError(ValueError):
    pass


@dataclass
class Ring:
    """Ring and buffers at one process and temperature, as measured against their supply current."""

    current: np.ndarray
    vctl: np.ndarray
    frequency: np.ndarray

    def __post_init__(self):
        if len(self.current) < 2 or np.any(np.diff(self.current) <= 0):
            raise NetworkError("the measured ring current must rise from point to point")

    def vctl_at(self, current):
        self._inside(current)
        return np.interp(current, self.current, self.vctl)

    def frequency_at(self, current):
        self._inside(current)
        return np.interp(current, self.current, self.frequency)

    def _inside(self, current):
        if not self.current[0] <= current <= self.current[-1]:
            raise NetworkError(
                f"{current * 1e6:.3g} uA lies outside the measured {self.current[0] * 1e6:.3g} to {self.current[-1] * 1e6:.3g} uA"
            )


def ring_current(ring, vin, r1, r2, vreturn):
    """Current into vctl where R1 from vin and R2 from vreturn meet the ring."""

    def excess(current):
        vctl = ring.vctl_at(current)
        return (vin - vctl) / r1 + (vreturn - vctl) / r2 - current

    low, high = ring.current[0], ring.current[-1]
    if excess(low) < 0 or excess(high) > 0:
        raise NetworkError(f"at vin = {vin:.3g} V the network drives the ring outside its measured range")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def curve(ring, low, high, r1, r2, vreturn, steps=tuning.STEPS):
    inputs = np.linspace(low, high, steps)
    frequencies = np.array([ring.frequency_at(ring_current(ring, vin, r1, r2, vreturn)) for vin in inputs])
    return tuning.Curve(inputs, frequencies)


def measured_ring(table, after):
    """The ring of one instance from the characteristic run, one point per input plateau."""
    time = table["time"]
    stretches = tuning.plateaus(time, table["vin"])
    clocks = tuning.edges(time, table["phase_a"])
    current, vctl, frequency = [], [], []
    for start, end, _ in stretches:
        begin = max(start + tuning.SETTLE, after)
        try:
            frequency.append(tuning.frequency(clocks, begin, end))
        except tuning.TuningError:
            # The lowest plateaus may hold a ring too slow for their length,
            # or one that has stopped; they only narrow the measured range.
            if not frequency:
                continue
            raise
        inside = (time >= begin) & (time <= end)
        weights = np.gradient(time[inside])
        current.append(np.average(table["ring_a"][inside], weights=weights))
        vctl.append(np.average(table["vctl_a"][inside], weights=weights))
    return Ring(np.array(current), np.array(vctl), np.array(frequency))
