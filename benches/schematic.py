import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import lna  # noqa: E402

# Sign-off refuses a deck that does not itself instantiate the blocks its bench lists, and the leaf
# blocks sit inside the core. So the schematic view's plain decks run here, on the leaves that
# sign-off hands a command, with the levels above them and the wire loads.
if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: schematic.py DECK")
    lna.report(lna.run_deck(lna.Setup.from_environment(wires=True), sys.argv[1]))
