# ============================================================================
# test_product.py    Product data against the netlists it describes
# ============================================================================
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_CHANNEL = re.compile(r"^xch(\d)\s.*tramp19_segment_channel\s+cells=(\d+)", re.MULTILINE)
_CELLS   = re.compile(r"tail segment (\d) \((\d+) cells?\)")


def channel_cells():
    text = (ROOT / "spice" / "tramp19_segment_bias.spice").read_text()
    return {int(bit): int(cells) for bit, cells in _CHANNEL.findall(text)}


def test_segment_pins_give_the_channels_cells():
    product = tomllib.loads((ROOT / "doc" / "product.toml").read_text())
    described = {}
    for pin in product["pin"]:
        match = _CELLS.search(pin["description"])
        if match:
            described[int(match[1])] = int(match[2])
    assert described == channel_cells()


def test_channels_are_found():
    assert sorted(channel_cells()) == list(range(8))
