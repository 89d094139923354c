# ============================================================================
# test_benches.py    Bench decks read the shared conditions
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS   = sorted(BENCHES.glob("*.sp"))

CONDITIONS = ("f0", "pfull", "pmax", "rsource", "rload", "tturn", "tstart", "tstop", "cycles")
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
