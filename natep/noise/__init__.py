"""Transient noise sources sized from .noise."""
