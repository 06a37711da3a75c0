"""Cell table of the peak-damper rows and of the kit cells we compare them with."""

import os
from dataclasses import dataclass
from pathlib import Path

from peak_damper import kit

ROOT = Path(__file__).resolve().parents[1]
KIT_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    functions: dict
    # Static inputs, held at 0 or VDD through a whole run
    sides: tuple = ()
    power: str = "VDD"
    ground: str = "VSS"
    # Further supplies as (pin, parameter of the corner), and pins held at a
    # share of a supply through every run as (pin, supply pin, share)
    rails: tuple = ()
    biases: tuple = ()
    # Supply pin of the outputs' swing, if not power
    swing: str = ""
    library: str = "rows"
    lef: str = ""
    netlist: str = "build/extracted/{cell}.spice"
    # Time the output is given to settle after the input edge, at no load and per pF
    settle_ns: float = 2.0
    settle_ns_per_pf: float = 40.0
    # A filter's typical thresholds in ps by code, the shortest high pulse on
    # A that reaches Y, which its Verilog view filters at
    thresholds_ps: tuple = ()

    @property
    def outputs(self):
        return tuple(self.functions)

    @property
    def supplies(self):
        return (self.power, self.ground) + tuple(pin for pin, _ in self.rails)

    @property
    def output_supply(self):
        return self.swing or self.power

    def lef_path(self):
        return Path(ROOT, os.path.expandvars(self.lef.format(cell=self.name)))

    def netlist_path(self):
        return Path(ROOT, os.path.expandvars(self.netlist.format(cell=self.name)))


ROWS = {
    "pe_sfdly_1": Cell(
        name="pe_sfdly_1",
        ports=("A", "Y", "VDD", "VSS"),
        inputs=("A",),
        functions={"Y": "A"},
        lef="build/lef/{cell}.lef",
    ),
    "pe_psf_4": Cell(
        name="pe_psf_4",
        ports=("A", "S0", "S1", "Y", "VDD", "VSS"),
        inputs=("A",),
        sides=("S0", "S1"),
        functions={"Y": "A"},
        lef="build/lef/{cell}.lef",
        # Code 3 holds a rise back by up to about 3 ns at the slow corner, before the load adds its share.
        settle_ns=5.0,
        # filter_spikes at the typical corner, into 5 fF, in the sign-off run of a477fa4
        thresholds_ps=(472.6, 912.6, 1383.3, 1796.5),
    ),
}

# Pad-ring cells. The Liberty holds the pads at bias code 0, VBN at IOVDD and
# VBP at VSS, where the transmission gates are fully on.
RING = {
    "pe_iopad_ws": Cell(
        name="pe_iopad_ws",
        ports=("A", "VBN", "VBP", "PAD", "VDD", "IOVDD", "VSS"),
        inputs=("A",),
        functions={"PAD": "A"},
        rails=(("IOVDD", "vddio"),),
        biases=(("VBN", "IOVDD", 1.0), ("VBP", "IOVDD", 0.0)),
        swing="IOVDD",
        library="ring",
        lef="build/lef/{cell}.lef",
        settle_ns=8.0,
        settle_ns_per_pf=1.5,
    ),
}

# Kit cells, used as references for the characteriser
KIT_CELLS = {
    "sg13g2_dlygate4sd3_1": Cell(
        name="sg13g2_dlygate4sd3_1",
        ports=("X", "A", "VDD", "VSS"),
        inputs=("A",),
        functions={"X": "A"},
        lef=KIT_LEF,
        netlist=KIT_SPICE,
    ),
    "sg13g2_buf_1": Cell(
        name="sg13g2_buf_1",
        ports=("X", "A", "VDD", "VSS"),
        inputs=("A",),
        functions={"X": "A"},
        lef=KIT_LEF,
        netlist=KIT_SPICE,
    ),
}


def cell(name):
    found = ROWS.get(name) or RING.get(name) or KIT_CELLS.get(name)
    if found is None:
        known = ", ".join(sorted(ROWS) + sorted(RING) + sorted(KIT_CELLS))
        raise CellError(f"{name} is not in the cell table (known: {known})")
    return found


def area(entry, lef=None):
    """Area in um2 from the SIZE of the cell's MACRO in its LEF."""
    path = Path(lef) if lef else entry.lef_path()
    if not entry.lef and not lef:
        raise CellError(f"{entry.name}: the cell table names no LEF, so its area is unknown")
    if not path.is_file():
        raise CellError(f"{entry.name}: no LEF at {path}, so its area is unknown (draw the layout and write its LEF, or give the area)")
    try:
        macro = kit.read_macros(path).get(entry.name)
    except kit.KitError as error:
        raise CellError(f"{entry.name}: {error}") from None
    if macro is None or len(macro.size) != 2:
        raise CellError(f"{entry.name}: {path} has no SIZE for MACRO {entry.name}")
    width, height = macro.size
    if width <= 0 or height <= 0:
        raise CellError(f"{entry.name}: SIZE {width} BY {height} in {path} is not a positive size")
    return width * height
