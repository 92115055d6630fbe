"""Blocks built from the levelwake primitives."""
