"""Matched layout primitives."""

from levelwake.prim.cap_array import cap_array
from levelwake.prim.hbt_pair import hbt_pair
from levelwake.prim.mirror import mirror
from levelwake.prim.res_array import res_array

__all__ = ["cap_array", "hbt_pair", "mirror", "res_array"]
