# ============================================================================
# test_benches.py    Bench decks read the shared conditions
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS   = sorted(BENCHES.glob("*.sp"))

CONDITIONS = ("f0", "pfull", "pmax", "rsource", "rload", "tturn", "tstart", "tstop", "cycles",
              "tstart_short", "tstop_short")
_PARAM     = re.compile(r"\.param\s+(.*)", re.IGNORECASE)
_NAME      = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def cards(text):
    """Netlist lines with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def own_conditions(text):
    """Conditions that a deck sets with a .param of its own."""
    found = set()
    for card in cards(text):
        match = _PARAM.match(card)
        if match:
            found.update(name for name in _NAME.findall(match.group(1)) if name in CONDITIONS)
    return found


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
def test_conditions_define_every_name():
    assert own_conditions((BENCHES / "conditions.inc").read_text()) == set(CONDITIONS)


def test_own_conditions_are_found():
    text = "* f0 in a comment\n.param vdd=3.3\n.param f0=1.8e9 a=1\n+ rload=75\n"
    assert own_conditions(text) == {"f0", "rload"}


@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
def test_every_deck_reads_the_conditions(deck):
    text = deck.read_text()
    assert any(card.lower() == ".include conditions.inc" for card in cards(text))
    assert own_conditions(text) == set()


# ----------------------------------------------------------------------------
# Drive body against the top level
# ----------------------------------------------------------------------------
def instances(lines, ground):
    """Subcircuit instances as name -> (nets, cell), with ground renamed 0."""
    found = {}
    for card in lines:
        fields = card.split()
        if fields[0].lower().startswith("x"):
            nets = tuple("0" if net == ground else net for net in fields[1:-1])
            found[fields[0].lower()] = (nets, fields[-1])
    return found


def top_level():
    lines = cards((ROOT / "spice" / "tramp19.spice").read_text())
    start = next(index for index, card in enumerate(lines)
                 if card.lower().startswith(".subckt tramp19 "))
    end = next(index for index, card in enumerate(lines) if card.lower().startswith(".ends"))
    ports = lines[start].split()[2:]
    assert ports == (["vdd", "vddpa", "vss", "inp", "inn", "iref", "out", "vccd"]
                     + [f"seg{bit}" for bit in range(8)] + ["por_n"])
    return instances(lines[start + 1:end], "vss")


def test_drive_body_wires_the_blocks_as_the_top_level():
    body = instances(cards((BENCHES / "drive.inc").read_text()), "0")
    body.pop("xref")
    assert body == top_level()


def test_burst_deck_wires_the_blocks_as_the_top_level():
    deck = instances(cards((BENCHES / "burst.sp").read_text()), "0")
    blocks = {name: wiring for name, wiring in deck.items() if wiring[1].startswith("tramp19_")}
    assert blocks == top_level()


def test_swapped_nets_are_told_apart():
    top = top_level()
    nets, cell = top["xpa"]
    swapped = dict(top, xpa=((nets[1], nets[0]) + nets[2:], cell))
    assert swapped != top


@pytest.mark.parametrize("deck", ["full.sp", "overdrive.sp", "full_rc.sp", "full_rc_short.sp"])
def test_drive_decks_share_the_body(deck):
    lines = cards((BENCHES / deck).read_text())
    assert lines[-2:] == [".include drive.inc", ".end"]
    assert not any(card.lower().startswith((".control", "x", "b", "r", "v")) for card in lines)
    assert sum(card.startswith(".param run_tstart=") for card in lines) == 1


@pytest.mark.parametrize("deck", ["sparam.sp", "sparam_rc.sp"])
def test_sparam_decks_share_the_body(deck):
    lines = cards((BENCHES / deck).read_text())
    assert lines[-2:] == [".include sparam.inc", ".end"]
    assert not any(card.lower().startswith((".control", "x", "b", "r", "v")) for card in lines)


# ----------------------------------------------------------------------------
# Decks of the rc rows
# ----------------------------------------------------------------------------
RC_DECKS     = ["full_rc.sp", "full_rc_short.sp", "sparam_rc.sp"]
MODELS_DECKS = ["full.sp", "overdrive.sp", "sparam.sp"]


def includes(lines):
    return [card.split()[1] for card in lines if card.lower().startswith(".include ")]


@pytest.mark.parametrize("deck", RC_DECKS)
def test_rc_decks_take_the_extracted_driver_on_klu(deck):
    lines = cards((BENCHES / deck).read_text())
    assert includes(lines)[0] == "blocks_rc.inc"
    assert ".option klu" in [card.lower() for card in lines]


@pytest.mark.parametrize("deck", MODELS_DECKS)
def test_models_decks_keep_the_schematic_driver(deck):
    lines = cards((BENCHES / deck).read_text())
    assert includes(lines)[0] == "blocks.inc"


def test_noise_deck_keeps_the_default_solver():
    # KLU breaks .noise
    lines = cards((BENCHES / "model_small.sp").read_text())
    assert any(card.lower().startswith("noise") or " noise " in card.lower() for card in lines)
    assert not any("klu" in card.lower() for card in lines)


def test_block_lists_differ_only_in_the_driver():
    schematic = includes(cards((BENCHES / "blocks.inc").read_text()))
    extracted = includes(cards((BENCHES / "blocks_rc.inc").read_text()))
    assert schematic == ["../spice/tramp19_driver.spice", "other_blocks.inc"]
    assert extracted == ["../build/merged/tramp19_driver.spice", "other_blocks.inc"]
    others = includes(cards((BENCHES / "other_blocks.inc").read_text()))
    assert not any("driver" in path for path in others)
    assert len(others) == 9


# ----------------------------------------------------------------------------
# Segment bits and the power-on reset
# ----------------------------------------------------------------------------
def bench_cards(deck):
    """Cards of a deck with the cards of its includes under benches/."""
    lines = cards(deck.read_text())
    found = []
    for card in lines:
        found.append(card)
        fields = card.split()
        if fields[0].lower() != ".include":
            continue
        target = BENCHES / fields[1]
        if target.parent == BENCHES and target.exists():
            found += bench_cards(target)
    return found


SEGMENT_DECKS = [deck for deck in DECKS
                 if ".include segments.inc" in (card.lower() for card in cards(deck.read_text()))]


@pytest.mark.parametrize("deck", SEGMENT_DECKS, ids=[deck.name for deck in SEGMENT_DECKS])
def test_segment_decks_wire_por_n(deck):
    # The bits of segments.inc read v(por_n), so the node must be there
    lines = bench_cards(deck)
    wired = [card for card in lines
             if card.lower().startswith("x") and card.split()[-1] in ("tramp19", "tramp19_segment_bias")]
    assert wired
    assert all("por_n" in card.split() for card in wired)


def test_only_sequencing_wakes_the_bits():
    woken = [deck.name for deck in DECKS if any("wake" in card for card in cards(deck.read_text())
                                                if card.lower().startswith(("alterparam", ".param")))]
    assert woken == ["sequencing.sp"]
