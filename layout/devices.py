# ----------------------------------------------------------------------------
# devices.py: kit PCell variants for the drawn driver
# ----------------------------------------------------------------------------
# Run by klayout -zz with KLAYOUT_PATH set to the kit's klayout folder, and
# -rd spec=JSON -rd out=GDS. Each entry of the JSON list is [name, pcell,
# {parameter: value}] and becomes one cell of that name.

import json

import pya

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
library = pya.Library.library_by_name('SG13_dev')
if library is None:
    raise SystemExit('devices: the kit library SG13_dev is not loaded')

top = layout.create_cell('devices')
for name, pcell, params in json.load(open(spec)):
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise SystemExit(f'devices: no PCell {pcell}')
    values = {key: (value if isinstance(value, int) else str(value)) for key, value in params.items()}
    cell = layout.cell(layout.add_pcell_variant(library, declaration.id(), values))
    cell.name = name
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

layout.write(out)
