"""Run a test deck of tests/cases through ngspice, with its includes of benches/ made absolute."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_deck(folder, deck, timeout=60):
    """Write deck to folder/deck.sp, run ngspice in batch there, return stdout and stderr."""
    deck = deck.replace("../../benches/", str(ROOT / "benches") + "/")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    return done.stdout + done.stderr


def run_case(folder, case, *changes, timeout=60):
    """Run tests/cases/<case> with each (old, new) text change made (old must be in the deck);
    return the figures that it prints as 'name = value' and its whole output."""
    deck = (CASES / case).read_text()
    for old, new in changes:
        assert old in deck
        deck = deck.replace(old, new)
    text = run_deck(folder, deck, timeout)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    return figures, text
