import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
CARRIER_HZ = 125e3
CHIP_S = 125e-6


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


# antenna tank

def tank_resonance_hz(tank):
    return 1 / (2 * math.pi * math.sqrt(tank["inductance_h"] * tank["capacitance_f"]))


def tank_q(tank):
    return tank["resistance_ohm"] * math.sqrt(tank["capacitance_f"] / tank["inductance_h"])


# a parallel tank driven at resonance settles as exp(-t / tau), tau = 2 R C = 2 Q / w0
def tank_envelope_tau(tank):
    return 2 * tank["resistance_ohm"] * tank["capacitance_f"]


def tank_impedance(frequency, tank):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    admittance = 1 / tank["resistance_ohm"] + s * tank["capacitance_f"] + 1 / (s * tank["inductance_h"])
    return 1 / admittance


def envelope_decay(sample_s, tau):
    return math.exp(-sample_s / tau)


# one sample of the envelope relaxing toward key times its steady level, with
# weight = steady (1 - decay); scipy's lfilter rounds exactly this way
def envelope_sample(level, key, weight, decay):
    return weight * key + decay * level


# keyed carrier through the undamped tank
def tank_envelope(keying, sample_s, tau):
    decay = envelope_decay(sample_s, tau)
    envelope = np.empty(len(keying))
    level = 0.0
    for index, key in enumerate(keying):
        level = envelope_sample(level, key, 1 - decay, decay)
        envelope[index] = level
    return envelope


# tank damping

# a shunt Rs across the tank leaves Rt || Rs, which divides the steady
# amplitude and the envelope's time constant by k = (Rt + Rs) / Rs
def damping_ratio(tank, shunt_ohm):
    return (tank["resistance_ohm"] + shunt_ohm) / shunt_ohm


def damped_resistance(tank, shunt_ohm):
    return tank["resistance_ohm"] * shunt_ohm / (tank["resistance_ohm"] + shunt_ohm)


def damped_level(tank, shunt_ohm):
    return damped_resistance(tank, shunt_ohm) / tank["resistance_ohm"]


def damped_envelope_tau(tank, shunt_ohm):
    return 2 * damped_resistance(tank, shunt_ohm) * tank["capacitance_f"]


# steps latch on the positive excursion at the schmitt pins: step 1 on the
# first sample above the threshold, step 2 on the first one a dwell later;
# written with & and | so that it takes arrays as well as numbers
def damping_engages(steps, value, since_first, threshold, dwell_samples):
    return (value > threshold) & ((steps == 0) | ((steps == 1) & (since_first >= dwell_samples)))


# amplifier stages

def high_pass(frequency, corner_hz):
    ratio = 1j * np.asarray(frequency, dtype=float) / corner_hz
    return ratio / (1 + ratio)


def single_pole(frequency, pole_hz):
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / pole_hz)


def stage_response(frequency, stage):
    return stage["gain"] * high_pass(frequency, stage["highpass_hz"]) * single_pole(frequency, stage["pole_hz"])


# the tank in series with the first stage's input admittance
def input_divider(frequency, tank, front_end):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    admittance = front_end["conductance_s"] + s * front_end["capacitance_f"]
    return 1 / (1 + tank_impedance(frequency, tank) * admittance)


# the chain stays linear at every amplitude, so the model does not show the
# stages saturating as the transistors do at large inputs
def chain_response(frequency, parameters):
    return (input_divider(frequency, parameters["tank"], parameters["front_end"])
            * stage_response(frequency, parameters["stage1"])
            * stage_response(frequency, parameters["stage2"]))


def gain_db(response):
    return 20 * np.log10(np.abs(response))


# input noise

# log-log interpolation, held flat beyond the simulated band
def noise_density(frequency, noise):
    known_frequency = np.log(noise["frequency_hz"])
    known_density = np.log(noise["density_v_rthz"])
    return np.exp(np.interp(np.log(frequency), known_frequency, known_density))


def integrated_noise(noise, low_hz, high_hz, points=2000):
    frequency = np.geomspace(low_hz, high_hz, points)
    power = noise_density(frequency, noise) ** 2
    return math.sqrt(np.trapezoid(power, frequency))


def output_noise_psd(frequency, parameters):
    return (noise_density(frequency, parameters["noise"]) * np.abs(chain_response(frequency, parameters))) ** 2


# schmitt trigger

# a weak-inversion pair flips its latch when the current ratio reaches the
# ratio of cross-coupled to diode load width, so the trip is n UT ln(ratio)
def schmitt_hysteresis(load_ratio, slope_factor, temp_c):
    return slope_factor * thermal_voltage(temp_c) * math.log(load_ratio)


def schmitt_slope_factor(hysteresis_v, load_ratio, temp_c):
    return hysteresis_v / (thermal_voltage(temp_c) * math.log(load_ratio))


def schmitt_centre(schmitt):
    return 0.5 * (schmitt["upper_v"] + schmitt["lower_v"])


def schmitt_half_width(schmitt):
    return 0.5 * (schmitt["upper_v"] - schmitt["lower_v"])


# activity detector

# each limited edge starts a discharge pulse on the hold capacitor, which a
# mirrored current recharges; wake asserts below one hold level and releases
# above a higher one
def detector_slopes(detector):
    recharge = detector["recharge_v_per_s"]
    return recharge, recharge - detector["discharge_v_per_s"]


def detector_hold_s(detector):
    recharge, _ = detector_slopes(detector)
    return detector["pulse_s"] + detector["release_v"] / recharge


# overdrive of the schmitt trigger by a carrier of peak amplitude at its input
def overdrive(peak_v, schmitt):
    return peak_v / (schmitt_half_width(schmitt) + abs(schmitt_centre(schmitt)))


# the envelope reaches the trip t_on = tau ln(r / (r - 1)) after the carrier
# starts and leaves it tau ln(r) after the carrier stops
def envelope_delays(ratio, tau):
    if ratio <= 1:
        return math.inf, 0.0
    return tau * math.log(ratio / (ratio - 1)), tau * math.log(ratio)
