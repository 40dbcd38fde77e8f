# ------------------------------------------------------------------------------
# cells.py    pins, state groups and arcs of each characterised cell
# ------------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

LIBRARY = "sky130_fd_sc_hd"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
EDGE_TYPES = {"rising_edge": True, "falling_edge": False}


class CellError(ValueError):
    pass


def output_edges(timing_type):
    # a clear only pulls the output low, a preset only high
    return {"clear": ("fall",), "preset": ("rise",)}.get(timing_type, ("rise", "fall"))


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
        """Every level of the free side inputs, each with the held ones."""
        states = []
        for levels in itertools.product((0, 1), repeat=len(self.free)):
            states.append({**dict(self.held), **dict(zip(self.free, levels))})
        return tuple(states)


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
)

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
    ),
}

DEFAULT_CELLS = ("dfxtp_1", "dfxtp_4", "dfrtn_1", "sdfxtp_2", "dlxtn_1", "dlclkp_4")
CONTROL_CELL = "inv_1"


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
