import argparse
import itertools
import math
from dataclasses import dataclass

import numpy as np

# Explicit design equations for 1 <= z <= 5, from "RF CMOS Class-E Power Amplifier
# Design" (master's thesis, National Chiao Tung University, 2007), Appendix 1,
# equations A.3 to A.5. Coefficients in rising powers of z.
R_COEFFICIENTS = (1.979, -0.7783, 0.1754, -0.01397)
B_COEFFICIENTS = (1.229, -0.7171, 0.1881, -0.01672)
X_COEFFICIENTS = (-1.202, 1.591, -0.4279, 0.03894)

Z_RANGE = (1.0, 5.0)

# Design point, chosen by the lossy sweep below. The sweep ranks 40 mW above 35 mW, but 40 mW
# asks for less drain capacitance than the cascode's own (Cp below zero) and raises the second
# harmonic to about -29 dBc. At 35 mW and z = 1.3 it gives 12.0 dBm at tt and 10.3 dBm at the
# slow corner with H2 below -30 dBc, and transistor sweeps of Ldc, Cp and Ls at tt stayed
# within a point of this point.
DESIGN_POWER = 0.035
DESIGN_Z = 1.3
DESIGN_CS = 6e-12
DESIGN_LT = 3e-9

# Tank at X as built: it cancels 2.8 of X's 4.1 pF, since full cancellation leaves X resonant
# with the drawn coupling from D.
TANK_CB = 25e-12
TANK_LX = 1.7e-9


def tank_inductance(cx, cb, frequency=2.45e9):
    """Lx that, in series with Cb, cancels Cx at the carrier."""
    omega = 2 * math.pi * frequency
    return (1 / cx + 1 / cb) / omega**2


def susceptance_at_x(cx, lx, cb, frequency):
    omega = 2 * math.pi * frequency
    return omega * cx - 1 / (omega * lx - 1 / (omega * cb))


# Switch corners of the sweep, from the pa_core block runs (make core): Ron and Cx at tt,
# and at ss_cold with the MIM's worst-case value on every capacitor.
TYPICAL_CX = 4.09e-12
TYPICAL_SWITCH = dict(ron=3.0, cx=TYPICAL_CX, x_max=1.0, lx=TANK_LX, cb=TANK_CB)
SLOW_SWITCH = dict(ron=4.5, cx=4.11e-12, x_max=1.0, vdd=1.1, capacitance_scale=1.1, lx=TANK_LX, cb=TANK_CB)

# Cascode's drain capacitance at 3 V, drawn core at tt; Cp is what the network leaves beside it.
DEVICE_DRAIN_CAPACITANCE = 0.94e-12


class DesignError(ValueError):
    pass


@dataclass
class ClassE:
    vdd: float
    power: float
    frequency: float
    z: float
    rdc: float
    xdc: float
    ldc: float
    r: float
    b: float
    x: float
    cp: float
    lx: float


def polynomial(coefficients, z):
    return sum(c * z**k for k, c in enumerate(coefficients))


def class_e(vdd, power, frequency, z):
    if not (vdd > 0 and power > 0 and frequency > 0):
        raise DesignError(f"supply, power and frequency must be positive (got {vdd}, {power}, {frequency})")
    if not Z_RANGE[0] <= z <= Z_RANGE[1]:
        raise DesignError(f"z = {z} is outside {Z_RANGE[0]} to {Z_RANGE[1]}, where equations A.3 to A.5 hold")
    omega = 2 * math.pi * frequency
    rdc = vdd**2 / power
    xdc = z * rdc
    r = rdc * polynomial(R_COEFFICIENTS, z)
    b = polynomial(B_COEFFICIENTS, z) / r
    x = r * polynomial(X_COEFFICIENTS, z)
    return ClassE(vdd, power, frequency, z, rdc, xdc, xdc / omega, r, b, x, b / omega, x / omega)


def class_e_from_inductor(vdd, power, frequency, ldc):
    z = 2 * math.pi * frequency * ldc / (vdd**2 / power)
    return class_e(vdd, power, frequency, z)


def l_match_down(r, load):
    """Series inductor and shunt capacitor reactances that step a load down to r < load."""
    if not 0 < r < load:
        raise DesignError(f"this L-match needs 0 < R < R_L (got R = {r}, R_L = {load})")
    q = math.sqrt(load / r - 1)
    return r * q, load / q


@dataclass
class Match:
    drain_capacitance: float
    series_reactance: float
    cs: float
    ls: float
    lt: float
    ct: float
    load_at_port: complex


def merged_match(design, load=50.0, cs=DESIGN_CS, lt=DESIGN_LT):
    """Drain capacitance and series arm that present jB + 1/(R + jX) at the drain.

    The port side carries a series Lt-Ct trap to ground tuned to the second
    harmonic, whose susceptance at the carrier is part of the match.
    """
    omega = 2 * math.pi * design.frequency
    ct = 1 / ((2 * omega) ** 2 * lt)
    trap = 1j * (omega * lt - 1 / (omega * ct))
    port = 1 / (1 / load + 1 / trap)
    target = 1 / complex(design.r, design.x)
    # series arm: Re 1/(port + jXs) = Re target
    g = target.real
    a, c = port.real, port.imag
    discriminant = a / g - a * a
    if discriminant <= 0:
        raise DesignError("the port cannot be matched up to R with a series arm")
    series = math.sqrt(discriminant) - c
    arm = port + 1j * series
    susceptance = design.b + target.imag - (1 / arm).imag
    if susceptance <= 0:
        raise DesignError("the match needs a negative drain capacitance")
    ls = (series + 1 / (omega * cs)) / omega
    if ls <= 0:
        raise DesignError(f"Cs = {cs} is too small for a series reactance of {series:.1f} ohm")
    return Match(susceptance / omega, series, cs, ls, lt, ct, port)


def design_point(vdd=1.2, power=DESIGN_POWER, frequency=2.45e9, z=DESIGN_Z, cs=DESIGN_CS, lt=DESIGN_LT):
    design = class_e(vdd, power, frequency, z)
    return design, merged_match(design, cs=cs, lt=lt)


def network_from_design(design, match, ron, cx=1e-15, x_max=10.0, vdd=None, capacitance_scale=1.0,
                        lx=0.0, cb=15e-12):
    """The model's network for a design point, with Ron split evenly and M2 closing linearly as X rises to x_max."""
    from belpae.model import Network, Table

    scale = capacitance_scale
    # M2's gate at x_max, so that its gate to source falls to 0 as X reaches x_max
    m2 = Table((0.0, x_max), (-10.0, 0.0, 10.0), ((0.0, 0.0, 0.0), (-20 / ron, 0.0, 20 / ron)))
    cd = match.drain_capacitance * scale
    return Network(
        vdd=design.vdd if vdd is None else vdd, frequency=design.frequency, ldc=design.ldc,
        rdc=series_resistance(design.ldc), drain_voltage=(0.0, 10.0), drain_capacitance=(cd, cd), cdx=0.0,
        cx=cx * scale, r1=ron / 2, r2=ron / 2, ls=match.ls, rs=series_resistance(match.ls), cs=match.cs * scale,
        lt=match.lt, rt=series_resistance(match.lt), ct=match.ct * scale, lx=lx, rx=series_resistance(lx),
        cb=cb * scale, m2=m2, vg2=x_max)


def series_resistance(inductance, q=10.0, frequency=2.45e9):
    return 2 * math.pi * frequency * inductance / q


def settled(network):
    from belpae.model import ModelError, solve

    try:
        return solve(network, steps=500)
    except ModelError:
        return None


def lossy_sweep(powers=(0.030, 0.035, 0.040), zs=(1.0, 1.3, 1.6, 2.0), lts=(3e-9,), cses=(6e-12, 10e-12)):
    rows = []
    for power, z, lt, cs in itertools.product(powers, zs, lts, cses):
        design, match = design_point(power=power, z=z, cs=cs, lt=lt)
        typical = settled(network_from_design(design, match, **TYPICAL_SWITCH))
        slow = settled(network_from_design(design, match, **SLOW_SWITCH))
        rows.append((power, z, lt, cs, match, typical, slow))
    return rows


def print_sweep(rows):
    print("P_mW   z    Lt_nH Cs_pF Cd_pF Cp_pF Ls_nH | tt_dBm DE_%  Pdc_mW H2_dBc | ss_dBm DE_%")
    for power, z, lt, cs, match, typical, slow in sorted(
            rows, key=lambda row: -row[5].efficiency if row[5] else 0):
        cp = match.drain_capacitance - DEVICE_DRAIN_CAPACITANCE
        point = (f"{power * 1e3:4.0f} {z:5.2f} {lt * 1e9:5.1f} {cs * 1e12:5.1f} {match.drain_capacitance * 1e12:5.2f}"
                 f" {cp * 1e12:5.2f} {match.ls * 1e9:5.2f} | ")
        if typical is None or slow is None:
            print(point + "no periodic steady state")
            continue
        print(point + f"{typical.pout_dbm:6.2f} {typical.efficiency * 100:5.1f}"
              f" {typical.pdc * 1e3:6.1f} {typical.h2_dbc:6.1f} | {slow.pout_dbm:6.2f} {slow.efficiency * 100:5.1f}")


def main():
    parser = argparse.ArgumentParser(description="Class-E design with a finite DC-feed inductor")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--power", type=float, default=DESIGN_POWER, help="design power in W")
    parser.add_argument("--frequency", type=float, default=2.45e9)
    parser.add_argument("--z", type=float, default=DESIGN_Z)
    parser.add_argument("--cs", type=float, default=DESIGN_CS)
    parser.add_argument("--lt", type=float, default=DESIGN_LT)
    parser.add_argument("--sweep", action="store_true", help="lossy sweep of the design point")
    arguments = parser.parse_args()
    if arguments.sweep:
        print_sweep(lossy_sweep())
        return
    design, match = design_point(arguments.vdd, arguments.power, arguments.frequency, arguments.z,
                                 arguments.cs, arguments.lt)
    rows = [
        ("Rdc", design.rdc, "ohm"), ("z", design.z, ""), ("Ldc", design.ldc * 1e9, "nH"),
        ("R", design.r, "ohm"), ("X", design.x, "ohm"), ("B", design.b * 1e3, "mS"),
        ("Cp (Class-E alone)", design.cp * 1e12, "pF"),
        ("total drain capacitance", match.drain_capacitance * 1e12, "pF"),
        ("series arm reactance", match.series_reactance, "ohm"),
        ("Cs", match.cs * 1e12, "pF"), ("Ls", match.ls * 1e9, "nH"),
        ("Lt", match.lt * 1e9, "nH"), ("Ct", match.ct * 1e12, "pF"),
    ]
    for name, value, unit in rows:
        print(f"{name:26s} {value:10.4f} {unit}")


if __name__ == "__main__":
    main()
