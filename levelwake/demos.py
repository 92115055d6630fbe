"""Demo cells of the primitive library, each a call as a client writes it."""

from levelwake.prim import hbt_pair

PRIMITIVES = {"hbt_pair": hbt_pair}

REQUESTS = {
    "hbt_abba": {"primitive": "hbt_pair", "model": "npn13G2", "pattern": "ABBA", "dummies": 1, "guard": "ptap",
                 "nx": 1},
    "hbt_abba2": {"primitive": "hbt_pair", "model": "npn13G2", "pattern": "ABBAABBA/BAABBAAB", "dummies": 1},
}


def _demo(request):
    arguments = {key: value for key, value in request.items() if key != "primitive"}
    return lambda **extra: PRIMITIVES[request["primitive"]](**arguments, **extra)


DEMOS = {name: _demo(request) for name, request in REQUESTS.items()}
