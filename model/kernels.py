import math
from collections import namedtuple

import numba
import numpy as np
from scipy.signal import lfilter

import equations

IDLE, COUNT, WAIT = 0, 1, 2

# engaged holds the sample of each damping step, or -1
Outcome = namedtuple("Outcome", "wake strobe_tick strobe_bit engaged envelope")


class Chain:
    """The tank, damping, schmitt trigger, detector and decoder settings of both kernels, in samples and volts."""

    def __init__(self, parameters, sample_hz):
        tank, damp = parameters["tank"], parameters["damp"]
        schmitt, detector, decoder = parameters["schmitt"], parameters["detector"], parameters["decoder"]
        self.sample_s = 1 / sample_hz

        # envelope per sample with no step, step 1 and both steps engaged
        shunts = (damp["shunt1_ohm"], damp["shunt2_ohm"])
        levels = [1.0] + [equations.damped_level(tank, shunt) for shunt in shunts]
        taus = [equations.tank_envelope_tau(tank)] + [equations.damped_envelope_tau(tank, shunt) for shunt in shunts]
        self.decays = np.array([equations.envelope_decay(self.sample_s, tau) for tau in taus])
        self.weights = np.array([level * (1 - decay) for level, decay in zip(levels, self.decays)])
        self.threshold = damp["threshold_v"]
        self.dwell_samples = int(math.ceil(damp["dwell_s"] * sample_hz - 1e-6))

        self.upper = schmitt["upper_v"]
        self.lower = schmitt["lower_v"]
        self.top = detector["top_v"]
        self.rise_per_sample = detector["recharge_v_per_s"] * self.sample_s
        self.fall_per_sample = (detector["recharge_v_per_s"] - detector["discharge_v_per_s"]) * self.sample_s
        self.pulse_samples = max(1, int(round(detector["pulse_s"] * sample_hz)))
        self.assert_v = detector["assert_v"]
        self.release_v = detector["release_v"]
        ratio = sample_hz / decoder["clock_hz"]
        if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
            raise ValueError(f"the sample rate {sample_hz:g} Hz is no multiple of the decoder clock")
        self.samples_per_tick = int(round(ratio))
        self.sample_delay = int(decoder["sample_delay"])
        self.edge_window = int(decoder["edge_window"])

    def arguments(self):
        return (self.weights, self.decays, self.threshold, self.dwell_samples,
                self.upper, self.lower, self.top, self.rise_per_sample, self.fall_per_sample, self.pulse_samples,
                self.assert_v, self.release_v, self.samples_per_tick, self.sample_delay, self.edge_window)


# hold level on a linear segment, clamped between ground and the recharge's top
def _segment_level(level, slope, steps, top):
    return min(top, max(0.0, level + slope * steps))


# the numpy kernel calls the plain functions, the numba kernel compiled copies.
# nothing is cached on disk, because numba would check only this file for
# changes and keep stale copies of the equations inside a cached _run
_hold = numba.njit(_segment_level)
_envelope = numba.njit(equations.envelope_sample)
_engages = numba.njit(equations.damping_engages)


@numba.njit
def _run(keying, carrier, background, weights, decays, threshold, dwell_samples,
         upper, lower, top, rise, fall, pulse_samples, assert_v, release_v,
         samples_per_tick, sample_delay, edge_window):
    count_samples = keying.size
    envelope = np.empty(count_samples)
    engaged = np.full(2, -1, dtype=np.int64)
    wake = np.zeros(count_samples, dtype=np.uint8)
    strobe_tick = np.empty(count_samples // (samples_per_tick * sample_delay) + 1, dtype=np.int64)
    strobe_bit = np.empty(strobe_tick.size, dtype=np.uint8)
    strobes = 0

    level = 0.0
    steps = 0
    first = 0

    state = 0
    start = 0
    start_level = top
    slope = rise
    pulsing = False
    pulse_end = 0
    latch = 0

    meta = 0
    sync = 0
    last = 0
    decoder = IDLE
    count = 0
    held = 0

    for index in range(count_samples):
        level = _envelope(level, keying[index], weights[steps], decays[steps])
        envelope[index] = level
        value = level * carrier[index] + background[index]

        # a step takes effect from the next sample
        if steps < 2 and _engages(steps, value, index - first, threshold, dwell_samples):
            engaged[steps] = index
            if steps == 0:
                first = index
            steps += 1

        edge = False
        if state == 0 and value > upper:
            state = 1
            edge = True
        elif state == 1 and value < lower:
            state = 0
            edge = True

        if pulsing and index == pulse_end:
            start_level = _hold(start_level, slope, index - start, top)
            start = index
            slope = rise
            pulsing = False
        if edge and not pulsing:
            start_level = _hold(start_level, slope, index - start, top)
            start = index
            slope = fall
            pulsing = True
            pulse_end = index + pulse_samples
        hold = _hold(start_level, slope, index - start, top)

        if latch == 0 and hold < assert_v:
            latch = 1
        elif latch == 1 and hold > release_v:
            latch = 0
        wake[index] = latch

        if index % samples_per_tick == 0:
            tick = index // samples_per_tick
            transition = sync != last
            if decoder == IDLE:
                if transition:
                    decoder = COUNT
                    count = 0
            elif decoder == COUNT:
                if count == sample_delay - 1:
                    decoder = WAIT
                    count = 0
                    held = 1 - sync
                else:
                    count += 1
            else:
                if transition:
                    decoder = COUNT
                    count = 0
                    strobe_tick[strobes] = tick
                    strobe_bit[strobes] = held
                    strobes += 1
                elif count == edge_window - 1:
                    decoder = IDLE
                    count = 0
                else:
                    count += 1
            last = sync
            sync = meta
            meta = latch

    return wake, strobe_tick[:strobes], strobe_bit[:strobes], engaged, envelope


def _inputs(keying, carrier, background):
    arrays = [np.ascontiguousarray(array, dtype=np.float64) for array in (keying, carrier, background)]
    if arrays[0].ndim != 1 or any(array.shape != arrays[0].shape for array in arrays):
        raise ValueError("keying, carrier and background must be one-dimensional and of one length")
    return arrays


# the schmitt input is the tank envelope times the carrier at the pins, plus
# whatever else reaches them (the chain's noise, or a test signal)
def run_numba(keying, carrier, background, chain):
    return Outcome(*_run(*_inputs(keying, carrier, background), *chain.arguments()))


# the same chain in plain numpy, event by event, for the speed comparison

def _tank_numpy(keying, carrier, background, chain):
    count_samples = keying.size
    envelope = np.empty(count_samples)
    signal = np.empty(count_samples)
    engaged = np.full(2, -1, dtype=np.int64)
    start, level = 0, 0.0
    for steps in range(3):
        if start >= count_samples:
            break
        decay = chain.decays[steps]
        envelope[start:], _ = lfilter([chain.weights[steps]], [1.0, -decay], keying[start:], zi=[decay * level])
        signal[start:] = envelope[start:] * carrier[start:] + background[start:]
        if steps == 2:
            break
        since_first = np.arange(start, count_samples) - max(engaged[0], 0)
        fires = np.flatnonzero(equations.damping_engages(steps, signal[start:], since_first,
                                                         chain.threshold, chain.dwell_samples))
        if fires.size == 0:
            break
        engaged[steps] = start + fires[0]
        level = envelope[engaged[steps]]
        start = engaged[steps] + 1
    return signal, envelope, engaged


def _schmitt_numpy(signal, chain):
    above = signal > chain.upper
    decided = above | (signal < chain.lower)
    last_decided = np.maximum.accumulate(np.where(decided, np.arange(signal.size), -1))
    state = np.where(last_decided >= 0, above[np.maximum(last_decided, 0)], False)
    return np.nonzero(np.diff(state.astype(np.int8), prepend=np.int8(0)))[0]


def _detector_numpy(edges, count_samples, chain):
    breaks, levels, slopes = [0], [chain.top], [chain.rise_per_sample]
    pulse_end = -1
    for edge in edges:
        if pulse_end >= 0 and edge >= pulse_end:
            breaks.append(pulse_end)
            levels.append(_segment_level(levels[-1], slopes[-1], pulse_end - breaks[-2], chain.top))
            slopes.append(chain.rise_per_sample)
            pulse_end = -1
        if pulse_end < 0:
            breaks.append(edge)
            levels.append(_segment_level(levels[-1], slopes[-1], edge - breaks[-2], chain.top))
            slopes.append(chain.fall_per_sample)
            pulse_end = edge + chain.pulse_samples
    if 0 <= pulse_end < count_samples:
        breaks.append(pulse_end)
        levels.append(_segment_level(levels[-1], slopes[-1], pulse_end - breaks[-2], chain.top))
        slopes.append(chain.rise_per_sample)

    wake = np.zeros(count_samples, dtype=np.uint8)
    latch = 0
    ends = breaks[1:] + [count_samples]
    for start, level, slope, end in zip(breaks, levels, slopes, ends):
        steps = np.arange(end - start, dtype=np.float64)
        hold = np.minimum(chain.top, np.maximum(0.0, level + slope * steps))
        crossing = hold < chain.assert_v if latch == 0 else hold > chain.release_v
        first = int(np.argmax(crossing)) if crossing.any() else end - start
        wake[start:start + first] = latch
        if first < end - start:
            latch = 1 - latch
            wake[start + first:end] = latch
    return wake


def _decoder_numpy(wake, chain):
    ticks = wake[::chain.samples_per_tick].astype(np.int8)
    count_ticks = ticks.size
    sync = np.concatenate((np.zeros(2, np.int8), ticks))[:count_ticks]
    last = np.concatenate((np.zeros(3, np.int8), ticks))[:count_ticks]
    edges = np.nonzero(sync != last)[0]

    strobe_tick, strobe_bit = [], []
    tick = 0
    while True:
        position = np.searchsorted(edges, tick)
        if position == edges.size:
            break
        locked = edges[position]
        while True:
            sample = locked + chain.sample_delay
            if sample >= count_ticks:
                return np.array(strobe_tick, np.int64), np.array(strobe_bit, np.uint8)
            held = 1 - sync[sample]
            position = np.searchsorted(edges, sample + 1)
            if position < edges.size and edges[position] <= sample + chain.edge_window:
                locked = edges[position]
                strobe_tick.append(locked)
                strobe_bit.append(held)
            else:
                tick = sample + chain.edge_window + 1
                break
    return np.array(strobe_tick, np.int64), np.array(strobe_bit, np.uint8)


def run_numpy(keying, carrier, background, chain):
    signal, envelope, engaged = _tank_numpy(*_inputs(keying, carrier, background), chain)
    edges = _schmitt_numpy(signal, chain)
    wake = _detector_numpy(edges, signal.size, chain)
    strobe_tick, strobe_bit = _decoder_numpy(wake, chain)
    return Outcome(wake, strobe_tick, strobe_bit, engaged, envelope)
