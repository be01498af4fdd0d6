"""Cycle-by-cycle charge balance of the zamtherm converter, with its reading and one-point trim."""

import math
from dataclasses import dataclass, fields

import numpy as np

import trim

CYCLES = 8192
COUNT_MAX = 8191
PERIOD = 1e-6


@dataclass(frozen=True)
class Part:
    """One part at one supply and temperature, from its block simulations. SI units."""

    ptat: float  # P into the summing node
    sink: float  # sink current the switch takes from the summing node when on, above its off leakage
    leakage: float  # current lost from the summing node in either state
    pair_charge: float  # charge taken out beyond sink x period for one on and off pair, with its timing
    threshold: float  # charge on Cint at which the comparator calls for a packet
    decision_noise: float  # sigma of the comparator's decision, as charge on Cint
    period: float = PERIOD

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} = {value!r} is not a finite number")
        if self.ptat <= 0 or self.sink <= 0 or self.period <= 0 or self.decision_noise < 0:
            raise ValueError(f"P {self.ptat:.4g} A, sink {self.sink:.4g} A, period {self.period:.4g} s "
                             f"and decision noise {self.decision_noise:.4g} C must be positive")
        if not 0 < self.ptat - self.leakage < self.sink:
            raise ValueError(f"P less leakage ({self.ptat - self.leakage:.4g} A) lies outside 0 to the "
                             f"sink ({self.sink:.4g} A), so the loop cannot balance")

    @property
    def mu(self):
        """Packets per cycle that balance the charge, switching charge aside."""
        return (self.ptat - self.leakage) / self.sink


def convert(part, cycles=CYCLES, seed=0):
    """Packets over one conversion from reset, saturating at COUNT_MAX.

    charge is what Cint holds since reset, positive while P is ahead of the packets. The decision
    at the start of each cycle sets the packet for that whole cycle, and the first decision is
    taken on the integrator's state left by reset.
    """
    noise = (np.random.default_rng(seed).normal(0.0, part.decision_noise, cycles).tolist()
             if part.decision_noise > 0 else [0.0] * cycles)
    ptat_charge = part.period * (part.ptat - part.leakage)
    packet_charge = part.period * part.sink

    charge = 0.0
    packets = 0
    previous = None
    for cycle in range(cycles):
        packet = charge > part.threshold + noise[cycle]
        charge += ptat_charge
        if packet:
            charge -= packet_charge
            packets += 1
            # the decision under reset was the same as the first one, so no pair starts at reset
            if previous is False:
                charge -= part.pair_charge
        previous = packet
    return min(packets, COUNT_MAX)


def reading(curve, count, cycles=CYCLES):
    """Temperature that the nominal transfer curve gives for a count."""
    return trim.reading(curve, count / cycles)


def trim_code(curve, count_by_code, cycles=CYCLES):
    """The production trim: the code whose 37 C count lies nearest the nominal curve's."""
    return trim.pick_code(curve, {code: count / cycles for code, count in count_by_code.items()})


def worst(errors):
    """The error of largest size, with its sign."""
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to take the worst of")
    return max(errors, key=abs)
