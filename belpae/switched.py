import math
from dataclasses import dataclass, replace

import numpy as np

Q_INDUCTOR = 10.0
Q_FREQUENCY = 2.45e9


def series_resistance(inductance):
    return 2 * math.pi * Q_FREQUENCY * inductance / Q_INDUCTOR


@dataclass
class Network:
    vdd: float
    frequency: float
    ldc: float
    cd: float
    cs: float
    ls: float
    lt: float
    ct: float
    r1: float          # M1 on
    r2: float          # M2 on
    cx: float
    x_max: float       # X stops charging at VG2 less the threshold of M2
    load: float = 50.0
    duty: float = 0.5
    lx: float = 0.0    # tank at X, none when zero
    cb: float = 15e-12


@dataclass
class SteadyState:
    pout: float
    pdc: float
    h2_dbc: float
    drain_peak: float
    x_peak: float
    time: np.ndarray
    drain: np.ndarray
    output: np.ndarray

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout / 1e-3)

    @property
    def efficiency(self):
        return self.pout / self.pdc


CLAMP_HYSTERESIS = 0.05


def state_count(network):
    return 9 if network.lx > 0 else 7


# State: feed current, drain, X, arm current, Cs voltage, trap current, Ct voltage,
# tank current, Cb voltage.
# The output node has no capacitance, so v_out = load * (i_arm - i_trap).
def derivative_matrices(network, m1_on, m2_on):
    n = network
    rdc, rs, rt, rx = (series_resistance(value) for value in (n.ldc, n.ls, n.lt, n.lx))
    size = state_count(n)
    a = np.zeros((size, size))
    b = np.zeros(size)
    g1 = 1 / n.r1 if m1_on else 0.0
    g2 = 1 / n.r2 if m2_on else 0.0

    # feed inductor
    a[0, 0] = -rdc / n.ldc
    a[0, 1] = -1 / n.ldc
    b[0] = n.vdd / n.ldc

    # drain node
    a[1, 0] = 1 / n.cd
    a[1, 3] = -1 / n.cd
    a[1, 1] = -g2 / n.cd
    a[1, 2] = g2 / n.cd

    # node X
    a[2, 1] = g2 / n.cx
    a[2, 2] = -(g1 + g2) / n.cx

    # series arm into the load
    a[3, 1] = 1 / n.ls
    a[3, 4] = -1 / n.ls
    a[3, 3] = -(rs + n.load) / n.ls
    a[3, 5] = n.load / n.ls
    a[4, 3] = 1 / n.cs

    # second-harmonic trap
    a[5, 3] = n.load / n.lt
    a[5, 5] = -(rt + n.load) / n.lt
    a[5, 6] = -1 / n.lt
    a[6, 5] = 1 / n.ct

    # tank at X
    if n.lx > 0:
        a[2, 7] = -1 / n.cx
        a[7, 2] = 1 / n.lx
        a[7, 7] = -rx / n.lx
        a[7, 8] = -1 / n.lx
        a[8, 7] = 1 / n.cb
    return a, b


def expm(matrix):
    # Scaling and squaring with a Taylor series, enough for these small matrices.
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discretise(a, b, step):
    # Exact for a constant mode: augment with the forcing column.
    size = len(b)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * step
    augmented[:size, size] = b * step
    exponential = expm(augmented)
    return exponential[:size, :size], exponential[:size, size]


def run_cycle(network, modes, on_steps, steps, state):
    record = np.empty((steps + 1, state_count(network)))
    record[0] = state
    sequence = []
    for k in range(steps):
        if k < on_steps:
            key = (True, True)
        else:
            # M2 opens as X reaches the clamp, and closes again only a little below it,
            # which stops the tank at X from chattering the clamp step by step.
            m2_was_on = sequence[-1][1] if sequence else True
            key = (False, bool(state[2] < network.x_max - (0 if m2_was_on else CLAMP_HYSTERESIS)))
        transition, forcing = modes[key]
        state = transition @ state + forcing
        record[k + 1] = state
        sequence.append(key)
    return record, sequence


def steady_state(network, steps=1000, iterations=20, settling_cycles=1000):
    period = 1 / network.frequency
    step = period / steps
    modes = {key: discretise(*derivative_matrices(network, *key), step)
             for key in ((True, True), (False, True), (False, False))}
    on_steps = int(round(network.duty * steps))

    # Shooting: the cycle's mode sequence fixes an affine map, whose fixed point is the
    # periodic state; repeat until the sequence no longer changes.
    size = state_count(network)
    state = np.zeros(size)
    previous = None
    for _ in range(iterations):
        record, sequence = run_cycle(network, modes, on_steps, steps, state)
        if sequence == previous and np.allclose(record[-1], record[0], rtol=1e-6, atol=1e-9):
            break
        transition, forcing = np.eye(size), np.zeros(size)
        for key in sequence:
            mode_transition, mode_forcing = modes[key]
            transition = mode_transition @ transition
            forcing = mode_transition @ forcing + mode_forcing
        state = np.linalg.solve(np.eye(size) - transition, forcing)
        previous = sequence
    else:
        # The clamp of X can lock into a two-cycle orbit: settle in time and take two cycles.
        for _ in range(settling_cycles):
            first, _ = run_cycle(network, modes, on_steps, steps, state)
            second, _ = run_cycle(network, modes, on_steps, steps, first[-1])
            state = second[-1]
            if np.allclose(second[-1], first[0], rtol=1e-5, atol=1e-8):
                break
        else:
            raise RuntimeError("the switched network reached no periodic steady state")
        record = np.vstack([first[:-1], second])
    cycles = (len(record) - 1) // steps
    time = np.arange(len(record)) * step
    output = network.load * (record[:, 3] - record[:, 5])
    spectrum = np.fft.rfft(output[:-1]) / (cycles * steps) * 2
    pout = abs(spectrum[cycles]) ** 2 / (2 * network.load)
    pdc = network.vdd * np.mean(record[:-1, 0])
    h2 = 20 * math.log10(abs(spectrum[2 * cycles]) / abs(spectrum[cycles]))
    return SteadyState(pout, pdc, h2, record[:, 1].max(), record[:, 2].max(), time, record[:, 1], output)


def network_from_design(design, match, ron, cx=1e-15, x_max=10.0, vdd=None, capacitance_scale=1.0,
                        lx=0.0, cb=15e-12):
    return Network(
        vdd=design.vdd if vdd is None else vdd, frequency=design.frequency, ldc=design.ldc,
        cd=match.drain_capacitance * capacitance_scale, cs=match.cs * capacitance_scale, ls=match.ls,
        lt=match.lt, ct=match.ct * capacitance_scale, r1=ron / 2, r2=ron / 2, cx=cx * capacitance_scale, x_max=x_max,
        lx=lx, cb=cb * capacitance_scale)


def with_supply(network, vdd):
    return replace(network, vdd=vdd)
