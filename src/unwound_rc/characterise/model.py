"""Characterised cell models."""

from dataclasses import dataclass, field

from .plan import arc_key


@dataclass
class ArcModel:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    slews: list                  # seconds
    loads: list                  # farads
    tables: dict                 # table name -> 2-D array in seconds, [slew, load]
    simulated_points: int = 0
    worst_ratio: float = 0.0
    worst_at: str = ""
    capped: bool = False
    # CCS vectors of each output edge (True for rising), on a full grid of slews by loads
    currents: dict = field(default_factory=dict)
    when: str = None
    # side states simulated and kept during refinement, and their check
    sides: object = None

    @property
    def key(self):
        return arc_key(self.related_pin, self.pin, self.timing_type, self.when)

    @property
    def grid(self):
        return f"{len(self.slews)} x {len(self.loads)}"


@dataclass
class PinModel:
    name: str
    direction: str
    function: str = None
    clock: bool = False
    capacitance: float = None        # farads
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    max_transition: float = None     # seconds
    # three-part receiver of each input edge (True for rising): slews and one (C1, C2, C3) per slew
    receivers: dict = field(default_factory=dict)
    # an output given by stored nodes, or an internal pin that names one
    state_function: str = None
    internal_node: str = None
    # clock, enable, test or out for a pin of an integrated clock gate
    clock_gate: str = None


@dataclass
class CellModel:
    name: str
    corner: str
    area: float
    pins: list
    arcs: list
    # groups copied as text from the kit's cell, such as latch or ff
    state_groups: list = field(default_factory=list)
    # arcs of the kit's cell that this model does not hold yet
    missing: list = field(default_factory=list)
    runs: int = 0
    # clock_gating_integrated_cell, such as latch_posedge_precontrol
    clock_gating: str = None
