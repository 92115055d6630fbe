"""Demo cells of the primitive library, each a call as a client writes it."""

from levelwake.prim import cap_array, hbt_pair, mirror, res_array

PRIMITIVES = {"hbt_pair": hbt_pair, "mirror": mirror, "cap_array": cap_array, "res_array": res_array}

REQUESTS = {
    "hbt_abba": {"primitive": "hbt_pair", "model": "npn13G2", "pattern": "ABBA", "dummies": 1, "guard": "ptap",
                 "nx": 1},
    "hbt_abba2": {"primitive": "hbt_pair", "model": "npn13G2", "pattern": "ABBAABBA/BAABBAAB", "dummies": 1,
                  "guard": "ptap"},
    "mirror_p112": {"primitive": "mirror", "model": "sg13_lv_pmos", "w": "1u", "l": "4u", "ratio": "1:1:2",
                    "centroid": True, "guard": "ntap"},
    "mirror_n114": {"primitive": "mirror", "model": "sg13_lv_nmos", "w": "1u", "l": "4u", "ratio": "1:1:4",
                    "centroid": True, "guard": "ptap"},
    "cap_44": {"primitive": "cap_array", "model": "cap_cmim", "units": [4, 4], "centroid": True, "unit": "5u"},
    "res_abba8": {"primitive": "res_array", "model": "rppd", "units": 8, "pattern": "ABBAABBA", "dummies": 2,
                  "w": "1u", "l": "10u"},
    "cap_cc": {"primitive": "cap_array", "model": "cap_cmim", "units": [16, 16], "centroid": True, "unit": "12.9u"},
    "cap_pair": {"primitive": "cap_array", "model": "cap_cmim", "units": [16, 16], "centroid": True, "unit": "12.9u",
                 "guard": None},
}


def _demo(request):
    arguments = {key: value for key, value in request.items() if key != "primitive"}
    return lambda **extra: PRIMITIVES[request["primitive"]](**arguments, **extra)


def _block(**extra):
    # Imported here because the block reads REQUESTS for its coupling capacitors
    from levelwake.blocks.wur_layout import build_wur
    return build_wur(**extra)


DEMOS = {name: _demo(request) for name, request in REQUESTS.items()}
DEMOS["wur"] = _block
