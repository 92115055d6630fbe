"""Demo cells of the primitive library, each a call as a client writes it."""

from levelwake.prim import hbt_pair, mirror

PRIMITIVES = {"hbt_pair": hbt_pair, "mirror": mirror}

REQUESTS = {
    "hbt_abba": {"primitive": "hbt_pair", "model": "npn13G2", "pattern": "ABBA", "dummies": 1, "guard": "ptap",
                 "nx": 1},
    "hbt_abba2": {"primitive": "hbt_pair", "model": "npn13G2", "pattern": "ABBAABBA/BAABBAAB", "dummies": 1,
                  "guard": "ptap"},
    "mirror_p112": {"primitive": "mirror", "model": "sg13_lv_pmos", "w": "1u", "l": "4u", "ratio": "1:1:2",
                    "centroid": True, "guard": "ntap"},
    "mirror_n114": {"primitive": "mirror", "model": "sg13_lv_nmos", "w": "1u", "l": "4u", "ratio": "1:1:4",
                    "centroid": True, "guard": "ptap"},
}


def _demo(request):
    arguments = {key: value for key, value in request.items() if key != "primitive"}
    return lambda **extra: PRIMITIVES[request["primitive"]](**arguments, **extra)


DEMOS = {name: _demo(request) for name, request in REQUESTS.items()}
