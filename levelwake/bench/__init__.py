"""Measurements of the wur benches."""
