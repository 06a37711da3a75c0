# pe_sfdly_1 layout: klayout -zz -rd out=build/gds/pe_sfdly_1.gds -r layout/pe_sfdly_1.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import RowCell  # noqa: E402
from stage import draw_stage  # noqa: E402

CELL = "pe_sfdly_1"
out = globals().get("out") or f"build/gds/{CELL}.gds"

cell = RowCell(CELL, 8)
cell.frame()
stage = draw_stage(cell)
cell.pin("A", *stage.a_pad)
cell.pin("Y", *stage.y_column)
cell.rail_pins()
cell.write(out)
