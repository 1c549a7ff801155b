# ---------------------------------------------------------------------------
# npn_cells.py: npn13G2 cells from the kit's KLayout PCell
# ---------------------------------------------------------------------------
# Usage: npn_cells.py OUTDIR NX [NX ...]; writes OUTDIR/npn13G2_NxN.gds each.
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes each preprocessed module to the temporary
# folder under a fixed name and removes it after import, so two builds at once
# (the planted faults' builds run together) remove each other's files. Each
# run takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="npn_cells_")

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

outdir = sys.argv[1]
os.makedirs(outdir, exist_ok=True)
for nx in sys.argv[2:]:
    layout = pya.Layout()
    layout.dbu = 0.001
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration("npn13G2")
    variant = layout.add_pcell_variant(
        library, declaration.id(), {"Nx": int(nx), "le": "0.9u", "we": "0.07u"})
    top = layout.create_cell("npn13G2_Nx%s" % nx)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    top.write(os.path.join(outdir, "npn13G2_Nx%s.gds" % nx))

shutil.rmtree(tempfile.tempdir, ignore_errors=True)
