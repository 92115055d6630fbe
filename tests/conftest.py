"""Shared test fixtures."""

import pytest

from levelwake.prim import hbt_pair

# Builds shared by the SPICE and GDS tests, keyed by name
BUILDS = {
    "abba": {"pattern": "ABBA", "dummies": 1, "nx": 1},
    "abba2": {"pattern": "ABBAABBA/BAABBAAB", "dummies": 1, "nx": 1},
    "abba_d2": {"pattern": "ABBA", "dummies": 2, "nx": 1},
    "abba_nx2": {"pattern": "ABBA", "dummies": 1, "nx": 2},
    "abba_nx10": {"pattern": "ABBA", "dummies": 1, "nx": 10},
    "ab_ba": {"pattern": "AB/BA", "dummies": 1, "nx": 1},
}


@pytest.fixture(scope="session")
def run_dir(tmp_path_factory):
    """One run folder for the session, so that each device cell is made by KLayout once."""
    return tmp_path_factory.mktemp("run")


@pytest.fixture(scope="session")
def out_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("out")


@pytest.fixture(scope="session")
def built(run_dir, out_dir):
    """Build a named entry of BUILDS once, write its GDS and SPICE, and return both paths."""
    cache = {}

    def build(key):
        if key not in cache:
            arguments = BUILDS[key]
            cell = hbt_pair("npn13G2", **arguments, guard="ptap", name="hbt_pair", run_dir=run_dir)
            gds = cell.write(out_dir / key / "hbt_pair.gds")
            cache[key] = (cell, gds, gds.with_suffix(".spice"), arguments)
        return cache[key]

    return build
