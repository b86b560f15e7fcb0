"""SKY130 technology."""

from __future__ import annotations

import os
from pathlib import Path

NAME = "sky130"
PDK_VARIANT = "sky130A"

DBU_UM = 0.001          # 1 database unit = 1 nm
GRID = 5                # drawing grid, nm

# GDS layers as (layer, datatype)
# The metals follow the kit's KLayout layer map (libs.tech/klayout/tech/sky130A.map).
# The other layers follow the layer definitions of the kit's KLayout DRC deck
# (libs.tech/klayout/drc/sky130A_mr.drc), because the map does not list the
# front-end layers.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    # resistor, MiM and PNP markers, as the kit's KLayout DRC deck names them
    "poly_rs": (66, 13),  # resistor body: Magic's POLYRES
    "urpm": (79, 20),     # 2 kOhm/sq implant of res_xhigh_po
    "rpm": (86, 20),
    "capm": (89, 44),     # MiM top plate over met3
    "pnp": (82, 44),      # PNP marker: Magic's PNPID
}

# Label and pin layers
LABEL_OF = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label",
            "met4": "met4_label"}
PIN_OF = {"met1": "met1_pin", "met2": "met2_pin", "met3": "met3_pin", "met4": "met4_pin"}

# Device models
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
MODELS = {"nfet": NFET, "pfet": PFET, "mim": MIM, "pnp": PNP}

# res_xhigh_po comes in these widths only, um, each a model of its own
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def model(kind: str, params: dict) -> str:
    """Return the kit's model of a device kind at its sizes."""
    if kind != "res":
        return MODELS[kind]
    w = params["w"]
    if not any(abs(w - width) < 1e-9 for width in RES_WIDTHS):
        raise ValueError(f"res_xhigh_po has no model of width {w:g} um; the kit's widths are "
                         + ", ".join(f"{width:g}" for width in RES_WIDTHS))
    return f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")

# 1.8 V device sizes, um
MOS_W_MIN = 0.42        # difftap.2: least channel width of a 1.8 V device
MOS_L_MIN = 0.15        # poly.1a: least poly width, the least gate length
MOS_W_MAX = 100.0       # the models' largest bin width
MOS_L_MAX = 100.0       # the models' largest bin length

# MiM capacitor sides, um
MIM_SIDE_MIN = 1.0      # capm.1: least capm width
MIM_SIDE_MAX = 30.0     # wmax and lmax of the kit's cap_mim_m3_1 generator in Magic

# res_xhigh_po body length of one segment, um. The periphery rules give no least
# length, so the least is lmin of the kit's res_xhigh_po generators in Magic.
RES_L_MIN = 0.5
RES_L_MAX = 1000.0      # total body length of a cell

# Rules, nm
# Each key names a kit rule as Magic's tech file or a KLayout deck does. Keep
# the kit's value here and add any margin where the rule is used, so every
# value can be compared with the kit's files.
RULES = {
    # diffusion and tap
    "difftap.1": 150,    # diff/tap width
    "difftap.3": 270,    # diff/tap spacing
    "difftap.8": 180,    # nwell enclosure of p-diffusion
    "difftap.9": 340,    # n-diffusion to nwell spacing
    "difftap.10": 180,   # nwell enclosure of n-tap
    "difftap.11": 130,   # p-tap to nwell spacing
    "nwell.1": 840,      # nwell width
    "nwell.2a": 1270,    # nwell spacing
    # poly
    "poly.1a": 150,      # poly width
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly to diffusion spacing
    "poly.5": 55,        # poly to tap spacing
    "poly.7": 250,       # diffusion extension past the gate
    "poly.8": 130,       # poly extension past the diffusion (end cap)
    # licon
    "licon.1": 170,      # licon size (square)
    "licon.2": 170,      # licon spacing
    "licon.5a": 40,      # diffusion enclosure of licon
    "licon.5c": 60,      # diffusion enclosure of licon, one direction
    "licon.7": 120,      # tap enclosure of licon, one direction
    "licon.8": 50,       # poly enclosure of licon
    "licon.8a": 80,      # poly enclosure of licon, one direction
    "licon.11": 55,      # diffusion licon to gate spacing
    "licon.13": 90,      # diffusion licon to npc spacing
    "licon.14": 190,     # poly licon to diffusion spacing
    "licon.15": 100,     # npc enclosure of a poly licon
    "licon.9+psd.5a": 235,  # poly licon to p-diffusion spacing (Magic's combined rule)
    "npc.1": 270,        # npc width
    "npc.2": 270,        # npc spacing
    # implants
    "nsd.1": 380,        # nsdm width
    "nsd.2": 380,        # nsdm spacing
    "nsd.5a": 125,       # nsdm enclosure of n-diffusion / n-tap
    "psd.5a": 125,       # psdm enclosure of p-diffusion / p-tap
    # precision poly resistor (res_xhigh_po)
    "poly.9": 480,       # poly resistor to poly, diffusion or tap spacing
    "psdm.1": 380,       # psdm spacing
    "licon.1b + 2 * li.5": 350,  # li over a head's licon slot (licon.1b, 190 nm wide)
    "licon.1c + li.5": 2160,     # head reach past the body, a 2 um slot (licon.1c) and li.5 at both ends
    "licon.2c": 510,     # spacing of slots along their long edges
    "rpm.3": 200,        # rpm (urpm) enclosure of the resistor
    "rpm.4": 110,        # psdm enclosure of the resistor
    "rpm.5": 95,         # npc enclosure of the resistor
    "urpm.1a": 1270,     # urpm width
    # li
    "li.1": 170,         # li width
    "li.3": 170,         # li spacing
    "li.5": 80,          # li enclosure of licon, one direction
    "li.6": 56100,       # li area, nm^2 (0.0561 um^2)
    # mcon and met1
    "ct.1": 170,         # mcon size
    "ct.2": 190,         # mcon spacing
    "m1.1": 140,         # met1 width
    "m1.2": 140,         # met1 spacing
    "m1.3ab": 280,       # spacing of met1 wider than 3 um (Magic's met1.3b)
    "m1.4": 30,          # met1 enclosure of mcon
    "m1.5": 60,          # met1 enclosure of mcon, two adjacent edges
    "m1.6": 83000,       # met1 area, nm^2 (0.083 um^2)
    # via and met2
    "via.1a": 150,       # via size
    "via.2": 170,        # via spacing
    "via.4a": 55,        # met1 enclosure of via
    "via.5a": 85,        # met1 enclosure of via, two adjacent edges
    "m2.1": 140,         # met2 width
    "m2.2": 140,         # met2 spacing
    "m2.4": 55,          # met2 enclosure of via
    "m2.5": 85,          # met2 enclosure of via, two adjacent edges
    "m2.6": 67600,       # met2 area, nm^2 (0.0676 um^2)
    # via2 and met3
    "via2.1a": 200,      # via2 size
    "via2.2": 200,       # via2 spacing
    "via2.4": 40,        # met2 enclosure of via2
    "via2.5": 85,        # met2 enclosure of via2, two adjacent edges
    "m3.1": 300,         # met3 width
    "m3.2": 300,         # met3 spacing
    "m3.4": 65,          # met3 enclosure of via2
    "m3.6": 240000,      # met3 area, nm^2 (0.24 um^2)
    # via3 and met4
    "via3.1": 200,       # via3 size
    "via3.2": 200,       # via3 spacing
    "via3.4": 60,        # met3 enclosure of via3
    "via3.5": 90,        # met3 enclosure of via3, two adjacent edges
    "m4.1": 300,         # met4 width
    "m4.2": 300,         # met4 spacing
    "m4.3": 65,          # met4 enclosure of via3
    "m4.4a": 240000,     # met4 area, nm^2 (0.24 um^2)
    # MiM capacitor
    "capm.1": 1000,      # capm width
    "capm.2a": 840,      # capm spacing
    "capm.2b": 1200,     # spacing of the met3 bottom plates (capm grown by capm.3)
    "capm.3": 140,       # met3 enclosure of capm
    "capm.4": 140,       # capm enclosure of via3
}


def rule(name: str) -> int:
    """Return a rule in nm, or in nm^2 for an area."""
    return RULES[name]


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    return pdk_root() / PDK_VARIANT


def layer_map_file() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "sky130A.map"


def drc_deck_file() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def snap(v: float | int) -> int:
    """Round a length in nm up to the 5 nm grid."""
    v = int(round(v))
    return -((-v) // GRID) * GRID


def um(v_nm: int) -> float:
    return round(v_nm * DBU_UM, 6)


def nm(v_um: float) -> int:
    """Convert um to nm, refusing a length off the grid."""
    n = int(round(v_um * 1000))
    if abs(n - v_um * 1000) > 1e-6 or n % GRID:
        raise ValueError(f"{v_um} um is not on the {GRID} nm grid")
    return n
