"""Matched layout primitives for IHP SG13G2."""

__version__ = "0.1.0"


class LevelwakeError(ValueError):
    """A bad call, a bad parameter or a kit that cannot serve it."""
