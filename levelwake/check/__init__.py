"""The matching check."""

from levelwake.check.matching import check

__all__ = ["check"]
