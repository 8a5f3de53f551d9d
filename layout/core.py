import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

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


def main(out, names, straps, pending_file):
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
    # A fault listed in signoff/pending is an open item and is printed as such; any other fails.
    pending = {line.split()[0] for line in pending_file.read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    faults = LEDGER.faults()
    for key, text in faults:
        print(f"layout {'open, in signoff/pending' if key in pending else 'fault'}: {text} ({key})")
    stale = {key for key in pending if key.startswith("layout:")} - {key for key, _ in faults}
    for key in sorted(stale):
        print(f"layout fault: signoff/pending lists {key}, which the drawing meets")
    if stale or any(key not in pending for key, _ in faults):
        sys.exit(1)


# klayout -zz -r layout/core.py -rd out=build/gds [-rd cells="spdt swdrv"] [-rd straps=cells/straps.spice]
# [-rd pending=signoff/pending]
main(Path(globals().get("out", "build/gds")), globals().get("cells", "").split(),
     Path(globals().get("straps", "cells/straps.spice")), Path(globals().get("pending", ROOT / "signoff" / "pending")))
