"""Matched layout primitives."""

from levelwake.prim.hbt_pair import hbt_pair
from levelwake.prim.mirror import mirror

__all__ = ["hbt_pair", "mirror"]
