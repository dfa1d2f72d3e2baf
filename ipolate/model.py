from dataclasses import dataclass, field

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Table:
    index_1: list[float]          # input_net_transition, library time unit
    index_2: list[float]          # total_output_net_capacitance, library capacitance unit
    values: list[list[float]]     # values[i][j] at index_1[i], index_2[j]


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str             # positive_unate or negative_unate
    when: str | None = None       # Liberty expression over the side inputs
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class InputPin:
    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    max_transition: float         # library time unit


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    max_transition: float         # library time unit
    timing: list[TimingGroup] = field(default_factory=list)


@dataclass
class CellModel:
    name: str
    area: float
    footprint: str | None
    inputs: list[InputPin] = field(default_factory=list)
    outputs: list[OutputPin] = field(default_factory=list)
