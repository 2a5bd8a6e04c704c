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
    # The pa bench gives 11.84 dBm and 50.3 % at tt on the same cells; the model reads 11.96 dBm and 52.3 %.
    figures, passives = typical()
    result = model.solve(model.network_from(figures, passives, 1.2))
    assert result.pout_dbm == pytest.approx(11.96, abs=0.05)
    assert 0.50 < result.efficiency < 0.58


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_twice_the_steps_moves_the_output_power_by_under_a_hundredth_of_a_db(corner):
    passives = model.read_passives(PASSIVES)
    figures = model.read_blocks((CASES / f"model_blocks_{corner}.txt").read_text(), passives)
    network = model.network_from(figures, passives, figures["supply_v"])
    coarse, fine = (model.solve(network, steps).pout_dbm for steps in (model.STEPS, 2 * model.STEPS))
    assert abs(coarse - fine) < 0.01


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


@pytest.mark.parametrize("card", ["", "xwell X NISO VSS isolbox l=47.31u", "xwell X NISO VSS isolbox l=47.31u w=5x4u"])
def test_missing_or_garbled_well_fails(card):
    top = ".subckt belpae RFIN RFOUT EN VDDPA VDDD VBAT VSS\nxcore drive D VG2 X NISO VBAT VDDD VSS pa_core\n" + card + "\n.ends\n"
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
    assert probe.startswith(".subckt pa_core_probe IN D VG2 X NISO VBAT VDDD VSS gate\n")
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
    # the printed Pout at --vddpa 1.3 is the network's at 1.3 V, not at the block file's 1.1 V
    assert model.main(["solve", str(blocks), str(netlist), "--vddpa", "1.3"]) == 0
    printed = model.read_figures(capsys.readouterr().out, ["vddpa_v", "pout_dbm"])
    assert printed["vddpa_v"] == 1.3
    assert printed["pout_dbm"] == pytest.approx(model.solve(model.network_from(figures, passives, 1.3)).pout_dbm,
                                                abs=1e-4)
    assert abs(printed["pout_dbm"] - model.solve(model.network_from(figures, passives, 1.1)).pout_dbm) > 0.5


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


# LINEAR NETWORK AGAINST PHASORS

# The switches are tables of fixed resistors and D's capacitance is constant, so the network is linear and
# time-invariant. M1's gate swings with three harmonics of unequal size and pushes 0.8 pF times its voltage
# into X, the only AC source. Each harmonic of D, X and the output then has a phasor answer from the element
# values, and the DC of the feed is VDD over the resistors in series.
OMEGA = 2 * math.pi * 2.45e9
GATE_MEAN, GATE_HARMONICS, GATE_CHARGE_F = 0.6, (0.3, 0.12 * np.exp(0.5j), -0.05j), 0.8e-12


def resistor_table(ohms):
    return model.Table((-10.0, 10.0), (-10.0, 0.0, 10.0), ((-10 / ohms, 0.0, 10 / ohms),) * 2)


def linear_network():
    phase = np.arange(200) / 200
    gate = GATE_MEAN + sum((a * np.exp(2j * math.pi * k * phase)).real for k, a in enumerate(GATE_HARMONICS, 1))
    return model.Network(
        vdd=1.2, frequency=2.45e9, ldc=3.1e-9, rdc=OMEGA * 3.1e-9 / 10, drain_voltage=(0.0, 4.0),
        drain_capacitance=(2e-12, 2e-12), cdx=0.5e-12, cx=3.9e-12, r1=25.0, r2=4.0,
        ls=2.2e-9, rs=OMEGA * 2.2e-9 / 10, cs=6e-12,
        lt=1.5e-9, rt=OMEGA * 1.5e-9 / 10, ct=1 / ((2 * OMEGA)**2 * 1.5e-9),
        lx=1.7e-9, rx=OMEGA * 1.7e-9 / 10, cb=25e-12,
        gate=tuple(gate), m1=resistor_table(25.0), gate_grid=(0.0, 1.4), gate_charge=(0.0, GATE_CHARGE_F * 1.4),
        m2=resistor_table(4.0), vg2=1.3)


def phasor_answer(n, k):
    """D, X and the output at harmonic k, by nodal analysis of the element values."""
    w = k * OMEGA
    feed = 1 / (n.rdc + 1j * w * n.ldc)
    series = 1 / (n.rs + 1j * w * n.ls + 1 / (1j * w * n.cs))
    trap = 1 / (n.rt + 1j * w * n.lt + 1 / (1j * w * n.ct))
    tank = 1 / (n.rx + 1j * w * n.lx + 1 / (1j * w * n.cb))
    m2 = 1 / n.r2 + 1j * w * n.cdx
    admittance = np.array([[1j * w * n.drain_capacitance[0] + feed + m2 + series, -m2, -series],
                           [-m2, 1j * w * n.cx + 1 / n.r1 + tank + m2, 0],
                           [-series, 0, 1 / n.load + trap + series]])
    injection = 1j * w * GATE_CHARGE_F * GATE_HARMONICS[k - 1]
    return np.linalg.solve(admittance, [0, injection, 0])


def model_phasors(result, k):
    return np.array([np.fft.rfft(wave)[k] / len(wave) * 2 for wave in (result.drain, result.x, result.output)])


@pytest.fixture(scope="module")
def linear_result():
    return model.solve(linear_network())


@pytest.mark.parametrize("k", [1, 2, 3])
def test_linear_network_matches_its_phasors(linear_result, k):
    # a flipped or doubled gate charge, a doubled loss in any branch or a doubled switch current moves these
    # by 4 % or more; the model's trapezoidal cycle agrees within 0.2 %
    answer = phasor_answer(linear_result.network, k)
    for node, value, expected in zip(("D", "X", "output"), model_phasors(linear_result, k), answer):
        assert abs(value - expected) < 0.005 * abs(expected), f"{node} at harmonic {k}"


def test_linear_network_power_and_second_harmonic_match_the_phasors(linear_result):
    first, second, third = (phasor_answer(linear_result.network, k)[2] for k in (1, 2, 3))
    assert linear_result.pout == pytest.approx(abs(first)**2 / (2 * 50), rel=0.005)
    # the trap holds the second harmonic 7.5 dB below the third, so reading the wrong one is caught
    assert 20 * math.log10(abs(second / first)) == pytest.approx(-36.55, abs=0.05)
    assert 20 * math.log10(abs(third / first)) == pytest.approx(-29.02, abs=0.05)
    assert linear_result.h2_dbc == pytest.approx(20 * math.log10(abs(second / first)), abs=0.05)


def test_linear_network_draws_vdd_over_its_resistors(linear_result):
    n = linear_result.network
    assert linear_result.pdc == pytest.approx(n.vdd**2 / (n.rdc + n.r1 + n.r2), rel=1e-5)
    assert np.mean(linear_result.x) == pytest.approx(n.vdd * n.r1 / (n.rdc + n.r1 + n.r2), rel=1e-5)


def test_network_takes_its_elements_from_the_block_figures_and_the_netlists():
    # ind_q10 has Q = 10 at 2.45 GHz; the block file's figures map one to one, in pF and pC. The gate
    # charge takes 0.04 pC a step of its grid, so that each step differs.
    figures, passives = typical()
    figures.update({f"q_{model.label(v)}_pc": 0.04 * k for k, v in enumerate(model.GATE_GRID)})
    n = model.network_from(figures, passives, 1.2)
    assert n.rx == pytest.approx(OMEGA * 1.7e-9 / 10, rel=1e-6)
    assert n.rdc == pytest.approx(OMEGA * 3.1e-9 / 10, rel=1e-6)
    assert n.rs == pytest.approx(OMEGA * n.ls / 10, rel=1e-6) and n.rt == pytest.approx(OMEGA * n.lt / 10, rel=1e-6)
    # in pF and pC, since pytest.approx would hold anything within 1e-12 of a value in F or C
    assert n.cdx * 1e12 == pytest.approx(figures["cdx_pf"])
    assert n.cx * 1e12 == pytest.approx(figures["cx_total_pf"] - figures["cdx_pf"])
    assert n.cb * 1e12 == pytest.approx(figures["cb_pf"]) and n.ct * 1e12 == pytest.approx(figures["ct_pf"])
    assert n.drain_capacitance[6] * 1e12 == pytest.approx(figures["cd_1p20_pf"] - figures["cdx_pf"] + figures["cp_pf"])
    assert n.gate_grid[12] == 0.6 and n.gate_charge[12] * 1e12 == pytest.approx(0.48)
    assert n.gate[37] == figures["gate_37_v"] and n.vg2 == figures["vg2_v"]
    assert n.m2.at(1.0, 0.5) == figures["m2"].at(1.0, 0.5)


# BLOCK RUNS ON KNOWN CELLS

# Every deck of the block runs on cells of plain elements and behavioural sources whose answers the test
# works out: VG2 is 0.4 VBAT, M1 carries 2 Vgate X and M2 3 max(VG2 - X - 0.2, 0) (D - X), with 100 kohm
# from X to VSS. D holds 1 pF (1 + 0.2 VD) to VSS and 0.4 pF to X, X 3 pF and M1's gate 0.5 pF to X. The well
# is 0.2 fF and each MIM 1.5 fF per um2. The carrier is 0.6 V (1 + tanh(10 RFIN)), and the gate inverts it.
KNOWN_CELLS = (CASES / "model_known_cells.spice").read_text()
WELL = {"well_l": "50u", "well_w": "40u"}


@pytest.fixture(scope="module")
def known_blocks(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("known_blocks")
    (folder / "header.spice").write_text(".param vdd=1.2\n.param vbat=3.3\n")
    (folder / "cells.spice").write_text(KNOWN_CELLS)
    passives = model.read_passives(PASSIVES)
    text = model.block_runs(folder, folder / "header.spice", folder / "cells.spice", passives, 1.2, WELL)
    return model.read_blocks(text, passives), passives, folder


def test_static_runs_of_known_cells(known_blocks):
    figures, passives, _ = known_blocks
    vg2 = 0.4 * 3.3
    assert figures["vg2_v"] == pytest.approx(vg2, rel=1e-6)
    # open, M2 holds X where its 3 (VG2 - X - 0.2)(3 - X) carries the 100 kohm's X / 100k
    assert figures["x_max_v"] == pytest.approx(vg2 - 0.2, abs=1e-4)
    # closed, the gate at VDDD: 2.4 X = 3 (VG2 - 0.2 - X)(0.05 - X), less the 100 kohm's share
    x = np.roots([3, -3 * (vg2 - 0.2 + 0.05) - 2.4, 3 * (vg2 - 0.2) * 0.05]).min()
    current = 2.4 * x + x / 1e5
    assert figures["r1_ohm"] == pytest.approx(x / current, rel=1e-4)
    assert figures["r2_ohm"] == pytest.approx((0.05 - x) / current, rel=1e-4)
    for name, (_, width, length, count) in passives.capacitors.items():
        assert figures[f"{name}_pf"] == pytest.approx(1.5e-3 * width * length * count * 1e12, rel=1e-4), name


def test_capacitance_runs_of_known_cells(known_blocks):
    figures, _, _ = known_blocks
    # X: its 3 pF, D's 0.4 pF, the gate's 0.5 pF and the well's 0.4 pF; M1's gate moves 1 mohm with X, 0.02 %
    assert figures["cx_total_pf"] == pytest.approx(3 + 0.4 + 0.5 + 0.4, rel=1e-3)
    assert figures["cdx_pf"] == pytest.approx(0.4, rel=1e-4)
    for voltage in model.DRAIN_GRID:
        assert figures[f"cd_{model.label(voltage)}_pf"] == pytest.approx(1 + 0.2 * voltage + 0.4, rel=1e-4), voltage


def test_table_runs_of_known_cells(known_blocks):
    figures, _, _ = known_blocks
    m1, m2 = figures["m1"], figures["m2"]
    assert m1.at(0.61, 0.33) == pytest.approx(2 * 0.61 * 0.33 + 0.33 / 1e5, rel=1e-4)
    assert m1.at(1.1, -0.1) == pytest.approx(2 * 1.1 * -0.1 - 0.1 / 1e5, rel=1e-4)
    assert m2.at(0.8, 0.5) == pytest.approx(3 * 0.6 * 0.5, rel=1e-4)
    assert m2.at(1.2, 2.9) == pytest.approx(3 * 1.0 * 2.9, rel=1e-4)
    assert m2.at(0.1, 2.9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("inverting", [False, True])
def test_driver_run_of_known_cells(known_blocks, inverting):
    # The taper passes the carrier on or inverts it, so the gate rises at half the period or at the end of
    # the run; sample k is at phase k / 100 of the carrier's sine.
    figures, _, folder = known_blocks
    cells = folder / f"cells_{inverting}.spice"
    cells.write_text(KNOWN_CELLS.replace("bout OUT VSS v=v(IN,VSS)", "bout OUT VSS v=v(VDDD,IN)") if inverting else KNOWN_CELLS)
    lines = model.driver_run(folder, folder / "header.spice", cells, 2.45e9, figures["vg2_v"], WELL)
    run = model.read_figures(lines, [f"gate_{k:02d}_v" for k in range(100)] + [f"q_{model.label(v)}_pc" for v in model.GATE_GRID])
    for k in (0, 1, 25, 49, 51, 75, 97):
        carrier = 0.6 * (1 + math.tanh(10 * 0.6325 * math.sin(2 * math.pi * k / 100)))
        assert run[f"gate_{k:02d}_v"] == pytest.approx(carrier if inverting else 1.2 - carrier, abs=0.01), k
    # the gate's 0.5 pF pushes 0.5 pC a volt into the held X as the gate rises
    for voltage in (0.3, 0.6, 1.0):
        charge = run[f"q_{model.label(voltage)}_pc"] - run["q_0p10_pc"]
        assert charge == pytest.approx(0.5 * (voltage - 0.1), rel=0.01), voltage


def test_driven_driver_run_of_known_cells(known_blocks):
    # D driven by a waveform; the gate does not see D in these cells, so it is the held run's gate
    figures, _, folder = known_blocks
    drain = 1.2 + np.sin(2 * np.pi * np.arange(100) / 100)
    lines = model.driver_run(folder, folder / "header.spice", folder / "cells.spice", 2.45e9, figures["vg2_v"],
                             WELL, drain)
    gate = model.read_figures(lines, [f"gate_{k:02d}_v" for k in range(100)])
    assert "q_0p60_pc" not in lines
    for k in (0, 25, 51, 75):
        assert gate[f"gate_{k:02d}_v"] == pytest.approx(figures[f"gate_{k:02d}_v"], abs=1e-3)


def test_block_decks_have_every_place_filled(tmp_path):
    deck = model.block_deck("driver", header="h.spice", cells="c.spice", frequency=2.45e9, vg2=1.3, stop="1n",
                            well_l="50u", well_w="40u")
    assert "{{" not in deck and ".include \"c.spice\"" in deck and "vvg2 vg2 0 1.3" in deck
    with pytest.raises(model.ModelError, match="vg2"):
        model.block_deck("driver", header="h.spice", cells="c.spice", frequency=2.45e9, stop="1n",
                         well_l="50u", well_w="40u")
    with pytest.raises(model.ModelError, match="drain"):
        model.block_deck("driver", header="h.spice", cells="c.spice", frequency=2.45e9, vg2=1.3, stop="1n",
                         well_l="50u", well_w="40u", drain="0 0")
    with pytest.raises(model.ModelError, match="model_missing.sp"):
        model.block_deck("missing")


# SIGNED MODEL ERROR

@pytest.mark.parametrize("model_dbm, own, pout_error, largest", [
    # model above the transistors at 1.1 V and below at 1.3 V, the larger below
    ({1.1: 10.1, 1.2: 11.05, 1.3: 11.7}, 1.2, 0.05, -0.3),
    # the same sizes with the signs swapped, the larger above
    ({1.1: 9.9, 1.2: 10.95, 1.3: 12.3}, 1.2, -0.05, 0.3),
    # the corner's own supply off the checked ones, and the largest at 1.1 V
    ({1.1: 10.45, 1.15: 10.4, 1.2: 11.0, 1.3: 12.1}, 1.15, -0.1, 0.45),
])
def test_model_error_figures_are_model_less_transistors(model_dbm, own, pout_error, largest):
    transistors = {1.1: 10.0, 1.15: 10.5, 1.2: 11.0, 1.3: 12.0}
    figures = model.error_figures(model_dbm, {v: transistors[v] for v in model_dbm}, own)
    assert figures["pout_error_signed_db"] == pytest.approx(pout_error)
    assert figures["pout_error_db"] == pytest.approx(abs(pout_error))
    assert figures["supply_error_signed_db"] == pytest.approx(largest)
    assert figures["supply_error_db"] == pytest.approx(abs(largest))
    assert figures["model_error_1p1_db"] == pytest.approx(model_dbm[1.1] - 10.0)
    assert figures["model_error_1p3_db"] == pytest.approx(model_dbm[1.3] - 12.0)


def test_model_error_without_the_own_supply_fails():
    with pytest.raises(model.ModelError, match="own"):
        model.error_figures({1.1: 10.0, 1.2: 11.0, 1.3: 12.0}, {1.1: 10.0, 1.2: 11.0, 1.3: 12.0}, 1.15)
