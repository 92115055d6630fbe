# Deliberate test bug: deletes the guard ring's diffusion from a built GDS.
# The matching check must then fail and name the ring.
import sys

import klayout.db as kdb

from levelwake.kit import layer

path = sys.argv[1]
layout = kdb.Layout()
layout.read(path)
top = layout.top_cells()[0]

# Remove the top cell's own Activ, which is the guard ring; the PCells keep theirs
activ = layout.layer(*layer("Activ"))
removed = top.shapes(activ).size()
top.shapes(activ).clear()
layout.write(path)
print(f"guard_deleted: removed {removed} Activ shapes from {top.name} in {path}")
