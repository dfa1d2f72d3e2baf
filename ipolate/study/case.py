import math
from dataclasses import dataclass

import numpy as np

from .. import spice
from ..characterise import decks, measure
from ..timing import nets, strength
from . import sweep
from .errors import LOOKUPS, METHODS, StudyError, ps_text


# SECOND-REVIEW CASE 2

CASE_CELL = "sky130_fd_sc_hd__buf_8"
CASE_ARC = (CASE_CELL, "A", "rise")
CASE_NEAR = 50e-15                # F
CASE_RESISTANCE = 2e3             # ohm
CASE_FAR = 50e-15                 # F
CASE_FILTER_LIMIT = 0.01          # ngspice far end against its own driver pin filtered by the pole
CASE_METHODS = ("ngspice", "dmp_ceff_elmore kit", "dmp_ceff_elmore own")


def wire_bounds(driver_slew, tau, thresholds, edge):
    """Hand bounds of the far end of a pi net, one pole R C far seen from the driver pin.

    The 50% wire delay lies between ln 2 tau (a step) and tau (a slow ramp). The far-end slew is no
    faster than the driver pin or the pole's own step response, and no slower than the two added."""
    lower, upper = thresholds.slew_band(edge)
    step_slew = math.log((1 - lower) / (1 - upper)) * tau / thresholds.derate
    return (math.log(2) * tau, tau), (max(driver_slew, step_slew), driver_slew + step_slew)


@dataclass
class CaseFigure:
    method: str
    quantity: str                 # wire delay or far slew
    value: float | None           # s
    low: float
    high: float

    @property
    def checked(self):
        return self.method in CASE_METHODS

    @property
    def passes(self):
        return self.value is not None and self.low <= self.value <= self.high


def case_figures(run, index=0, tau=CASE_RESISTANCE * CASE_FAR):
    """Wire delay and far-end slew of every method against the hand bounds from its own driver pin."""
    arc = run.arcs[run.points[index].arc]
    values = run.values(index)
    figures = []
    for method in ("ngspice",) + tuple(method for method in METHODS if method not in LOOKUPS):
        driver_delay, driver_slew = values[method][("driver", "delay")], values[method][("driver", "slew")]
        if driver_delay is None:
            figures += [CaseFigure(method, quantity, None, math.nan, math.nan)
                        for quantity in ("wire delay", "far slew")]
            continue
        delay, slew = wire_bounds(driver_slew, tau, run.thresholds, arc.output_edge)
        figures.append(CaseFigure(method, "wire delay", values[method][("far", "delay")] - driver_delay, *delay))
        figures.append(CaseFigure(method, "far slew", values[method][("far", "slew")], *slew))
    return figures


def filtered_far_end(time, driver, tau):
    """The far end of one pole driven by a sampled driver-pin waveform, exact for straight segments."""
    time = np.asarray(time, dtype=float)
    driver = np.asarray(driver, dtype=float)
    far = np.empty_like(driver)
    far[0] = driver[0]
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        if step <= 0.0:
            far[k] = far[k - 1]                 # no time passes at a repeated sample
            continue
        decay = math.exp(-step / tau)
        slope = (driver[k] - driver[k - 1]) / step
        # v' = (u - v) / tau with u = u0 + slope t over the step
        far[k] = driver[k] - slope * tau + (far[k - 1] - driver[k - 1] + slope * tau) * decay
    return far


def case_filter_check(run, index=0, tau=CASE_RESISTANCE * CASE_FAR):
    """ngspice's far-end delay and slew against its driver-pin waveform passed through the pole by hand."""
    point = run.points[index]
    arc = run.arcs[point.arc]
    waves = spice.read_raw(run.run_dir / point.raw)
    node_in, node_out = f"v({decks.node(arc.related_pin)})", f"v({decks.node(arc.output_pin)})"
    far = filtered_far_end(waves["time"], waves[node_out], tau)
    result = measure.measure_edge(waves["time"], waves[node_in], far, run.header.voltage, run.thresholds,
                                  arc.input_edge, arc.output_edge, point.ramp_start)
    if not result.settled:
        raise StudyError("the filtered far end has not settled by the stop time")
    return {"delay": (point.far_delay, result.delay), "slew": (point.far_slew, result.slew)}


def case_point(run):
    arc = run.arcs[next(iter(run.arcs))]
    slew = arc.slews()[0]
    capacitance = CASE_NEAR + CASE_FAR
    driver = strength.driver_resistance(arc.tables[("own", "slew")], slew, arc.max_capacitance, run.thresholds,
                                     arc.output_edge, run.time_unit, run.capacitance_unit)
    if abs(nets.PI_NEAR_SHARE * capacitance - CASE_NEAR) > 1e-21:
        raise StudyError("the case's near capacitance is not the sweep's pi share")
    share = capacitance / (arc.max_capacitance * run.capacitance_unit)
    return sweep.SweepPoint(arc.name, slew, share, capacitance, "pi", CASE_RESISTANCE / driver, CASE_RESISTANCE,
                            driver)


def case_sweep(workers, kit=None):
    """The case's sweep and its one point, set up but not run."""
    run = sweep.Sweep([CASE_CELL], workers=workers, kit=kit, selection=sweep.Selection(arcs=(CASE_ARC,)))
    return run, [case_point(run)]


def case_verdicts(case, case_filter):
    problems = [f"{figure.method} {figure.quantity} {ps_text(figure.value)} ps outside {figure.low * 1e12:.2f} to "
                f"{figure.high * 1e12:.2f} ps" for figure in case if figure.checked and not figure.passes]
    for quantity, (simulated, filtered) in case_filter.items():
        if abs(simulated - filtered) > CASE_FILTER_LIMIT * abs(filtered):
            problems.append(f"ngspice far-end {quantity} {simulated * 1e12:.3f} ps against {filtered * 1e12:.3f} ps "
                            "through the pole by hand")
    return problems
