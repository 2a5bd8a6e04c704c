import math

import pytest

from belpae import design

# Worked example of "RF CMOS Class-E Power Amplifier Design" (master's thesis, National Chiao Tung
# University, 2007), Chapter 2.1.2: 2.4 V, 0.251 W, 2.5 GHz and a 2 nH DC-feed inductor.
# Table 2.2 gives the Class-E network and Table 2.4 the L-match.
EXAMPLE = dict(vdd=2.4, power=0.251, frequency=2.5e9, ldc=2e-9)
TABLE_2_2 = dict(rdc=22.94820717, xdc=31.41592654, z=1.368992632, r=27.68459588, b=0.020116711,
                 x=7.586415102, cp=1.28067e-12, lx=4.82966e-10)
TABLE_2_4 = dict(xcm=55.69121853, xlm=24.85544095, cm=1.14312e-12, lm=1.58235e-9)


def test_worked_example_network():
    network = design.class_e_from_inductor(**EXAMPLE)
    for name, value in TABLE_2_2.items():
        assert getattr(network, name) == pytest.approx(value, rel=1e-4), name


def test_worked_example_l_match():
    network = design.class_e_from_inductor(**EXAMPLE)
    omega = 2 * math.pi * EXAMPLE["frequency"]
    xlm, xcm = design.l_match_down(network.r, 50.0)
    assert xlm == pytest.approx(TABLE_2_4["xlm"], rel=1e-4)
    assert xcm == pytest.approx(TABLE_2_4["xcm"], rel=1e-4)
    assert xlm / omega == pytest.approx(TABLE_2_4["lm"], rel=1e-4)
    assert 1 / (omega * xcm) == pytest.approx(TABLE_2_4["cm"], rel=1e-4)


def test_merged_match_presents_the_class_e_load():
    network, match = design.design_point()
    omega = 2 * math.pi * network.frequency
    arm = 1j * (omega * match.ls - 1 / (omega * match.cs)) + match.load_at_port
    presented = 1j * omega * match.drain_capacitance + 1 / arm
    wanted = 1j * network.b + 1 / complex(network.r, network.x)
    assert presented == pytest.approx(wanted, rel=1e-9)
    assert 1 / (2 * math.pi * math.sqrt(match.lt * match.ct)) == pytest.approx(2 * network.frequency, rel=1e-9)


def test_trap_susceptance_is_part_of_the_match():
    network = design.class_e(1.2, 0.035, 2.45e9, 1.3)
    small = design.merged_match(network, lt=1e-9)
    large = design.merged_match(network, lt=4e-9)
    assert small.load_at_port != pytest.approx(large.load_at_port, rel=1e-3)
    assert small.series_reactance != pytest.approx(large.series_reactance, rel=1e-3)


@pytest.mark.parametrize("z", [0.99, 5.01, -1.3])
def test_z_outside_the_range_fails(z):
    with pytest.raises(design.DesignError, match="outside 1.0 to 5.0"):
        design.class_e(1.2, 0.03, 2.45e9, z)


@pytest.mark.parametrize("power", [-0.03, 0.0])
def test_negative_or_zero_power_fails(power):
    with pytest.raises(design.DesignError, match="must be positive"):
        design.class_e(1.2, power, 2.45e9, 1.3)


def test_l_match_needs_a_smaller_resistance():
    with pytest.raises(design.DesignError, match="0 < R < R_L"):
        design.l_match_down(60.0, 50.0)


def test_tank_pair_of_the_plan():
    # Lx = (1/Cx + 1/Cb) / w^2 gives about 1.31 nH for Cx 4.1 pF and Cb 15 pF at 2.45 GHz.
    assert design.tank_inductance(4.1e-12, 15e-12, 2.45e9) == pytest.approx(1.3106e-9, rel=1e-3)


def test_tank_cancels_x_at_the_carrier_only():
    lx = design.tank_inductance(4.1e-12, 15e-12, 2.45e9)
    assert design.susceptance_at_x(4.1e-12, lx, 15e-12, 2.45e9) == pytest.approx(0, abs=1e-9)
    # Cx 10 % high leaves a capacitive rest, and a low Cx an inductive one.
    assert design.susceptance_at_x(4.51e-12, lx, 15e-12, 2.45e9) > 1e-3
    assert design.susceptance_at_x(3.69e-12, lx, 15e-12, 2.45e9) < -1e-3


def test_lx_against_cx_alone_is_wrong():
    # Tuning Lx against Cx alone, as if Cb were a short, lands far from the pair.
    omega = 2 * math.pi * 2.45e9
    alone = 1 / (omega**2 * 4.1e-12)
    assert alone == pytest.approx(1.03e-9, rel=0.01)
    assert design.tank_inductance(4.1e-12, 15e-12) / alone > 1.25
