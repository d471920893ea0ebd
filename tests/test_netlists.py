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


def leak_bits(name="gain_network"):
    """{instance: (summing node, output, units)} of the leak bit slices."""
    return {words[0].lower(): (words[1].lower(), words[2].lower(), int(values(words)["units"]))
            for inside, words, _ in cards(name)
            if inside == "gain_network" and words[0][0].lower() == "x" and "gain_network_leak" in words}


def test_gain_network_capacitors():
    # Cf is two rows of the drawn field and Cin twenty rows like them, so Cin/Cf is exactly 10
    feedback = units_between("gain_network", "sump", "outn")
    assert feedback >= 110
    assert units_between("gain_network", "sumn", "outp") == feedback
    assert units_between("gain_network", "sump", "inp") == 10 * feedback
    assert units_between("gain_network", "sumn", "inn") == 10 * feedback
    assert sum(weight for _, _, weight in leak_bits().values()) == 2 * 15


def test_leak_bits_scale_with_the_weight_and_leak_to_their_own_output():
    # The leak equilibrium is the same at every code only if switch charge and top-plate parasitic
    # are in proportion to each bit's capacitance. The drawn straps are checked in the extraction.
    bits = leak_bits()
    for side, summing, output in (("p", "sump", "outn"), ("n", "sumn", "outp")):
        for bit in range(4):
            assert bits[f"xleak{side}{bit}"] == (summing, output, 2 ** bit)
    slice_cards = [(words, comment) for inside, words, comment in cards("gain_network") if inside == "gain_network_leak"]
    for words, _ in slice_cards:
        sizes = values(words)
        assert sizes.get("m") == sizes.get("mult") == "{units}", f"{words[0]} does not scale with the weight"
    mim = [words for words, _ in slice_cards if MIM in words]
    assert len(mim) == 1

    # The leak unit may differ from the 2 x 2 um unit of Cf in shape, but not in 1/w + 1/l, so
    # that the kit's edge term moves both alike over the cap corners.
    edge = 1 / number(values(mim[0])["w"]) + 1 / number(values(mim[0])["l"])
    assert edge == pytest.approx(1.0, abs=1e-3), f"the leak unit's 1/w + 1/l is {edge:.4f} per um, not 1"
    assert mim[0][2].lower() == "out", "the bottom plate must stay on the output"


def branches():
    """{instance: (summing node, input, feedback, units)} of the biquad's branch slices."""
    found = {}
    for inside, words, _ in cards("biquad_network"):
        if inside == "biquad_network" and "biquad_network_branch" in words:
            found[words[0].lower()] = (words[1].lower(), words[2].lower(), words[3].lower(), int(values(words)["units"]))
    return found


def branch_capacitors():
    """The two MIMs of a branch slice, each as units a slice unit."""
    caps = [(words[1].lower(), words[2].lower(), values(words)) for inside, words, _ in cards("biquad_network")
            if inside == "biquad_network_branch" and MIM in words]
    assert len(caps) == 2, "a branch slice holds one input and one feedback capacitor"
    for _, _, sizes in caps:
        assert sizes["m"] == "{units}", "a branch capacitor is one unit for each of the slice's units"
    return caps


def test_biquad_network_capacitors():
    for summing, output in (("s1p", "v1n"), ("s1n", "v1p"), ("s2p", "v2n"), ("s2n", "v2p")):
        assert units_between("biquad_network", summing, output) == 124
    branch_capacitors()
    arrays = {}
    for summing, first, second, count in branches().values():
        for source in (first, second):
            arrays[summing, source] = arrays.get((summing, source), 0) + count
    # G and A on integrator 1, C and F on integrator 2, 15 and 30 Cu a side at code 15
    assert arrays == {("s1p", "vinn"): 15, ("s1p", "v2p"): 15, ("s1n", "vinp"): 15, ("s1n", "v2n"): 15,
                      ("s2p", "v1n"): 30, ("s2p", "v2p"): 30, ("s2n", "v1p"): 30, ("s2n", "v2n"): 30}
    integrating = sum(int(values(words)["m"]) for inside, words, _ in cards("biquad_network")
                      if inside == "biquad_network" and MIM in words)
    switched = len(branch_capacitors()) * sum(count for *_, count in branches().values())
    assert integrating + switched == 2 * (124 + 124 + 15 + 15 + 30 + 30)


def test_biquad_branches_scale_with_the_weight():
    # The biquad's offset equilibrium is the same at every code only if switch charge and every
    # parasitic are in proportion to each bit's capacitance.
    found = branches()
    for integrator, lsb in ((1, 1), (2, 2)):
        for side in "pn":
            for bit in range(4):
                name = f"xint{integrator}{side}{bit}"
                assert found[name][3] == lsb * 2 ** bit, name
    for inside, words, _ in cards("biquad_network"):
        if inside != "biquad_network_branch":
            continue
        sizes = values(words)
        if MOSFET.fullmatch(words[5] if len(words) > 5 else "") or MIM in words:
            assert sizes.get("m") == "{units}", f"{words[0]} does not scale with the slice"
        elif words[0][0].lower() == "c":
            assert re.fullmatch(r"\{units\*[\d.]+f\}", words[3].lower()), f"{words[0]} does not scale with the slice"
        else:
            pytest.fail(f"{words[0]} is neither a kit device nor a load")
    cells = {words[0].lower(): words[-1] for inside, words, _ in cards("biquad_network")
             if inside == "biquad_network" and words[-1].startswith("sky130_fd_sc_hd__")}
    for integrator in (1, 2):
        for bit in range(4):
            for gate in ("sample", "clamp", "transfer"):
                assert cells[f"xint{integrator}{gate}nand{bit}"] == f"sky130_fd_sc_hd__nand2_{2 ** bit}"
                assert cells[f"xint{integrator}{gate}inv{bit}"] == f"sky130_fd_sc_hd__inv_{2 ** bit}"


@pytest.mark.parametrize("name", BLOCKS)
def test_every_multiplied_device_carries_its_mismatch_count(name):
    for _, words, _ in cards(name):
        sizes = values(words)
        if words[0][0].lower() == "x" and ("m" in sizes or "mult" in sizes):
            assert sizes.get("mult") == sizes.get("m"), f"{name}: {words[0]} gives m={sizes.get('m')} but mult={sizes.get('mult')}"
