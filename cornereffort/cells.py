# ------------------------------------------------------------------------------
# cells.py    pins, state groups and arcs of each characterised cell
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

LIBRARY = "sky130_fd_sc_hd"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    when: str | None = None

    @property
    def name(self):
        return f"{self.related_pin}:{self.pin}"


@dataclass(frozen=True)
class Cell:
    short: str
    inputs: tuple
    outputs: tuple
    clock: str | None
    state: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    arcs: tuple = ()

    @property
    def name(self):
        return f"{LIBRARY}__{self.short}"


# ==============================================================================
# Cell table
# ==============================================================================
def _dfxtp(short):
    return Cell(
        short=short,
        inputs=("CLK", "D"),
        outputs=("Q",),
        clock="CLK",
        state={"group": "ff", "variables": ("IQ", "IQ_N"),
               "clocked_on": "CLK", "next_state": "D"},
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate"),),
    )


CELLS = {
    "dfxtp_1": _dfxtp("dfxtp_1"),
    "dfxtp_4": _dfxtp("dfxtp_4"),
    "inv_1": Cell(
        short="inv_1",
        inputs=("A",),
        outputs=("Y",),
        clock=None,
        functions={"Y": "!A"},
        arcs=(Arc("A", "Y", "combinational", "negative_unate"),),
    ),
}

DEFAULT_CELLS = ("dfxtp_1", "dfxtp_4")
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
