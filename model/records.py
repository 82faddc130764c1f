#!/usr/bin/env python3
import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import equations  # noqa: E402
import kernels  # noqa: E402
import parameters as parameter_file  # noqa: E402
from measure import edit_distance  # noqa: E402

SAMPLE_HZ = 32 * equations.CARRIER_HZ
BIT_S = 2 * equations.CHIP_S
LEAD_S = 250e-6
TAIL_S = 500e-6
DATA_BITS = 16
BATCH = 100
AMPLITUDES_MVPP = (0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.5, 10.0,
                   15.0, 20.0, 30.0, 50.0, 70.0, 100.0, 150.0, 200.0, 300.0, 500.0, 700.0, 1000.0)

# 95 % upper bound on a Poisson rate with no event seen, -ln(0.05) events
NO_EVENT_BOUND = -math.log(0.05)


# stimulus

# gaussian noise at the schmitt input with the chain's output density, drawn
# as random spectral lines so that each record of count samples is periodic
class NoiseSource:
    def __init__(self, parameters, count):
        frequency = np.fft.rfftfreq(count, 1 / SAMPLE_HZ)
        psd = np.zeros_like(frequency)
        psd[1:] = equations.output_noise_psd(frequency[1:], parameters)
        self.count = count
        self.scale = np.sqrt(psd * SAMPLE_HZ * count / 4)

    def draw(self, rows, rng):
        shape = (rows, self.scale.size)
        spectrum = self.scale * (rng.standard_normal(shape) + 1j * rng.standard_normal(shape))
        return np.fft.irfft(spectrum, n=self.count, axis=1)


def chips(bits):
    return [chip for bit in bits for chip in ((0, 1) if bit else (1, 0))]


def keying(bits):
    samples_per_chip = int(round(equations.CHIP_S * SAMPLE_HZ))
    lead = np.zeros(int(round(LEAD_S * SAMPLE_HZ)))
    tail = np.zeros(int(round(TAIL_S * SAMPLE_HZ)))
    return np.concatenate((lead, np.repeat(np.array(chips(bits), dtype=float), samples_per_chip), tail))


def carrier_gain(parameters):
    return float(np.abs(equations.chain_response(equations.CARRIER_HZ, parameters)))


# keying, the undamped carrier at the schmitt pins and the chain's noise, one
# row a burst; the kernels put the tank envelope with its damping in between.
# the noise keeps its undamped density, which the amplifiers dominate
def burst_stimulus(parameters, bits, amplitude_vpp, rng):
    peak = amplitude_vpp / 2 * carrier_gain(parameters)
    keyings, carriers = [], []
    for row_bits in bits:
        keyings.append(keying([1, *row_bits]))
        phase = rng.uniform(0, 2 * math.pi)
        time_s = np.arange(keyings[-1].size) / SAMPLE_HZ
        carriers.append(peak * np.sin(2 * math.pi * equations.CARRIER_HZ * time_s + phase))
    keyings = np.array(keyings)
    noise = NoiseSource(parameters, keyings.shape[1]).draw(keyings.shape[0], rng)
    return keyings, np.array(carriers), noise


# strobes count up to an eighth of a bit after the burst, as on the transistors
def burst_end_tick(chain, bits):
    end_s = LEAD_S + (len(bits) + 1) * BIT_S + BIT_S / 8
    return int(end_s * SAMPLE_HZ / chain.samples_per_tick)


# records

def bit_errors(strobe_tick, strobe_bit, expected, end_tick):
    delivered = [int(bit) for tick, bit in zip(strobe_tick, strobe_bit) if tick <= end_tick]
    return edit_distance(delivered, list(expected))


# bit errors, failed bursts, and bursts that engaged step 1 and step 2
def ber_point(parameters, amplitude_vpp, bursts, rng, kernel=kernels.run_numba):
    chain = kernels.Chain(parameters, SAMPLE_HZ)
    errors = failed = 0
    stepped = np.zeros(2, dtype=int)
    for first in range(0, bursts, BATCH):
        rows = min(BATCH, bursts - first)
        bits = rng.integers(0, 2, size=(rows, DATA_BITS))
        stimulus = burst_stimulus(parameters, bits, amplitude_vpp * 1e-3, rng)
        end_tick = burst_end_tick(chain, bits[0])
        for keyed, carrier, noise, expected in zip(*stimulus, bits):
            outcome = kernel(keyed, carrier, noise, chain)
            count = bit_errors(outcome.strobe_tick, outcome.strobe_bit, expected, end_tick)
            errors += count
            failed += count > 0
            stepped += outcome.engaged >= 0
    return int(errors), int(failed), int(stepped[0]), int(stepped[1])


# wakes and damping steps engaged by noise alone, each segment from enable
def false_wakes(parameters, seconds, rng, segment_s=1.0):
    chain = kernels.Chain(parameters, SAMPLE_HZ)
    count = int(round(segment_s * SAMPLE_HZ))
    segments = int(math.ceil(seconds / segment_s))
    source = NoiseSource(parameters, count)
    silent = np.zeros(count)
    wakes = steps = 0
    for _ in range(segments):
        outcome = kernels.run_numba(silent, silent, source.draw(1, rng)[0], chain)
        wakes += int(np.count_nonzero(np.diff(outcome.wake.astype(np.int8), prepend=np.int8(0)) > 0))
        steps += int(np.count_nonzero(outcome.engaged >= 0))
    return wakes, segments * segment_s, steps


# rice's rate of upward crossings of the schmitt trigger's upper trip by the
# output noise alone, which bounds the false-wake rate from above
def crossing_rate(parameters):
    frequency = np.geomspace(10.0, SAMPLE_HZ / 2, 20000)
    psd = equations.output_noise_psd(frequency, parameters)
    variance = np.trapezoid(psd, frequency)
    mean_square_frequency = np.trapezoid(frequency**2 * psd, frequency) / variance
    upper = parameters["schmitt"]["upper_v"]
    return math.sqrt(mean_square_frequency) * math.exp(-upper**2 / (2 * variance)), math.sqrt(variance)


def speed(parameters, bursts, rng):
    chain = kernels.Chain(parameters, SAMPLE_HZ)
    bits = rng.integers(0, 2, size=(bursts, DATA_BITS))
    stimulus = list(zip(*burst_stimulus(parameters, bits, 1e-3, rng)))
    kernels.run_numba(*stimulus[0], chain)
    timings = {}
    outputs = {}
    for name, kernel in (("numba", kernels.run_numba), ("numpy", kernels.run_numpy)):
        start = time.perf_counter()
        outputs[name] = [kernel(*row, chain) for row in stimulus]
        timings[name] = time.perf_counter() - start
    same = all(np.array_equal(first_field, second_field)
               for first, second in zip(outputs["numba"], outputs["numpy"])
               for first_field, second_field in zip(first, second))
    record_bits = bursts * (DATA_BITS + 1 + (LEAD_S + TAIL_S) / BIT_S)
    return {name: record_bits / seconds for name, seconds in timings.items()}, same


# reports

def parameter_lines(parameters, source):
    corner = parameters["corner"]
    schmitt, detector = parameters["schmitt"], parameters["detector"]
    damp, tank = parameters["damp"], parameters["tank"]
    stage1, stage2 = parameters["stage1"], parameters["stage2"]
    noise_rms, deviation = equations.integrated_noise(parameters["noise"], 20e3, 1e6), crossing_rate(parameters)[1]
    return [
        f"parameters from {source}",
        f"corner {corner['name']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, iref {corner['iref']:g} A",
        f"stage 1: gain {stage1['gain']:.4g}, high-pass {stage1['highpass_hz']:.4g} Hz, pole {stage1['pole_hz']:.4g} Hz",
        f"stage 2: gain {stage2['gain']:.4g}, high-pass {stage2['highpass_hz']:.4g} Hz, pole {stage2['pole_hz']:.4g} Hz",
        f"chain gain at 125 kHz {20 * math.log10(carrier_gain(parameters)):.3f} dB, "
        f"tank envelope time constant {equations.tank_envelope_tau(parameters['tank']) * 1e6:.2f} us",
        f"input noise 20 kHz to 1 MHz {noise_rms * 1e6:.3f} uVrms, noise at the schmitt input {deviation * 1e3:.3f} mVrms",
        f"schmitt trips {schmitt['upper_v'] * 1e3:.3f} and {schmitt['lower_v'] * 1e3:.3f} mV",
        f"detector: top {detector['top_v']:.3f} V, recharge {detector['recharge_v_per_s'] * 1e-6:.4f} V/us, "
        f"discharge {detector['discharge_v_per_s'] * 1e-6:.4f} V/us for {detector['pulse_s'] * 1e6:.3f} us, "
        f"assert below {detector['assert_v']:.3f} V, release above {detector['release_v']:.3f} V",
        f"damping: threshold {damp['threshold_v'] * 1e3:.1f} mV at the schmitt pins, "
        f"dwell {damp['dwell_s'] * 1e6:.2f} us",
        *(f"damping step {step}: {damp[key] * 1e-3:.4g} kOhm across the tank, "
          f"k {equations.damping_ratio(tank, damp[key]):.3f}, "
          f"envelope time constant {equations.damped_envelope_tau(tank, damp[key]) * 1e6:.2f} us"
          for step, key in ((1, "shunt1_ohm"), (2, "shunt2_ohm"))),
    ]


def write_report(path, command, parameters, source, header, rows):
    lines = [f"# generated by {command}", "# model record, not a transistor simulation",
             "# the model's chain is linear and does not show the stages saturating at large inputs"]
    lines += [f"# {line}" for line in parameter_lines(parameters, source)]
    lines.append(header)
    lines += rows
    Path(path).write_text("\n".join(lines) + "\n")


def command_line(arguments):
    return "python3 model/records.py " + " ".join(arguments)


def run_ber(options, parameters, arguments):
    rng = np.random.default_rng(options.seed)
    bits_per_point = options.bursts * DATA_BITS
    rows = []
    for amplitude in AMPLITUDES_MVPP:
        errors, failed, step1, step2 = ber_point(parameters, amplitude, options.bursts, rng)
        rate = errors / bits_per_point
        bound = NO_EVENT_BOUND / bits_per_point if errors == 0 else rate
        estimate = f"{'upper bound' if errors == 0 else 'measured'} {bound:.3g}"
        rows.append(f"{amplitude:g},{bits_per_point},{errors},{failed},{rate:.4g},{estimate},{step1},{step2}")
        print(rows[-1], flush=True)
    write_report(options.output, command_line(arguments), parameters, options.params,
                 "mvpp,bits,bit_errors,failed_bursts,ber,estimate,step1_bursts,step2_bursts", rows)


def run_false_wake(options, parameters, arguments):
    rng = np.random.default_rng(options.seed)
    wakes, seconds, steps = false_wakes(parameters, options.seconds, rng)
    hours = seconds / 3600
    if wakes == 0:
        estimate = f"below {NO_EVENT_BOUND / hours:.3g} per hour at 95 % confidence"
    else:
        spread = math.sqrt(wakes) / hours
        estimate = f"{wakes / hours:.4g} per hour with a standard deviation of {spread:.3g}"
    rate, deviation = crossing_rate(parameters)
    row = (f"{parameters['corner']['name']},{seconds:g},{wakes},{estimate},"
           f"{rate * 3600:.3g},{deviation * 1e3:.4g},{steps}")
    print(row)
    write_report(options.output, command_line(arguments), parameters, options.params,
                 "corner,record_s,wakes,rate,rice_upper_crossings_per_hour,noise_mvrms,damping_steps", [row])


def run_speed(options, parameters, arguments):
    rng = np.random.default_rng(options.seed)
    rates, same = speed(parameters, options.bursts, rng)
    row = f"{rates['numba']:.4g},{rates['numpy']:.4g},{rates['numba'] / rates['numpy']:.3g},{'identical' if same else 'different'}"
    print(row)
    write_report(options.output, command_line(arguments), parameters, options.params,
                 "numba_bits_per_s,numpy_bits_per_s,ratio,outputs", [row])
    return 0 if same else 1


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(description="Long records of the Kobwake model.")
    parser.add_argument("record", choices=("ber", "false-wake", "speed"))
    parser.add_argument("--params", required=True, help="params.json written by the model bench")
    parser.add_argument("--output", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--bursts", type=int, default=1000, help="bursts of 16 bits at each amplitude")
    parser.add_argument("--seconds", type=float, default=3600.0, help="false-wake record length")
    options = parser.parse_args(arguments)
    try:
        parameters = parameter_file.load(options.params)
    except parameter_file.ParameterError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    runner = {"ber": run_ber, "false-wake": run_false_wake, "speed": run_speed}[options.record]
    return runner(options, parameters, arguments) or 0


if __name__ == "__main__":
    sys.exit(main())
