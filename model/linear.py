"""The linearised loop: filter impedance, open-loop gain, phase margin, noise transfers and the sampled step."""

import math

import numpy as np

REFERENCE_HZ = 100e6


class LinearError(ValueError):
    pass


def filter_values(parameters):
    values = [parameters[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise LinearError("the filter needs positive R1, C1, C2, R3 and C3")
    return values


def impedance(parameters, frequency):
    """Transimpedance from pump current into vctrl to vtune (ohm), at each frequency in Hz."""
    r1, c1, c2, r3, c3 = filter_values(parameters)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def pump_gain(parameters):
    """Net pump current for a phase error of one full reference period (A): the sum over the elements."""
    up, dn = parameters["icp_up_a"], parameters["icp_dn_a"]
    total = 0.5 * (sum(up) + sum(dn))
    return parameters.get("pump_gain_a", total)


def open_loop(parameters, frequency, divide, gain, delay=None):
    """Open-loop gain L(j 2 pi f) of the phase loop, with the pfd's half-period sampling delay.

    divide is the output over the reference frequency, gain the oscillator's Hz/V.
    """
    if divide <= 0 or gain <= 0:
        raise LinearError("the division ratio and the oscillator gain must be positive")
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    if delay is None:
        delay = 0.5 / REFERENCE_HZ + parameters.get("selector_delay_s", 0.0)
    return pump_gain(parameters) * impedance(parameters, frequency) * gain / (divide * s) * np.exp(-s * delay)


def phase_margin(parameters, divide, gain, delay=None):
    """(phase margin in degrees, crossover in Hz) of the open loop."""
    frequency = np.logspace(3, 9, 6001)
    loop = open_loop(parameters, frequency, divide, gain, delay)
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size != 1:
        raise LinearError(f"the open loop crosses unity gain {below.size} times between 1 kHz and 1 GHz")
    index = below[0]
    share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    phase = np.angle(open_loop(parameters, [crossover], divide, gain, delay)[0], deg=True)
    return 180.0 + phase, float(crossover)


def bandwidth(parameters, divide, gain, delay=None):
    """-3 dB frequency of the closed loop L / (1 + L) (Hz)."""
    frequency = np.logspace(4, 9, 5001)
    loop = open_loop(parameters, frequency, divide, gain, delay)
    magnitude = np.abs(loop / (1 + loop))
    above = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if above.size == 0:
        raise LinearError("the closed loop does not fall to -3 dB below 1 GHz")
    return float(frequency[above[0]])


def transfers(parameters, frequency, divide, gain, delay=None):
    """Noise transfers to the output phase in rad, for each source's own unit.

    reference: output phase per reference phase (rad/rad); time: output phase per pfd time error
    (rad/s); ring: per free-running ring phase; pump: per pump current into vctrl (rad/A); filter:
    per open-loop noise voltage on vtune (rad/V).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = open_loop(parameters, frequency, divide, gain, delay)
    closed = loop / (1 + loop)
    output = divide * REFERENCE_HZ
    # the ring integrates 2 pi Kv v into phase: 2 pi Kv / s at s = j 2 pi f
    integrator = gain / (1j * frequency)
    return {
        "reference": divide * closed,
        "time": 2 * np.pi * output * closed,
        "ring": 1 / (1 + loop),
        "pump": impedance(parameters, frequency) * integrator / (1 + loop),
        "filter": integrator / (1 + loop),
    }


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def sampled_step(parameters, frequency, early_s, residual=0.0, cycles=10):
    """Time error at each reference edge after a phase step, from the sampled linear loop.

    Each cycle the pfd's error (time error less the static offset) opens the UP or DN currents
    of every element for its width plus the reset overlap. The filter and the ring's phase are
    integrated exactly between the switching instants. Valid where all elements see one error,
    as with an integer word.
    """
    r1, c1, c2, r3, c3 = filter_values(parameters)
    gain = parameters["kvco_hz_per_v"]
    up, dn = sum(parameters["icp_up_a"]), sum(parameters["icp_dn_a"])
    reset = parameters["pfd_reset_s"]
    offset = parameters["static_offset_s"]
    period = 1 / REFERENCE_HZ

    # states: vctrl, C1's node, vtune (each less the preset), ring cycles gained, pump current
    system = np.zeros((5, 5))
    system[0, :3] = [-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)]
    system[0, 4] = 1 / c2
    system[1, :2] = [1 / (r1 * c1), -1 / (r1 * c1)]
    system[2, [0, 2]] = [1 / (r3 * c3), -1 / (r3 * c3)]
    system[3, 2] = gain

    def advance(state, current, duration):
        if duration <= 0:
            return state
        state = state.copy()
        state[4] = current
        return expm(system * duration) @ state

    state = np.zeros(5)
    errors = [early_s]
    for _ in range(cycles):
        error = errors[-1] - offset
        width = abs(error)
        if error >= 0:
            pieces = [(up, width), (up - dn, reset)]
        else:
            pieces = [(-dn, width), (up - dn, reset)]
        state[3] = 0.0
        spent = 0.0
        for current, duration in pieces:
            state = advance(state, current, duration)
            spent += duration
        state = advance(state, 0.0, period - spent)
        gained = state[3] + residual * frequency * period
        errors.append(errors[-1] - gained / frequency)
    return np.array(errors)
