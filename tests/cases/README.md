# tests/cases

Test cases that are written in this project go here, apart from inputs taken from elsewhere (which go in `tests/fixtures`). A case that fails stays in this folder and is listed in `signoff/pending` under `levelwake:miss:*`. `wur_reference.spice` lists the expected devices of the block wur for `tests/test_schematic.py`. The traces of `tests/test_startup.py` are made in the test itself and are not stored. `wur_pattern_out.dat` is the out trace (with idd, vdd, v(bd) - v(br) and cd) of the pattern bench's decoding with no forced difference at the typical corner, from `signoff sim signoff/wur.toml pattern --schematic` at the carrier issue; `thin_trace.py` wrote it from that run's `pattern.dat`, keeping the points where out moves. It holds five columns, from before the bench wrote v(g) as a sixth, so `tests/test_pattern.py` reads it with `read_trace(..., 5)` and gives it a copy of out as its g column. `tests/test_pattern.py` decodes it and plants a flipped bit, a glitch and a late edge in it.
