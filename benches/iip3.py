import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import lna  # noqa: E402

if __name__ == "__main__":
    lna.report(lna.iip3_bench(lna.Setup.from_environment(wires=True)))
