from dataclasses import dataclass, field

RISE, FALL = 1, -1


@dataclass(frozen=True)
class Arc:
    related: str        # input pin
    edge: int           # its edge, RISE or FALL
    pin: str            # output pin
    way: int            # the output's edge
    kind: str           # Liberty timing_type
    sense: str          # Liberty timing_sense


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    clock: str
    steps: list         # input levels from step 0, then the pins that change at each step
    arcs: list
    pulses: list        # (step whose clock edge starts the pulse, RISE for a high pulse)
    data: str = None    # the data pin whose setup and hold are searched
    function: dict = field(default_factory=dict)    # Liberty view, written as it stands
    states: list = field(default_factory=list)      # ff groups: (variable, inverse, next_state)


def clocked(count, start=0):
    """Steps that toggle CLK count times from the level start."""
    return [{"CLK": start}] + [{"CLK": (start + k) % 2} for k in range(1, count + 1)]


# CELLS
CELLS = {
    "alder_dff_1": Cell(
        name="alder_dff_1", inputs=["D", "CLK"], outputs=["Q"], clock="CLK", data="D",
        steps=[{"CLK": 0, "D": 0}, {"CLK": 1}, {"CLK": 0}, {"CLK": 1}, {"D": 1}, {"CLK": 0},
               {"CLK": 1}, {"CLK": 0}, {"CLK": 1}, {"D": 0}, {"CLK": 0}, {"CLK": 1}, {"CLK": 0}],
        arcs=[Arc("CLK", RISE, "Q", RISE, "rising_edge", "non_unate"),
              Arc("CLK", RISE, "Q", FALL, "rising_edge", "non_unate")],
        pulses=[(6, RISE), (11, RISE), (5, FALL), (10, FALL)],
        function={"Q": "IQ"},
        states=[("IQ", "IQN", "D")]),
    "alder_div2_1": Cell(
        name="alder_div2_1", inputs=["CLK"], outputs=["Q"], clock="CLK",
        steps=clocked(8),
        arcs=[Arc("CLK", RISE, "Q", RISE, "rising_edge", "non_unate"),
              Arc("CLK", RISE, "Q", FALL, "rising_edge", "non_unate")],
        pulses=[(1, RISE), (3, RISE), (2, FALL), (4, FALL)],
        function={"Q": "IQ"},
        states=[("IQ", "IQN", "IQN")]),
    # Q1B rises while CLK is low in state 00, when P_WIR lifts Q1B_INNER, so that edge is a
    # combinational arc from the falling clock. Each next_state names Q2B so that no ff group
    # reads a variable declared after it.
    "alder_div3w_1": Cell(
        name="alder_div3w_1", inputs=["CLK"], outputs=["Q1B", "Q2B"], clock="CLK",
        steps=clocked(8),
        arcs=[Arc("CLK", RISE, "Q1B", FALL, "rising_edge", "non_unate"),
              Arc("CLK", FALL, "Q1B", RISE, "combinational", "negative_unate"),
              Arc("CLK", RISE, "Q2B", RISE, "rising_edge", "non_unate"),
              Arc("CLK", RISE, "Q2B", FALL, "rising_edge", "non_unate")],
        pulses=[(1, RISE), (3, RISE), (5, RISE), (2, FALL), (4, FALL), (6, FALL)],
        function={"Q1B": "!IQ1 | (IQ2 & !CLK)", "Q2B": "IQ2N"},
        states=[("IQ1", "IQ1N", "Q2B"), ("IQ2", "IQ2N", "IQ1 & Q2B")]),
}

# Cells without logic, written into Liberty with their area and supplies only
PHYSICAL = ["alder_tap_1", "alder_endcap_1", "alder_fill_1", "alder_fill_2", "alder_fill_4"]
