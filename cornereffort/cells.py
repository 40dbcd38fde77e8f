# ------------------------------------------------------------------------------
# cells.py    pins, state groups and arcs of each characterised cell
# ------------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass, field

LIBRARY = "sky130_fd_sc_hd"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
EDGE_TYPES = {"rising_edge": True, "falling_edge": False}
BOTH = ("rise", "fall")


class CellError(ValueError):
    pass


def output_edges(timing_type):
    # a clear only pulls the output low, a preset only high
    return {"clear": ("fall",), "preset": ("rise",)}.get(timing_type, ("rise", "fall"))


def side_states(held, free):
    """Every level of the free side inputs, each with the held ones."""
    states = []
    for levels in itertools.product((0, 1), repeat=len(free)):
        states.append({**dict(held), **dict(zip(free, levels))})
    return tuple(states)


def pin_states(cell, pin):
    """Every level of the cell's other inputs, where one input pin's charge is measured."""
    return side_states((), tuple(other for other in cell.inputs if other != pin))


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    when: str | None = None
    data: str | None = None     # input captured by an edge arc
    held: tuple = ()            # (pin, level) pairs that make the arc
    free: tuple = ()            # side inputs the arc allows at either level

    @property
    def name(self):
        return f"{self.related_pin}:{self.pin}"

    @property
    def label(self):
        return self.name if self.when is None else f"{self.name} when {self.when}"

    @property
    def edges(self):
        return output_edges(self.timing_type)

    @property
    def side_states(self):
        return side_states(self.held, self.free)


@dataclass(frozen=True)
class Check:
    """A setup, hold, recovery, removal or pulse-width table of one pin."""
    pin: str
    related_pin: str
    timing_type: str
    edges: tuple                # constrained edges the kit tabulates (a pulse: rise is high)
    when: str | None = None
    held: tuple = ()
    free: tuple = ()
    histories: tuple = ()       # what the cell went through before, the bench's own first

    @property
    def label(self):
        name = f"{self.pin} {self.timing_type}"
        if self.pin != self.related_pin:
            name = f"{self.pin} {self.timing_type} {self.related_pin}"
        return name if self.when is None else f"{name} when {self.when}"

    @property
    def side_states(self):
        return side_states(self.held, self.free)


@dataclass(frozen=True)
class Cell:
    short: str
    inputs: tuple
    outputs: tuple
    clock: str | None
    rest: tuple = ()                # (pin, level) of every input at rest
    state: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    arcs: tuple = ()
    attributes: tuple = ()          # cell-level Liberty attributes
    pin_attributes: dict = field(default_factory=dict)
    internal: tuple = ()            # internal pins named by a statetable
    checks: tuple = ()
    midpoints: bool = False         # the kit's grid gains the midpoint of every interval

    @property
    def name(self):
        return f"{LIBRARY}__{self.short}"

    @property
    def levels(self):
        return dict(self.rest)


# ==============================================================================
# Cell table
# ==============================================================================
def _dfxtp(short):
    return Cell(
        short=short,
        inputs=("CLK", "D"),
        outputs=("Q",),
        clock="CLK",
        rest=(("CLK", 0), ("D", 0)),
        state={"group": "ff", "variables": ("IQ", "IQ_N"),
               "clocked_on": "CLK", "next_state": "D"},
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", data="D"),),
        checks=(Check("D", "CLK", "setup_rising", BOTH),
                Check("D", "CLK", "hold_rising", BOTH),
                Check("CLK", "CLK", "min_pulse_width", BOTH)),
    )


DFRTN_1 = Cell(
    short="dfrtn_1",
    inputs=("CLK_N", "D", "RESET_B"),
    outputs=("Q",),
    clock="CLK_N",
    rest=(("CLK_N", 1), ("D", 0), ("RESET_B", 1)),
    state={"group": "ff", "variables": ("IQ", "IQ_N"),
           "clear": "!RESET_B", "clocked_on": "!CLK_N", "next_state": "D"},
    functions={"Q": "IQ"},
    arcs=(Arc("CLK_N", "Q", "falling_edge", "non_unate", data="D",
              held=(("RESET_B", 1),)),
          Arc("RESET_B", "Q", "clear", "positive_unate", free=("CLK_N", "D"))),
    checks=(Check("D", "CLK_N", "setup_falling", BOTH, held=(("RESET_B", 1),)),
            Check("D", "CLK_N", "hold_falling", BOTH, held=(("RESET_B", 1),)),
            # a clear held while the clock runs charges nodes that float under clear
            Check("RESET_B", "CLK_N", "recovery_falling", ("rise",), held=(("D", 1),),
                  histories=("dc", "clocked")),
            Check("RESET_B", "CLK_N", "removal_falling", ("rise",), held=(("D", 1),),
                  histories=("dc", "clocked")),
            Check("CLK_N", "CLK_N", "min_pulse_width", BOTH, held=(("RESET_B", 1),)),
            Check("RESET_B", "RESET_B", "min_pulse_width", ("fall",), free=("CLK_N", "D"))),
)

SCAN_HISTORIES = ("clocked", "toggled")

SDFXTP_2 = Cell(
    short="sdfxtp_2",
    inputs=("CLK", "D", "SCD", "SCE"),
    outputs=("Q",),
    clock="CLK",
    rest=(("CLK", 0), ("D", 0), ("SCD", 0), ("SCE", 0)),
    state={"group": "ff", "variables": ("IQ", "IQ_N"),
           "clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
    functions={"Q": "IQ"},
    arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", when="!SCE", data="D",
              held=(("SCE", 0),), free=("SCD",)),
          Arc("CLK", "Q", "rising_edge", "non_unate", when="SCE", data="SCD",
              held=(("SCE", 1),), free=("D",))),
    # The deselected multiplexer input moves SCD's hold by up to 9 ps, so it is left
    # free. The inner node of the stack that SCE cuts off keeps that input's last
    # level for microseconds at -40 C, and SCE's edge joins it to the selected path,
    # so every data check also runs after the cut-off input has moved.
    checks=(Check("D", "CLK", "setup_rising", BOTH, when="!SCE", held=(("SCE", 0),),
                  free=("SCD",), histories=SCAN_HISTORIES),
            Check("D", "CLK", "hold_rising", BOTH, when="!SCE", held=(("SCE", 0),),
                  free=("SCD",), histories=SCAN_HISTORIES),
            Check("SCD", "CLK", "setup_rising", BOTH, when="SCE", held=(("SCE", 1),),
                  free=("D",), histories=SCAN_HISTORIES),
            Check("SCD", "CLK", "hold_rising", BOTH, when="SCE", held=(("SCE", 1),),
                  free=("D",), histories=SCAN_HISTORIES),
            Check("SCE", "CLK", "setup_rising", BOTH, free=("D", "SCD"),
                  histories=SCAN_HISTORIES),
            Check("SCE", "CLK", "hold_rising", BOTH, free=("D", "SCD"),
                  histories=SCAN_HISTORIES),
            Check("CLK", "CLK", "min_pulse_width", BOTH, held=(("SCE", 0),))),
)

# The latch is open while GATE_N is low, so GATE_N falling is its active edge.
DLXTN_1 = Cell(
    short="dlxtn_1",
    inputs=("D", "GATE_N"),
    outputs=("Q",),
    clock="GATE_N",
    rest=(("D", 0), ("GATE_N", 1)),
    state={"group": "latch", "variables": ("IQ", "IQ_N"),
           "data_in": "D", "enable": "!GATE_N"},
    functions={"Q": "IQ"},
    arcs=(Arc("GATE_N", "Q", "falling_edge", "non_unate", data="D"),
          Arc("D", "Q", "combinational", "positive_unate", held=(("GATE_N", 0),))),
    # a GATE_N pulse before the latch is opened moves its setup and hold by up to
    # 7 ps at nominal, either way (reports/constraints_histories.md)
    checks=(Check("D", "GATE_N", "setup_rising", BOTH, histories=("dc", "clocked")),
            Check("D", "GATE_N", "hold_rising", BOTH, histories=("dc", "clocked")),
            Check("GATE_N", "GATE_N", "min_pulse_width", ("fall",))),
)

DLCLKP_4 = Cell(
    short="dlclkp_4",
    inputs=("CLK", "GATE"),
    outputs=("GCLK",),
    clock="CLK",
    rest=(("CLK", 0), ("GATE", 0)),
    state={"group": "statetable", "variables": ("CLK GATE", "M0"),
           "table": "L L : - : L,L H : - : H,H - : - : N"},
    arcs=(Arc("CLK", "GCLK", "combinational", "positive_unate", held=(("GATE", 1),)),),
    attributes=(("clock_gating_integrated_cell", "latch_posedge"),),
    pin_attributes={"CLK": (("clock_gate_clock_pin", "true"),),
                    "GATE": (("clock_gate_enable_pin", "true"),),
                    "GCLK": (("clock_gate_out_pin", "true"),
                             ("state_function", "(CLK*M0)"))},
    internal=("M0",),
    # so does a CLK pulse before the gate's latch is opened, by up to 4 ps
    checks=(Check("GATE", "CLK", "setup_rising", BOTH, histories=("dc", "clocked")),
            Check("GATE", "CLK", "hold_rising", BOTH, histories=("dc", "clocked")),
            Check("CLK", "CLK", "min_pulse_width", ("fall",))),
)

CELLS = {
    "dfxtp_1": _dfxtp("dfxtp_1"),
    "dfxtp_4": _dfxtp("dfxtp_4"),
    "dfrtn_1": DFRTN_1,
    "sdfxtp_2": SDFXTP_2,
    "dlxtn_1": DLXTN_1,
    "dlclkp_4": DLCLKP_4,
    "inv_1": Cell(
        short="inv_1",
        inputs=("A",),
        outputs=("Y",),
        clock=None,
        rest=(("A", 0),),
        functions={"Y": "!A"},
        arcs=(Arc("A", "Y", "combinational", "negative_unate"),),
        # On the kit's 7 by 7 grid the inverter's cell_fall missed the second
        # simulation by 7.3% between index points at nominal, and its
        # rise_transition by 6.6% at low_vdd.
        midpoints=True,
    ),
}

DEFAULT_CELLS = ("dfxtp_1", "dfxtp_4", "dfrtn_1", "sdfxtp_2", "dlxtn_1", "dlclkp_4")
CONTROL_CELL = "inv_1"


# ==============================================================================
# Boolean functions
# ==============================================================================
_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|*+()]))")


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty function.

    Operators are !, & or *, | or +, and parentheses; two operands side by
    side are ANDed, as Liberty reads a space between them.
    """
    words = []
    position = 0
    previous = None
    while position < len(expression.rstrip()):
        match = _TOKEN.match(expression, position)
        if not match:
            raise CellError(f"function {expression!r}: cannot read at {expression[position:]!r}")
        name, operator = match.groups()
        starts_operand = name is not None or operator in ("(", "!")
        if starts_operand and previous in ("operand", ")"):
            words.append(" and ")
        if name is not None:
            if name not in levels:
                raise CellError(f"function {expression!r}: no level for {name}")
            words.append(str(int(bool(levels[name]))))
            previous = "operand"
        else:
            words.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ",
                          "+": " or "}.get(operator, operator))
            previous = operator
        position = match.end()
    try:
        return int(bool(eval("".join(words), {"__builtins__": {}}, {})))
    except SyntaxError:
        raise CellError(f"function {expression!r}: not a well-formed expression") from None


def lookup(name):
    short = name.removeprefix(f"{LIBRARY}__")
    if short not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise CellError(f"cell {name!r} is not characterised by cornereffort "
                        f"(cells.py knows {known})")
    return CELLS[short]


def expand(names):
    cells = []
    for name in names.split(",") if isinstance(names, str) else names:
        name = name.strip()
        if name:
            cells.append(lookup(name))
    if not cells:
        raise CellError("no cell named")
    return cells
