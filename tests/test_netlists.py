"""Design rules of the hand-written netlists that the sign-off tool does not check."""

import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parents[1] / "spice"
BLOCKS = ["ota", "gain_network", "biquad_network", "bias", "clock_gen", "gain_stage", "biquad", "clutchband"]
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def cards(name):
    """(subcircuit, words, comment) for each element, continuation lines joined."""
    text = (SPICE / f"{name}.spice").read_text()
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = None
    for line in lines:
        body, _, comment = line.partition(" $ ")
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
        elif words[0].lower() == ".ends":
            inside = None
        elif not words[0].startswith("."):
            yield inside, words, comment.strip()


def values(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+\d.e]+)([fpnumk]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1)


@pytest.mark.parametrize("name", BLOCKS)
def test_every_element_is_a_kit_device_or_a_wire_load(name):
    for inside, words, _ in cards(name):
        assert inside, f"{name}: {words[0]} stands outside a subcircuit"
        kind = words[0][0].lower()
        assert kind in "xc", f"{name}: {words[0]} is not a kit device or a wire load"


@pytest.mark.parametrize("name", BLOCKS)
def test_every_mosfet_has_junctions_and_a_reason(name):
    for _, words, comment in cards(name):
        if MOSFET.fullmatch(words[5] if len(words) > 5 else ""):
            sizes = values(words)
            for key in ("w", "l", "as", "ad", "ps", "pd"):
                assert number(sizes.get(key, "0")) > 0, f"{name}: {words[0]} has no {key}"
            assert comment, f"{name}: {words[0]} gives no reason for its size"


@pytest.mark.parametrize("name", BLOCKS)
def test_every_kit_capacitor_resistor_and_cell_gives_a_reason(name):
    for _, words, comment in cards(name):
        kit = [word for word in words if re.match(r"sky130_fd_pr__(cap|res)_|sky130_fd_sc_hd__", word)]
        if words[0][0].lower() == "x" and kit:
            assert comment, f"{name}: {words[0]} ({kit[0]}) gives no reason for its size"


# Drawn blocks (ota, gain_network) take their bottom plates and wiring from extraction, so only the
# schematic networks carry estimated ones.
@pytest.mark.parametrize("name", ["biquad_network"])
def test_ratio_capacitors_are_whole_units_with_bottom_plates(name):
    plates = {words[1].lower() for _, words, _ in cards(name) if words[0][0].lower() == "c" and words[2].lower() == "vss"}
    for _, words, _ in cards(name):
        if MIM in words:
            sizes = values(words)
            assert (sizes["w"], sizes["l"]) == ("2", "2"), f"{name}: {words[0]} is not built from 2 x 2 um units"
            assert sizes.get("mult", "1") == sizes.get("m", "1"), f"{name}: {words[0]} scales mismatch by another count"
            assert words[2].lower() in plates, f"{name}: {words[0]} has no bottom-plate parasitic on {words[2]}"


def units(name):
    return sum(int(values(words).get("m", "1")) for _, words, _ in cards(name) if MIM in words)


def units_between(name, first, second):
    return sum(int(values(words).get("m", "1")) for _, words, _ in cards(name)
               if MIM in words and {words[1].lower(), words[2].lower()} == {first, second})


def test_gain_network_capacitors():
    assert units_between("gain_network", "sump", "inp") == 1100
    assert units_between("gain_network", "sumn", "inn") == 1100
    assert units_between("gain_network", "sump", "outn") == 110
    assert units_between("gain_network", "sumn", "outp") == 110
    assert units("gain_network") == 2 * (1100 + 110 + 15)


def test_biquad_network_capacitors():
    for summing, output in (("s1p", "v1n"), ("s1n", "v1p"), ("s2p", "v2n"), ("s2n", "v2p")):
        assert units_between("biquad_network", summing, output) == 124
    assert units("biquad_network") == 2 * (124 + 124 + 15 + 15 + 30 + 30)


@pytest.mark.parametrize("name", BLOCKS)
def test_every_multiplied_device_carries_its_mismatch_count(name):
    for _, words, _ in cards(name):
        sizes = values(words)
        if words[0][0].lower() == "x" and ("m" in sizes or "mult" in sizes):
            assert sizes.get("mult") == sizes.get("m"), f"{name}: {words[0]} gives m={sizes.get('m')} but mult={sizes.get('mult')}"


def test_leak_switches_scale_with_the_weight():
    # The leak equilibrium is the same at every code only if switch charge and top-plate parasitic
    # are in proportion to each bit's capacitance. The drawn straps are checked in the extraction.
    elements = {words[0].lower(): words for _, words, _ in cards("gain_network")}
    for side in "pn":
        for bit in range(4):
            weight = 2 ** bit
            assert values(elements[f"xleak{side}{bit}"])["m"] == str(weight)
            for switch in ("xswtop", "xswbottom", "xcltop", "xclbottom"):
                assert values(elements[f"{switch}{side}{bit}"])["units"] == str(weight), f"{switch}{side}{bit}"
