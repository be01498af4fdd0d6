"""Cycle-by-cycle charge balance of the zamtherm converter, with its reading and one-point trim."""

import math
from dataclasses import dataclass, fields

import numpy as np

import rotation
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


def rotation_schedule(cycles=CYCLES):
    """(state, cycles) for each rotation state in the order the control's pointer takes them over
    one conversion. Its dwell accumulator adds the state count each cycle and steps on each wrap
    past cycles, so the pointer sits in state 10 n // cycles during cycle n."""
    # with fewer cycles than states the pointer would have to step more than once a cycle
    if not isinstance(cycles, int) or cycles < rotation.STATES:
        raise ValueError(f"a conversion of {cycles!r} cycles, not at least {rotation.STATES}")
    starts = [-(-state * cycles // rotation.STATES) for state in range(rotation.STATES + 1)]
    return [(state, end - begin) for state, (begin, end) in enumerate(zip(starts, starts[1:]))]


def convert(part, cycles=CYCLES, seed=0):
    """Packets over one conversion from reset, saturating at COUNT_MAX.

    part is one Part, or one Part for each rotation state, which the conversion takes in turn for
    the cycles the control spends in each. charge is what Cint holds since reset, positive
    while P is ahead of the packets. The decision at the start of each cycle sets the packet for
    that whole cycle, and the first decision is taken on the integrator's state left by reset.
    """
    if isinstance(part, Part):
        schedule = [(part, cycles)]
    else:
        parts = list(part)
        if len(parts) != rotation.STATES or not all(isinstance(each, Part) for each in parts):
            raise ValueError(f"expected a Part for each of the {rotation.STATES} rotation states")
        # one noise draw serves the whole conversion
        if len({each.decision_noise for each in parts}) != 1:
            raise ValueError("the rotation states differ in decision noise")
        schedule = [(parts[state], length) for state, length in rotation_schedule(cycles)]
    decision_noise = schedule[0][0].decision_noise

    noise = (np.random.default_rng(seed).normal(0.0, decision_noise, cycles).tolist()
             if decision_noise > 0 else [0.0] * cycles)

    charge = 0.0
    packets = 0
    previous = None
    first = 0
    for active, length in schedule:
        ptat_charge = active.period * (active.ptat - active.leakage)
        packet_charge = active.period * active.sink
        for cycle in range(first, first + length):
            packet = charge > active.threshold + noise[cycle]
            charge += ptat_charge
            if packet:
                charge -= packet_charge
                packets += 1
                # the decision under reset was the same as the first one, so no pair starts at reset
                if previous is False:
                    charge -= active.pair_charge
            previous = packet
        first += length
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
