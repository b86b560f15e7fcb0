"""Process kits."""

from __future__ import annotations

from types import ModuleType

KNOWN = ("sky130",)


class KitError(ValueError):
    pass


def get(name: str = "sky130") -> ModuleType:
    """Return the module of a kit installed under $PDK_ROOT."""
    if name != "sky130":
        raise KitError(f"unknown kit '{name}': this machine has {', '.join(KNOWN)}")
    from natep.tech import sky130

    if not sky130.kit_dir().is_dir():
        raise KitError(f"kit '{name}' is not installed: {sky130.kit_dir()} is missing")
    return sky130
