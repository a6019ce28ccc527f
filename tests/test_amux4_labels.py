#----------------------------------------------------------------------
# test_amux4_labels.py: net labels in the amux4 top cell
#----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from embrik.kits import load_kit

GDS = Path(__file__).resolve().parent.parent / "build" / "sky130" / "amux4" / "amux4.gds"


@pytest.fixture(scope="module")
def top():
    if not GDS.exists():
        pytest.fail(f"{GDS} is not built; run make cells")
    layout = db.Layout()
    layout.read(str(GDS))
    kit = load_kit("sky130")
    cell = layout.top_cell()
    label = layout.layer(*kit.layer("met2_label"))
    pin = layout.layer(*kit.layer("met2_pin"))
    texts = {shape.text.string: shape.text for shape in cell.shapes(label).each() if shape.is_text()}
    pins = db.Region(cell.shapes(pin))
    return layout, texts, pins


# the resistor outputs keep their names when LVS cannot map the nets
@pytest.mark.parametrize("name", ["X0", "X1", "X2", "X3"])
def test_resistor_output_labelled(top, name):
    layout, texts, pins = top
    assert name in texts


# a pin shape under the label would make the net a port of the block
@pytest.mark.parametrize("name", ["X0", "X1", "X2", "X3"])
def test_resistor_output_is_no_pin(top, name):
    layout, texts, pins = top
    text = texts[name]
    point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
    assert pins.interacting(db.Region(point)).is_empty()


def test_ports_keep_their_pins(top):
    layout, texts, pins = top
    for name in ["IN0", "IN1", "IN2", "IN3", "OUT"]:
        text = texts[name]
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not pins.interacting(db.Region(point)).is_empty()
