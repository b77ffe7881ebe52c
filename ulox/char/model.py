# Characterisation data model
#
# Units throughout: time ns, capacitance pF, energy pJ (1 V x 1 pF), leakage power nW, voltage V,
# temperature degrees C. These are the units that the Liberty header states.
from __future__ import annotations

from dataclasses import dataclass, field


# Thresholds, in per cent of the supply
DELAY_THRESHOLD_PCT = 50.0
SLEW_LOWER_PCT = 20.0
SLEW_UPPER_PCT = 80.0

# Grids of drive 1: 7 input slews from 0.01 to 1.5 ns and 7 loads from 0.5 to 80 fF, geometric
SLEWS_NS = (0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5)
LOADS_PF_DRIVE_1 = (0.0005, 0.00117, 0.002736, 0.0064, 0.01497, 0.03502, 0.08)

# Table entry of the delays in the Verilog specify blocks, stored 0-based. Counted from 1 it is
# index_1 entry 3 (input slew 0.05313 ns) and index_2 entry 4 (load 0.0064 pF at drive 1).
SPECIFY_SLEW_ENTRY = 2
SPECIFY_LOAD_ENTRY = 3

# Print step of the characterisation transients; it also bounds the internal step
STEP_NS = 0.005

# Leakage operating points run at this gmin, below the junction leakage they measure
LEAKAGE_GMIN = 1e-15


def loads_pf(drive: int) -> tuple[float, ...]:
    """Load grid of a cell of the given drive strength (drive 2 takes twice the loads)."""
    if drive < 1:
        raise ValueError(f"drive must be 1 or more, not {drive}")
    return tuple(round(load * drive, 9) for load in LOADS_PF_DRIVE_1)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Table:
    """A 2-D table: rows follow index_1 (input slew, ns), columns index_2 (load, pF)."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: list[list[float]]

    def __post_init__(self):
        if len(self.values) != len(self.index_1):
            raise ValueError(f"table has {len(self.values)} rows for {len(self.index_1)} slews")
        for row in self.values:
            if len(row) != len(self.index_2):
                raise ValueError(f"table row has {len(row)} values for {len(self.index_2)} loads")


@dataclass
class Timing:
    """One timing group: the arcs from related_pin to the output with one sense.

    states lists the side states it covers, each a dict of the other inputs' levels; where there
    are several, every table holds the slowest of them.
    """
    related_pin: str
    sense: str                      # positive_unate or negative_unate
    when: str | None
    sdf_cond: str | None
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    states: list[dict[str, int]] = field(default_factory=list)


@dataclass
class Power:
    """Internal energy of one timing group's arcs, per output edge."""
    related_pin: str
    when: str | None
    rise_power: Table
    fall_power: Table


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float

    @property
    def capacitance(self) -> float:
        return max(self.rise_capacitance, self.fall_capacitance)


@dataclass
class OutputPin:
    name: str
    function: str                   # Liberty syntax, for example "(!A)"
    max_capacitance: float
    timing: list[Timing] = field(default_factory=list)
    power: list[Power] = field(default_factory=list)


@dataclass
class Leakage:
    when: str
    value: float                    # nW


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str                    # primary_power, primary_ground, nwell, pwell
    related_bias_pin: str | None = None


@dataclass
class Cell:
    name: str
    area: float                     # um2
    pg_pins: list[PgPin]
    inputs: list[InputPin] = field(default_factory=list)
    outputs: list[OutputPin] = field(default_factory=list)
    leakage: list[Leakage] = field(default_factory=list)

    @property
    def cell_leakage_power(self) -> float:
        """Mean of the leakage over every input state (0 for a cell with no state)."""
        if not self.leakage:
            return 0.0
        return sum(item.value for item in self.leakage) / len(self.leakage)


@dataclass
class Library:
    name: str
    corner: Corner
    cells: list[Cell]
    generator: str                  # what wrote the file, for its first lines
    source: str = ""                # which netlists and run it came from
