import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from belpae import design, model

CASES = Path(__file__).parent / "cases"
BLOCKS = (CASES / "model_blocks_tt.txt").read_text()
PASSIVES = (CASES / "model_passives.spice").read_text()


# STEADY STATE

def test_rc_under_a_square_wave_has_its_closed_form():
    # dv/dt = (u - v) / tau with u = 1 V for the first half period; with a = T / (2 tau),
    # the periodic state starts each cycle at e^-a / (1 + e^-a) and peaks at 1 / (1 + e^-a).
    period, tau = 1e-9, 0.5e-9
    function = lambda time, state: (np.array([[-1 / tau]]), np.array([(time % period < period / 2) / tau]))
    start = model.periodic_state(function, period, [0.0], [1.0], steps=400, warmup=0)
    record = model.cycle(function, period, start[:, None], steps=400)[:, 0, 0]
    a = period / (2 * tau)
    assert start[0] == pytest.approx(math.exp(-a) / (1 + math.exp(-a)), rel=1e-4)
    assert record.max() == pytest.approx(1 / (1 + math.exp(-a)), rel=1e-4)
    assert record[-1] == pytest.approx(record[0], rel=1e-6)


def worked_example(cp_scale=1.0):
    # "RF CMOS Class-E Power Amplifier Design" (master's thesis, National Chiao Tung University, 2007),
    # Chapter 2.1.2: 2.4 V, 0.251 W, 2.5 GHz, 2 nH. The series resonator has a loaded Q of 20 and
    # carries the excess reactance X; the switch is 0.1 ohm and nothing else loses power.
    frequency = 2.5e9
    omega = 2 * math.pi * frequency
    network = design.class_e_from_inductor(2.4, 0.251, frequency, 2e-9)
    l0 = 20 * network.r / omega
    cx = 0.3e-12
    cd = network.cp * cp_scale - cx
    return model.Network(vdd=2.4, frequency=frequency, ldc=2e-9, rdc=0.0, drain_voltage=(0.0, 10.0),
                         drain_capacitance=(cd, cd), cdx=0.0, cx=cx, r1=0.05, r2=0.05, ls=l0 + network.lx,
                         rs=0.0, cs=1 / (omega**2 * l0), load=network.r)


def turn_on(result):
    """Drain voltage at turn-on and its slope times the period, both over the peak."""
    drain = result.drain
    peak = drain.max()
    return drain[0] / peak, (drain[0] - drain[-1]) * len(drain) / peak


def test_lossless_class_e_switches_at_zero_voltage_and_slope():
    result = model.solve(worked_example())
    voltage, slope = turn_on(result)
    assert abs(voltage) < 0.06
    assert abs(slope) < 0.3
    assert result.pout == pytest.approx(0.251, rel=0.02)
    assert result.efficiency > 0.98


@pytest.mark.parametrize("cp_scale", [0.5, 2.0])
def test_mistuned_class_e_switches_hard(cp_scale):
    voltage, slope = turn_on(model.solve(worked_example(cp_scale)))
    assert abs(voltage) > 0.3
    assert abs(slope) > 1.0


def test_saturating_switch():
    assert model.saturating(2.0, 0.1, 1e-4) == pytest.approx(2.0, rel=1e-5)
    assert model.saturating(2.0, 0.1, 3.0) * 3.0 == pytest.approx(0.1, rel=1e-6)
    assert model.saturating(2.0, 0.1, -3.0) * -3.0 == pytest.approx(-0.1, rel=1e-6)
    assert model.saturating(2.0, 0.1, 0.0) == pytest.approx(2.0)


# BLOCK FIGURES AND NETLISTS

def typical():
    passives = model.read_passives(PASSIVES)
    return model.read_figures(BLOCKS, model.block_names(passives)), passives


def test_typical_block_figures_give_the_typical_output_power():
    # The pa bench gives 11.83 dBm at tt on the same cells; the model reads 12.05 dBm.
    figures, passives = typical()
    result = model.solve(model.network_from(figures, passives, 1.2))
    assert result.pout_dbm == pytest.approx(12.05, abs=0.05)
    assert 0.50 < result.efficiency < 0.58


def test_supply_moves_the_output_power_up():
    figures, passives = typical()
    network = model.network_from(figures, passives, 1.2)
    low, high = (model.solve(replace(network, vdd=vdd)).pout_dbm for vdd in (1.1, 1.3))
    # Pout goes as the square of the supply: 20 log10(1.3 / 1.1) = 1.45 dB
    assert 1.2 < high - low < 1.7


def test_passives_come_from_the_netlists():
    passives = model.read_passives(PASSIVES)
    inductance, resistance = passives.inductors["ldc"]
    assert inductance == pytest.approx(3.47e-9)
    assert resistance == pytest.approx(2 * math.pi * 2.45e9 * 3.47e-9 / 10, rel=1e-6)
    assert passives.inductors["lx"][0] == pytest.approx(1.7e-9)
    assert passives.capacitors["cb"] == ("XCB", pytest.approx(64.5e-6), pytest.approx(64.5e-6), 4)


def test_swapped_nodes_fail():
    swapped = PASSIVES.replace("XLS D arm ind_q10", "XLS arm D ind_q10")
    with pytest.raises(model.ModelError, match="XLS"):
        model.read_passives(swapped)


def test_missing_cell_fails():
    with pytest.raises(model.ModelError, match="x_tank"):
        model.read_passives(PASSIVES.replace(".subckt x_tank", ".subckt other_tank"))


@pytest.mark.parametrize("text, number", [("3.47n", 3.47e-9), ("5.8e-6", 5.8e-6), ("2meg", 2e6), ("25p", 25e-12),
                                          ("1.5", 1.5)])
def test_spice_numbers(text, number):
    assert model.spice_number(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["abc", "", "1..2n"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(model.ModelError):
        model.spice_number(text)


def test_missing_block_figure_fails():
    passives = model.read_passives(PASSIVES)
    text = "\n".join(line for line in BLOCKS.split("\n") if not line.startswith("r2_ohm"))
    with pytest.raises(model.ModelError, match="r2_ohm"):
        model.read_figures(text, model.block_names(passives))


@pytest.mark.parametrize("garbled", ["r1_ohm = 0.98.3", "r1_ohm = nan", "r1_ohm = inf"])
def test_garbled_block_figure_fails(garbled):
    passives = model.read_passives(PASSIVES)
    text = "\n".join(garbled if line.startswith("r1_ohm") else line for line in BLOCKS.split("\n"))
    with pytest.raises(model.ModelError, match="r1_ohm"):
        model.read_figures(text, model.block_names(passives))


def test_repeated_block_figure_fails():
    passives = model.read_passives(PASSIVES)
    with pytest.raises(model.ModelError, match="twice"):
        model.read_figures(BLOCKS + "cx_total_pf = 4.0\n", model.block_names(passives))


def test_negative_switch_resistance_fails():
    figures, passives = typical()
    figures["r1_ohm"] = -figures["r1_ohm"]
    with pytest.raises(model.ModelError, match="r1_ohm"):
        model.network_from(figures, passives, 1.2)


def test_rising_gate_pushes_charge_into_x():
    # Q = 0.4 pF times the gate voltage, and a gate rising by 1 V over the first half period
    frequency = 2.5e9
    network = replace(worked_example(), gate=tuple(np.concatenate([np.linspace(0, 1, 50), np.linspace(1, 0, 50)])),
                      gate_grid=(0.0, 1.0), m1_conductance=(0.0, 10.0), m1_saturation=(1.0, 1.0),
                      gate_charge=(0.0, 0.4e-12))
    rate = 1 / (49 / 100 / frequency)
    assert model.gate_injection(network, 0.1 / frequency) == pytest.approx(0.4e-12 * rate, rel=1e-6)
    assert model.gate_injection(network, 0.7 / frequency) == pytest.approx(-0.4e-12 * rate, rel=1e-6)


# SECOND CIRCUIT FAULT

def test_series_inductor_fault_moves_the_model(tmp_path):
    # The planted fault draws Ls ten times too large; the model reads it from the patched netlist.
    root = Path(__file__).parent.parent
    for tool in ("xschem", "make", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    shutil.copytree(root / "xschem", tmp_path / "xschem")
    shutil.copy(root / "Makefile", tmp_path / "Makefile")
    patch = (root / "tests/faults/ls_ten_times_large.patch").read_text()
    subprocess.run(["patch", "-p1"], input=patch, text=True, cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["make", "build/netlist/out_match.spice"], cwd=tmp_path, check=True, capture_output=True,
                   env={**__import__("os").environ, "HOME": str(tmp_path)})
    faulty = (tmp_path / "build/netlist/out_match.spice").read_text()
    tank_and_inductor = PASSIVES[PASSIVES.index(".subckt x_tank"):]
    figures, passives = typical()
    patched = model.read_passives(faulty + tank_and_inductor)
    assert patched.inductors["ls"][0] == pytest.approx(22e-9)
    good = model.solve(model.network_from(figures, passives, 1.2))
    bad = model.solve(model.network_from(figures, patched, 1.2))
    assert bad.pout_dbm < good.pout_dbm - 6


# COMMAND

def test_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(model.ModelError, match="broken"):
        model.simulate(tmp_path, "broken", "broken deck\nr1 a 0 1k\nv1 a 0 dc 1\nxmissing a 0 no_such_cell\n.op\n.end\n")


def test_solve_command_fails_on_a_garbled_block_file(tmp_path, capsys):
    blocks = tmp_path / "blocks.txt"
    blocks.write_text(BLOCKS.replace("cx_total_pf = ", "cx_total_pf = x"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PASSIVES)
    assert model.main(["solve", str(blocks), str(netlist)]) == 1
    assert "cx_total_pf" in capsys.readouterr().err


def test_well_comes_from_the_top_level():
    top = (Path(__file__).parent.parent / "netlist/belpae.spice").read_text()
    well = model.well_size(top)
    assert model.spice_number(well["well_l"]) == pytest.approx(50.67e-6)
    assert model.spice_number(well["well_w"]) == pytest.approx(54.09e-6)


@pytest.mark.parametrize("card", ["", "xwell X VBAT VSS isolbox l=47.31u", "xwell X VBAT VSS isolbox l=47.31u w=5x4u"])
def test_missing_or_garbled_well_fails(card):
    top = ".subckt belpae RFIN RFOUT EN VDDPA VDDD VBAT VSS\nxcore drive D VG2 X VBAT VDDD VSS pa_core\n" + card + "\n.ends\n"
    with pytest.raises(model.ModelError):
        model.well_size(top)


def test_knee_fit_recovers_a_known_switch():
    conductance, saturation = 2.0, 0.25
    current = saturation * math.tanh(conductance * model.KNEE / saturation)
    assert model.through_knee(conductance, current) == pytest.approx(saturation, rel=1e-6)
    # a switch that carries more at the knee saturates higher, so a doubled Isat is caught
    more = 2 * saturation * math.tanh(conductance * model.KNEE / (2 * saturation))
    assert model.through_knee(conductance, more) == pytest.approx(2 * saturation, rel=1e-6)
    assert model.through_knee(conductance, more) > model.through_knee(conductance, current)


@pytest.mark.parametrize("current, expected", [(0.0, "least"), (-0.1, "least"), (0.6, "largest"), (0.7, "largest")])
def test_knee_fit_at_its_ends(current, expected):
    # 2 S at 0.3 V carries at most 0.6 A, which only a switch that never saturates reaches
    value = model.through_knee(2.0, current)
    assert value == (model.LEAST_CURRENT if expected == "least" else model.LARGEST_SATURATION)
