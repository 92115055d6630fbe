# tests/cases

Test cases that are written in this project go here, apart from inputs taken from elsewhere (which go in `tests/fixtures`). A case that fails stays in this folder and is listed in `signoff/pending` under `levelwake:miss:*`. `wur_reference.spice` lists the expected devices of the block wur for `tests/test_schematic.py`. The traces of `tests/test_startup.py` are made in the test itself and are not stored.
