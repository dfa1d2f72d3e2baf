import math
import re
from pathlib import Path

import pytest

from ipolate import spice
from ipolate.characterise import decks
from ipolate.characterise.characterisation import (Characterisation, CharacteriseError, PointRecord, capacitance_point,
                                                   measure_record, pin_capacitance)
from ipolate.characterise.measure import crossing

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted"
CELL = "sky130_fd_sc_hd__buf_8"
CORNER = "tt_025C_1v80"
IDEAL = "ideal_capacitor"
IDEAL_FARADS = 5e-15
RESISTANCE = 100e3              # ohm, R C well above the internal delays of buf_8
STEP_AT = 20e-12
RC_STEP = 2e-12
RC_STOP = 10e-9
MEASURE_LIMIT = 0.02            # second simulation against the written figure
TIME_CONSTANT_LIMIT = 0.15


@pytest.fixture(scope="module")
def buf_8(tmp_path_factory):
    if not (EXTRACTED / f"{CELL}.spice").is_file():
        from ipolate.characterise.extract import extract
        extract(CELL, out_dir=EXTRACTED)
    run = Characterisation([CELL], CORNER, tmp_path_factory.mktemp("pincap"), netlist_dir=EXTRACTED)
    run.run_dir.mkdir(parents=True, exist_ok=True)
    plan = run.plans[CELL]
    wanted = {(CELL, number, 0): [(*capacitance_point(plan, arc), 0)]
              for number, arc in enumerate(plan.arcs) if arc.related_pin == "A"}
    run.simulate(wanted, "pin capacitance")
    return run, plan, run.input_capacitance(plan, "A")


def edge_arc(plan, edge):
    return next(arc for arc in plan.arcs if arc.related_pin == "A" and arc.input_edge == edge)


# WRITTEN FIGURE

@pytest.mark.spice
def test_rise_and_fall_capacitance_differ(buf_8):
    _, _, capacitance = buf_8
    print(f"buf_8 A: rise {capacitance['rise'] * 1e3:.3f} fF, fall {capacitance['fall'] * 1e3:.3f} fF")
    assert abs(capacitance["rise"] / capacitance["fall"] - 1) > 0.01


def test_capacitance_without_a_measured_charge_fails():
    record = PointRecord(CELL, 0, 0, "rise", "rise", "A", "X", 0.2, 0.05, 0, 1e-9, 20e-12, 0.4e-9, "p.raw", 1.8)
    with pytest.raises(CharacteriseError, match="no input charge"):
        pin_capacitance(record, 1e-12)


# IDEAL CAPACITOR

@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ideal_capacitor_gives_its_own_value(buf_8, tmp_path, edge):
    run, plan, _ = buf_8
    netlist = CASES / f"{IDEAL}.spice"
    point = run._point(plan, edge_arc(plan, edge), *capacitance_point(plan, edge_arc(plan, edge)), 0)
    vdd = run.header.voltage
    deck = tmp_path / f"ideal_{edge}.sp"
    deck.write_text(decks.arc_deck(IDEAL, run.corner, str(run.models), str(netlist),
                                   decks.subckt_ports(netlist, IDEAL), "A", "Y", edge, 0, {},
                                   [dict(point, load=point["load_farads"], raw=f"ideal_{edge}.raw")], vdd))
    spice.run_ngspice(deck)
    record = PointRecord(IDEAL, 0, 0, edge, edge, "A", "Y", point["slew"], point["load"], 0, point["stop"],
                         point["ramp_start"], point["ramp_end"], f"ideal_{edge}.raw", vdd)
    measure_record(record, run.thresholds, tmp_path)
    assert pin_capacitance(record, 1.0) == pytest.approx(IDEAL_FARADS, rel=1e-3)


# SECOND SIMULATION, SAME QUANTITY

def measured_capacitance(run, plan, edge, folder):
    """Charge through a current sense over the same ramp, integrated by ngspice's own measure."""
    arc = edge_arc(plan, edge)
    point = run._point(plan, arc, *capacitance_point(plan, arc), 0)
    vdd = run.header.voltage
    deck = folder / f"measure_{edge}.sp"
    deck.write_text(decks.fill(
        "pincap_meas.sp", cell=CELL, pin="A", input_edge=edge, corner=run.corner.name, models=run.models,
        netlist=plan.netlist, temperature=f"{run.corner.temperature:g}",
        vdd=f"{vdd:g}", side_sources="", pwl=decks.pwl_text(point["pwl"]), pin_node=decks.node("A"),
        output_node=decks.node("X"), load=f"{point['load_farads']:.6e}",
        ports=" ".join(decks.node(port) for port in plan.ports), step=f"{point['step']:.4e}",
        stop=f"{point['stop']:.6e}", start=f"{point['ramp_start']:.6e}", end=f"{point['ramp_end']:.6e}"))
    result = spice.run_ngspice(deck)
    found = re.findall(r"^ipolate_charge\s+(\S+)\s*$", result.log.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{result.log}: no single ipolate_charge line"
    return abs(float(found[0])) / vdd / run.capacitance_unit


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ngspice_measure_gives_the_written_capacitance(buf_8, tmp_path, edge):
    run, plan, capacitance = buf_8
    second = measured_capacitance(run, plan, edge, tmp_path)
    print(f"buf_8 A {edge}: written {capacitance[edge] * 1e3:.4f} fF, ngspice measure {second * 1e3:.4f} fF")
    assert abs(second / capacitance[edge] - 1) <= MEASURE_LIMIT


# TIME CONSTANT THROUGH A SERIES RESISTOR

def time_constant_capacitance(run, plan, edge, load_farads, folder):
    vdd = run.header.voltage
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    deck = folder / f"rc_{edge}.sp"
    deck.write_text(decks.fill(
        "pincap_rc.sp", cell=CELL, pin="A", input_edge=edge, resistance=f"{RESISTANCE:g}", corner=run.corner.name,
        models=run.models, netlist=plan.netlist,
        temperature=f"{run.corner.temperature:g}", vdd=f"{vdd:g}", side_sources="",
        step_pwl=f"0 {start:g} {STEP_AT:.4e} {start:g} {STEP_AT + 1e-12:.4e} {end:g}",
        pin_node=decks.node("A"), output_node=decks.node("X"), load=f"{load_farads:.6e}",
        ports=" ".join(decks.node(port) for port in plan.ports), step=f"{RC_STEP:.4e}", stop=f"{RC_STOP:.4e}",
        raw=f"rc_{edge}.raw"))
    spice.run_ngspice(deck)
    waves = spice.read_raw(folder / f"rc_{edge}.raw")
    rising = edge == "rise"
    t_drive = crossing(waves["time"], waves["v(drive)"], vdd / 2, rising)
    t_pin = crossing(waves["time"], waves["v(a)"], vdd / 2, rising)
    assert t_drive is not None and t_pin is not None, f"pin A never reaches half the supply on the {edge} step"
    return (t_pin - t_drive) / (RESISTANCE * math.log(2))


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_time_constant_near_the_written_capacitance(buf_8, tmp_path, edge):
    run, plan, capacitance = buf_8
    load_farads = capacitance_point(plan, edge_arc(plan, edge))[1] * run.capacitance_unit
    from_time_constant = time_constant_capacitance(run, plan, edge, load_farads, tmp_path) / run.capacitance_unit
    print(f"buf_8 A {edge}: written {capacitance[edge] * 1e3:.3f} fF, "
          f"R C time constant {from_time_constant * 1e3:.3f} fF")
    assert abs(from_time_constant / capacitance[edge] - 1) <= TIME_CONSTANT_LIMIT
