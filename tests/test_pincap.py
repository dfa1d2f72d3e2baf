import math
from pathlib import Path

import pytest

from ipolate import decks, spice
from ipolate.characterise import Characterisation, PointRecord, measure_record
from ipolate.measure import crossing

EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted"
CELL = "sky130_fd_sc_hd__buf_8"
CORNER = "tt_025C_1v80"
RESISTANCE = 100e3              # ohm, R C well above the internal delays of buf_8
STEP_AT = 20e-12
RC_STEP = 2e-12
RC_STOP = 10e-9


@pytest.fixture(scope="module")
def buf_8(tmp_path_factory):
    if not (EXTRACTED / f"{CELL}.spice").is_file():
        from ipolate.extract import extract
        extract(CELL, out_dir=EXTRACTED)
    run = Characterisation([CELL], CORNER, tmp_path_factory.mktemp("pincap"), netlist_dir=EXTRACTED)
    return run, run.plans[CELL]


def charge_capacitance(run, plan, arc, folder):
    kit_delay, _ = plan.kit_tables[(arc.group, arc.output_edge)]
    slew = kit_delay.index_1[len(kit_delay.index_1) // 2]
    load = kit_delay.index_2[len(kit_delay.index_2) // 2]
    point = run._point(plan, arc, slew, load, 0)
    vdd = run.header.voltage
    deck = folder / f"arc_{arc.input_edge}.sp"
    deck.write_text(decks.arc_deck(CELL, run.corner, str(run.kit.models()), str(plan.netlist), plan.ports, "A", "X",
                                   arc.input_edge, 0, {}, [dict(point, load=point["load_farads"],
                                                                raw=f"arc_{arc.input_edge}.raw")], vdd))
    spice.run_ngspice(deck)
    record = PointRecord(CELL, arc.group, 0, arc.input_edge, arc.output_edge, "A", "X", slew, load, 0,
                         point["stop"], point["ramp_start"], f"arc_{arc.input_edge}.raw", vdd)
    measure_record(record, run.thresholds, folder)
    assert record.settled
    return abs(record.charge) / vdd, point["load_farads"]


def time_constant_capacitance(run, plan, edge, load_farads, folder):
    vdd = run.header.voltage
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    deck = folder / f"rc_{edge}.sp"
    deck.write_text(decks.fill(
        "pincap_rc.sp", cell=CELL, pin="A", input_edge=edge, resistance=f"{RESISTANCE:g}", corner=run.corner.name,
        models=run.kit.models(), process=run.corner.process, netlist=plan.netlist,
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
@pytest.mark.parametrize("edge", ["rise", pytest.param("fall", marks=pytest.mark.xfail(
    strict=True, reason="listed miss on signoff/pending: 5.82 fF from the time constant, 7.34 fF by charge"))])
def test_charge_and_time_constant_capacitance_agree(buf_8, tmp_path, edge):
    run, plan = buf_8
    arc = next(arc for arc in plan.arcs if arc.related_pin == "A" and arc.input_edge == edge)
    from_charge, load_farads = charge_capacitance(run, plan, arc, tmp_path)
    from_time_constant = time_constant_capacitance(run, plan, edge, load_farads, tmp_path)
    print(f"buf_8 A {edge}: charge over swing {from_charge * 1e15:.3f} fF, "
          f"R C time constant {from_time_constant * 1e15:.3f} fF")
    assert abs(from_time_constant / from_charge - 1) <= 0.15
