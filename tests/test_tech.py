"""Kit layers and rules."""

from __future__ import annotations

import re

import pytest

from natep import tech as techs
from natep.tech import sky130 as t

LIBS = t.kit_dir() / "libs.tech"
MAGIC = LIBS / "magic" / "sky130A.tech"
DECKS = [LIBS / "klayout" / "drc" / "sky130A_mr.drc", LIBS / "klayout" / "drc" / "sky130A.lydrc"]

# Kit aliases of our rule names
ALIASES = {
    "ct.1": ["ct.1_a"],
    "via3.1": ["via3.1_a"],
    "nsd.1": ["nsdm.1"],
    "nsd.2": ["nsdm.2"],
    "licon.9+psd.5a": ["licon.9 + psdm.5a"],
}
# Layers defined in the KLayout deck
DECK_LAYERS = {"diff": "diff", "tap": "tap", "nwell": "nwell", "poly": "poly", "licon": "licon",
               "npc": "npc", "nsdm": "nsdm", "psdm": "psdm", "li": "li", "mcon": "mcon", "via": "via", "via2": "via2",
               "via3": "via3"}
# Layers in the layer map
MAP_LAYERS = {"met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def _magic_lines():
    text = MAGIC.read_text().replace("\\\n", " ")
    return text.split("\n")


def _names(rule):
    names = [rule] + ALIASES.get(rule, [])
    if rule.startswith("difftap."):
        names.append(rule.replace("difftap.", "diff/tap."))
    return names


def kit_values(rule):
    """Return every number the kit's files give for a rule, in nm or nm^2.

    Magic's tech file gives nm and the KLayout decks give um, so a deck value is scaled.
    """
    found = set()
    for name in _names(rule):
        for line in _magic_lines():
            if f"({name})" in line:
                code = line.split('"')[0]
                found.update(int(v) for v in re.findall(r"(?<![\w.])(\d+)(?![\w.])", code))
        for deck in DECKS:
            for line in deck.read_text().split("\n"):
                if line.lstrip().startswith("#"):
                    continue
                m = re.search(rf'"{re.escape(name)}\s*:[^"]*?([\d.]+)\s*um(²|\^2)?"', line)
                if m:
                    v = float(m[1]) * (1e6 if m[2] else 1e3)
                    found.add(int(round(v)))
    return found


@pytest.mark.parametrize("rule", sorted(t.RULES))
def test_rule_matches_kit(rule):
    values = kit_values(rule)
    assert values, f"{rule}: no value found in the kit's Magic tech file or KLayout decks"
    assert t.RULES[rule] in values, f"{rule}: ours {t.RULES[rule]}, the kit's {sorted(values)}"


def test_front_end_layers_match_deck():
    text = DECKS[0].read_text()
    wild = dict(re.findall(r'^(\w+)_wildcard\s*=\s*"(\d+/\d+)"', text, re.M))
    for ours, var in DECK_LAYERS.items():
        m = re.search(rf"^{var}\s*=\s*(?:polygons|input)\((\d+),\s*(\d+)\)", text, re.M)
        if m:
            kit = (int(m[1]), int(m[2]))
        else:
            m = re.search(rf"^{var}\s*=\s*polygons\((\w+)_wildcard\)", text, re.M)
            assert m, f"{var} is not defined in {DECKS[0].name}"
            a, b = wild[m[1]].split("/")
            kit = (int(a), int(b))
        assert t.LAYERS[ours] == kit, f"{ours}: ours {t.LAYERS[ours]}, the deck's {kit}"


def test_metal_layers_match_map():
    rows = [line.split() for line in t.layer_map_file().read_text().split("\n") if line.strip()]
    for ours, name in MAP_LAYERS.items():
        drawn = [r for r in rows if r[0] == name and "NET" in r[1].split(",")]
        assert drawn, f"{name} drawing row missing in the layer map"
        assert t.LAYERS[ours] == (int(drawn[0][2]), int(drawn[0][3]))
        label = [r for r in rows if r[0] == "NAME" and r[1].startswith(f"{name}/LABEL")]
        assert t.LAYERS[f"{ours}_label"] == (int(label[0][2]), int(label[0][3]))


def test_unknown_kit_refused():
    with pytest.raises(techs.KitError, match="nokit"):
        techs.get("nokit")


def test_off_grid_length_refused():
    assert t.nm(0.42) == 420
    with pytest.raises(ValueError):
        t.nm(0.4213)
    with pytest.raises(ValueError):
        t.nm(0.422)
