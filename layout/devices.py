"""Kit PCells for the PPF core, written to one GDS for Magic to read."""
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under one fixed name in the temp folder and
# deletes them again, so two builds at once (signoff's fault copies) race there. Each build gets its own.
scratch = tempfile.mkdtemp(prefix="caequad-pcells-")
tempfile.tempdir = scratch

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# usage: devices.py OUT.gds NAME=PCELL:key=value,key=value ...
output, requests = sys.argv[1], sys.argv[2:]
library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

# place each variant under its own name
for request in requests:
    name, rest = request.split("=", 1)
    pcell, _, text = rest.partition(":")
    params = dict(item.split("=", 1) for item in text.split(",") if item)
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant, pya.Trans()))
    cell.flatten(True)
    print(f"{name}: {pcell} {params} bbox {cell.bbox()}")

# drop the PCell variants, keep the flattened cells
for index in [c.cell_index() for c in layout.each_cell() if c.name not in [r.split("=", 1)[0] for r in requests]]:
    layout.delete_cell(index)
layout.write(output)
shutil.rmtree(scratch, ignore_errors=True)
