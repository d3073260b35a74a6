"""Run a test deck of tests/cases through ngspice, with its includes of benches/ made absolute."""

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
