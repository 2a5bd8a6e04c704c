import argparse
import functools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from time import monotonic

import numpy as np

from belpae import raw, rf
from belpae.amam import SUPPLIES, AmamError, line_fit

FREQUENCY = 2.45e9
LOAD = 50.0
DRAIN_GRID = tuple(round(0.2 * k, 2) for k in range(19))
# 500 steps a cycle give Pout within 0.005 dB of 1000 and 2000 at tt and ss_hot.
STEPS = 500
DRAIN_SOURCE = re.compile(r"(?im)^vpa\s+vddpa\s+0\s+.*$")


class ModelError(ValueError):
    pass


# NETWORK

@dataclass
class Network:
    vdd: float
    frequency: float
    ldc: float
    rdc: float
    drain_voltage: tuple       # grid of D's capacitance table
    drain_capacitance: tuple   # D to ground, Cp included
    cdx: float                 # D to X
    cx: float                  # X to ground
    r1: float                  # M1 closed
    r2: float                  # M2 closed
    ls: float
    rs: float
    cs: float
    lt: float = 0.0            # trap, none when zero
    rt: float = 0.0
    ct: float = 1.0
    lx: float = 0.0            # tank at X, none when zero
    rx: float = 0.0
    cb: float = 1.0
    lh: float = 0.0            # harmonic block in the series arm, none when zero
    rh: float = 0.0
    ch: float = 1.0
    load: float = LOAD
    duty: float = 0.5          # M1 closed from 0 to duty, when no gate is given
    gate: tuple = ()           # M1's gate at even steps over one period
    m1: "Table" = None         # M1's current against its gate and X
    gate_grid: tuple = ()      # grid of the gate charge
    gate_charge: tuple = ()    # charge that M1's gate pushes into X, against the gate
    m2: "Table" = None         # M2's current against its gate to source and drain to source
    vg2: float = 0.0           # M2's gate


@dataclass
class SteadyState:
    network: Network
    time: np.ndarray
    states: np.ndarray         # one row a state variable, one column a step of the cycle
    output: np.ndarray
    pout: float
    pdc: float
    h2_dbc: float

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout / 1e-3)

    @property
    def efficiency(self):
        return self.pout / self.pdc

    @property
    def drain(self):
        return self.states[1]

    @property
    def x(self):
        return self.states[2]


def gate_at(network, time):
    """M1's gate at a time, from its samples over one period."""
    phase = (time * network.frequency) % 1.0
    grid = np.arange(len(network.gate)) / len(network.gate)
    return np.interp(phase, grid, network.gate, period=1.0)


def gate_injection(network, time):
    """Current that the moving gate pushes into X, from its charge against the gate voltage."""
    n = network
    if not n.gate_charge:
        return 0.0
    step = 0.5 / (len(n.gate) * n.frequency)
    later, earlier = (np.interp(gate_at(n, time + shift), n.gate_grid, n.gate_charge) for shift in (step, -step))
    return (later - earlier) / (2 * step)


# SWITCH TABLES

@dataclass(frozen=True)
class Table:
    """A switch's current in A on a grid of two terminal voltages, one row a value of the first.

    The second voltage is the one across the switch, and its grid holds 0 V, where the switch carries nothing.
    """
    rows: tuple
    columns: tuple
    current: tuple             # one tuple a row

    def __post_init__(self):
        rows, columns = np.asarray(self.rows, float), np.asarray(self.columns, float)
        current = np.asarray(self.current, float)
        if rows.ndim != 1 or columns.ndim != 1 or rows.size < 2 or columns.size < 2:
            raise ModelError("a switch table needs at least two rows and two columns")
        if current.shape != (rows.size, columns.size):
            raise ModelError(f"a switch table of {rows.size} by {columns.size} holds {current.shape} currents")
        if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(columns)) and np.all(np.isfinite(current))):
            raise ModelError("a switch table holds nan or inf")
        if np.any(np.diff(rows) <= 0) or np.any(np.diff(columns) <= 0):
            raise ModelError("a switch table's voltages must rise")
        zero = np.flatnonzero(np.abs(columns) < 1e-9)
        if zero.size != 1:
            raise ModelError("a switch table's voltage across the switch must include 0 V")
        current = current.copy()
        current[:, zero[0]] = 0.0
        object.__setattr__(self, "_arrays", (rows, columns, current))

    def at(self, row, column):
        """Bilinear interpolation; points beyond the grid take its edge."""
        rows, columns, current = self._arrays
        row = np.clip(np.asarray(row, float), rows[0], rows[-1])
        column = np.clip(np.asarray(column, float), columns[0], columns[-1])
        i = np.clip(np.searchsorted(rows, row, "right") - 1, 0, rows.size - 2)
        j = np.clip(np.searchsorted(columns, column, "right") - 1, 0, columns.size - 2)
        u = (row - rows[i]) / (rows[i + 1] - rows[i])
        v = (column - columns[j]) / (columns[j + 1] - columns[j])
        return ((1 - u) * (1 - v) * current[i, j] + (1 - u) * v * current[i, j + 1]
                + u * (1 - v) * current[i + 1, j] + u * v * current[i + 1, j + 1])

    def conductance(self, row, voltage):
        """I / V at the voltage across the switch; at 0 V, the slope of the grid's first step from 0."""
        voltage = np.asarray(voltage, float)
        safe = np.where(np.abs(voltage) < 1e-9, 1e-9, voltage)
        return self.at(row, safe) / safe


def m1_conductance(network, time, x, gate=None):
    """M1's I / V at X: from its table at its gate where given, else an ideal switch."""
    n = network
    if n.gate:
        return n.m1.conductance(gate_at(n, time) if gate is None else gate, x)
    phase = (time * n.frequency) % 1.0
    return np.full_like(x, 1 / n.r1 if phase < n.duty else 0.0)


def m2_conductance(network, drain, x):
    """M2's I / V from D to X: from its table where given, else a fixed resistance."""
    n = network
    if n.m2 is None:
        return np.full_like(drain, 1 / n.r2)
    return n.m2.conductance(n.vg2 - x, drain - x)


FEED, DRAIN, X, ARM, SERIES, TRAP, TRAP_CAP, TANK, TANK_CAP, BLOCK, BLOCK_CAP = range(11)
SIZE = 11


def fixed_part(network):
    """Matrix and forcing of the inductor branches, which hold whatever the switches do."""
    n = network
    a = np.zeros((SIZE, SIZE))
    b = np.zeros(SIZE)

    # feed inductor
    a[FEED, FEED] = -n.rdc / n.ldc
    a[FEED, DRAIN] = -1 / n.ldc
    b[FEED] = n.vdd / n.ldc

    # series arm into the load, whose voltage is load * (arm - trap)
    a[ARM, DRAIN] = 1 / n.ls
    a[ARM, SERIES] = -1 / n.ls
    a[ARM, ARM] = -(n.rs + n.load) / n.ls
    a[ARM, TRAP] = n.load / n.ls
    a[SERIES, ARM] = 1 / n.cs

    # second-harmonic trap
    if n.lt > 0:
        a[TRAP, ARM] = n.load / n.lt
        a[TRAP, TRAP] = -(n.rt + n.load) / n.lt
        a[TRAP, TRAP_CAP] = -1 / n.lt
        a[TRAP_CAP, TRAP] = 1 / n.ct

    # tank at X
    if n.lx > 0:
        a[TANK, X] = 1 / n.lx
        a[TANK, TANK] = -n.rx / n.lx
        a[TANK, TANK_CAP] = -1 / n.lx
        a[TANK_CAP, TANK] = 1 / n.cb

    # harmonic block, Lh parallel to Ch, between Ls and Cs
    if n.lh > 0:
        a[ARM, BLOCK_CAP] = -1 / n.ls
        a[BLOCK_CAP, ARM] = 1 / n.ch
        a[BLOCK_CAP, BLOCK] = -1 / n.ch
        a[BLOCK, BLOCK_CAP] = 1 / n.lh
        a[BLOCK, BLOCK] = -n.rh / n.lh
    return a, b


def drive_at(network):
    """M1's gate and the current that it pushes into X against time, each time worked out once."""
    n = network
    return functools.cache(lambda time: (gate_at(n, time) if n.gate else None, gate_injection(n, time)))


def system(network, fixed, time, state, drive=None):
    """dy/dt = A y + b, with the switches and D's capacitance taken at the state given.

    One column of state a run; A has one matrix a run. drive gives M1's gate and its injection at a time.
    """
    n = network
    drain, x = state[DRAIN], state[X]
    gate, injection = (drive or drive_at(n))(time)

    # switches
    g1 = m1_conductance(n, time, x, gate)
    g2 = m2_conductance(n, drain, x)

    # inverse of the capacitance matrix of D and X
    cd = np.interp(drain, n.drain_voltage, n.drain_capacitance)
    determinant = (cd + n.cdx) * (n.cx + n.cdx) - n.cdx**2
    coupling = np.full_like(cd, n.cdx)
    inverse = np.array([[np.full_like(cd, n.cx + n.cdx), coupling], [coupling, cd + n.cdx]]) / determinant

    # currents into D and X, and what they do to both voltages
    a = np.repeat(fixed[0][None], state.shape[1], axis=0)
    for row, node in ((0, DRAIN), (1, X)):
        into_drain, into_x = inverse[row]
        a[:, node, FEED] = into_drain
        a[:, node, ARM] = -into_drain
        a[:, node, DRAIN] = g2 * (into_x - into_drain)
        a[:, node, X] = g2 * (into_drain - into_x) - g1 * into_x
        a[:, node, TANK] = -into_x
    b = np.repeat(fixed[1][None], state.shape[1], axis=0)
    b[:, DRAIN] += inverse[0][1] * injection
    b[:, X] += inverse[1][1] * injection
    return a, b


# PERIODIC STEADY STATE

def cycle(function, period, state, steps=STEPS):
    """One period from state, by the trapezoidal rule on dy/dt = A y + b with A taken at mid-step.

    function(time, state) gives A and b; the columns of state are separate runs. The rule is
    A-stable, so a closed switch's fast node needs no shorter step.
    """
    step = period / steps
    size, runs = state.shape
    identity = np.eye(size)
    record = np.empty((steps + 1, size, runs))
    record[0] = state
    for k in range(steps):
        a, b = function((k + 0.5) * step, state)
        a = np.broadcast_to(a, (runs, size, size))
        slope = np.einsum("rij,jr->ri", a, state) + b
        change = np.linalg.solve(identity - step / 2 * a, step * slope[..., None])[..., 0]
        state = state + change.T
        record[k + 1] = state
    return record


def periodic_state(function, period, state, scale, steps=STEPS, warmup=1, iterations=12, tolerance=1e-7):
    """Initial state of the periodic solution, by Newton's method on the map of one period.

    scale holds each state variable's size, which sets its finite-difference step and its
    share of the convergence test; a zero scale marks a variable that the network leaves out.
    """
    state = np.asarray(state, float)
    scale = np.asarray(scale, float)
    active = np.flatnonzero(scale)
    for _ in range(warmup):
        state = cycle(function, period, state[:, None], steps)[-1, :, 0]
    for _ in range(iterations):
        delta = 1e-6 * scale
        starts = np.column_stack([state] + [state + delta[k] * np.eye(state.size)[k] for k in active])
        ends = cycle(function, period, starts, steps)[-1]
        if not np.all(np.isfinite(ends)):
            raise ModelError("the network's cycle diverged")
        residual = (ends[:, 0] - state)[active]
        if np.max(np.abs(residual) / scale[active]) < tolerance:
            return state
        jacobian = (ends[active, 1:] - ends[active, :1]) / delta[active]
        state[active] -= np.linalg.solve(jacobian - np.eye(active.size), residual)
    raise ModelError(f"no periodic steady state within {iterations} Newton steps")


def solve(network, steps=STEPS):
    n = network
    if min(n.r1, n.r2, n.ldc, n.ls, n.cs, n.cx, min(n.drain_capacitance)) <= 0:
        raise ModelError("every switch resistance, inductance and capacitance of the network must be positive")
    if n.gate and n.m1 is None:
        raise ModelError("a network with M1's gate needs M1's table")
    period = 1 / n.frequency
    fixed, drive = fixed_part(n), drive_at(n)
    function = lambda time, state: system(n, fixed, time, state, drive)
    start = np.array([0, n.vdd, 0, 0, n.vdd, 0, 0, 0, 0, 0, 0], float)
    current = n.vdd / n.load
    trap, tank, block = float(n.lt > 0), float(n.lx > 0), float(n.lh > 0)
    scale = np.array([current, n.vdd, n.vdd, current, n.vdd, trap * current, trap * n.vdd, tank * current,
                      tank * n.vdd, block * current, block * n.vdd])
    state = periodic_state(function, period, start, scale, steps)
    states = cycle(function, period, state[:, None], steps)[:-1, :, 0].T
    time = np.arange(steps) * period / steps

    # fundamental and second harmonic at the load
    output = n.load * (states[3] - states[5])
    spectrum = np.fft.rfft(output) / steps * 2
    pout = abs(spectrum[1]) ** 2 / (2 * n.load)
    pdc = n.vdd * np.mean(states[0])
    h2 = 20 * math.log10(abs(spectrum[2]) / abs(spectrum[1]))
    return SteadyState(n, time, states, output, pout, pdc, h2)


def am_am(network, supplies=SUPPLIES, steps=STEPS):
    """Steady states at each drain supply, the straight line through Pout in dBm, and the worst miss of that line."""
    results = [solve(replace(network, vdd=vdd), steps) for vdd in supplies]
    slope, deviation = line_fit(supplies, [result.pout_dbm for result in results])
    return results, slope, deviation


# NETLISTS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ModelError(f"{text!r} is not a number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def subcircuit(netlist, name):
    """Cards of one .subckt, continuation lines joined, as (port list, list of word lists)."""
    netlist = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not found:
        raise ModelError(f"no subcircuit {name} in the netlist")
    cards = [line.split() for line in found[2].split("\n") if line.strip() and line.strip()[0] not in "*."]
    return found[1].split(), cards


def instance(cards, name, nodes, model):
    """Parameters of one instance, after checking its nodes and its model."""
    matches = [card for card in cards if card[0].upper() == name.upper()]
    if len(matches) != 1:
        raise ModelError(f"expected one instance {name}, found {len(matches)}")
    card = matches[0]
    if [node.upper() for node in card[1:1 + len(nodes)]] != [node.upper() for node in nodes] \
            or card[1 + len(nodes)] != model:
        raise ModelError(f"{name} is {' '.join(card[1:2 + len(nodes)])}, expected {' '.join(nodes)} {model}")
    parameters = dict(word.split("=", 1) for word in card[2 + len(nodes):] if "=" in word)
    return {key.lower(): value for key, value in parameters.items()}


def tiles(cards, name, nodes, model):
    """Parameters of equal tiles name1, name2, ... in parallel, with m their total count."""
    names = [card[0] for card in cards if re.fullmatch(re.escape(name) + r"[0-9]+", card[0], re.I)]
    if not names:
        raise ModelError(f"expected tiles {name}1, {name}2, ..., found none")
    parameters = [instance(cards, tile, nodes, model) for tile in names]
    shape = [{key: value for key, value in tile.items() if key != "m"} for tile in parameters]
    if any(tile != shape[0] for tile in shape):
        raise ModelError(f"the tiles {', '.join(names)} are not equal")
    count = sum(int(spice_number(tile.get("m", "1"))) for tile in parameters)
    return dict(shape[0], m=str(count))


def inductor_resistance(netlist):
    """Series resistance of ind_q10 as a function of its inductance, from the cell's own expression."""
    _, cards = subcircuit(netlist, "ind_q10")
    resistors = [card for card in cards if card[0].upper().startswith("R")]
    if len(resistors) != 1 or len(resistors[0]) < 4:
        raise ModelError("ind_q10 should hold one resistor")
    expression = resistors[0][3].strip("'{}")
    if not re.fullmatch(r"[0-9.eE*/+\-() l]+", expression):
        raise ModelError(f"ind_q10's resistance {expression!r} is not an expression of l")
    return lambda inductance: eval(expression, {"__builtins__": {}}, {"l": inductance})


# Instance, its nodes and its model in each cell. The nodes are checked, so a swap fails.
MATCH_PARTS = {"ldc": ("XLDC", ("VDDPA", "D"), "ind_q10"), "cp": ("XCP", ("D", "VSS"), "cap_cmim"),
               "ls": ("XLS", ("D", "arm"), "ind_q10"), "lh": ("XLH", ("arm", "blk"), "ind_q10"),
               "ch": ("XCH", ("arm", "blk"), "cap_cmim"), "cs": ("XCS", ("blk", "RFOUT"), "cap_cmim"),
               "lt": ("XLT", ("RFOUT", "trap"), "ind_q10"), "ct": ("XCT", ("trap", "VSS"), "cap_cmim")}
TANK_PARTS = {"lx": ("XLX", ("X", "mid"), "ind_q10"), "cb": ("XCB", ("mid", "VSS"), "cap_cmim")}
# Cb is drawn as equal tiles XCB1, XCB2, ..., since one MIM may hold at most 5625 um2.
TILED = {"cb"}


@dataclass
class Passives:
    inductors: dict        # name to (inductance, series resistance)
    capacitors: dict       # name to (instance, w, l, m) of a cap_cmim


def well_size(top):
    """Length and width of M2's isolated well, from the isolbox on X in the top level."""
    cards = subcircuit(top, "belpae")[1]
    wells = [card for card in cards if len(card) > 4 and card[4] == "isolbox" and card[1].upper() == "X"]
    if len(wells) != 1:
        raise ModelError(f"expected one isolbox on X in the top level, found {len(wells)}")
    parameters = dict(word.lower().split("=", 1) for word in wells[0][5:] if "=" in word)
    if set(parameters) != {"l", "w"}:
        raise ModelError(f"the isolbox on X should give l and w, not {wells[0][5:]}")
    for value in parameters.values():
        spice_number(value)
    return dict(well_l=parameters["l"], well_w=parameters["w"])


def read_passives(netlist):
    resistance = inductor_resistance(netlist)
    inductors, capacitors = {}, {}
    for cell, parts in (("out_match", MATCH_PARTS), ("x_tank", TANK_PARTS)):
        _, cards = subcircuit(netlist, cell)
        for name, (label, nodes, model) in parts.items():
            if name in TILED:
                parameters = tiles(cards, label, nodes, model)
            else:
                parameters = instance(cards, label, nodes, model)
            if model == "ind_q10":
                inductance = spice_number(parameters["l"])
                inductors[name] = (inductance, resistance(inductance))
            else:
                capacitors[name] = (label, spice_number(parameters["w"]), spice_number(parameters["l"]),
                                    int(spice_number(parameters.get("m", "1"))))
    return Passives(inductors, capacitors)


# BLOCK RUNS

# Decks of the block runs, whose places {{name}} the runs fill. A single brace is ngspice's own.
DECKS = Path(__file__).resolve().parent.parent / "benches/blocks"
PLACE = re.compile(r"\{\{(\w+)\}\}")


def block_deck(name, **values):
    """The deck benches/blocks/model_NAME.sp with its places filled; a place or a value left over fails."""
    path = DECKS / f"model_{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    places = set(PLACE.findall(text))
    if places != set(values):
        raise ModelError(f"{path.name} has places {sorted(places)}, filled with {sorted(values)}")
    return PLACE.sub(lambda found: str(values[found[1]]), text)


GATE_SAMPLES = 100
GATE_GRID = tuple(round(0.05 * k, 2) for k in range(29))
DRIVER_CYCLES = 40
# Grids of the switch tables in V. X dips to about -0.1 V and rings to about 1.4 V; D less X reaches
# about 3.3 V at ff. Steps of 25 mV keep bilinear interpolation of the knee within about 1 percent.
X_SWEEP = (-0.15, 1.6, 0.025)
GATE_STEP = 0.025
DRAIN_SOURCE_SWEEP = (-0.3, 3.6, 0.025)


def label(value):
    return f"{value:.2f}".replace(".", "p")


def read_figures(text, names):
    """Named figures from lines 'name = number'; a missing, repeated or non-finite one fails."""
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            if match[1] in found:
                raise ModelError(f"{match[1]} is printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"{match[1]} = {match[2]} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the block runs printed no {', '.join(missing[:4])}")
    garbled = [name for name, value in found.items() if not math.isfinite(value)]
    if garbled:
        raise ModelError(f"{', '.join(garbled)} is not finite")
    return found


def read_columns(path, columns):
    """A wrdata file of one scale and real vectors; too few rows or a wrong width fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} does not hold {columns} finite columns")
    return data


def block_names(passives):
    return (["supply_v", "vg2_v", "x_max_v", "r1_ohm", "r2_ohm", "cx_total_pf", "cdx_pf"]
            + [f"cd_{label(v)}_pf" for v in DRAIN_GRID]
            + [f"{name}_pf" for name in passives.capacitors]
            + [f"gate_{k:02d}_v" for k in range(GATE_SAMPLES)] + [f"q_{label(v)}_pc" for v in GATE_GRID])


def table_lines(name, table):
    """A switch table as lines of the block file."""
    rows, columns, current = table._arrays
    # adding 0.0 writes -0.0 as 0
    lines = [f"table {name}", "columns " + " ".join(f"{v + 0.0:.6g}" for v in columns)]
    lines += [f"row {r + 0.0:.6g} " + " ".join(f"{i + 0.0:.6g}" for i in values) for r, values in zip(rows, current)]
    return "\n".join(lines + [f"end {name}"]) + "\n"


def read_table(text, name):
    """The switch table of that name in the block file; a missing, repeated or garbled one fails."""
    lines = [line.split() for line in text.split("\n")]
    starts = [k for k, words in enumerate(lines) if words == ["table", name]]
    if len(starts) != 1:
        raise ModelError(f"the block runs hold {len(starts)} tables {name}, expected one")
    ends = [k for k, words in enumerate(lines) if words == ["end", name] and k > starts[0]]
    if not ends:
        raise ModelError(f"table {name} has no end")
    body = lines[starts[0] + 1:ends[0]]
    if not body or body[0][:1] != ["columns"] or any(words[:1] != ["row"] for words in body[1:]):
        raise ModelError(f"table {name} should hold a line of columns and then rows")
    try:
        columns = [float(word) for word in body[0][1:]]
        rows = [[float(word) for word in words[1:]] for words in body[1:]]
    except ValueError as error:
        raise ModelError(f"table {name}: {error}") from None
    if any(len(row) != len(columns) + 1 for row in rows):
        raise ModelError(f"table {name}: every row needs its voltage and {len(columns)} currents")
    try:
        return Table(tuple(row[0] for row in rows), tuple(columns), tuple(tuple(row[1:]) for row in rows))
    except ModelError as error:
        raise ModelError(f"table {name}: {error}") from None


def read_blocks(text, passives):
    """Figures and switch tables of a block file."""
    figures = read_figures(text, block_names(passives))
    figures["m1"], figures["m2"] = read_table(text, "m1"), read_table(text, "m2")
    return figures


def network_from(figures, passives, vdd, frequency=FREQUENCY):
    """The switched network of the block runs' figures and tables and the netlists' passives, at VDDPA vdd."""
    positive = ["supply_v", "vg2_v", "r1_ohm", "r2_ohm", "cx_total_pf", "x_max_v"] \
        + [f"{name}_pf" for name in passives.capacitors]
    for name in positive:
        if not figures[name] > 0:
            raise ModelError(f"block figure {name} = {figures[name]} should be positive")
    m1, m2 = figures["m1"], figures["m2"]
    if not m1.at(m1.rows[-1], 0.3) > 0 or not m2.at(m2.rows[-1], 0.3) > 0:
        raise ModelError("a closed switch's table carries no current at 0.3 V")
    capacitance = {name: figures[f"{name}_pf"] * 1e-12 for name in passives.capacitors}
    cdx = figures["cdx_pf"] * 1e-12
    drain = [figures[f"cd_{label(v)}_pf"] * 1e-12 - cdx + capacitance["cp"] for v in DRAIN_GRID]
    if min(drain) <= 0:
        raise ModelError("the capacitance at D less its coupling to X is not positive")

    inductors = passives.inductors
    return Network(
        vdd=vdd, frequency=frequency, ldc=inductors["ldc"][0], rdc=inductors["ldc"][1],
        drain_voltage=DRAIN_GRID, drain_capacitance=tuple(drain), cdx=cdx,
        cx=figures["cx_total_pf"] * 1e-12 - cdx, r1=figures["r1_ohm"], r2=figures["r2_ohm"],
        ls=inductors["ls"][0], rs=inductors["ls"][1], cs=capacitance["cs"],
        lt=inductors["lt"][0], rt=inductors["lt"][1], ct=capacitance["ct"],
        lx=inductors["lx"][0], rx=inductors["lx"][1], cb=capacitance["cb"],
        lh=inductors["lh"][0], rh=inductors["lh"][1], ch=capacitance["ch"],
        gate=tuple(figures[f"gate_{k:02d}_v"] for k in range(GATE_SAMPLES)), m1=m1,
        gate_grid=GATE_GRID, gate_charge=tuple(figures[f"q_{label(v)}_pc"] * 1e-12 for v in GATE_GRID),
        m2=m2, vg2=figures["vg2_v"])


def spice_init(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError("no OSDI models under the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck):
    """Run one deck in folder; any error or a non-zero exit fails."""
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    failed = [line for line in text.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if run.returncode or failed:
        raise ModelError(f"ngspice {name}.sp failed: {failed[:3] or run.returncode}")
    return text


def probe_core(cells):
    """pa_core again as pa_core_probe, with M1's gate node as its last port."""
    netlist = re.sub(r"\n\+", " ", cells)
    found = re.search(r"(?ims)^\.subckt\s+pa_core\s+([^\n]*)\n(.*?)^\.ends[^\n]*", netlist)
    if not found:
        raise ModelError("no subcircuit pa_core in the cells")
    ports, body = found[1].split(), found[2]
    nodes = {word.lower() for line in body.split("\n") if line.strip()[:1] not in ("*", ".", "")
             for word in line.split()[1:] if "=" not in word}
    if "gate" not in nodes or "gate" in (port.lower() for port in ports):
        raise ModelError("pa_core should hold M1's gate as an inner node named gate")
    return f".subckt pa_core_probe {' '.join(ports)} gate\n{body}.ends pa_core_probe\n"


def table_from_sweep(outer, inner, current):
    """A table from a nested sweep, one row an outer voltage; the points must fill the grid."""
    outer, inner = np.round(outer, 6), np.round(inner, 6)
    rows, columns = np.unique(outer), np.unique(inner)
    if rows.size * columns.size != current.size:
        raise ModelError(f"a sweep of {current.size} points does not fill {rows.size} by {columns.size}")
    order = np.lexsort((inner, outer))
    shape = (rows.size, columns.size)
    if np.any(outer[order].reshape(shape) != rows[:, None]) or np.any(inner[order].reshape(shape) != columns[None]):
        raise ModelError("a sweep's points do not fill its grid")
    return Table(tuple(rows), tuple(columns), tuple(map(tuple, current[order].reshape(shape))))


def switch_tables(folder, header, cells, vdd, vg2):
    """M1's table against its gate and X, and M2's against its gate to source and drain to source, as block lines."""
    steps = max(round(vdd / GATE_STEP), 1)
    x_low, x_high, x_step = X_SWEEP
    ds_low, ds_high, ds_step = DRAIN_SOURCE_SWEEP
    simulate(folder, "tables", block_deck(
        "tables", header=header, cells=cells, probe=probe_core(Path(cells).read_text()), vdd=vdd, vg2=vg2,
        gate_step=f"{vdd / steps:.6g}", x_low=x_low, x_high=x_high, x_step=x_step, ds_low=ds_low,
        ds_high=ds_high, ds_step=ds_step))
    sweep = read_columns(folder / "m1_table.txt", 4)
    m1 = table_from_sweep(sweep[:, 1], sweep[:, 2], sweep[:, 3])
    sweep = read_columns(folder / "m2_table.txt", 4)
    by_x = table_from_sweep(sweep[:, 1], sweep[:, 2] - sweep[:, 1], sweep[:, 3])

    # rows of M2 by gate to source, rising
    rows, columns, current = by_x._arrays
    m2 = Table(tuple(np.round(vg2 - rows[::-1], 6)), tuple(columns), tuple(map(tuple, current[::-1])))
    return table_lines("m1", m1) + table_lines("m2", m2)


def block_runs(folder, header, cells, passives, vdd, well, frequency=FREQUENCY):
    """Figures of the block runs as lines 'name = number', and the switch tables.

    The supply, Ron, VG2 and X's settled level; the MIMs, Cx and D's capacitance across its swing;
    each switch's current against its terminal voltages, and M1's gate over one cycle from the driver chain.
    """
    sizes = {}
    for name, (_, width, length, count) in passives.capacitors.items():
        sizes.update({f"{name}_w": f"{width:g}", f"{name}_l": f"{length:g}", f"{name}_m": count})
    text = simulate(folder, "static", block_deck("static", header=header, cells=cells, frequency=frequency,
                                                 **sizes, **well))
    static = read_figures(text, ["vg2_v", "x_max_v"])
    tables = switch_tables(folder, header, cells, vdd, static["vg2_v"])

    text += simulate(folder, "capacitance", block_deck(
        "capacitance", header=header, cells=cells, frequency=frequency, vg2=static["vg2_v"],
        x_max=static["x_max_v"], **well))

    gate = driver_run(folder, header, cells, frequency, static["vg2_v"], well)
    return f"supply_v = {vdd:g}\n" + text + tables + gate


def driver_run(folder, header, cells, frequency, vg2, well, drain=None):
    """M1's gate over the last whole cycle, as lines 'gate_NN_v = number', with D held at 0 V or driven."""
    still = drain is None
    stop = DRIVER_CYCLES / frequency
    values = dict(header=header, cells=cells, frequency=frequency, vg2=vg2, stop=f"{stop:.6g}", **well)
    if still:
        simulate(folder, "driver", block_deck("driver", **values))
    else:
        period = 1 / frequency
        points = [(k * period / len(drain), value) for k, value in enumerate(drain)] + [(period, drain[0])]
        pairs = " ".join(f"{time:.6g} {value:.5f}" for time, value in points)
        simulate(folder, "driver_driven", block_deck("driver_driven", drain=pairs, **values))
    waveform = read_columns(folder / "gate.txt", 3 if still else 2)
    samples = stop - (1 - np.arange(GATE_SAMPLES) / GATE_SAMPLES) / frequency
    gate = np.interp(samples, waveform[:, 0], waveform[:, 1])
    lines = "".join(f"gate_{k:02d}_v = {value:.5f}\n" for k, value in enumerate(gate))
    if not still:
        return lines

    # Charge into X over a whole rising edge of the gate, with X held at 0 V. What the gate
    # pushes into X flows on into the held source's plus terminal, so i(vxhold) is that current.
    # The edge runs from the lowest gate of the cycle before last to the highest within one period
    # after it, since the last cycle's lowest gate may fall at its end, with no edge after it.
    time, gate, into_x = waveform[:, 0], waveform[:, 1], waveform[:, 2]
    period = 1 / frequency
    before_last = (time >= stop - 2 * period) & (time < stop - period)
    low = np.flatnonzero(before_last)[0] + np.argmin(gate[before_last])
    high = low + np.argmax(gate[low:][time[low:] <= time[low] + period])
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time[low:high + 1]) * (into_x[low:high] + into_x[low + 1:high + 1]) / 2)))
    rising = np.maximum.accumulate(gate[low:high + 1])
    return lines + "".join(f"q_{label(v)}_pc = {np.interp(v, rising, charge) * 1e12:.6g}\n" for v in GATE_GRID)


def with_gate(text, gate_lines):
    """Block text with its gate samples replaced."""
    kept = [line for line in text.split("\n") if not re.match(r"\s*gate_\d+_v\s*=", line)]
    return "\n".join(kept) + "\n" + gate_lines


# TRANSISTORS

# VDDPA of the transistor runs that the model is checked against, VDDD and VBAT at the corner's own
CHECKED_SUPPLIES = (1.1, 1.2, 1.3)


def supply_label(vddpa):
    return f"{vddpa:g}".replace(".", "p")


def transistor_deck(deck, header, cells, top, vddpa):
    """The pa bench's deck on the given cells, with VDDPA at vddpa and its raw file named after it."""
    if deck.count(".include netlist/belpae.spice") != 1:
        raise ModelError("the pa bench should include netlist/belpae.spice once")
    deck = deck.replace(".include netlist/belpae.spice",
                        f'.include "{header}"\n.include "{cells}"\n.include "{top}"')
    deck, count = DRAIN_SOURCE.subn(f"vpa vddpa 0 {vddpa:.4g}", deck)
    if count != 1:
        raise ModelError(f"the pa bench holds {count} lines 'vpa vddpa 0 ...', expected exactly one")
    if deck.count("write pa.raw ") != 1:
        raise ModelError("the pa bench should write pa.raw once")
    return deck.replace("write pa.raw ", f"write pa_{supply_label(vddpa)}.raw ")


def transistor_run(folder, header, cells, root, vddpa, frequency=FREQUENCY):
    """The pa bench's deck on the same cells at VDDPA vddpa; its output power and drain efficiency."""
    name = f"pa_{supply_label(vddpa)}"
    deck = transistor_deck((root / "benches/pa.sp").read_text(), header, cells, root / "netlist/belpae.spice", vddpa)
    simulate(folder, name, deck)
    vectors = raw.read(folder / f"{name}.raw")
    if np.max(np.abs(vectors["v(vddpa)"] - vddpa)) > 1e-6:
        raise ModelError(f"{name}.raw: VDDPA is {np.mean(vectors['v(vddpa)']):.4f} V, expected {vddpa:.4f} V")
    rails = {rail: (vectors[voltage], vectors[current]) for rail, (voltage, current) in rf.RAILS.items()}
    figures = rf.measure(vectors["time"], vectors["v(rfout)"], frequency, rails)
    figures["pout_change_db"] = rf.pout_change_db(vectors["time"], vectors["v(rfout)"], frequency)
    return figures


def supply_errors(model_dbm, transistor_dbm):
    """Model less transistors in dB at each supply, and the largest in size of them, signed."""
    if set(model_dbm) != set(transistor_dbm) or not model_dbm:
        raise ModelError(f"model at {sorted(model_dbm)} V but transistors at {sorted(transistor_dbm)} V")
    errors = {vddpa: model_dbm[vddpa] - transistor_dbm[vddpa] for vddpa in sorted(model_dbm)}
    if not all(math.isfinite(error) for error in errors.values()):
        raise ModelError("an output power is not finite")
    return errors, max(errors.values(), key=abs)


def error_figures(model_dbm, transistor_dbm, own):
    """Model less transistors at the corner's own supply and at each checked supply, signed and in size."""
    errors, _ = supply_errors(model_dbm, transistor_dbm)
    if own not in errors:
        raise ModelError(f"no output power at the corner's own VDDPA {own:g} V")
    _, largest = supply_errors({v: model_dbm[v] for v in CHECKED_SUPPLIES if v in model_dbm},
                               {v: transistor_dbm[v] for v in CHECKED_SUPPLIES if v in transistor_dbm})
    figures = {"pout_error_db": abs(errors[own]), "pout_error_signed_db": errors[own]}
    figures.update({f"model_error_{supply_label(v)}_db": errors[v] for v in CHECKED_SUPPLIES})
    figures.update(supply_error_db=abs(largest), supply_error_signed_db=largest)
    return figures


# COMMANDS

def print_state(prefix, result):
    print(f"{prefix}pout_dbm = {result.pout_dbm:.4f}")
    print(f"{prefix}de_pct = {100 * result.efficiency:.3f}")
    print(f"{prefix}h2_dbc = {result.h2_dbc:.2f}")


def write_am_am(path, results):
    lines = ["vddpa_v,pout_dbm,de_pct,h2_dbc"]
    lines += [f"{r.network.vdd:.3f},{r.pout_dbm:.4f},{100 * r.efficiency:.3f},{r.h2_dbc:.2f}" for r in results]
    Path(path).write_text("\n".join(lines) + "\n")


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()
    spice_init(folder)

    passives = read_passives(Path(cells).read_text())
    well = well_size((root / "netlist/belpae.spice").read_text())
    text = block_runs(folder, header, cells, passives, vdd, well)
    first = solve(network_from(read_blocks(text, passives), passives, vdd))

    # gate again, with D following the first solution
    drain = first.drain[::len(first.drain) // GATE_SAMPLES]
    vg2 = read_figures(text, ["vg2_v"])["vg2_v"]
    text = with_gate(text, driver_run(folder, header, cells, FREQUENCY, vg2, well, drain))
    (folder / "blocks.txt").write_text(text)
    figures = read_blocks(text, passives)
    network = network_from(figures, passives, vdd)
    print(f"# M1 {network.r1:.3f} ohm, M2 {network.r2:.3f} ohm, Cx {network.cx * 1e12:.3f} pF,"
          f" Cdx {network.cdx * 1e12:.3f} pF, X settles at {figures['x_max_v']:.3f} V")

    # model and transistors at each checked VDDPA and the corner's own, one ngspice at a time
    results, slope, deviation = am_am(network)
    write_am_am(folder / "amam.csv", results)
    own = round(vdd, 4)
    supplies = sorted(set(CHECKED_SUPPLIES) | {own})
    model = {round(result.network.vdd, 4): result for result in results}
    model.update({vddpa: solve(replace(network, vdd=vddpa)) for vddpa in supplies if vddpa not in model})
    started = monotonic()
    model[own] = solve(replace(network, vdd=own))
    solve_seconds = monotonic() - started
    transistors, seconds = {}, {}
    for vddpa in supplies:
        started = monotonic()
        transistors[vddpa] = transistor_run(folder, header, cells, root, vddpa)
        seconds[vddpa] = monotonic() - started
        print(f"# transistor run at VDDPA {vddpa:g} V: {seconds[vddpa]:.0f} s")
    errors = error_figures({v: model[v].pout_dbm for v in supplies},
                           {v: transistors[v]["pout_dbm"] for v in supplies}, own)

    # the corner's own supply
    print_state("model_", model[own])
    print(f"transistor_pout_dbm = {transistors[own]['pout_dbm']:.4f}")
    print(f"transistor_de_pct = {transistors[own]['de_pct']:.3f}")
    print(f"transistor_pout_change_db = {transistors[own]['pout_change_db']:.4f}")
    print(f"pout_error_db = {errors['pout_error_db']:.4f}")
    print(f"pout_error_signed_db = {errors['pout_error_signed_db']:.4f}")

    # each checked supply
    for vddpa in CHECKED_SUPPLIES:
        name = supply_label(vddpa)
        print(f"model_pout_{name}_dbm = {model[vddpa].pout_dbm:.4f}")
        print(f"transistor_pout_{name}_dbm = {transistors[vddpa]['pout_dbm']:.4f}")
        print(f"transistor_pout_change_{name}_db = {transistors[vddpa]['pout_change_db']:.4f}")
        print(f"model_error_{name}_db = {errors[f'model_error_{name}_db']:.4f}")
    print(f"supply_error_db = {errors['supply_error_db']:.4f}")
    print(f"supply_error_signed_db = {errors['supply_error_signed_db']:.4f}")
    print(f"amam_slope_db_per_v = {slope:.3f}")
    print(f"amam_deviation_db = {deviation:.4f}")

    # one solve against one pa run at the corner's own supply, on the same machine
    print(f"solve_seconds = {solve_seconds:.3f}")
    print(f"pa_run_seconds = {seconds[own]:.1f}")
    print(f"speed_ratio = {seconds[own] / solve_seconds:.1f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m belpae.model",
                                     description="Switched-resistor Class-E model of belpae")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs, the model and the transistor runs, inside signoff")
    offline = commands.add_parser("solve", help="the model from saved block runs")
    offline.add_argument("blocks", help="text of the block runs (blocks.txt of a model bench run)")
    offline.add_argument("netlist", help="cells' netlist (cells.spice of the same run)")
    offline.add_argument("--vddpa", type=float, help="drain supply in V; the block runs' own supply by default")
    offline.add_argument("--amam", help="write the AM-AM curve to this CSV")
    options = parser.parse_args(arguments)
    try:
        if options.command == "bench":
            bench()
            return 0
        passives = read_passives(Path(options.netlist).read_text())
        try:
            text = Path(options.blocks).read_text()
        except OSError as error:
            raise ModelError(f"{options.blocks}: {error}") from None
        figures = read_blocks(text, passives)
        vddpa = figures["supply_v"] if options.vddpa is None else options.vddpa
        network = network_from(figures, passives, vddpa)
        print(f"vddpa_v = {vddpa:g}")
        print_state("", solve(network))
        if options.amam:
            results, slope, deviation = am_am(network)
            write_am_am(options.amam, results)
            print(f"amam_slope_db_per_v = {slope:.3f}")
            print(f"amam_deviation_db = {deviation:.4f}")
    except (ModelError, AmamError, raw.RawError, rf.MeasureError, KeyError, OSError) as error:
        print(f"belpae.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
