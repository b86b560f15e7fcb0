"""NATEP blocks."""

from natep.blocks.noc import Noc

__all__ = ["Noc"]
