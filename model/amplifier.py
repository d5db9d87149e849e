import numpy as np
from scipy.optimize import brentq, curve_fit

from measure.noise import integrated_rms

CODES = np.arange(32)
LOAD = 10e-12 + 2e-12  # bench load and tracking ADC capacitor on each output
FREQUENCY = 100.0  # gain is read here, as on the transistors


class ModelError(Exception):
    pass


# GAIN

def transimpedance(resistance, capacitance, frequency, conductance=0.0):
    """Fold-current difference to differential output: Zt = 1 / (1/Rt + G + j 2 pi f C_out), where G
    is a load that the outputs carry beside the stage's own, such as a chopper's switched gates."""
    return 1 / (1 / resistance + conductance + 2j * np.pi * np.asarray(frequency) * capacitance)


def closed_loop(gin, gfb_main, impedance):
    """A = Gm_in Zt / (1 + Gm_fb,main Zt), which tends to Gm_in / Gm_fb,main for a large loop gain."""
    return gin * impedance / (1 + gfb_main * impedance)


def code_law(top, base, codes=CODES):
    """Gain of a bank of base + 31 - code units under the top code: A(31) B / (B + 31 - code)."""
    return top * base / (base + 31 - np.asarray(codes))


def decibels(value):
    return 20 * np.log10(np.abs(value))


def steps(gain_db):
    return np.diff(np.asarray(gain_db))


def fit_impedance(frequency, impedance, low=1.0, high=100e3):
    """Rt and C_out of Y = 1/Rt + j 2 pi f C_out, fitted with relative weights from low to high."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise ModelError(f"the impedance sweep has fewer than 3 points from {low:g} to {high:g} Hz")
    admittance, omega = 1 / impedance[band], 2 * np.pi * frequency[band]
    weight = 1 / np.abs(admittance) ** 2
    conductance = np.sum(weight * admittance.real) / np.sum(weight)
    capacitance = np.sum(weight * omega * admittance.imag) / np.sum(weight * omega ** 2)
    if conductance <= 0 or capacitance <= 0:
        raise ModelError(f"the transimpedance fit gives G = {conductance:g} S and C = {capacitance:g} F")
    return 1 / conductance, capacitance


def bandwidth(gin, gfb_main, resistance, capacitance, frequency=None, feedback=None):
    """-3 dB frequency of A(f), with Gm_fb,main(f) from its sweep where one is given."""
    grid = np.geomspace(10, 10e6, 2001)
    if feedback is None:
        main = np.full(grid.shape, gfb_main, complex)
    else:
        logs = np.log(np.asarray(frequency, float))
        main = np.interp(np.log(grid), logs, np.real(feedback)) + 1j * np.interp(np.log(grid), logs, np.imag(feedback))
    response = np.abs(closed_loop(gin, main, transimpedance(resistance, capacitance, grid)))
    below = np.nonzero(response < response[0] / np.sqrt(2))[0]
    if below.size == 0:
        raise ModelError("the response stays within 3 dB up to 10 MHz")
    index = below[0]
    level = response[0] / np.sqrt(2)
    fraction = (response[index - 1] - level) / (response[index - 1] - response[index])
    return float(np.exp(np.log(grid[index - 1]) + fraction * np.log(grid[index] / grid[index - 1])))


# CHOPPED MODE

def switched_conductance(chop_frequency, capacitance):
    """Load on each output of a chopper that swaps two gate nets between the outputs.

    At every phase edge each gate net jumps from one output to the other, so each output supplies
    C_e (v_p - v_n) = 2 C_e v_p, and there are 2 edges per chopping period: G_sw = 4 f_ch C_e, with C_e
    the charge of one net per volt of its own swing under a differential swing. Zt is the output
    difference over the fold-current difference, which is the impedance of one output to ground, so
    G_sw adds to 1/Zt with a factor of exactly 1.
    """
    return 4 * chop_frequency * capacitance


def chopped_shift(gin, gfb_main, resistance, capacitance, conductance, frequency):
    """Chopped minus continuous gain in dB, with A = Gm_in Zt / (1 + Gm_fb,main Zt) and G_sw in 1/Zt."""
    continuous = closed_loop(gin, gfb_main, transimpedance(resistance, capacitance, frequency))
    chopped = closed_loop(gin, gfb_main, transimpedance(resistance, capacitance, frequency, conductance))
    return decibels(chopped) - decibels(continuous)


def folded_flicker(flicker, slope, chop_frequency, harmonics=1999):
    """Baseband density left by a flicker density S_1Hz / f^slope that chopping moves to the odd
    harmonics of f_ch: sum over odd k of 8 / (pi^2 k^2) S_1Hz / (k f_ch)^slope."""
    order = np.arange(1, harmonics + 1, 2)
    return float(np.sum(8 / (np.pi ** 2 * order ** 2) * flicker / (order * chop_frequency) ** slope))


def chopped_fit(fit, kept, chop_frequency):
    """A block's (white, flicker, slope) fit with the flicker of its chopped devices moved to f_ch.
    kept is the share of the block's flicker power in devices outside the choppers."""
    white, flicker, slope = fit
    return white + (1 - kept) * folded_flicker(flicker, slope, chop_frequency), kept * flicker, slope


def kept_share(flicker, chopped):
    """Share of the flicker power in devices whose names start with none of the chopped prefixes."""
    total = sum(value ** 2 for value in flicker.values())
    if total <= 0:
        raise ModelError("the device noise has no flicker part")
    kept = sum(value ** 2 for name, value in flicker.items() if not name.startswith(tuple(chopped)))
    return kept / total


# DISTORTION

def odd_even_fit(voltage, current, span, degree=9):
    """Polynomial of the fold-current difference over +-span, which smooths the solver's rounding."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 2 * degree:
        raise ModelError(f"the transfer sweep has too few points inside +-{span:g} V")
    return np.polynomial.Polynomial.fit(voltage[inside], current[inside], degree)


def output_for_input(input_curve, feedback_curve, resistance, vid, swing):
    """vod that closes the loop at DC: x_in(vid) + x_fb(vod) = vod / Rt."""
    def balance(vod, drive):
        return input_curve(drive) + feedback_curve(vod) - vod / resistance
    return np.array([brentq(balance, -swing, swing, args=(drive,), xtol=1e-12) for drive in np.atleast_1d(vid)])


def harmonics_db(input_curve, feedback_curve, resistance, gain, amplitude_pp, swing, count=10, samples=256):
    """HD2, HD3 and THD (harmonics 2 to count) of the output at a differential output amplitude,
    with the output solved inside +-swing, the span of the feedback fit."""
    phase = 2 * np.pi * np.arange(samples) / samples
    drive = amplitude_pp / 2 / gain * np.sin(phase)
    output = output_for_input(input_curve, feedback_curve, resistance, drive, swing)
    spectrum = np.abs(np.fft.rfft(output)) * 2 / samples
    fundamental = spectrum[1]
    if fundamental <= 0:
        raise ModelError("the output has no fundamental")
    parts = spectrum[2:count + 1] / fundamental
    floor = 1e-9
    return (20 * np.log10(max(parts[0], floor)), 20 * np.log10(max(parts[1], floor)),
            10 * np.log10(max(np.sum(parts ** 2), floor ** 2)))


def sweep_slices(voltage, current, count):
    """An ngspice sweep nested in count outer steps, as (inner voltage, [count] x [inner] currents)."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if voltage.size % count:
        raise ModelError(f"a nested sweep of {voltage.size} points does not split into {count} slices")
    inner = voltage.size // count
    voltage, current = voltage.reshape(count, inner), current.reshape(count, inner)
    if not np.allclose(voltage, voltage[0]):
        raise ModelError("the slices of a nested sweep do not share their inner voltages")
    return voltage[0], current


def feedback_following(voltage, currents, shifts, common):
    """x_fb(vod) with the outputs' common mode at common(vod) off VOCM, between the swept shifts."""
    level = common(voltage)
    if np.any(level < shifts[0]) or np.any(level > shifts[-1]):
        raise ModelError(f"the output common mode leaves the swept +-{shifts[-1] * 1e3:g} mV")
    return np.array([np.interp(level[index], shifts, currents[:, index]) for index in range(voltage.size)])


def droop(voltage, current, swing):
    """Largest change of the incremental transconductance at +-swing against its value at zero, in %."""
    slope = np.gradient(np.asarray(current, float), np.asarray(voltage, float))
    centre = np.interp(0, voltage, slope)
    return 100 * max(abs(np.interp(swing, voltage, slope) / centre - 1), abs(np.interp(-swing, voltage, slope) / centre - 1))


# NOISE

def flicker_and_thermal(frequency, white, flicker, slope):
    """Power density S(f) = S_white + S_1Hz / f^slope."""
    return white + flicker / np.asarray(frequency) ** slope


def fit_noise(frequency, density):
    """White level, 1 Hz flicker level and flicker slope of a density in units per rtHz."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 4 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise spectrum needs four or more positive densities")
    power = density ** 2

    def logarithm(f, log_white, log_flicker, slope):
        return np.log(flicker_and_thermal(f, np.exp(log_white), np.exp(log_flicker), slope))

    start = [np.log(power[-1]), np.log(power[0] * frequency[0]), 1.0]
    values, _ = curve_fit(logarithm, frequency, np.log(power), p0=start, maxfev=20000)
    return float(np.exp(values[0])), float(np.exp(values[1])), float(values[2])


def input_noise(frequency, gm_in_fit, fold_fits, gin):
    """Input-referred density: S_v = S_in + sum(S_fold) / Gm_in^2, in V per rtHz."""
    power = flicker_and_thermal(frequency, *gm_in_fit)
    for fit in fold_fits:
        power = power + flicker_and_thermal(frequency, *fit) / gin ** 2
    return np.sqrt(power)


def band_noise(frequency, density, low=0.1, high=10.0):
    """RMS over the band and the peak-to-peak figure of 6.6 rms."""
    rms = integrated_rms(frequency, density, low, high)
    return rms, 6.6 * rms


# OFFSET

def offset_sigma(shifts, sigmas, gin):
    """Input offset sigma from each device's fold-current shift per unit of each parameter:
    sigma_os^2 = sum over devices and parameters of (shift / unit * sigma)^2 / Gm_in^2."""
    total = 0.0
    for device, parameters in shifts.items():
        for parameter, (shift, unit) in parameters.items():
            total += (shift / unit * sigmas[device][parameter]) ** 2
    return np.sqrt(total) / gin
