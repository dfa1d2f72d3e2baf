from pathlib import Path
from string import Template

DECKS = Path(__file__).resolve().parent.parent / "templates"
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
    return fill("arc.sp", cell=cell, corner=corner.name, models=models, netlist=netlist,
                temperature=f"{corner.temperature:g}", vdd=f"{vdd:g}",
                related_pin=related_pin, output_pin=output_pin, input_edge=input_edge, state=state,
                side_sources="\n".join(side_lines), related_node=node(related_pin),
                output_node=node(output_pin), first_pwl=pwl_text(points[0]["pwl"]),
                first_load=f"{points[0]['load']:.6e}", ports=" ".join(node(port) for port in ports),
                points="\n".join(blocks))


# RC NETS

FAR_NODE = "wfar"


def cell_driver(models, netlist, cell, ports):
    """Model and netlist lines and instance line of an extracted cell as the driver of a net deck."""
    libraries = f'.include "{models}"\n.include "{netlist}"'
    return libraries, f"xdut {' '.join(node(port) for port in ports)} {cell}"


def ideal_driver(related_pin, output_pin):
    """An ideal voltage follower: the driver pin takes the input waveform exactly."""
    return "", f"eideal {node(output_pin)} 0 {node(related_pin)} 0 1"


def net_deck(title, libraries, driver, temperature, vdd, related_pin, output_pin, side_levels, points):
    """title: dict of cell, corner, related_pin, input_edge, output_pin, shape and state for the title line.

    points: dicts with net (nets.Net), pwl, step, stop and raw. The nets of a batch must have the same
    elements, because each point only alters their values."""
    related_node, output_node = node(related_pin), node(output_pin)
    first = points[0]["net"]
    names = [name for name, _ in first.element_values()]
    blocks = []
    for point in points:
        values = point["net"].element_values()
        if [name for name, _ in values] != names or point["net"].shape != first.shape:
            raise DeckError(f"a {point['net'].shape} net cannot share a batch with a {first.shape} net of other "
                            "elements")
        alters = [f"alter {name} = {value:.9g}" for name, value in values if not name.startswith("v")]
        blocks.append(fill("net_point.sp", alters="\n".join(alters), pwl=pwl_text(point["pwl"]),
                           step=f"{point['step']:.4e}", stop=f"{point['stop']:.6e}", raw=point["raw"],
                           related_node=related_node, output_node=output_node, far_node=FAR_NODE))
    side_lines = [f"vside_{pin.lower()} {node(pin)} 0 {level}" for pin, level in side_levels.items()]
    return fill("net.sp", libraries=libraries, temperature=f"{temperature:g}", vdd=f"{vdd:g}",
                side_sources="\n".join(side_lines), related_node=related_node, output_node=output_node,
                far_node=FAR_NODE, first_pwl=pwl_text(points[0]["pwl"]), driver=driver,
                net="\n".join(first.spice_lines(output_node, FAR_NODE)), points="\n".join(blocks),
                **{key: title[key] for key in ("cell", "corner", "related_pin", "input_edge", "output_pin",
                                               "shape", "state")})


# RC TREES

def tree_node(node):
    """The deck's name of a tree node, as nets.Net.spice_lines writes it."""
    return f"w_{node}"


def tree_deck(title, libraries, driver, temperature, vdd, related_pin, output_pin, side_levels, net, sinks, pwl,
              step, stop, raw):
    """One transient of a cell driving a whole RC tree, saving the input, the driver pin and every sink.

    title: dict of cell, corner, related_pin, input_edge, output_pin, tree and state. sinks maps each
    label to its node in net."""
    related_node, output_node = node(related_pin), node(output_pin)
    saved = [f"v({related_node})", f"v({output_node})"]
    saved += [f"v({tree_node(sink)})" for sink in dict.fromkeys(sinks.values())]
    side_lines = [f"vside_{pin.lower()} {node(pin)} 0 {level}" for pin, level in side_levels.items()]
    return fill("tree.sp", libraries=libraries, temperature=f"{temperature:g}", vdd=f"{vdd:g}",
                side_sources="\n".join(side_lines), related_node=related_node, output_node=output_node,
                pwl=pwl_text(pwl), driver=driver, net="\n".join(net.spice_lines(output_node, FAR_NODE)),
                saved=" ".join(saved), step=f"{step:.4e}", stop=f"{stop:.6e}", raw=raw,
                **{key: title[key] for key in ("cell", "corner", "related_pin", "input_edge", "output_pin", "tree",
                                               "state")})
