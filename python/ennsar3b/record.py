"""Conversions read from a whole-converter transient"""

import dataclasses

import numpy as np

from . import metrics, raw
from .converter import BITS, LSB, code_from_bits


@dataclasses.dataclass
class Conversion:
    edge: float          # rising clock edge at the macro pin, the sampling instant
    end: float           # track edge that ends its conversion window
    differential: float  # source voltage at the edge
    code: int            # code put out after the next rising edge
    valid: bool
    converted: bool      # both cycles decided before their timeouts
    last_decision: float
    settled: float


def _level_bits(vectors, names, instants, threshold):
    return np.column_stack([metrics.value_at(vectors["time"], raw.voltage(vectors, name), instants) > threshold for name in names]).astype(int)


def plate_names(slices=7):
    """Bottom plates of every DAC: seven groups and the two merged unit plates."""
    return [f"xadc.b{side}{k}_{group}" for k in range(1, slices + 1) for side in "pn" for group in range(7)] + \
        [f"xadc.b{side}{merged}{k}" for k in range(1, slices + 1) for side in "pn" for merged in "uz"]


def conversions(vectors, vdd, first, count, slices=7, plates=True):
    """Conversions of the rising edges first .. first + count - 1 of a record that starts in track."""
    time = vectors["time"]
    half = vdd / 2
    clock = raw.voltage(vectors, "clk")
    rises = metrics.crossings(time, clock, half, rising=True)
    tracks = metrics.crossings(time, raw.voltage(vectors, "xadc.trk"), half, rising=True)
    if rises.size < first + count + 1:
        raise metrics.RecordError(f"the record holds {rises.size} rising clock edges, {first + count + 1} are needed")
    period = float(np.median(np.diff(rises)))

    # Sample the source and the outputs
    edges = rises[first:first + count]
    if tracks.size == 0 or tracks[-1] <= edges[-1]:
        raise metrics.RecordError("the record holds no track edge after its last conversion")
    ends = np.array([tracks[tracks > edge][0] for edge in edges])
    differential = metrics.value_at(time, raw.voltage(vectors, "srcp") - raw.voltage(vectors, "srcn"), edges)
    readout = rises[first + 1:first + count + 1] + period / 6
    codes = code_from_bits(_level_bits(vectors, [f"code{bit}" for bit in range(BITS)], readout, half))
    valid = _level_bits(vectors, ["valid"], readout, half)[:, 0].astype(bool)

    # Find decisions, timeouts and settling
    done = raw.voltage(vectors, "xadc.done")
    done_rises = metrics.crossings(time, done, half, rising=True)
    timeout_rises = metrics.crossings(time, raw.voltage(vectors, "xadc.tmo1"), half, rising=True)
    outputs = [np.minimum(raw.voltage(vectors, f"xadc.outp{k}"), raw.voltage(vectors, f"xadc.outn{k}")) for k in range(1, slices + 1)]
    if plates:
        cycle_two = metrics.crossings(time, raw.voltage(vectors, "xadc.c2"), half, rising=True)
        resets = metrics.crossings(time, raw.voltage(vectors, "xadc.ck"), half, rising=False)
    result = []
    for index, (edge, end) in enumerate(zip(edges, ends)):
        inside = done_rises[(done_rises > edge) & (done_rises < end)]
        timeout = timeout_rises[(timeout_rises > edge) & (timeout_rises < end)]
        cycle_one = inside.size >= 1 and (timeout.size == 0 or inside[0] < timeout[0])
        converted = bool(cycle_one and inside.size >= 2 and valid[index])

        # Take the last comparator to decide after cycle 2 starts
        last = end
        if inside.size >= 1:
            decisions = []
            for wave in outputs:
                falling = metrics.crossings(time, wave, half, rising=False)
                later = falling[(falling > inside[0]) & (falling < end)]
                decisions.append(later[0] if later.size else end)
            last = max(decisions)

        # Settle the plates up to the end of cycle 2
        # ck falls once cycle 2 has decided, and the comparators' reset kicks the plates, which
        # no decision of this conversion sees any more.
        settled = edge
        if plates and inside.size >= 1:
            started = cycle_two[(cycle_two > inside[0]) & (cycle_two < end)]
            stopped = resets[(resets > started[0]) & (resets < end)] if started.size else resets[:0]
            stop = (stopped[0] if stopped.size else end) - 0.01e-9
            for name in plate_names(slices):
                settled = max(settled, metrics.settling_time(time, raw.voltage(vectors, name), inside[0], stop, LSB / 8))
        result.append(Conversion(edge, end, float(differential[index]), int(codes[index]), bool(valid[index]), converted, float(last), float(settled)))
    return result


def supply_power_mw(vectors, sources, start, end):
    """Mean power delivered by voltage sources named as (source, node it drives) over [start, end]."""
    supplies = {}
    for source, node in sources:
        current = -raw.current(vectors, source)
        supplies[source] = (raw.voltage(vectors, node), current)
    return metrics.average_power_mw(vectors["time"], supplies, start, end)
