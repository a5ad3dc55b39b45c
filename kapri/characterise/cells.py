from dataclasses import dataclass
from typing import Callable, Optional

from kapri import hqlat

# KIT INDEX POINTS
# Four of the kit's own index points on each axis (ns, pF), from its fastest
# slew and lightest load up to 1.263 ns and 300 fF.
SLEWS = (0.0186, 0.174, 0.6408, 1.263)
LOADS = (0.001, 0.0234, 0.108, 0.3)
# Two slews, the kit's fastest and our largest, on each axis of a constraint table
CONSTRAINT_SLEWS = (0.0186, 1.263)
VERILOG_POINT = (1, 1)  # slew and load index of the delays in the Verilog specify blocks


@dataclass(frozen=True)
class Arc:
    pin: str  # switching input
    edge: str  # rise or fall, of the input
    output: str  # rise or fall of Y; for a disable arc the edge whose far end is Z
    kind: str  # combinational, three_state_enable, three_state_disable or quiet
    sense: str
    when: str
    before: dict  # inputs and Y before the edge
    tag: str = ""  # tells apart quiet edges of one pin and edge

    @property
    def name(self) -> str:
        if self.kind == "quiet":
            return f"{self.pin}_{self.edge}_quiet" + f"_{self.tag}" * bool(self.tag)
        kind = {"combinational": "", "rising_edge": "", "three_state_enable": "_enable",
                "three_state_disable": "_disable"}[self.kind]
        return f"{self.pin}_{self.edge}_y_{self.output}{kind}"

    def after(self) -> dict:
        state = dict(self.before)
        state[self.pin] = 1 if self.edge == "rise" else 0
        return state


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    arcs: tuple
    truth: dict  # (A, B) to 0, 1, HOLD, OFF or ILLEGAL
    quiet: tuple = ()  # input edges that leave Y where it is, as arcs with no output edge
    statetable: tuple = ()  # rows of the Liberty table, for cells that hold
    function: str = ""  # for cells that do not
    three_state: str = ""
    legal: str = ""
    initial: Optional[Callable] = None  # levels of inner nets set by .ic, from the state (inputs and Y)
    latch: tuple = ()  # enable and data_in of a Liberty latch group
    storage: tuple = ()  # inner nets that a constraint point must settle, with the level each takes for Y = 1
    split_pins: bool = False  # one pin deck a copy, for a cell whose copies together simulate slowly
    tail_ohms: float = 40e3  # output resistance that sets the run's tail after an edge, generous at the slow corner

    @property
    def holds(self) -> bool:
        return bool(self.statetable or self.latch)

    def inner(self, state) -> dict:
        """Levels of the inner nets that .ic sets, in a held state."""
        return self.initial(state) if self.initial else {}

    def input_states(self):
        for values, result in self.truth.items():
            if result != ILLEGAL:
                yield dict(zip(self.inputs, values))

    def is_legal(self, inputs) -> bool:
        return self.truth[tuple(inputs[pin] for pin in self.inputs)] != ILLEGAL

    def stored(self, inputs):
        """The values Y can hold in an input state, None for an undriven output."""
        result = self.truth[tuple(inputs[pin] for pin in self.inputs)]
        return {HOLD: [0, 1], OFF: [None], ILLEGAL: []}.get(result, [result])

    @property
    def states(self):
        return [(*inputs.values(), value) for inputs in self.input_states() for value in self.stored(inputs)]

    def off_state(self):
        for inputs in self.input_states():
            if self.stored(inputs) == [None]:
                return inputs
        raise ValueError(f"{self.name} has no three-state input")


HOLD, OFF, ILLEGAL = "hold", "off", "illegal"


def state(a, b, y):
    return {"A": a, "B": b, "Y": y}


def keeper(state):
    return {"yk": 1 - state["Y"]}  # the keeper's sense node is the inverse of Y

C2 = Cell(
    name="kapri_c2_1",
    inputs=("A", "B"),
    output="Y",
    statetable=("L L : - : H", "H H : - : L", "L H : - : N", "H L : - : N"),
    arcs=(
        Arc("A", "rise", "fall", "combinational", "negative_unate", "B", state(0, 1, 1)),
        Arc("A", "fall", "rise", "combinational", "negative_unate", "!B", state(1, 0, 0)),
        Arc("B", "rise", "fall", "combinational", "negative_unate", "A", state(1, 0, 1)),
        Arc("B", "fall", "rise", "combinational", "negative_unate", "!A", state(0, 1, 0)),
    ),
    truth={(0, 0): 1, (1, 1): 0, (0, 1): HOLD, (1, 0): HOLD},
    quiet=(
        Arc("A", "rise", "", "quiet", "", "!B", state(0, 0, 1)),
        Arc("A", "fall", "", "quiet", "", "B", state(1, 1, 0)),
        Arc("B", "rise", "", "quiet", "", "!A", state(0, 0, 1)),
        Arc("B", "fall", "", "quiet", "", "A", state(1, 1, 0)),
    ),
    initial=keeper,
)

MC2 = Cell(
    name="kapri_mc2_1",
    inputs=("A", "B"),
    output="Y",
    statetable=("H L : - : L", "L H : - : H", "L L : - : N", "H H : - : N"),
    arcs=(
        Arc("A", "rise", "fall", "combinational", "negative_unate", "!B", state(0, 0, 1)),
        Arc("A", "fall", "rise", "combinational", "negative_unate", "B", state(1, 1, 0)),
        Arc("B", "rise", "rise", "combinational", "positive_unate", "!A", state(0, 0, 0)),
        Arc("B", "fall", "fall", "combinational", "positive_unate", "A", state(1, 1, 1)),
    ),
    truth={(1, 0): 0, (0, 1): 1, (0, 0): HOLD, (1, 1): HOLD},
    quiet=(
        Arc("A", "rise", "", "quiet", "", "B", state(0, 1, 1)),
        Arc("A", "fall", "", "quiet", "", "!B", state(1, 0, 0)),
        Arc("B", "rise", "", "quiet", "", "A", state(1, 0, 0)),
        Arc("B", "fall", "", "quiet", "", "!A", state(0, 1, 1)),
    ),
    initial=keeper,
)

# A drives the PMOS and B the NMOS. A = 0, B = 1 turns both on and is not legal.
ISINV = Cell(
    name="kapri_isinv_1",
    inputs=("A", "B"),
    output="Y",
    function="!B",
    three_state="A&!B",
    legal="A|!B",
    arcs=(
        Arc("A", "fall", "rise", "three_state_enable", "negative_unate", "!B", state(1, 0, 0)),
        Arc("B", "rise", "fall", "three_state_enable", "positive_unate", "A", state(1, 0, 1)),
        Arc("A", "rise", "fall", "three_state_disable", "positive_unate", "!B", state(0, 0, 1)),
        Arc("B", "fall", "rise", "three_state_disable", "negative_unate", "A", state(1, 1, 0)),
    ),
    truth={(0, 0): 1, (1, 1): 0, (1, 0): OFF, (0, 1): ILLEGAL},
)



# THE HQNUT LATCH
# Transparent while CLK = 1, so that Q follows D, and holding while CLK = 0.
# Every arc starts from a held or transparent state whose inner nets .ic sets.
def latch_nets(state):
    levels = hqlat.held_state(state["Y"], state["D"])
    if state["CLK"]:
        if state["Y"] != state["D"]:
            raise ValueError(f"a transparent latch holds Q = D, not {state}")
        levels.update({net: 0 for net in hqlat.CLOCKS})
    return levels


def latch_state(d, clk, y):
    return {"D": d, "CLK": clk, "Y": y}


# the storage nodes, at the level each holds while Q = 1
LATCH_STORAGE = tuple((net, hqlat.held_state(1, 1)[net]) for net in hqlat.STORAGE + ("qn",))

HQLAT = Cell(
    name="kapri_hqlat_1",
    inputs=("D", "CLK"),
    output="Q",
    latch=("CLK", "D"),
    storage=LATCH_STORAGE,
    arcs=(
        Arc("D", "rise", "rise", "combinational", "positive_unate", "CLK", latch_state(0, 1, 0)),
        Arc("D", "fall", "fall", "combinational", "positive_unate", "CLK", latch_state(1, 1, 1)),
        Arc("CLK", "rise", "rise", "rising_edge", "non_unate", "", latch_state(1, 0, 0)),
        Arc("CLK", "rise", "fall", "rising_edge", "non_unate", "", latch_state(0, 0, 1)),
    ),
    truth={(0, 1): 0, (1, 1): 1, (0, 0): HOLD, (1, 0): HOLD},
    quiet=(
        Arc("CLK", "rise", "", "quiet", "", "D&Q", latch_state(1, 0, 1), "q1"),
        Arc("CLK", "rise", "", "quiet", "", "!D&!Q", latch_state(0, 0, 0), "q0"),
        Arc("CLK", "fall", "", "quiet", "", "D&Q", latch_state(1, 1, 1), "q1"),
        Arc("CLK", "fall", "", "quiet", "", "!D&!Q", latch_state(0, 1, 0), "q0"),
        Arc("D", "rise", "", "quiet", "", "!CLK&Q", latch_state(0, 0, 1), "q1"),
        Arc("D", "rise", "", "quiet", "", "!CLK&!Q", latch_state(0, 0, 0), "q0"),
        Arc("D", "fall", "", "quiet", "", "!CLK&Q", latch_state(1, 0, 1), "q1"),
        Arc("D", "fall", "", "quiet", "", "!CLK&!Q", latch_state(1, 0, 0), "q0"),
    ),
    initial=latch_nets,
    split_pins=True,
    tail_ohms=15e3,
)

CELLS = {cell.name: cell for cell in (C2, MC2, ISINV, HQLAT)}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# The two locked corners of the specification, and the fast corner of the
# kit's fast library, which a block needs for its hold checks. Each is named
# as the kit names its library.
CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ_1p20V_25C", "tt", 1.2, 25),
        Corner("slow_1p08V_125C", "ss", 1.08, 125),
        Corner("fast_1p32V_m40C", "ff", 1.32, -40),
    )
}
