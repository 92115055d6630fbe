# tests/faults

The planted faults go here, as patches for `patch -p1` or as scripts that damage a built file, each listed as a `[[fault]]` in a signoff configuration. Every patch begins with lines that say it is a deliberate test bug, and a fault is added together with the part that it tests. The four faults of the project are abba_swapped, guard_deleted, emitter_halved and startup_removed, and each stands in `signoff/pending` as `levelwake:fault:NAME` until it is planted. startup_removed (`startup_removed.patch`, in `signoff/wur.toml`) is planted and is not caught, so it stands as `wur:faults:startup_removed`; emitter_halved is not planted yet.
