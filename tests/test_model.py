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


# SWITCH TABLES

def bilinear_device(gate, voltage):
    # a resistor whose conductance rises with its gate, which bilinear interpolation holds exactly
    return (1 + 2 * gate) * voltage


def table_of(function, rows, columns):
    return model.Table(tuple(rows), tuple(columns), tuple(tuple(function(r, c) for c in columns) for r in rows))


def square_law(gate, voltage, threshold=0.4, k=2.0):
    """Drain current of a square-law NMOS whose source is at 0 V, for drain voltages of either sign."""
    overdrive = max(gate - threshold, 0.0)
    size = min(abs(voltage), overdrive)
    return math.copysign(k * (overdrive * size - size**2 / 2), voltage)


def test_table_interpolates_a_linear_device_exactly_off_its_grid():
    table = table_of(bilinear_device, np.linspace(0, 1.2, 7), np.linspace(-0.2, 1.0, 13))
    assert table.at(0.37, 0.81) == pytest.approx(1.74 * 0.81, rel=1e-12)
    # the voltages in the other order read another current, so a swap is caught
    assert table.at(0.81, 0.37) == pytest.approx(2.62 * 0.37, rel=1e-12)
    assert table.conductance(0.37, 0.81) == pytest.approx(1.74, rel=1e-12)
    assert table.conductance(0.37, -0.13) == pytest.approx(1.74, rel=1e-12)


def test_table_of_a_square_law_device_holds_within_one_percent():
    table = table_of(square_law, np.round(np.arange(0, 1.2001, 0.025), 6), np.round(np.arange(-0.15, 1.6001, 0.025), 6))
    for gate, voltage in [(1.1, 0.313), (0.93, 0.071), (1.187, 1.42), (0.77, -0.093)]:
        assert table.at(gate, voltage) == pytest.approx(square_law(gate, voltage), rel=0.01)
    # off below the threshold
    assert table.at(0.3, 1.0) == 0.0


def test_table_conductance_at_zero_volts_is_its_first_slope():
    table = table_of(bilinear_device, [0.0, 1.0], [-0.1, 0.0, 0.1])
    assert table.conductance(0.5, 0.0) == pytest.approx(2.0, rel=1e-9)
    assert table.conductance(np.array([0.0, 1.0]), np.array([0.0, 0.0])) == pytest.approx([1.0, 3.0], rel=1e-9)


def test_table_takes_its_edge_beyond_its_grid():
    table = table_of(bilinear_device, [0.0, 1.0], [0.0, 1.0])
    assert table.at(1.5, 0.5) == pytest.approx(3 * 0.5)
    assert table.at(0.5, 2.0) == pytest.approx(2 * 1.0)


def test_table_zeroes_the_current_at_zero_volts():
    table = model.Table((0.0, 1.0), (0.0, 1.0), ((1e-9, 1.0), (1e-9, 2.0)))
    assert table.at(1.0, 0.0) == 0.0


@pytest.mark.parametrize("rows, columns, current, says", [
    ((0.0, 1.0), (0.1, 1.0), ((0, 1), (0, 2)), "0 V"),
    ((1.0, 0.0), (0.0, 1.0), ((0, 1), (0, 2)), "rise"),
    ((0.0, 1.0), (0.0, 1.0), ((0, 1), (0, math.nan)), "nan"),
    ((0.0, 1.0), (0.0, 1.0), ((0, 1),), "holds"),
    ((0.0,), (0.0, 1.0), ((0, 1),), "two rows"),
])
def test_garbled_table_fails(rows, columns, current, says):
    with pytest.raises(model.ModelError, match=says):
        model.Table(rows, columns, current)


def test_table_lines_read_back():
    table = table_of(bilinear_device, np.linspace(0, 1.2, 7), np.linspace(-0.2, 1.0, 13))
    back = model.read_table("supply_v = 1.2\n" + model.table_lines("m1", table) + "vg2_v = 1.3\n", "m1")
    assert back.rows == pytest.approx(table.rows)
    assert back.at(0.37, 0.81) == pytest.approx(table.at(0.37, 0.81), rel=1e-5)


TABLE_TEXT = "table m1\ncolumns -0.1 0 0.1\nrow 0 -0.1 0 0.1\nrow 1 -0.3 0 0.3\nend m1\n"


@pytest.mark.parametrize("text, says", [
    ("", "0 tables m1"),
    (TABLE_TEXT + TABLE_TEXT, "2 tables m1"),
    (TABLE_TEXT.replace("end m1\n", ""), "no end"),
    (TABLE_TEXT.replace("row 1 -0.3", "row 1 -0.3x"), "-0.3x"),
    (TABLE_TEXT.replace("row 1 -0.3 0 0.3", "row 1 -0.3 0"), "every row"),
    (TABLE_TEXT.replace("columns", "column"), "columns"),
    (TABLE_TEXT.replace("row 1", "row 0"), "rise"),
])
def test_missing_or_garbled_table_in_the_block_file_fails(text, says):
    assert model.read_table(TABLE_TEXT, "m1").at(1.0, 0.05) == pytest.approx(0.15)
    with pytest.raises(model.ModelError, match=says):
        model.read_table(text, "m1")


def test_table_from_a_nested_sweep():
    # ngspice steps the inner source fastest; the order of the points does not matter
    outer, inner = np.meshgrid([0.0, 0.5, 1.0], [-0.1, 0.0, 0.1, 0.2], indexing="ij")
    current = bilinear_device(outer, inner)
    table = model.table_from_sweep(outer.ravel(), inner.ravel(), current.ravel())
    assert table.rows == (0.0, 0.5, 1.0)
    assert table.at(0.75, 0.15) == pytest.approx(2.5 * 0.15)
    order = np.random.default_rng(1).permutation(current.size)
    shuffled = model.table_from_sweep(outer.ravel()[order], inner.ravel()[order], current.ravel()[order])
    assert shuffled.at(0.75, 0.15) == pytest.approx(2.5 * 0.15)
    with pytest.raises(model.ModelError, match="fill"):
        model.table_from_sweep(outer.ravel()[1:], inner.ravel()[1:], current.ravel()[1:])


# BLOCK FIGURES AND NETLISTS

def typical():
    passives = model.read_passives(PASSIVES)
    return model.read_blocks(BLOCKS, passives), passives


def test_typical_block_figures_give_the_typical_output_power():
    # The pa bench gives 11.84 dBm and 50.3 % at tt on the same cells; the model reads 11.98 dBm and 52.3 %.
    figures, passives = typical()
    result = model.solve(model.network_from(figures, passives, 1.2))
    assert result.pout_dbm == pytest.approx(11.98, abs=0.05)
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
    assert inductance == pytest.approx(3.1e-9)
    assert resistance == pytest.approx(2 * math.pi * 2.45e9 * 3.1e-9 / 10, rel=1e-6)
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
                      m1=table_of(lambda gate, x: 10 * gate * x, (0.0, 1.0), (0.0, 1.0)),
                      gate_grid=(0.0, 1.0), gate_charge=(0.0, 0.4e-12))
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
    assert patched.inductors["ls"][0] == pytest.approx(12e-9)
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


# SUPPLY RANGE

def test_model_above_the_transistors_reads_positive():
    errors, largest = model.supply_errors({1.1: 10.3, 1.2: 11.0, 1.3: 11.6}, {1.1: 10.0, 1.2: 11.2, 1.3: 11.5})
    assert errors[1.1] == pytest.approx(0.3)
    assert errors[1.2] == pytest.approx(-0.2)
    assert largest == pytest.approx(0.3)


@pytest.mark.parametrize("model_dbm, largest", [({1.1: 10.1, 1.3: 12.4}, 0.4), ({1.1: 10.4, 1.3: 12.1}, 0.4),
                                                ({1.1: 9.6, 1.3: 12.1}, -0.4)])
def test_largest_supply_error_in_either_order(model_dbm, largest):
    assert model.supply_errors(model_dbm, {1.1: 10.0, 1.3: 12.0})[1] == pytest.approx(largest)


@pytest.mark.parametrize("transistor_dbm", [{1.1: 10.0}, {1.1: 10.0, 1.3: math.nan}, {}])
def test_missing_or_garbled_transistor_power_fails(transistor_dbm):
    with pytest.raises(model.ModelError):
        model.supply_errors({1.1: 10.0, 1.3: 12.0} if transistor_dbm else {}, transistor_dbm)


PA_DECK = (Path(__file__).parent.parent / "benches/pa.sp").read_text()


def test_transistor_deck_moves_vddpa_alone():
    deck = model.transistor_deck(PA_DECK, "h.spice", "c.spice", "top.spice", 1.3)
    assert "\nvpa vddpa 0 1.3\n" in deck
    assert "\nvdd vddd 0 {vdd}\n" in deck and "\nvbat vbat 0 {vbat}\n" in deck
    assert "write pa_1p3.raw " in deck
    assert '.include "c.spice"' in deck


@pytest.mark.parametrize("broken", [PA_DECK.replace("vpa vddpa 0 {vddpa}", "vpa vddpa_in 0 {vddpa}"),
                                    PA_DECK.replace("write pa.raw ", "write out.raw "),
                                    PA_DECK.replace(".include netlist/belpae.spice", "")])
def test_transistor_deck_without_its_parts_fails(broken):
    with pytest.raises(model.ModelError):
        model.transistor_deck(broken, "h.spice", "c.spice", "top.spice", 1.3)


# BLOCK RUNS ON A KNOWN CORE

# M1 carries 2 Vgate VX and M2 3 (VG2 - VX)(VD - VX), which the tables must hold exactly.
KNOWN_CORE = (CASES / "model_known_core.spice").read_text()


def test_probe_core_brings_out_the_gate():
    probe = model.probe_core(KNOWN_CORE)
    assert probe.startswith(".subckt pa_core_probe IN D VG2 X NISO VDDD VSS gate\n")
    assert "b2 D X" in probe and probe.rstrip().endswith(".ends pa_core_probe")
    with pytest.raises(model.ModelError, match="gate"):
        model.probe_core(KNOWN_CORE.replace("gate", "drive"))


def test_switch_tables_of_a_known_core(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n.param vbat=3.3\n")
    (tmp_path / "cells.spice").write_text(KNOWN_CORE)
    text = model.switch_tables(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 1.3)
    m1, m2 = model.read_table(text, "m1"), model.read_table(text, "m2")
    assert m1.rows[0] == pytest.approx(0.0) and m1.rows[-1] == pytest.approx(1.2)
    assert m1.at(0.61, 0.33) == pytest.approx(2 * 0.61 * 0.33, rel=1e-4)
    assert m1.at(1.1, -0.1) == pytest.approx(2 * 1.1 * -0.1, rel=1e-4)
    # M2's rows are its gate to source, which rises as X falls
    assert m2.rows[-1] == pytest.approx(1.3 + 0.15)
    assert m2.at(0.8, 0.5) == pytest.approx(3 * 0.8 * 0.5, rel=1e-4)
    assert m2.at(0.3, 2.9) == pytest.approx(3 * 0.3 * 2.9, rel=1e-4)
    assert m2.at(1.0, -0.2) == pytest.approx(3 * 1.0 * -0.2, rel=1e-4)


# BLOCK FILE SUPPLY

def test_solve_takes_the_supply_from_the_block_file(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PASSIVES)
    blocks = tmp_path / "blocks.txt"
    blocks.write_text(BLOCKS.replace("supply_v = 1.2\n", "supply_v = 1.1\n"))
    assert model.main(["solve", str(blocks), str(netlist)]) == 0
    printed = model.read_figures(capsys.readouterr().out, ["vddpa_v", "pout_dbm"])
    assert printed["vddpa_v"] == 1.1
    figures, passives = typical()
    assert printed["pout_dbm"] == pytest.approx(model.solve(model.network_from(figures, passives, 1.1)).pout_dbm,
                                                abs=1e-4)
    assert model.main(["solve", str(blocks), str(netlist), "--vddpa", "1.3"]) == 0
    assert model.read_figures(capsys.readouterr().out, ["vddpa_v"])["vddpa_v"] == 1.3


@pytest.mark.parametrize("change", [lambda text: text.replace("supply_v = 1.2\n", ""),
                                    lambda text: text.replace("supply_v = 1.2\n", "supply_v = 1.2V\n"),
                                    lambda text: text.replace("table m2\n", "table m3\n"),
                                    lambda text: None])
def test_solve_fails_on_a_missing_or_garbled_block_file(tmp_path, capsys, change):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PASSIVES)
    blocks = tmp_path / "blocks.txt"
    text = change(BLOCKS)
    if text is not None:
        blocks.write_text(text)
    assert model.main(["solve", str(blocks), str(netlist)]) == 1
    assert "belpae.model" in capsys.readouterr().err


def test_typical_m2_turns_off_as_x_rises():
    # open, M2 holds 0.28 V gate to source with 2.8 V across it
    figures, _ = typical()
    m2 = figures["m2"]
    assert m2.at(0.28, 2.8) < 0.01 * m2.at(figures["vg2_v"], 2.8)
    assert m2.at(figures["vg2_v"], 0.3) > 0.05


def test_switches_read_their_tables_at_their_terminals():
    # M2's gate to source is VG2 less X and its drain to source D less X; M1 sees its gate and X
    network = replace(worked_example(), m2=table_of(bilinear_device, (0.0, 1.5), (-0.5, 0.0, 3.0)), vg2=1.3,
                      gate=tuple(np.full(100, 0.9)), m1=table_of(lambda gate, x: 4 * gate * x, (0.0, 1.2), (-0.2, 0.0, 1.5)))
    drain, x = np.array([1.0, 0.2]), np.array([0.3, 0.5])
    assert model.m2_conductance(network, drain, x) == pytest.approx([1 + 2 * 1.0, 1 + 2 * 0.8])
    assert model.m1_conductance(network, 0.0, x) == pytest.approx([3.6, 3.6])


def test_harmonic_block_rejects_the_second_harmonic():
    # Without the block, and Ls grown by the block's reactance at the carrier, H2 rises by well over 10 dB.
    figures, passives = typical()
    network = model.network_from(figures, passives, 1.2)
    with_block = model.solve(network)
    without = model.solve(replace(network, lh=0.0, ls=network.ls + network.lh * 4 / 3))
    assert with_block.h2_dbc < without.h2_dbc - 10
    assert network.lh == pytest.approx(0.75e-9) and network.ch == pytest.approx(1.41e-12, rel=0.02)
