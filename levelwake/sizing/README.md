# levelwake/sizing

The sizing script goes here. It builds gm/ID tables from ngspice sweeps of the kit's devices, predicts every offset term of wur from the kit's mismatch parameters, and picks the sizes, and the Monte Carlo of the offset bench must then agree with that prediction. The script is not written yet (`levelwake:sizing:gmid_pelgrom` in `signoff/pending`).
