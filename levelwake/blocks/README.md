# levelwake/blocks

The detector block wur: `wur.py` builds its primitives and its schematic netlist, `wur_core.py` the cell of its small devices, and `wur_layout.py` the floorplan, the MIMs and the top-level wiring of `build/wur.gds`.
