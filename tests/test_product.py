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


# ----------------------------------------------------------------------------
# Schematic configuration
# ----------------------------------------------------------------------------
def corners_of(path):
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / path).read_text())["corner"]}


def test_schematic_corners_are_those_of_sign_off():
    signed = corners_of("signoff/tramp19.limits.toml") | corners_of("signoff/tramp19.toml")
    schematic = corners_of("signoff/tramp19_schematic.toml")
    crossings = {name: corner for name, corner in schematic.items() if name not in signed}
    assert list(crossings) == ["ff_3v0_hot_low"]
    assert {name: corner for name, corner in schematic.items() if name in signed} == signed


def test_schematic_cells_are_those_of_sign_off():
    signed = tomllib.loads((ROOT / "signoff" / "tramp19.toml").read_text())["library"]["cells"]
    schematic = tomllib.loads((ROOT / "signoff" / "tramp19_schematic.toml").read_text())
    assert schematic["library"]["cells"] == signed
