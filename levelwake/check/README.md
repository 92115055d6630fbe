# levelwake/check

The matching check goes here. It reads each built GDS back with klayout.db, traces every device's terminals through the metal and via layers to the labelled ports, and requires the group centroids to coincide within one grid step, every requested dummy to be present and tied, and every guard ring to be one closed, contacted loop of diffusion. It must never read the generator's own record of which device is which, because a fault in the generator would then pass.
