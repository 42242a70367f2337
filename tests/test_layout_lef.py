import os
from pathlib import Path

import pytest

from layout.lef import macro

CASES = Path(__file__).parent / "cases"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


@pytest.fixture
def text():
    return (CASES / "layout_cells.lef").read_text()


def test_pins_at_roomiest_rectangle(text):
    width, height, pins = macro(text, "test_inv")
    assert (width, height) == (1.92, 3.78)
    assert pins["A"] == pytest.approx((0.45, 1.7))
    # the wide rectangle holds a via better than the 0.185 um strip
    assert pins["Y"] == pytest.approx((1.23, 1.685))


def test_supply_tap_clear_of_pins(text):
    _, _, pins = macro(text, "test_inv")
    x = pins["VDD"][0]
    assert pins["VSS"][0] == x
    assert min(abs(x - pins[name][0]) for name in ("A", "Y")) >= 0.5
    assert pins["VDD"][1] == 3.78 and pins["VSS"][1] == 0.0


def test_override_moves_pin_and_tap(text):
    _, _, pins = macro(text, "test_inv", {("test_inv", "Y"): (1.7, 1.685), ("other", "A"): (0.0, 0.0)})
    assert pins["Y"] == (1.7, 1.685)
    assert pins["A"] == pytest.approx((0.45, 1.7))
    assert abs(pins["VDD"][0] - 1.7) >= 0.4


def test_kit_inverter():
    if not KIT_LEF.exists():
        pytest.fail("the kit's standard-cell LEF is missing: %s" % KIT_LEF)
    width, _, pins = macro(KIT_LEF.read_text(), "sg13g2_inv_2")
    assert width == 1.92
    assert pins["A"] == pytest.approx((0.445, 1.685))
    assert pins["Y"] == pytest.approx((1.23, 1.685))


@pytest.mark.parametrize("name, message", [
    ("test_missing", "no macro"),
    ("test_thin", "holds a via"),
    ("test_garbled", "3 numbers"),
])
def test_bad_input_raises(text, name, message):
    with pytest.raises(ValueError, match=message):
        macro(text, name)


def test_letters_in_rectangle_raise(text):
    with pytest.raises(ValueError):
        macro(text, "test_letters")


def test_empty_text_raises():
    with pytest.raises(ValueError):
        macro("", "test_inv")
