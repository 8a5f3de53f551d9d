import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bias import draw_bias  # noqa: E402
from control import draw_control  # noqa: E402
from feeds import draw_feeds  # noqa: E402
from lna1 import draw_lna1  # noqa: E402
from ledger import LEDGER, straps_spice  # noqa: E402
from lna2 import draw_lna2  # noqa: E402
from rfrow import draw_plane, draw_rf_row  # noqa: E402
from sheet import Sheet  # noqa: E402
from spdt import draw_spdt  # noqa: E402
from swdrv import draw_swdrv  # noqa: E402

LEAVES = {
    "spdt": draw_spdt,
    "swdrv": draw_swdrv,
    "lna1": draw_lna1,
    "lna2": draw_lna2,
    "bias": draw_bias,
}


def draw_core(layout, leaves):
    sheet = Sheet(layout, "hiltor_core")
    row = draw_rf_row(sheet, leaves)
    draw_control(sheet, leaves, row)
    draw_feeds(sheet, row)
    draw_plane(sheet)
    return sheet.cell


def main(out, names, straps):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    leaves = {name: draw(layout) for name, draw in LEAVES.items()}
    cells = dict(leaves, hiltor_core=draw_core(layout, leaves))
    out.mkdir(parents=True, exist_ok=True)
    for name in names or cells:
        options = pya.SaveLayoutOptions()
        options.select_cell(cells[name].cell_index())
        options.write_context_info = False
        layout.write(str(out / f"{name}.gds"), options)
        print(f"wrote {out / name}.gds")

    print(LEDGER.report())
    if LEDGER.straps:
        straps.write_text(straps_spice(LEDGER, "layout/core.py"))
        print(f"wrote {straps}")
    faults = LEDGER.faults()
    for fault in faults:
        print(f"layout fault: {fault}")
    if faults:
        sys.exit(1)


# klayout -zz -r layout/core.py -rd out=build/gds [-rd cells="spdt swdrv"] [-rd straps=cells/straps.spice]
main(Path(globals().get("out", "build/gds")), globals().get("cells", "").split(),
     Path(globals().get("straps", "cells/straps.spice")))
