"""Matched layout primitives."""

from levelwake.prim.hbt_pair import hbt_pair

__all__ = ["hbt_pair"]
