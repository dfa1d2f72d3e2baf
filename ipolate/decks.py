from pathlib import Path
from string import Template

DECKS = Path(__file__).resolve().parent.parent / "decks"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class DeckError(RuntimeError):
    pass


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"deck template missing: {path}")
    return Template(path.read_text())


def subckt_ports(netlist, cell):
    from .extract import ExtractError, subckt_body
    try:
        return subckt_body(netlist, cell)[0]
    except (ExtractError, OSError) as error:
        raise DeckError(str(error)) from error


def node(pin):
    return POWER_PINS.get(pin, pin.lower())


def pwl_text(points):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def fill(name, **values):
    try:
        return template(name).substitute(**values)
    except KeyError as error:
        raise DeckError(f"{name}: no value for ${error.args[0]}") from error


def arc_deck(cell, corner, models, netlist, ports, related_pin, output_pin, input_edge, state,
             side_levels, points, vdd):
    """points: list of dicts with load (F), pwl (list of (s, V)), step, stop (s) and raw (file name)."""
    side_lines = [f"vside_{pin.lower()} {node(pin)} 0 {level}" for pin, level in side_levels.items()]
    blocks = [fill("point.sp", load=f"{p['load']:.6e}", pwl=pwl_text(p["pwl"]), step=f"{p['step']:.4e}",
                   stop=f"{p['stop']:.6e}", raw=p["raw"], related_node=node(related_pin),
                   output_node=node(output_pin)) for p in points]
    return fill("arc.sp", cell=cell, corner=corner.name, models=models, process=corner.process,
                netlist=netlist, temperature=f"{corner.temperature:g}", vdd=f"{vdd:g}",
                related_pin=related_pin, output_pin=output_pin, input_edge=input_edge, state=state,
                side_sources="\n".join(side_lines), related_node=node(related_pin),
                output_node=node(output_pin), first_pwl=pwl_text(points[0]["pwl"]),
                first_load=f"{points[0]['load']:.6e}", ports=" ".join(node(port) for port in ports),
                points="\n".join(blocks))
