import numpy as np
from scipy import integrate, special

FULL_SCALE_PEAK = 0.040
SIGNAL_BANDWIDTH = 40e3
CHOP_PERIOD = 4e-6
NOMINAL_GAIN = 20.0


# capacitive input

def parasitic_capacitance(wiring, gate):
    return wiring + gate


def attenuation(cin, cfb, cp):
    return (cin + cfb + cp) / cin


def feedback_factor(cin, cfb, cp):
    return cfb / (cin + cfb + cp)


def capacitor_ratio(cin, cfb):
    return cin / cfb


# noise, densities in V/rtHz

def first_stage_referred(density, attenuation):
    return density * attenuation


def feedback_chopper_referred(density, cin, cfb):
    return density * cfb / cin


def root_sum_square(*densities):
    return float(np.sqrt(np.sum(np.square(densities))))


def flicker_corner(white, flicker, frequency):
    return frequency * flicker**2 / white**2


def folded_flicker_share():
    # odd harmonics weighted (2/(n pi))^2 on both sidebands, with 1/f flicker falling as 1/n
    return 7 * special.zeta(3) / np.pi**2


def chopped_floor(white, flicker_at_chop):
    return float(np.sqrt(white**2 + folded_flicker_share() * flicker_at_chop**2))


def chopped_spectrum(frequency, held_density, chop_frequency, harmonics=31):
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for n in range(1, harmonics + 1, 2):
        weight = (2 / (n * np.pi))**2
        total += weight * (held_density(np.abs(frequency - n * chop_frequency))**2 + held_density(frequency + n * chop_frequency)**2)
    return np.sqrt(total)


def period_average_response(frequency, period=CHOP_PERIOD):
    return np.abs(np.sinc(np.asarray(frequency, dtype=float) * period))


def integrated_noise(floor, bandwidth=SIGNAL_BANDWIDTH, period=CHOP_PERIOD):
    power, _ = integrate.quad(lambda f: floor**2 * period_average_response(f, period)**2, 0, bandwidth)
    return float(np.sqrt(power))


def dynamic_range_db(noise_rms, full_scale_peak=FULL_SCALE_PEAK):
    return float(20 * np.log10(full_scale_peak / np.sqrt(2) / noise_rms))


def agreement_pct(model, transistors):
    return abs(model / transistors - 1) * 100


# gain

def edge_slope_output(current_apart, current_balanced, step):
    return (current_apart - current_balanced) / step


def edge_slope_input(current_balanced, current_quiet, slope_output, output, input_step):
    return (current_balanced - current_quiet - slope_output * output) / input_step


def edge_gain(slope_input, slope_output):
    return -slope_input / slope_output


def loop_gain_factor(open_loop_gain, beta):
    return 1 / (1 + 1 / (open_loop_gain * beta))


def closed_loop_gain(edge_gain, loop_factor):
    return edge_gain * loop_factor


def gain_error_pct(gain, nominal=NOMINAL_GAIN):
    return (gain / nominal - 1) * 100


def line_drop_pct(line_resistance, line_current, input_step):
    return -2 * line_resistance * line_current / input_step * 100


def closed_loop_bandwidth(unity_gain_frequency, beta):
    return beta * unity_gain_frequency


def loop_time_constant(bandwidth):
    return 1 / (2 * np.pi * bandwidth)


def settling_factor(tau, half_period=CHOP_PERIOD / 2):
    return 1 - 2 * tau / half_period * np.tanh(half_period / (2 * tau))


def transfer(frequency, gain, bandwidth, period=CHOP_PERIOD):
    frequency = np.asarray(frequency, dtype=float)
    return gain / (1 + 1j * frequency / bandwidth) * np.sinc(frequency * period) * np.exp(-1j * np.pi * frequency * period)


# offset and ripple, input-referred in V

def edge_offset(current_quiet, slope_input):
    return current_quiet / slope_input


def output_chopper_offset(current_output_chopper, slope_input):
    return current_output_chopper / slope_input


def total_offset(*terms):
    return float(np.sum(terms))


def triangular_ripple(gm1, raw_offset, miller, half_period=CHOP_PERIOD / 2):
    return gm1 * abs(raw_offset) * half_period / miller


# ripple-reduction loop

FAST_PERIODS = 6


def ripple_per_current(miller, half_period=CHOP_PERIOD / 2):
    """Peak-to-peak triangle at the output for each ampere of DC difference at the first stage's outputs."""
    return half_period / miller


def loop_rate(miller, gm4, sense, integrating):
    """Share of the ripple that the loop removes in one half period."""
    return ripple_per_current(miller) * gm4 * sense / integrating


def integrator_floor(gm1, raw_offset, gm4, vos3, a3):
    """Offset between the virtual grounds while the injector holds the first stage's offset current.

    Every edge moves the sense plates across that offset, and the loop settles where the ripple's own
    sense charge over a half period cancels it, a ripple of about the same size."""
    return abs(vos3 + gm1 * raw_offset / gm4 / a3)


def loop_ripple(open_ripple, fast_rate, floor, half_periods=2 * FAST_PERIODS):
    return open_ripple * abs(1 - fast_rate) ** half_periods + floor
