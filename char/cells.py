from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    timing_type: str
    sense: str


@dataclass(frozen=True)
class Cell:
    """What the characteriser needs to know of a cell beyond its netlist."""

    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict
    arcs: tuple
    start: dict
    program: tuple
    state_pins: tuple
    lead: tuple = ()
    clocks: tuple = ()
    pairs: dict = field(default_factory=dict)
    flop: tuple = ()
    start_nodes: dict = field(default_factory=dict)
    data: tuple = ()
    pulse: bool = False
    slew_search: str = ""
    initial: int | None = None
    # The largest output load, a load of the table axis, at which the cell keeps its function and stated levels
    # in its bench; max_capacitance is never larger. None where the output transition alone sets max_capacitance.
    function_load: float | None = None
    about: str = ""

    @property
    def driven(self):
        """Inputs that have a source of their own; a paired input follows its partner."""
        return tuple(pin for pin in self.inputs if pin not in self.pairs.values())

    def levels(self, vector):
        """Every input's level for a vector of the driven inputs."""
        found = dict(vector)
        for pin, partner in self.pairs.items():
            found[partner] = 1 - found[pin]
        return found


CELLS = {
    "ckgen_1": Cell(
        name="ckgen_1",
        ports=("CK", "CKP", "CKN", "VDD", "VSS"),
        inputs=("CK",),
        outputs=("CKP", "CKN"),
        functions={"CKP": "CK", "CKN": "!CK"},
        arcs=(Arc("CK", "CKP", "combinational", "positive_unate"), Arc("CK", "CKN", "combinational", "negative_unate")),
        start={"CK": 0},
        program=(("CK", 1), ("CK", 0)),
        state_pins=("CK",),
        about="complementary clock generator",
    ),
    "rzv_div2_1": Cell(
        name="rzv_div2_1",
        ports=("CK", "CKB", "Q", "QB", "VDD", "VSS"),
        inputs=("CK", "CKB"),
        outputs=("Q", "QB"),
        functions={"Q": "(CK * IQN)", "QB": "(CK * IQ)"},
        arcs=(
            Arc("CK", "Q", "combinational", "positive_unate"),
            Arc("CKB", "Q", "combinational", "negative_unate"),
            Arc("CK", "QB", "combinational", "positive_unate"),
            Arc("CKB", "QB", "combinational", "negative_unate"),
        ),
        start={"CK": 0},
        start_nodes={"x1": 1.0, "y1": 0.0, "Q": 0.0, "QB": 0.0},
        lead=(("CK", 1), ("CK", 0)),
        program=(("CK", 1), ("CK", 0), ("CK", 1), ("CK", 0)),
        state_pins=("CK", "CKB", "Q", "QB"),
        clocks=("CK", "CKB"),
        pairs={"CK": "CKB"},
        flop=("CK", "IQN"),
        slew_search="divide",
        initial=0,
        # the load that the rows rzv_div2_1_load_ratio, _high and _low add to Q, QB and both at 1 GHz
        function_load=0.004e-12,
        about="Razavi divide-by-2 on a complementary clock",
    ),
    "tspc_dff_1": Cell(
        name="tspc_dff_1",
        ports=("D", "CLK", "Q", "VDD", "VSS"),
        inputs=("D", "CLK"),
        outputs=("Q",),
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate"),),
        start={"D": 0, "CLK": 0},
        lead=(("CLK", 1), ("CLK", 0)),
        program=(
            ("D", 1), ("CLK", 1), ("D", 0), ("CLK", 0), ("CLK", 1), ("D", 1), ("CLK", 0),
            ("D", 0), ("CLK", 1), ("CLK", 0), ("D", 1), ("CLK", 1), ("CLK", 0),
        ),
        state_pins=("CLK", "D", "Q"),
        clocks=("CLK",),
        flop=("CLK", "D"),
        data=("D",),
        pulse=True,
        slew_search="follow",
        about="positive-edge TSPC flip-flop",
    ),
    "tspc_div2_1": Cell(
        name="tspc_div2_1",
        ports=("CLK", "Q", "VDD", "VSS"),
        inputs=("CLK",),
        outputs=("Q",),
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate"),),
        start={"CLK": 0},
        start_nodes={"n3": 1.0, "Q": 0.0},
        lead=(("CLK", 1), ("CLK", 0)),
        program=(("CLK", 1), ("CLK", 0), ("CLK", 1), ("CLK", 0)),
        state_pins=("CLK", "Q"),
        clocks=("CLK",),
        flop=("CLK", "IQN"),
        pulse=True,
        slew_search="divide",
        initial=0,
        about="TSPC divide-by-2",
    ),
}
