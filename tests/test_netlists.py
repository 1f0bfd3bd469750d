import re

import pytest

from ebbxt import kit, measure, netlists, spice

KIT = "ihp-sg13g2"
CARDS = "\n".join(
    [
        ".MODEL darea D (tnom=27 is=2e-19 cj0=9e-16 m=0.3 vj=0.7 tt=7e-7)",
        ".MODEL dcorner D (tnom=27 is=6e-21 cj=0 m =0.5 vj=0.7)",
        ".subckt dantenna 1 2",
        "*subckt dantenna (bn C)",
        ".params l=780n w=780n DEV_A=(l*w)/1p",
        "D1 1 2 darea area=DEV_A",
        "D3 1 2 dcorner area=4",
        ".ends dantenna",
        ".subckt dpantenna 1 2",
        ".params l=780n w=780n DEV_A=(l*w)/1p",
        "D1 1 2 darea area=DEV_A",
        ".ends dpantenna",
    ]
)


def parameters(card: str) -> dict[str, str]:
    body = re.sub(r"\s*=\s*", "=", card[card.index("(") + 1 : card.rindex(")")])
    return dict(item.split("=") for item in body.split())


def test_the_transit_time_goes_and_every_other_parameter_stays():
    definitions, models = netlists.junction_models(CARDS, "cards")
    assert models[0] == ".model darea_cj d (tnom=27 is=2e-19 cj0=9e-16 m=0.3 vj=0.7)"
    assert parameters(models[1]) == {"tnom": "27", "is": "6e-21", "cj": "0", "m": "0.5", "vj": "0.7"}
    assert definitions[:4] == [
        ".subckt ebbxt_dantenna_cj 1 2",
        ".params l=780n w=780n DEV_A=(l*w)/1p",
        "D1 1 2 darea_cj area=DEV_A",
        "D3 1 2 dcorner_cj area=4",
    ]


def test_the_kit_cards_lose_only_their_transit_time():
    text = (kit.root(KIT) / netlists.DIODE_LIBRARY).read_text()
    _, models = netlists.junction_models(text, "diodes.lib")
    kit_cards = {name.lower(): body for name, body in netlists.MODEL_CARD.findall(text)}
    for card in models:
        name = card.split()[1].removesuffix(netlists.MODEL_SUFFIX)
        kept = parameters(card)
        original = parameters(f"({kit_cards[name]})")
        original.pop("tt", None)
        assert kept == original


def test_the_output_pad_netlist_keeps_its_hierarchy_and_loses_every_kit_diode():
    text = netlists.junction_netlist(KIT, "sg13g2_IOPadOut4mA", "sg13g2_io")
    lines = text.splitlines()
    assert lines[0].startswith("* sg13g2_IOPadOut4mA")
    defined = []
    for line in lines:
        if line.lower().startswith(".subckt"):
            defined.append(line.split()[1])
        target = netlists.instance_target(line)
        if target and target.startswith("sg13g2_"):
            assert target in defined, f"{target} is used before it is defined"
    assert defined[-1] == "sg13g2_IOPadOut4mA"
    assert not re.search(r"\b(dantenna|dpantenna)\b", "\n".join(l for l in lines if not l.startswith("*")))
    assert sum(netlists.instance_target(line) in netlists.JUNCTION_DIODES.values() for line in lines) == 6
    assert "sg13g2_IOPadIn" not in text


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt a x\nR1 x 0 1\n", "not closed"),
        (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "not closed before b"),
        (".ends a\n", "without a subcircuit"),
    ],
)
def test_garbled_netlists_fail(text, message):
    with pytest.raises(netlists.NetlistError, match=message):
        netlists.subcircuits(text, "garbled.spi")


def test_a_loop_in_the_hierarchy_fails():
    blocks = netlists.subcircuits(".subckt a x\nX1 x b\n.ends a\n.subckt b x\nX1 x a\n.ends b\n", "loop.spi")
    with pytest.raises(netlists.NetlistError, match="instantiates itself"):
        netlists.hierarchy(blocks, "a")


def test_a_cell_without_kit_diodes_or_subcircuit_fails():
    with pytest.raises(netlists.NetlistError, match="no dantenna or dpantenna"):
        netlists.junction_netlist(KIT, "sg13g2_io_inv_x1", "sg13g2_io")
    with pytest.raises(netlists.NetlistError, match="nokit_pad has no subcircuit"):
        netlists.junction_netlist(KIT, "nokit_pad", "sg13g2_io")


def test_diode_models_without_the_diode_fail():
    with pytest.raises(netlists.NetlistError, match="no subcircuit dpantenna"):
        netlists.junction_models(CARDS.split(".subckt dpantenna")[0], "cut")
    with pytest.raises(netlists.NetlistError, match="model dcorner, which has no card"):
        netlists.junction_models(CARDS.replace(".MODEL dcorner", "* .MODEL dcorner"), "cut")


def reverse_charge(c0: float, vj: float, m: float, low: float, high: float) -> float:
    # depletion charge of a reverse-biased junction, integrated from its capacitance
    return c0 * vj / (1 - m) * ((1 + high / vj) ** (1 - m) - (1 + low / vj) ** (1 - m))


def test_one_pad_diode_has_the_junction_capacitance_of_its_model_cards(tmp_path):
    # darea: cj0 = 9.371e-16 F/um2, m = 0.3036, vj = 0.696; dperim: cj = 1.821e-17 F/um, m = 0.01923, vj = 0.598
    length, width, low, high = 1.26, 27.78, 1.6, 1.7
    area, perimeter = length * width, 2 * (length + width)
    by_hand = (
        reverse_charge(9.371e-16 * area, 0.696, 0.3036, low, high)
        + reverse_charge(1.821e-17 * perimeter, 0.598, 0.01923, low, high)
    ) / (high - low)

    text = (kit.root(KIT) / netlists.DIODE_LIBRARY).read_text()
    definitions, models = netlists.junction_models(text, "diodes.lib")
    deck = "\n".join(
        [
            "* junction capacitance of one pad diode at 1.65 V reverse bias",
            *models,
            *definitions,
            ".temp 27",
            f"Vk k 0 PWL(0 {low} 1n {high})",
            f"X1 0 k ebbxt_dantenna_cj l={length}u w={width}u",
            ".control",
            "stop after 100000",
            "tran 1p 3n 0 1p",
            "write out.raw v(k) i(vk)",
            "quit",
            ".endc",
            ".end",
        ]
    )
    # integrate for 2 ns past the 1 ns ramp, because the cards' series resistance (2.193e5 ohm over the area,
    # 6.3 kohm here) delays the junction by about 0.15 ns and a charge taken at the ramp's end falls 15% short
    [plot] = spice.execute(spice.Run("diode", tmp_path, deck, 3e-9), KIT)
    delivered = -measure.charge(plot.time, plot["i(vk)"], 0.0, 3e-9)
    assert by_hand == pytest.approx(23.7e-15, rel=0.01, abs=0)
    assert delivered / (high - low) == pytest.approx(by_hand, rel=0.01, abs=0)


def test_two_pads_share_one_netlist_with_each_subcircuit_once():
    text = netlists.junction_netlist(KIT, ("sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"), "sg13g2_io")
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(names) == len(set(names))
    assert {"sg13g2_IOPadOut4mA", "sg13g2_IOPadIn", "sg13g2_DCNDiode", "ebbxt_dantenna_cj"} <= set(names)
    assert text.count(".model darea_cj") == 1
    single = netlists.junction_netlist(KIT, "sg13g2_IOPadIn", "sg13g2_io")
    assert single.splitlines()[2:] == [line for line in single.splitlines()[2:] if line in text.splitlines()]
