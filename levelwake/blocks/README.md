# levelwake/blocks

The floorplan and routing of the detector block wur go here, built from the primitives in `levelwake/prim`. The block is not built yet.
