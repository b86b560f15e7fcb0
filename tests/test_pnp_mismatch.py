"""PNP delta-VBE mismatch by hand."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from natep import tech as techs

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "prims"
SCRIPT = BENCHES / "pnp_mismatch.py"
COMBINED = techs.get("sky130").kit_dir() / "libs.tech" / "combined"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())["spec"]}

sys.path.insert(0, str(BENCHES))

import pnp_mismatch  # noqa: E402
from pelgrom import EstimateError  # noqa: E402

DEVICE = pnp_mismatch.DEVICE
SWITCHES = ".param MC_MM_SWITCH=1\n.param mismatch_factor=1\n"
GLOBALS = ".param sw_is = 0.01 ; IS\n+ sw_bf = 0.05 ; BF\n"
TERMS = ("+ mm_is = {sw_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}\n"
         "+ mm_bf = {sw_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}\n")
# BF of 1e12 leaves IS as the only spread that moves VBE
MODEL = "+ tref = 27 is = '1e-17*(1+mm_is)' bf = '1e12*(1+mm_bf)' nf = 1.0 xti = 3\n"


def card(terms=TERMS, model=MODEL, name=DEVICE, transistors=1):
    devices = "".join(f"Q{n} c b e c standin_model\n" for n in range(transistors))
    return (f".subckt {name} c b e mult=1\n.param dummy = 1\n{terms}{devices}"
            f".model standin_model pnp level = 1\n{model}.ends {name}\n")


def kit(tmp_path, switches=SWITCHES, globals_text=GLOBALS, card_text=None, section="tt_mm", includes=None) -> Path:
    """Write a made-up kit under tmp_path and return its library."""
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "global.spice").write_text(globals_text)
    (folder / "bjt.spice").write_text(card() if card_text is None else card_text)
    lines = "".join(f".include {name}\n" for name in includes or ["global.spice", "bjt.spice"])
    library = folder / "sky130.lib.spice"
    library.write_text(f"* made-up kit\n.lib {section}\n{switches}{lines}.endl {section}\n")
    return library


def run_script(pdk_root: Path | None, *args) -> subprocess.CompletedProcess:
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    print(f"running pnp_mismatch.py {' '.join(args)} with PDK_ROOT {pdk_root}")
    done = subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)
    print(done.stdout[-1500:], done.stderr)
    return done


def sigmas(done) -> dict[float, float]:
    assert done.returncode == 0, done.stderr
    return {float(temp): float(value) for temp, value in re.findall(r"(?m)^dvbe_sigma_(-?[\d.]+)c_uv = (\S+)$", done.stdout)}


def thermal(temp):
    return 8.617333262e-5 * (temp + 273.15)


# Made-up cards with a known spread

def test_known_is_spread_gives_its_delta_vbe_sigma(tmp_path):
    # VBE moves by Vt times the IS spread, E8's eight units by 1 / sqrt(8) of that
    kit(tmp_path)
    found = sigmas(run_script(tmp_path))
    assert found.keys() == {27.0, 125.0}
    for temp, value in found.items():
        expected = thermal(temp) * 0.01 * math.sqrt(1 + 1 / 8) * 1e6
        print(f"{temp:g} C: {value} uV against {expected:.4f} uV")
        assert value == pytest.approx(expected, rel=1e-4)


def test_xti_draw_is_apart_from_the_is_draw(tmp_path):
    # xti = 3 (1 + mm_is) adds 3 ln(T / TREF) of the spread to ln IS(T), drawn apart from IS's own
    kit(tmp_path, card_text=card(model=MODEL.replace("xti = 3", "xti = '3*(1+mm_is)'")))
    found = sigmas(run_script(tmp_path, "--temp", "27", "--temp", "125"))
    xti = 3 * math.log(398.15 / 300.15)
    assert found[27.0] == pytest.approx(thermal(27) * 0.01 * math.sqrt(1.125) * 1e6, rel=1e-4)
    assert found[125.0] == pytest.approx(thermal(125) * 0.01 * math.hypot(1, xti) * math.sqrt(1.125) * 1e6, rel=1e-4)
    # Drawn together, the two would add to 1 + xti
    assert found[125.0] < thermal(125) * 0.01 * (1 + xti) * math.sqrt(1.125) * 1e6 * 0.8


def test_known_bf_spread_gives_its_share(tmp_path):
    # IE = IC (1 + 1 / BF), so VBE moves by Vt (1 / BF) / (1 + 1 / BF) times the BF spread
    model = "+ tref = 27 is = '1e-17*(1+mm_is)' bf = '10*(1+mm_bf)' nf = 1.0\n"
    kit(tmp_path, globals_text=".param sw_is = 1e-9 sw_bf = 0.05\n", card_text=card(model=model))
    found = sigmas(run_script(tmp_path, "--temp", "27"))
    assert found[27.0] == pytest.approx(thermal(27) * 0.05 / 11 * math.sqrt(1.125) * 1e6, rel=1e-4)


def test_terms_and_a_pair_of_single_units(tmp_path):
    found = pnp_mismatch.Card(kit(tmp_path))
    assert found.sigma == pytest.approx({"mm_is": 0.01, "mm_bf": 0.05})
    assert found.draws == [("is", "mm_is"), ("bf", "mm_bf")]
    single, _ = pnp_mismatch.unit_sigma(found, 2e-6, 27.0)
    assert pnp_mismatch.dvbe_sigma(found, 2e-6, 27.0, ratio=1) == pytest.approx(single * math.sqrt(2), rel=1e-6)


def test_agauss_spread_is_over_its_sigmas(tmp_path):
    # Three times the coefficient over AGAUSS(0, 1.0, 3) is the same sigma of 0.01
    terms = TERMS.replace("sw_is*", "3*sw_is*").replace("AGAUSS(0,1.0,1)/sqrt(mult)}\n+ mm_bf", "AGAUSS(0,1.0,3)/sqrt(mult)}\n+ mm_bf")
    found = pnp_mismatch.Card(kit(tmp_path, card_text=card(terms=terms)))
    assert found.sigma == pytest.approx({"mm_is": 0.01, "mm_bf": 0.05})


# Refusals

def refusal(library) -> str:
    with pytest.raises(EstimateError) as error:
        pnp_mismatch.Card(library)
    message = str(error.value)
    print(message)
    return message


REFUSALS = {
    "no tt_mm section": ({"section": "ss_mm"}, "has no section tt_mm"),
    "included file missing": ({"includes": ["global.spice", "absent.spice"]}, "absent.spice, which is missing"),
    "no card": ({"card_text": card(name="nokit_pnp")}, f"no subcircuit {DEVICE}"),
    "card twice": ({"includes": ["global.spice", "bjt.spice", "bjt.spice"]}, "defined twice"),
    "no mm_bf": ({"card_text": card(terms=TERMS.split("\n")[0] + "\n")}, "no mismatch term mm_bf"),
    "no mm_is": ({"card_text": card(terms=TERMS.split("\n")[1] + "\n")}, "no mismatch term mm_is"),
    "term not drawn": ({"card_text": card(terms="+ mm_is = 0.01\n" + TERMS.split("\n")[1] + "\n")},
                       "draws no AGAUSS under MC_MM_SWITCH"),
    "MC_MM_SWITCH off": ({"switches": ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n"}, "no zero-mean term"),
    "no mismatch_factor": ({"switches": ".param MC_MM_SWITCH=1\n"}, "mismatch_factor is not defined"),
    "coefficient missing": ({"globals_text": ".param sw_bf = 0.05\n"}, "sw_is is not defined"),
    "coefficient twice": ({"globals_text": GLOBALS + ".param sw_is = 0.02\n"}, "sw_is has 2 different definitions"),
    "model without is": ({"card_text": card(model=MODEL.replace("is = '1e-17*(1+mm_is)' ", ""))}, "gives no is"),
    "term unused": ({"card_text": card(model=MODEL.replace("*(1+mm_is)", ""))}, "leaves out mm_is or mm_bf"),
    "term used twice": ({"card_text": card(model=MODEL.replace("(1+mm_is)", "(1+mm_is)*(1+mm_is)"))},
                        "uses mm_is 2 times"),
    "other term": ({"card_text": card(terms=TERMS + "+ mm_vaf = {0.1*MC_MM_SWITCH*AGAUSS(0,1.0,1)}\n")},
                   "mm_vaf too"),
    "draw in the model": ({"card_text": card(model=MODEL + "+ vaf = '100*(1+AGAUSS(0,0.1,1))'\n")}, "draws vaf"),
    "two transistors": ({"card_text": card(transistors=2)}, "holds 2 bipolar transistors"),
    "npn model": ({"card_text": card().replace("pnp level", "npn level")}, "is npn, not pnp"),
    "garbled term": ({"card_text": card(terms=TERMS.replace("sqrt(mult)}", "sqrt(mult))}"))}, "cannot parse"),
    "unknown function": ({"card_text": card(terms=TERMS.replace("sqrt(mult)", "nokit(mult)"))}, "no function nokit"),
}


@pytest.mark.parametrize("change", REFUSALS, ids=list(REFUSALS))
def test_kit_refusal(tmp_path, change):
    arguments, says = REFUSALS[change]
    assert says in refusal(kit(tmp_path, **arguments))


def test_pdk_root_unset_fails():
    done = run_script(None)
    assert done.returncode == 1 and "PDK_ROOT is not set" in done.stderr
    assert "dvbe_sigma" not in done.stdout


def test_library_missing_fails(tmp_path):
    done = run_script(tmp_path / "nokit")
    assert done.returncode == 1 and "sky130.lib.spice is missing" in done.stderr
    assert "dvbe_sigma" not in done.stdout


@pytest.mark.parametrize("temp", ["-61", "201", "nan"])
def test_temperature_outside_the_range_fails(tmp_path, temp):
    kit(tmp_path)
    done = run_script(tmp_path, "--temp", temp)
    assert done.returncode == 2 and "--temp needs -60 to 200 C" in done.stderr
    assert "dvbe_sigma" not in done.stdout


def test_missing_term_fails_the_script(tmp_path):
    kit(tmp_path, card_text=card(terms=TERMS.split("\n")[0] + "\n"))
    done = run_script(tmp_path)
    assert done.returncode == 1 and "no mismatch term mm_bf" in done.stderr
    assert "dvbe_sigma" not in done.stdout


@pytest.mark.parametrize("current", [-2e-6, 0.0, 1e40])
def test_current_no_junction_carries_fails(tmp_path, current):
    found = pnp_mismatch.Card(kit(tmp_path))
    with pytest.raises(EstimateError, match="no junction voltage"):
        pnp_mismatch.emitter_voltage(found.parameters(), current, 27.0)


# The kit

def test_kit_hand_values_match_the_rows():
    found = sigmas(run_script(techs.get("sky130").kit_dir().parent))
    for temp, name in ((27.0, "pnp_r8_dvbe_sigma_27"), (125.0, "pnp_r8_dvbe_sigma_125")):
        row = ROWS[name]
        print(f"{name}: {row['min']} to {row['max']} mV, hand {found[temp]} uV")
        assert row["at"] == {"temp": [int(temp)]} and row["samples"] == 30 and row["statistic"] == "sigma"
        assert row["min"] * 1.5 * 1e3 == pytest.approx(found[temp], rel=1e-3)
        assert row["max"] / 1.5 * 1e3 == pytest.approx(found[temp], rel=1e-3)
    # 69 uV a unit times sqrt(1 + 1/8) at 27 C
    assert 70 < found[27.0] < 76
    assert 125 < found[125.0] < 150


def test_hand_model_matches_ngspice(tmp_path):
    kit_card = pnp_mismatch.Card(COMBINED / "sky130.lib.spice")
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_bjt.spice"]
    for temp in (27.0, 125.0):
        deck = tmp_path / f"op_{temp:g}.sp"
        deck.write_text("* pnp operating points\n"
                        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
                        + "".join(f".include \"{COMBINED / name}\"\n" for name in files)
                        + f".temp {temp:g}\nI1 0 e1 2u\nI2 0 e2 0.25u\n"
                        f"X1 0 0 e1 {DEVICE}\nX2 0 0 e2 {DEVICE}\n"
                        ".control\nset num_threads=1\nop\nprint v(e1) v(e2)\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                              env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
        assert done.returncode == 0, done.stdout[-2000:]
        for node, current in (("e1", 2e-6), ("e2", 0.25e-6)):
            simulated = float(re.search(rf"(?m)^v\({node}\) = (\S+)$", done.stdout)[1])
            hand = pnp_mismatch.emitter_voltage(kit_card.parameters(), current, temp)
            print(f"{temp:g} C, {current * 1e6:g} uA: ngspice {simulated * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
            assert hand == pytest.approx(simulated, abs=5e-6)
