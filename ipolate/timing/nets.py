import math
from dataclasses import dataclass

DRIVER = "driver"
FAR = "far"
LADDER_SECTIONS = 10
PI_NEAR_SHARE = 0.5               # of the total capacitance, on the driver side of a pi net
CAPACITANCE_SHARES = (0.1, 0.4, 0.8)            # of the output pin's written max_capacitance


class NetError(ValueError):
    pass


@dataclass(frozen=True)
class Net:
    shape: str                                        # lumped, pi or ladder
    capacitors: tuple[tuple[str, float], ...]         # (node, farads)
    resistors: tuple[tuple[str, str, float], ...]     # (node nearer the driver, node, ohms)

    @property
    def total_capacitance(self):
        return sum(value for _, value in self.capacitors)

    @property
    def total_resistance(self):
        return sum(value for _, _, value in self.resistors)

    def nodes(self):
        names = [DRIVER]
        for near, node, _ in self.resistors:
            for name in (near, node):
                if name not in names:
                    names.append(name)
        return names

    def admittance_moments(self):
        """First three moments (y1, y2, y3) of the admittance seen at the driver: Y(s) = y1 s + y2 s^2 + y3 s^3."""
        children = {}
        for near, node, resistance in self.resistors:
            children.setdefault(near, []).append((node, resistance))
        capacitance = {}
        for node, value in self.capacitors:
            capacitance[node] = capacitance.get(node, 0.0) + value

        # Children before parents, without recursion, so that long ladders need no deep stack
        order, stack = [], [DRIVER]
        while stack:
            node = stack.pop()
            order.append(node)
            stack.extend(child for child, _ in children.get(node, []))
        moments = {}
        for node in reversed(order):
            y1, y2, y3 = capacitance.get(node, 0.0), 0.0, 0.0
            for child, resistance in children.get(node, []):
                a1, a2, a3 = moments[child]
                # Y / (1 + R Y) as a power series in s
                y1 += a1
                y2 += a2 - resistance * a1 * a1
                y3 += a3 - 2.0 * resistance * a1 * a2 + resistance * resistance * a1 ** 3
            moments[node] = (y1, y2, y3)
        return moments[DRIVER]

    def pi_model(self):
        """(C near, R, C far) matching the first three admittance moments; a net with no resistance is all C far."""
        y1, y2, y3 = self.admittance_moments()
        if y2 == 0.0 or y3 == 0.0:
            return 0.0, 0.0, y1
        c_far = y2 * y2 / y3
        return y1 - c_far, -y3 * y3 / y2 ** 3, c_far

    def elmore(self, node=FAR):
        """Elmore delay in seconds from the driver pin to a node: each resistance on the way times the
        capacitance beyond it."""
        parent = {child: (near, resistance) for near, child, resistance in self.resistors}
        if node != DRIVER and node not in parent:
            raise NetError(f"node {node} is not in the net")
        below = {}
        for near, child, _ in reversed(self.resistors):
            below[child] = below.get(child, 0.0) + sum(value for name, value in self.capacitors if name == child)
            below[near] = below.get(near, 0.0) + below[child]
        delay = 0.0
        while node != DRIVER:
            near, resistance = parent[node]
            delay += resistance * below[node]
            node = near
        return delay

    def element_values(self, prefix="w"):
        """(SPICE element name, value) of each element, named as in spice_lines, for alter lines."""
        values = [(f"{'v' if resistance == 0.0 else 'r'}{prefix}{index}", resistance)
                  for index, (_, _, resistance) in enumerate(self.resistors, 1)]
        values += [(f"c{prefix}{index}", value) for index, (_, value) in enumerate(self.capacitors, 1)]
        return values

    def spice_lines(self, driver_node, far_node, prefix="w"):
        names = {DRIVER: driver_node, FAR: far_node}
        lines = []
        for index, (near, node, resistance) in enumerate(self.resistors, 1):
            first, second = names.get(near, f"{prefix}_{near}"), names.get(node, f"{prefix}_{node}")
            if resistance == 0.0:
                lines.append(f"V{prefix}{index} {first} {second} 0")      # a short, which R = 0 is not in SPICE
            else:
                lines.append(f"R{prefix}{index} {first} {second} {resistance:.9g}")
        for index, (node, value) in enumerate(self.capacitors, 1):
            lines.append(f"C{prefix}{index} {names.get(node, f'{prefix}_{node}')} 0 {value:.9g}")
        return lines


# SHAPES

def _checked(**values):
    for name, value in values.items():
        if not math.isfinite(value) or value < 0.0:
            raise NetError(f"{name} is {value}; a net needs finite values of zero or more")


def lumped(capacitance):
    """All capacitance at the driver pin; the far end is joined to it by a short."""
    _checked(capacitance=capacitance)
    return Net("lumped", ((DRIVER, capacitance),), ((DRIVER, FAR, 0.0),))


def pi(c_near, resistance, c_far):
    _checked(c_near=c_near, resistance=resistance, c_far=c_far)
    return Net("pi", ((DRIVER, c_near), (FAR, c_far)), ((DRIVER, FAR, resistance),))


def ladder(resistance, capacitance, sections=LADDER_SECTIONS):
    """Uniform RC line of L sections: R/N in series, then C/N to ground, from the driver to the far end."""
    _checked(resistance=resistance, capacitance=capacitance)
    if sections < 1:
        raise NetError(f"a ladder needs at least one section, got {sections}")
    nodes = [DRIVER] + [str(index) for index in range(1, sections)] + [FAR]
    resistors = tuple((nodes[index], nodes[index + 1], resistance / sections) for index in range(sections))
    capacitors = tuple((node, capacitance / sections) for node in nodes[1:])
    return Net("ladder", capacitors, resistors)


def study_net(shape, capacitance, resistance):
    if shape == "lumped" or resistance == 0.0:
        return lumped(capacitance)
    if shape == "pi":
        return pi(PI_NEAR_SHARE * capacitance, resistance, (1.0 - PI_NEAR_SHARE) * capacitance)
    if shape == "ladder":
        return ladder(resistance, capacitance)
    raise NetError(f"unknown net shape {shape}")
